import sys

from wrdata import post, read_run, sweep_shifts, sweeps

UNITS = 8
LOW, HIGH = 0.5, 2.5
FILE_NAME = "compliance.txt"
COLUMNS = ["time", "v(segment)", "v(outp)", "i(voutp)", "v(outn)", "i(voutn)"]


def unit_shifts(blocks, output="outp"):
    """100 (max - min) / mean of each unit's current over its sweep of one output."""
    return sweep_shifts(blocks, [f"unit {unit}" for unit in range(1, UNITS + 1)], output, LOW, HIGH)


def segments(rows):
    """The sweeps of one transient run: per output, each unit's (voltage, current) rows in order."""
    return sweeps(rows, UNITS)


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
