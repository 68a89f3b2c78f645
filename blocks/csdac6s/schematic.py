import sys
from pathlib import Path

from blocks.csdac6s.sizing import SIZING, SizingError, read_sizing
from blocks.csdac9 import schematic as csdac9
from cusplace.netlist import NetlistError, Subcircuit, write

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.csdac6s.schematic"
FOLDER = ROOT / "build" / "spice"
SLICE_PORTS = csdac9.PORTS["csdac9_slice"]


def inputs(units):
    """The input of each unit, T1 to T7 and L0 to L2, named as the unit."""
    return [unit for unit in units if unit != "reference"]


def ports(units):
    return ["VDD", "VSS", "IREF", *inputs(units), "OUTP", "OUTN"]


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


def slice_name(count):
    return f"csdac6s_slice{count}"


def top(sizing):
    counts = sizing["design"]["units"]
    sources = array(sizing)
    slices = {count: csdac9.slice_cell(sizing, slice_name(count), sizing["slices"][str(count)])
              for count in sorted({counts[unit] for unit in inputs(counts)})}
    cell = Subcircuit("csdac6s", ports(counts))
    cell.instance("XARRAY", sources, ["VDD", "IREF", *(drain(unit) for unit in counts)])
    for unit in inputs(counts):
        cell.instance(f"XSLICE_{unit}", slices[counts[unit]], ["VDD", "VSS", "VBC", drain(unit), unit, "OUTP", "OUTN"])
    cell.instance("XBIAS", csdac9.bias(sizing), ["VDD", "VSS", "IREF", "VBC", drain("reference")])
    return cell


def write_all(sizing, folder=FOLDER):
    whole = top(sizing)
    written = [write(folder / f"{cell.name}.spice", cell, COMMAND) for cell in whole.hierarchy()[:-1]
               if cell.name.startswith("csdac6s")]
    written.append(write(folder / "csdac6s.spice", whole, COMMAND))
    return written


def main(argv=None):
    try:
        written = write_all(read_sizing(SIZING))
    except (SizingError, NetlistError) as error:
        print(f"schematic failed: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
