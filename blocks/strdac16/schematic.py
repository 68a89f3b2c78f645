import json
import sys
from pathlib import Path

from cusplace.netlist import NetlistError, Subcircuit, write

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.strdac16.schematic"
SIZING = ROOT / "build" / "strdac16" / "sizing.json"
NETLIST = ROOT / "build" / "spice" / "strdac16_string.spice"
NAME = "strdac16_string"


def ports(units):
    return ["VREFL", *(f"TAP{k}" for k in range(1, units)), "VREFH", "VSS"]


def tap(k, units):
    return "VREFL" if k == 0 else "VREFH" if k == units else f"TAP{k}"


def read_sizing(path=SIZING):
    """The unit and the unit count of sizing.json, refused when either is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing: run python3 -m blocks.strdac16.sizing first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not JSON: {error}") from None
    unit = sizing.get("unit") if isinstance(sizing, dict) else None
    units = sizing.get("units") if isinstance(sizing, dict) else None
    if not isinstance(unit, dict) or not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise NetlistError(f"{path} needs a unit and a whole number of units, at least 2")
    for key in ("series", "parallel"):
        if not isinstance(unit.get(key), int) or isinstance(unit.get(key), bool) or unit[key] < 1:
            raise NetlistError(f"{path}: the unit's {key} must be a whole number of at least 1, got {unit.get(key)!r}")
    for key in ("w", "l"):
        if not isinstance(unit.get(key), (int, float)) or isinstance(unit.get(key), bool) or not unit[key] > 0:
            raise NetlistError(f"{path}: the unit's {key} must be a positive number of um, got {unit.get(key)!r}")
    if not isinstance(unit.get("model"), str):
        raise NetlistError(f"{path}: the unit names no model")
    return sizing


def add_unit(cell, k, low, high, unit, substrate="VSS"):
    """Unit k as parallel branches of series segments from low to high, r0 of each segment towards low."""
    series = unit["series"]
    for branch in range(1, unit["parallel"] + 1):
        for position in range(1, series + 1):
            r0 = low if position == 1 else f"U{k}_{branch}_{position - 1}"
            r1 = high if position == series else f"U{k}_{branch}_{position}"
            cell.resistor(f"R{k}_{branch}_{position}", unit["model"], {"r0": r0, "r1": r1, "sub": substrate},
                          unit["w"], unit["l"])


def string(sizing):
    units = sizing["units"]
    cell = Subcircuit(NAME, ports(units))
    for k in range(1, units + 1):
        add_unit(cell, k, tap(k - 1, units), tap(k, units), sizing["unit"])
    return cell


def write_string(sizing_path=SIZING, path=NETLIST):
    return write(path, string(read_sizing(sizing_path)), COMMAND)


def main(argv=None):
    try:
        path = write_string()
    except NetlistError as error:
        print(f"schematic failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
