import statistics
import sys
from pathlib import Path

# The shared helpers sit one folder up, which a script run by path does not see.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wrdata import BenchError, post, read_run  # noqa: E402

CODES = 16
UNITS = 16
VREFL = 0.5
VREFH = 1.5
# The deck's ideal sources set both ends, so a larger difference means that the deck is not the one measured.
SOURCE_TOLERANCE = 1e-6
TAPS_FILE = "dc_taps.txt"
STRING_FILE = "dc_string.txt"
TAPS_COLUMNS = ["tap", "voltage"]
STRING_COLUMNS = ["point", "string"]


def read_taps(path):
    """Voltages of taps 0 to 16 in V, tap 0 being VREFL and tap 16 VREFH."""
    rows = read_run(path, TAPS_COLUMNS)
    if len(rows) != UNITS + 1:
        raise BenchError(f"{path} holds {len(rows)} taps, not {UNITS + 1}")
    for expected, (tap, _) in enumerate(rows):
        if abs(tap - expected) > 1e-6:
            raise BenchError(f"{path} holds tap {tap:g} where tap {expected} belongs")
    return [voltage for _, voltage in rows]


def read_string(path):
    """The current drawn from VREFH in A."""
    rows = read_run(path, STRING_COLUMNS)
    if len(rows) != 1:
        raise BenchError(f"{path} holds {len(rows)} operating points, not 1")
    return rows[0][1]


def figures(taps, current):
    """String current in uA, endpoint INL and DNL of codes 0 to 15 in LSB, and the spread of the 16 units in %."""
    if len(taps) != UNITS + 1:
        raise BenchError(f"{len(taps)} taps given, not {UNITS + 1}")
    for name, voltage, expected in (("VREFL", taps[0], VREFL), ("VREFH", taps[-1], VREFH)):
        if abs(voltage - expected) > SOURCE_TOLERANCE:
            raise BenchError(f"{name} sits at {voltage:.6g} V, not {expected:g} V")
    if not current > 0:
        raise BenchError(f"the string draws {current * 1e6:.4g} uA from VREFH, no current")
    units = [above - below for below, above in zip(taps, taps[1:])]
    for index, unit in enumerate(units, start=1):
        if not unit > 0:
            raise BenchError(f"the transfer does not rise across unit {index} "
                             f"(tap {index - 1} at {taps[index - 1]:.6g} V, tap {index} at {taps[index]:.6g} V)")
    outputs = taps[:CODES]
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    inl = max(abs((output - outputs[0]) / lsb - code) for code, output in enumerate(outputs))
    dnl = max(abs(step / lsb - 1) for step in units[:CODES - 1])
    spread = 100 * statistics.stdev(units) / statistics.mean(units)
    return {"string_ua": current * 1e6, "inl_lsb": inl, "dnl_lsb": dnl, "unit_spread_pct": spread}


def measure(folder):
    return figures(read_taps(folder / TAPS_FILE), read_string(folder / STRING_FILE))


def main(argv):
    return post(argv, None, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
