import sys

from wrdata import BenchError, post, read_run

RATIO = 4
INPUT_CURRENT = 10e-6
# The deck's ideal sink sets the input, so a larger difference means that the deck is not the one measured.
INPUT_TOLERANCE = 0.01
HELD = 1e-6
FILE_NAME = "mirror.txt"
COLUMNS = ["point", "i(vin)", "i(vout)", "v(in)", "v(out)"]


def read_point(path):
    """Iin, Iout in A and V(IN), V(OUT) in V from the deck's wrdata file."""
    rows = read_run(path, COLUMNS)
    if len(rows) != 1:
        raise BenchError(f"{path} holds {len(rows)} operating points, not 1")
    return rows[0][1:]


def figures(input_current, output_current, input_voltage, output_voltage):
    """The ratio Iout / Iin and its error from 1:4 in percent."""
    if abs(input_current - INPUT_CURRENT) > INPUT_TOLERANCE * INPUT_CURRENT:
        raise BenchError(f"the diode carries {input_current * 1e6:.4g} uA, not {INPUT_CURRENT * 1e6:g} uA")
    if not output_current > 0:
        raise BenchError(f"the output sources {output_current * 1e6:.4g} uA, no current")
    if abs(output_voltage - input_voltage) > HELD:
        raise BenchError(f"OUT at {output_voltage:.6g} V is not held at IN's {input_voltage:.6g} V")
    ratio = output_current / input_current
    return {"error_pct": 100 * abs(ratio / RATIO - 1), "ratio": ratio}


def main(argv):
    return post(argv, FILE_NAME, lambda path: figures(*read_point(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
