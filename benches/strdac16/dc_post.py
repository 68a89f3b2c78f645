import statistics
import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import BenchError, post, read_codes, read_run  # noqa: E402

CODES = 16
VREFL = 0.5
VREFH = 1.5
# The deck's ideal sources set both ends, so a larger difference means that the deck is not the one measured.
SOURCE_TOLERANCE = 1e-6
OUT_FILE = "dc_out.txt"
STRING_FILE = "dc_string.txt"
OUT_COLUMNS = ["code", "output"]
STRING_COLUMNS = ["point", "string", "vrefl", "vrefh"]


def read_outputs(path):
    """OUT in V at codes 0 to 15."""
    return read_codes(path, OUT_COLUMNS, CODES)


def read_string(path):
    """The current drawn from VREFH in A, and VREFL and VREFH in V, from one operating point."""
    rows = read_run(path, STRING_COLUMNS)
    if len(rows) != 1:
        raise BenchError(f"{path} holds {len(rows)} operating points, not 1")
    _, current, low, high = rows[0]
    return current, low, high


def figures(outputs, current, low=VREFL, high=VREFH):
    """String current in uA, endpoint INL and DNL of codes 0 to 15 in LSB, and the spread of the 15 steps in %.

    A step that falls or stays flat is measured, not refused, since a switch that never closes makes one.
    """
    if len(outputs) != CODES:
        raise BenchError(f"{len(outputs)} outputs given, not {CODES}")
    for name, voltage, expected in (("VREFL", low, VREFL), ("VREFH", high, VREFH)):
        if abs(voltage - expected) > SOURCE_TOLERANCE:
            raise BenchError(f"{name} sits at {voltage:.6g} V, not {expected:g} V")
    if not current > 0:
        raise BenchError(f"the string draws {current * 1e6:.4g} uA from VREFH, no current")
    if not outputs[-1] > outputs[0]:
        raise BenchError(f"OUT does not rise from code 0 ({outputs[0]:.6g} V) to code {CODES - 1} "
                         f"({outputs[-1]:.6g} V), so no endpoint fit")
    steps = [above - below for below, above in zip(outputs, outputs[1:])]
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    inl = max(abs((output - outputs[0]) / lsb - code) for code, output in enumerate(outputs))
    dnl = max(abs(step / lsb - 1) for step in steps)
    spread = 100 * statistics.stdev(steps) / statistics.mean(steps)
    return {"string_ua": current * 1e6, "inl_lsb": inl, "dnl_lsb": dnl, "unit_spread_pct": spread}


def measure(folder):
    return figures(read_outputs(folder / OUT_FILE), *read_string(folder / STRING_FILE))


def main(argv):
    return post(argv, None, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
