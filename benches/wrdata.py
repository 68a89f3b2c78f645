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
