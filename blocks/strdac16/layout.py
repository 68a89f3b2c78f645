import json
import sys
import time
from pathlib import Path

import klayout.db as db

from cusplace.primitive import LayoutError
from cusplace.resistor_array import resistor_array
from cusplace.tech import load

ROOT = Path(__file__).resolve().parents[2]
TECH = load("sky130")


def string_units(count):
    """Unit k runs from TAP k-1 to TAP k, with VREFL below the first and VREFH above the last."""
    taps = ["VREFL", *(f"TAP{index}" for index in range(1, count)), "VREFH"]
    return list(zip(taps, taps[1:]))


def string(sizing, layout, name="strdac16_string"):
    unit = sizing["unit"]
    return resistor_array(layout, string_units(sizing["units"]), unit["w"], unit["l"], series=unit["series"],
                          parallel=unit["parallel"], model=unit["model"], substrate="VSS", name=name, tech=TECH,
                          feeds=("VREFL", "VREFH"))


def main(argv=None):
    path = ROOT / "build" / "strdac16" / "sizing.json"
    if not path.is_file():
        print(f"layout failed: {path} is missing, run python3 -m blocks.strdac16.sizing first", file=sys.stderr)
        return 1
    sizing = json.loads(path.read_text())
    start = time.perf_counter()
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        primitive = string(sizing, layout)
    except (LayoutError, KeyError) as error:
        print(f"layout failed: {error}", file=sys.stderr)
        return 1
    gds = ROOT / "build" / "gds" / "strdac16_string.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    box = primitive.cell.dbbox()
    worst = max(max(abs(x), abs(y)) for x, y in primitive.frame["centroids"].values())
    print(f"strdac16_string: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, "
          f"{len(primitive.devices)} segments, worst unit centroid {worst:.3f} um from the centre, "
          f"drawn in {time.perf_counter() - start:.1f} s")
    print(f"wrote {gds.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
