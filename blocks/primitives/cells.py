import json
import sys
import time
from pathlib import Path

import klayout.db as db

from cusplace.diffpair import diffpair
from cusplace.mirror import mirror
from cusplace.netlist import NetlistError, write
from cusplace.primitive import LayoutError
from cusplace.tech import load

TECH = load("sky130")
SIZING = Path("build/primitives/sizing.json")
GDS = Path("build/gds")
SPICE = Path("build/spice")
COMMAND = "python3 -m blocks.primitives.cells"
PORTS = {"mirror_p4": ["VDD", "IN", "OUT"], "diffpair_n": ["VSS", "INP", "INN", "DP", "DN", "TAIL"],
         "mirror_p4_cascode": ["VDD", "IN", "OUT", "CASCODE"],
         "diffpair_n_tail": ["VSS", "INP", "INN", "DP", "DN", "TAIL", "VBN"]}


# TEST CELLS

def mirror_p4(sizing, layout, cascode=False, name="mirror_p4"):
    unit = sizing["mirror_p4"]
    return mirror(layout, unit["model"], unit["w"], unit["l"], unit["fingers"], ratio=tuple(unit["ratio"]),
                  copies=unit["copies"], cascode=cascode, name=name, tech=TECH)


def diffpair_n(sizing, layout, tail_rows=0, name="diffpair_n"):
    unit = sizing["diffpair_n"]
    if unit["segments_per_side"] % 4:
        raise LayoutError(f"{unit['segments_per_side']} segments a side do not make whole quads of 4")
    return diffpair(layout, unit["model"], unit["w"], unit["l"], unit["fingers"],
                    quads=unit["segments_per_side"] // 4, tail_rows=tail_rows, name=name, tech=TECH)


# The options of both primitives, drawn from the same units, are signed off for DRC and LVS without benches.
CELLS = {"mirror_p4": mirror_p4, "diffpair_n": diffpair_n,
         "mirror_p4_cascode": lambda sizing, layout: mirror_p4(sizing, layout, True, "mirror_p4_cascode"),
         "diffpair_n_tail": lambda sizing, layout: diffpair_n(sizing, layout, 1, "diffpair_n_tail")}


# SCHEMATIC FROM THE RECORD
# Dummies have every terminal on the supply, so they carry no current and are left out, as in csdac9_array.

def schematic(name, primitive):
    return primitive.subcircuit(name, PORTS[name])


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    if not SIZING.is_file():
        raise SystemExit(f"missing {SIZING}: run python3 -m blocks.primitives.sizing first")
    sizing = json.loads(SIZING.read_text())
    for name in names:
        start = time.perf_counter()
        layout = db.Layout()
        layout.dbu = 0.001
        try:
            primitive = CELLS[name](sizing, layout)
            faults = primitive.frame["wiring"].check()
            if faults:
                raise LayoutError(f"{name}: " + "; ".join(faults[:5]))
            GDS.mkdir(parents=True, exist_ok=True)
            layout.write(str(GDS / f"{name}.gds"))
            write(SPICE / f"{name}.spice", schematic(name, primitive), COMMAND)
        except (LayoutError, NetlistError, KeyError) as error:
            raise SystemExit(f"{name} failed: {error}") from None
        box = primitive.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, "
              f"{len(primitive.devices)} devices, drawn in {time.perf_counter() - start:.1f} s")
        print(primitive.frame["placement"].text())


if __name__ == "__main__":
    main()
