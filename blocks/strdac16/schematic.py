import json
import sys
from pathlib import Path

from cusplace.netlist import NetlistError, Subcircuit, write

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.strdac16.schematic"
SIZING = ROOT / "build" / "strdac16" / "sizing.json"
FOLDER = ROOT / "build" / "spice"
NAME = "strdac16_string"
TREE = "strdac16_tree"
TOP = "strdac16"
PORTS = ["VDD", "VSS", "VREFH", "VREFL", "B0", "B1", "B2", "B3", "OUT"]
LEVELS = 4


def ports(units):
    return ["VREFL", *(f"TAP{k}" for k in range(1, units)), "VREFH", "VSS"]


def tap(k, units):
    return "VREFL" if k == 0 else "VREFH" if k == units else f"TAP{k}"


def _positive_int(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def read_sizing(path=SIZING):
    """The string's unit, unit count and unit lengths of sizing.json, refused when any is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing: run python3 -m blocks.strdac16.sizing first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not JSON: {error}") from None
    unit = sizing.get("unit") if isinstance(sizing, dict) else None
    units = sizing.get("units") if isinstance(sizing, dict) else None
    if not isinstance(unit, dict) or not _positive_int(units) or units < 2:
        raise NetlistError(f"{path} needs a unit and a whole number of units, at least 2")
    for key in ("series", "parallel"):
        if not _positive_int(unit.get(key)):
            raise NetlistError(f"{path}: the unit's {key} must be a whole number of at least 1, got {unit.get(key)!r}")
    for key in ("w", "l"):
        if not _positive(unit.get(key)):
            raise NetlistError(f"{path}: the unit's {key} must be a positive number of um, got {unit.get(key)!r}")
    if not isinstance(unit.get("model"), str):
        raise NetlistError(f"{path}: the unit names no model")
    lengths = sizing.get("lengths")
    if not isinstance(lengths, list) or len(lengths) != units or not all(map(_positive, lengths)):
        raise NetlistError(f"{path}: lengths must give a positive length in um for each of the {units} units, "
                           f"got {lengths!r}")
    return sizing


def read_switches(sizing, path=SIZING):
    """The switch and inverter devices of the sizing, refused when either is missing or garbled."""
    for role in ("switch", "inverter"):
        pair = sizing.get(role)
        if not isinstance(pair, dict):
            raise NetlistError(f"{path} gives no {role}: run python3 -m blocks.strdac16.sizing")
        for polarity in ("nfet", "pfet"):
            size = pair.get(polarity)
            if not isinstance(size, dict) or not isinstance(size.get("model"), str) \
                    or not all(_positive(size.get(key)) for key in ("w", "l")) or not _positive_int(size.get("fingers")):
                raise NetlistError(f"{path}: the {role}'s {polarity} needs a model, a positive w and l and whole "
                                   f"fingers, got {size!r}")
    return sizing["switch"], sizing["inverter"]


# STRING

def add_unit(cell, k, low, high, unit, length=None, substrate="VSS"):
    """Unit k as parallel branches of series segments from low to high, r0 of each segment towards low."""
    series = unit["series"]
    for branch in range(1, unit["parallel"] + 1):
        for position in range(1, series + 1):
            r0 = low if position == 1 else f"U{k}_{branch}_{position - 1}"
            r1 = high if position == series else f"U{k}_{branch}_{position}"
            cell.resistor(f"R{k}_{branch}_{position}", unit["model"], {"r0": r0, "r1": r1, "sub": substrate},
                          unit["w"], length or unit["l"])


def string(sizing):
    units = sizing["units"]
    cell = Subcircuit(NAME, ports(units))
    for k in range(1, units + 1):
        add_unit(cell, k, tap(k - 1, units), tap(k, units), sizing["unit"], sizing["lengths"][k - 1])
    return cell


# SWITCH TREE

def tree_ports(units):
    return ["VDD", "VSS", "VREFL", *(f"TAP{k}" for k in range(1, units)), *(f"B{bit}" for bit in range(LEVELS)),
            "OUT"]


def node(level, index, levels=LEVELS):
    """The net that switch index of level drives: inner nodes, then OUT after the last level."""
    return "OUT" if level == levels else f"NODE{level}_{index}"


def tree(switch, inverter, units=16):
    """Level 1 holds a switch at each tap, and level j one at each node of level j - 1. A switch at an odd index
    is on when its level's bit is high, one at an even index when it is low."""
    if units != 2 ** LEVELS:
        raise NetlistError(f"the tree has {LEVELS} levels, so it takes {2 ** LEVELS} taps, not {units}")
    cell = Subcircuit(TREE, tree_ports(units))
    nfet, pfet = switch["nfet"], switch["pfet"]
    for level in range(1, LEVELS + 1):
        bit, complement = f"B{level - 1}", f"NOT_B{level - 1}"
        for index in range(2 ** (LEVELS + 1 - level)):
            source = tap(index, units) if level == 1 else node(level - 1, index)
            drain = node(level, index // 2)
            high, low = (bit, complement) if index % 2 else (complement, bit)
            cell.device(f"MN{level}_{index}", nfet["model"], {"d": drain, "g": high, "s": source, "b": "VSS"},
                        nfet["w"], nfet["l"], nfet["fingers"])
            cell.device(f"MP{level}_{index}", pfet["model"], {"d": drain, "g": low, "s": source, "b": "VDD"},
                        pfet["w"], pfet["l"], pfet["fingers"])
    for bit in range(LEVELS):
        n, p = inverter["nfet"], inverter["pfet"]
        cell.device(f"MNI{bit}", n["model"], {"d": f"NOT_B{bit}", "g": f"B{bit}", "s": "VSS", "b": "VSS"},
                    n["w"], n["l"], n["fingers"])
        cell.device(f"MPI{bit}", p["model"], {"d": f"NOT_B{bit}", "g": f"B{bit}", "s": "VDD", "b": "VDD"},
                    p["w"], p["l"], p["fingers"])
    return cell


# TOP

def top(sizing):
    units = sizing["units"]
    switch, inverter = read_switches(sizing)
    resistors, switches = string(sizing), tree(switch, inverter, units)
    cell = Subcircuit(TOP, PORTS)
    cell.instance("XSTRING", resistors, {name: name for name in resistors.ports})
    cell.instance("XTREE", switches, {name: name for name in switches.ports})
    return cell


def write_all(sizing_path=SIZING, folder=FOLDER):
    whole = top(read_sizing(sizing_path))
    folder = Path(folder)
    written = [write(folder / f"{cell.name}.spice", cell, COMMAND) for cell in whole.hierarchy()[:-1]]
    written.append(write(folder / f"{TOP}.spice", whole, COMMAND))
    return written


def write_string(sizing_path=SIZING, path=FOLDER / f"{NAME}.spice"):
    return write(path, string(read_sizing(sizing_path)), COMMAND)


def main(argv=None):
    try:
        written = write_all()
    except NetlistError as error:
        print(f"schematic failed: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
