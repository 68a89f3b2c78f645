import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CSDAC9_SIZING = ROOT / "build" / "sizing.json"
SIZING = ROOT / "build" / "csdac6s" / "sizing.json"

# DESIGN TARGETS

LSB_CURRENT = 2.5e-6
REFERENCE_CURRENT = 40e-6
UNARY = 7
UNARY_SEGMENTS = 8
BINARY = 3
ROWS = 8
COLUMNS = 10
SLICE_ROLES = ("cascode", "switch", "driver_n", "driver_p")
PROPORTIONAL = ("cascode", "switch")
BIAS_ROLES = ("reference_cascode", "bias_diode", "bias_triode", "bias_source", "bias_mirror")


class SizingError(ValueError):
    pass


def units():
    """Segment counts of the unary units T1 to T7, the binary units L0 to L2 and the reference."""
    counts = {f"T{index}": UNARY_SEGMENTS for index in range(1, UNARY + 1)}
    counts |= {f"L{bit}": 2 ** bit for bit in range(BINARY)}
    counts["reference"] = round(REFERENCE_CURRENT / LSB_CURRENT)
    return counts


def segment(csdac9):
    """csdac9's source segment, which carries one LSB of csdac6s."""
    design = csdac9["design"]
    current = design["unit_current"] / design["segments_per_unit"]
    if abs(current - LSB_CURRENT) > 1e-3 * LSB_CURRENT:
        raise SizingError(f"csdac9's segment carries {current * 1e6:.3f} uA, csdac6s needs {LSB_CURRENT * 1e6:g} uA")
    return dict(csdac9["devices"]["source_segment"]) | {"role": "segment of every unit and of the reference",
                                                        "cell": "csdac6s_array"}


def slice_devices(csdac9, segments):
    """csdac9's slice devices scaled from its unit to a unit of segments.

    Cascode and switches keep csdac9's width per segment, so every segment sees the same source-drain voltage.
    The drivers keep csdac9's size down to a unit of csdac9's count and grow with the load above it.
    """
    per_unit = csdac9["design"]["segments_per_unit"]
    copies = max(1, segments // per_unit)
    devices = {}
    for role in SLICE_ROLES:
        device = csdac9["devices"][role]
        factor = segments / per_unit if role in PROPORTIONAL else copies
        devices[role] = {"model": device["model"], "w": round(device["w"] * factor, 3), "l": device["l"],
                         "fingers": device["fingers"] * copies}
    # Below csdac9's unit each switch takes one finger a segment. One finger of 3.27 um, in the kit's bin for
    # 3 um to 7 um at L 0.5 um, put 64 nA of impact ionisation into the 2-LSB unit at 0.5 V at ff_cold, 1.3 %.
    if segments < per_unit:
        devices["switch"]["fingers"] = csdac9["devices"]["switch"]["fingers"] * segments
    return devices


def size(csdac9):
    counts = units()
    total = sum(counts.values())
    if total > ROWS * COLUMNS:
        raise SizingError(f"{total} segments do not fit in {ROWS} by {COLUMNS} positions")
    source = segment(csdac9)
    source["count"] = total
    copies = csdac9["design"]["reference_copies"]
    if counts["reference"] != copies * csdac9["design"]["segments_per_unit"]:
        raise SizingError(f"csdac9_bias takes {copies} reference cascodes of {csdac9['design']['segments_per_unit']} "
                          f"segments each, not a reference of {counts['reference']}")
    slices = {str(count): slice_devices(csdac9, count)
              for count in sorted({count for name, count in counts.items() if name != "reference"})}
    return {"design": {"lsb_current": LSB_CURRENT, "reference_current": REFERENCE_CURRENT, "rows": ROWS,
                       "columns": COLUMNS, "units": counts, "core_dummies": ROWS * COLUMNS - total,
                       "reference_copies": copies},
            "devices": {"source_segment": source} | {role: dict(csdac9["devices"][role]) for role in BIAS_ROLES},
            "slices": slices}


def read_sizing(path=SIZING):
    """csdac6s's sizing.json, refused when a unit count or the segment is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing: run python3 -m blocks.csdac6s.sizing first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not JSON: {error}") from None
    design = sizing.get("design") if isinstance(sizing, dict) else None
    devices = sizing.get("devices") if isinstance(sizing, dict) else None
    if not isinstance(design, dict) or not isinstance(devices, dict):
        raise SizingError(f"{path} needs a design and its devices")
    counts = design.get("units")
    if not isinstance(counts, dict) or not counts:
        raise SizingError(f"{path}: the design gives no units")
    for name, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizingError(f"{path}: unit {name} must have a whole number of at least 1 segment, got {count!r}")
    for key in ("rows", "columns"):
        value = design.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizingError(f"{path}: {key} must be a whole number of at least 1, got {value!r}")
    for role in ("source_segment", *BIAS_ROLES):
        if not is_device(devices.get(role)):
            raise SizingError(f"{path}: the device {role} needs a model, w, l and fingers")
    slices = sizing.get("slices")
    for count in sorted({count for name, count in counts.items() if name != "reference"}):
        found = slices.get(str(count)) if isinstance(slices, dict) else None
        missing = [role for role in SLICE_ROLES if not is_device((found or {}).get(role))]
        if missing:
            raise SizingError(f"{path}: the slice of {count} segments has no {', '.join(missing)}")
    return sizing


def is_device(device):
    return isinstance(device, dict) and all(key in device for key in ("model", "w", "l", "fingers"))


def table(record):
    design = record["design"]
    lines = ["| Unit | Segments | Current uA |", "|---|---|---|"]
    for name, count in design["units"].items():
        lines.append(f"| {name} | {count} | {count * design['lsb_current'] * 1e6:.1f} |")
    source = record["devices"]["source_segment"]
    lines.append("")
    lines.append(f"{design['rows']} by {design['columns']} positions, {design['core_dummies']} core dummy, segment "
                 f"{source['model']} W {source['w']:g} um L {source['l']:g} um, {source['fingers']} fingers")
    lines += ["", "Slices by segment count (csdac9's slice scaled, bias csdac9_bias unchanged)", "",
              "| Segments | " + " | ".join(SLICE_ROLES) + " |", "|---|" + "---|" * len(SLICE_ROLES)]
    for count, devices in sorted(record["slices"].items(), key=lambda item: int(item[0])):
        cells = [f"{devices[role]['w']:g}/{devices[role]['l']:g} um, {devices[role]['fingers']} f" for role in SLICE_ROLES]
        lines.append(f"| {count} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    if not CSDAC9_SIZING.is_file():
        print(f"sizing failed: {CSDAC9_SIZING} is missing, run python3 -m blocks.csdac9.sizing first", file=sys.stderr)
        return 1
    try:
        record = size(json.loads(CSDAC9_SIZING.read_text()))
    except (SizingError, KeyError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    SIZING.parent.mkdir(parents=True, exist_ok=True)
    SIZING.write_text(json.dumps(record, indent=1) + "\n")
    print(table(record))
    print(f"\nwrote {SIZING}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
