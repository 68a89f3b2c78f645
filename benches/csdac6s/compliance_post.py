import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import post, read_run, sweep_shifts, sweeps  # noqa: E402

# The deck's order of the segments, first into OUTP and then into OUTN.
UNITS = ["T1", "T2", "T3", "T4", "T5", "T6", "T7", "L0", "L1", "L2"]
LOW, HIGH = 0.5, 2.5
FILE_NAME = "compliance.txt"
COLUMNS = ["time", "v(segment)", "v(outp)", "i(voutp)", "v(outn)", "i(voutn)"]


def unit_shifts(blocks, output="outp"):
    """100 (max - min) / mean of each unit's current over its sweep of one output, in the order of UNITS."""
    return sweep_shifts(blocks, UNITS, output, LOW, HIGH)


def segments(rows):
    """The sweeps of one run: for each output, each unit's (voltage, current) rows, in the order of UNITS."""
    return sweeps(rows, len(UNITS))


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
