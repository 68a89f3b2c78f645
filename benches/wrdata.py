import math
import os
import sys
from pathlib import Path


class BenchError(ValueError):
    pass


def read_blocks(path, header):
    """The numeric rows of an ngspice wrdata file, one block per header line (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    blocks = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words == header:
            blocks.append([])
            continue
        if not blocks:
            raise BenchError(f"{path} does not start with the header '{' '.join(header)}'")
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not {len(header)} numbers") from None
        if not all(map(math.isfinite, row)):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        blocks[-1].append(row)
    if not blocks:
        raise BenchError(f"{path} is empty")
    return blocks


def read_run(path, header):
    """The rows of a wrdata file that holds exactly one run."""
    blocks = read_blocks(path, header)
    if len(blocks) != 1:
        raise BenchError(f"{path} holds {len(blocks)} runs, not 1")
    return blocks[0]


def read_codes(path, header, count):
    """The second column of a one-run wrdata file whose first holds the codes 0 to count - 1 in order."""
    rows = read_run(path, header)
    if len(rows) != count:
        raise BenchError(f"{path} holds {len(rows)} codes, not {count}")
    for expected, (code, _) in enumerate(rows):
        if abs(code - expected) > 1e-6:
            raise BenchError(f"{path} holds code {code:g} where code {expected} belongs")
    return [value for _, value in rows]


def sweep_shifts(blocks, names, output, low, high):
    """100 (max - min) / mean of each unit's current over its sweep of one output, one unit a name in order."""
    if len(blocks) != len(names):
        raise BenchError(f"{len(blocks)} sweeps of {output.upper()} found, not {len(names)}")
    shifts = []
    for name, rows in zip(names, blocks):
        voltages = [voltage for voltage, _ in rows]
        if len(rows) < 3 or abs(min(voltages) - low) > 1e-6 or abs(max(voltages) - high) > 1e-6:
            raise BenchError(f"the {output.upper()} sweep of {name} does not run from {low} V to {high} V")
        steps = [later - earlier for earlier, later in zip(voltages, voltages[1:])]
        if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)):
            raise BenchError(f"the {output.upper()} sweep of {name} turns back at a step")
        currents = [current for _, current in rows]
        mean = sum(currents) / len(currents)
        if not mean > 0:
            raise BenchError(f"{name} sources no current into {output.upper()}")
        shifts.append(100 * (max(currents) - min(currents)) / mean)
    return shifts


def sweeps(rows, count):
    """The sweeps of one compliance run of count units: for each output, each unit's (voltage, current) rows.

    Segment 1 to count sweeps OUTP and count + 1 to 2 count OUTN, read where the segment marker is whole.
    """
    found = {}
    for _, segment, outp, current_p, outn, current_n in rows:
        number = round(segment)
        if abs(segment - number) > 1e-9:
            continue
        if not 1 <= number <= 2 * count:
            raise BenchError(f"segment {number} lies outside 1 to {2 * count}")
        found.setdefault(number, []).append((outp, current_p) if number <= count else (outn, current_n))
    missing = [number for number in range(1, 2 * count + 1) if number not in found]
    if missing:
        raise BenchError(f"the run has no sweep in segment {', '.join(map(str, missing))}")
    return {"outp": [found[number] for number in range(1, count + 1)],
            "outn": [found[number] for number in range(count + 1, 2 * count + 1)]}


def post(argv, file_name, measure):
    """A post script's main: measure(path) gives the figures, printed as name = value, or exit 1.

    path is argv[1], or file_name in the run folder, or the run folder itself where file_name is None.
    """
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / (file_name or "")
    try:
        values = measure(path)
    except BenchError as error:
        print(f"{Path(argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
