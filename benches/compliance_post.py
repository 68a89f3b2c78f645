import sys

from wrdata import BenchError, post, read_run

UNITS = 8
LOW, HIGH = 0.5, 2.5
FILE_NAME = "compliance.txt"
COLUMNS = ["time", "v(segment)", "v(outp)", "i(voutp)", "v(outn)", "i(voutn)"]


def unit_shifts(blocks, output="outp"):
    """100 (max - min) / mean of each unit's current over its sweep of one output."""
    if len(blocks) != UNITS:
        raise BenchError(f"{len(blocks)} sweeps of {output.upper()} found, not {UNITS}")
    shifts = []
    for unit, rows in enumerate(blocks, start=1):
        voltages = [voltage for voltage, _ in rows]
        if len(rows) < 3 or abs(min(voltages) - LOW) > 1e-6 or abs(max(voltages) - HIGH) > 1e-6:
            raise BenchError(f"the {output.upper()} sweep of unit {unit} does not run from {LOW} V to {HIGH} V")
        steps = [later - earlier for earlier, later in zip(voltages, voltages[1:])]
        if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)):
            raise BenchError(f"the {output.upper()} sweep of unit {unit} turns back at a step")
        currents = [current for _, current in rows]
        mean = sum(currents) / len(currents)
        if not mean > 0:
            raise BenchError(f"unit {unit} sources no current into {output.upper()}")
        shifts.append(100 * (max(currents) - min(currents)) / mean)
    return shifts


def segments(rows):
    """The sweeps of one transient run: per output, each unit's (voltage, current) rows in order."""
    found = {}
    for _, segment, outp, current_p, outn, current_n in rows:
        number = round(segment)
        if abs(segment - number) > 1e-9:
            continue
        if not 1 <= number <= 2 * UNITS:
            raise BenchError(f"segment {number} lies outside 1 to {2 * UNITS}")
        found.setdefault(number, []).append((outp, current_p) if number <= UNITS else (outn, current_n))
    missing = [number for number in range(1, 2 * UNITS + 1) if number not in found]
    if missing:
        raise BenchError(f"the run has no sweep in segment {', '.join(map(str, missing))}")
    return {"outp": [found[number] for number in range(1, UNITS + 1)],
            "outn": [found[number] for number in range(UNITS + 1, 2 * UNITS + 1)]}


def figures(path):
    """The worst unit shift into each output and the worse of the two, in percent."""
    rows = read_run(path, COLUMNS)
    worst = {output: max(unit_shifts(blocks, output)) for output, blocks in segments(rows).items()}
    return {"unit_shift_pct": max(worst.values()),
            "unit_shift_outp_pct": worst["outp"],
            "unit_shift_outn_pct": worst["outn"]}


def main(argv):
    return post(argv, FILE_NAME, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
