import sys
from pathlib import Path

from blocks.csdac6s.sizing import SIZING, SizingError, read_sizing
from cusplace.netlist import NetlistError, Subcircuit, write

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.csdac6s.schematic"
FOLDER = ROOT / "build" / "spice"


def drain(unit):
    return f"CASCODE_SOURCE_{unit.upper()}"


def array(sizing):
    design = sizing["design"]
    size = sizing["devices"]["source_segment"]
    counts = design["units"]
    cell = Subcircuit("csdac6s_array", ["VDD", "VBP", *(drain(unit) for unit in counts)])

    def segment(name, d, g):
        cell.device(name, size["model"], {"d": d, "g": g, "s": "VDD", "b": "VDD"}, size["w"], size["l"],
                    size["fingers"])

    for unit, count in counts.items():
        for index in range(1, count + 1):
            segment(f"M{unit.upper()}_{index}", drain(unit), "VBP")
    # A core dummy sits on the gate line with its drain on VDD.
    for index in range(1, design["rows"] * design["columns"] - sum(counts.values()) + 1):
        segment(f"MDUMMY_{index}", "VDD", "VBP")
    return cell


def main(argv=None):
    try:
        path = write(FOLDER / "csdac6s_array.spice", array(read_sizing(SIZING)), COMMAND)
    except (SizingError, NetlistError) as error:
        print(f"schematic failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
