import sys

from wrdata import BenchError, post, read_blocks

UNITS = 8
LOW, HIGH = 0.5, 2.5
FILE_NAME = "compliance_outp.txt"


def unit_shifts(blocks):
    """100 (max - min) / mean of each unit's current over its OUTP sweep."""
    if len(blocks) != UNITS:
        raise BenchError(f"{len(blocks)} sweeps found, not {UNITS}")
    shifts = []
    for unit, rows in enumerate(blocks, start=1):
        if len(rows) < 3 or abs(rows[0][0] - LOW) > 1e-6 or abs(rows[-1][0] - HIGH) > 1e-6:
            raise BenchError(f"the sweep of unit {unit} does not run from {LOW} V to {HIGH} V")
        currents = [current for _, current in rows]
        mean = sum(currents) / len(currents)
        if not mean > 0:
            raise BenchError(f"unit {unit} sources no current into OUTP")
        shifts.append(100 * (max(currents) - min(currents)) / mean)
    return shifts


def main(argv):
    return post(argv, FILE_NAME, lambda path: {"unit_shift_pct": max(unit_shifts(read_blocks(path, ["v-sweep", "i(voutp)"])))})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
