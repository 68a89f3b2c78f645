import json
import sys
from pathlib import Path

from cusplace.netlist import NetlistError, Subcircuit, write

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.csdac9.schematic"
PORTS = {
    "csdac9_seg": ["DRAIN", "GATE", "VDD"],
    "csdac9_slice": ["VDD", "VSS", "VBC", "CASCODE_SOURCE", "D", "OUTP", "OUTN"],
    "csdac9_bias": ["VDD", "VSS", "VBP", "VBC", "CASCODE_SOURCE"],
    "csdac9_array": ["VDD", "VBP", *(f"CASCODE_SOURCE{unit}" for unit in range(1, 9)), "CASCODE_SOURCE_REFERENCE"],
    "csdac9": ["VDD", "VSS", "IREF", *(f"D{unit}" for unit in range(1, 9)), "OUTP", "OUTN"],
}


def _size(sizing, role):
    item = sizing["devices"][role]
    return {"model": item["model"], "w": item["w"], "l": item["l"], "fingers": item["fingers"]}


def _mos(cell, name, size, d, g, s, b):
    cell.device(name, size["model"], {"d": d, "g": g, "s": s, "b": b}, size["w"], size["l"], size["fingers"])


def segment(sizing):
    cell = Subcircuit("csdac9_seg", PORTS["csdac9_seg"])
    _mos(cell, "M1", _size(sizing, "source_segment"), "DRAIN", "GATE", "VDD", "VDD")
    return cell


def slice_cell(sizing, name="csdac9_slice", devices=None):
    """The slice of a unit, with csdac9's devices or those that devices gives for each role."""
    record = {"devices": devices} if devices else sizing
    cell = Subcircuit(name, PORTS["csdac9_slice"])
    switch, pull_down, pull_up = (_size(record, role) for role in ("switch", "driver_n", "driver_p"))
    _mos(cell, "M2", _size(record, "cascode"), "CASCODE_DRAIN", "VBC", "CASCODE_SOURCE", "VDD")
    _mos(cell, "M3", switch, "OUTP", "SWITCH_GATE_P", "CASCODE_DRAIN", "VDD")
    _mos(cell, "M4", switch, "OUTN", "SWITCH_GATE_N", "CASCODE_DRAIN", "VDD")
    # D high turns M3 on: the first inverter drives M3, the second M4 from the first.
    _mos(cell, "MN1", pull_down, "SWITCH_GATE_P", "D", "VSS", "VSS")
    _mos(cell, "MP1", pull_up, "SWITCH_GATE_P", "D", "VDD", "VDD")
    _mos(cell, "MN2", pull_down, "SWITCH_GATE_N", "SWITCH_GATE_P", "VSS", "VSS")
    _mos(cell, "MP2", pull_up, "SWITCH_GATE_N", "SWITCH_GATE_P", "VDD", "VDD")
    return cell


def bias(sizing):
    cell = Subcircuit("csdac9_bias", PORTS["csdac9_bias"])
    cascode = _size(sizing, "reference_cascode")
    for copy in range(1, sizing["design"]["reference_copies"] + 1):
        _mos(cell, f"M2R{copy}", cascode, "VBP", "VBC", "CASCODE_SOURCE", "VDD")
    _mos(cell, "M6", _size(sizing, "bias_triode"), "TRIODE_DRAIN", "VBC", "VDD", "VDD")
    _mos(cell, "M5", _size(sizing, "bias_diode"), "VBC", "VBC", "TRIODE_DRAIN", "VDD")
    _mos(cell, "M7", _size(sizing, "bias_source"), "MIRROR_IN", "VBP", "VDD", "VDD")
    # M8 and M9 are each drawn as two half-width segments of one common-centroid mirror.
    half = _size(sizing, "bias_mirror")
    half["w"] /= 2
    for segment in "AB":
        _mos(cell, f"M8{segment}", half, "MIRROR_IN", "MIRROR_IN", "VSS", "VSS")
        _mos(cell, f"M9{segment}", half, "VBC", "MIRROR_IN", "VSS", "VSS")
    return cell


def array(sizing):
    design = sizing["design"]
    units, segments, copies = design["units"], design["segments_per_unit"], design["reference_copies"]
    seg = segment(sizing)
    cell = Subcircuit("csdac9_array", ["VDD", "VBP", *(f"CASCODE_SOURCE{unit}" for unit in range(1, units + 1)),
                                       "CASCODE_SOURCE_REFERENCE"])
    for unit in range(1, units + 1):
        for index in range(1, segments + 1):
            cell.instance(f"XU{unit}_{index}", seg, [f"CASCODE_SOURCE{unit}", "VBP", "VDD"])
    for index in range(1, segments * copies + 1):
        cell.instance(f"XR_{index}", seg, ["CASCODE_SOURCE_REFERENCE", "VBP", "VDD"])
    return cell


def top(sizing):
    units = sizing["design"]["units"]
    sources, unit_slice, bias_cell = array(sizing), slice_cell(sizing), bias(sizing)
    cell = Subcircuit("csdac9", PORTS["csdac9"])
    cell.instance("XARRAY", sources, ["VDD", "IREF", *(f"CASCODE_SOURCE{unit}" for unit in range(1, units + 1)),
                                      "CASCODE_SOURCE_REFERENCE"])
    for unit in range(1, units + 1):
        cell.instance(f"XSLICE{unit}", unit_slice,
                      ["VDD", "VSS", "VBC", f"CASCODE_SOURCE{unit}", f"D{unit}", "OUTP", "OUTN"])
    cell.instance("XBIAS", bias_cell, ["VDD", "VSS", "IREF", "VBC", "CASCODE_SOURCE_REFERENCE"])
    return cell


def write_all(sizing_path, folder):
    path = Path(sizing_path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing: run python3 -m blocks.csdac9.sizing first")
    sizing = json.loads(path.read_text())
    folder = Path(folder)
    whole = top(sizing)
    written = [write(folder / f"{cell.name}.spice", cell, COMMAND) for cell in whole.hierarchy()[:-1]]
    written.append(write(folder / "csdac9.spice", whole, COMMAND))
    return written


def main(argv=None):
    try:
        written = write_all(ROOT / "build" / "sizing.json", ROOT / "build" / "spice")
    except (NetlistError, KeyError, ValueError) as error:
        print(f"schematic failed: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
