import json
import sys
import time
from pathlib import Path

import klayout.db as db

from cusplace.primitive import LayoutError
from cusplace.resistor_array import resistor_array
from cusplace.route import Canvas, Instance, assemble, box_nm
from cusplace.switch_tree import switch_tree
from cusplace.tech import load

ROOT = Path(__file__).resolve().parents[2]
TECH = load("sky130")
SIZING = ROOT / "build" / "strdac16" / "sizing.json"
OUTPUT = ROOT / "build" / "gds"
LEVELS = 4
# Room between the string's tap pins and the tree, and beside the tree for the pads on the left.
TAP_ROOM = 6000
SIDE_ROOM = 4000
MARGIN = 6000


def string_units(count):
    """Unit k runs from TAP k-1 to TAP k, with VREFL below the first and VREFH above the last."""
    taps = ["VREFL", *(f"TAP{index}" for index in range(1, count)), "VREFH"]
    return list(zip(taps, taps[1:]))


def tree_inputs(count):
    return ["VREFL", *(f"TAP{index}" for index in range(1, count))]


# CELLS

def string(sizing, layout, name="strdac16_string"):
    unit = sizing["unit"]
    return resistor_array(layout, string_units(sizing["units"]), unit["w"], sizing["lengths"],
                          series=unit["series"], parallel=unit["parallel"], model=unit["model"], substrate="VSS",
                          name=name, tech=TECH, feeds=("VREFL", "VREFH"))


def tree(sizing, layout, name="strdac16_tree"):
    # VREFL's track runs out to the right, where the string's VREFL band comes down.
    return switch_tree(layout, LEVELS, sizing["switch"], sizing["inverter"], inputs=tree_inputs(sizing["units"]),
                       name=name, right_inputs=["VREFL"], tech=TECH)


# TOP

def top(sizing, layout=None):
    """The string over the tree. The router takes each tap down to its track in the tree's channel, VREFL and
    the bits leave the tree on its right, and OUT below it."""
    canvas = Canvas("strdac16", TECH, layout)
    resistors = string(sizing, canvas.layout)
    switches = tree(sizing, canvas.layout)
    pitch = TECH.channel_pitch()
    string_box, tree_box = resistors.cell.bbox(), switches.cell.bbox()

    # PLACES
    # The tree's tracks fix the grid rows of the router, so the tree stands at the origin.
    tree_x, tree_y = 0, 0
    string_x = TECH.snap_down(tree_box.right - string_box.right - SIDE_ROOM // 2)
    string_y = TECH.snap_up(tree_box.top + TAP_ROOM - string_box.bottom)
    instances = [Instance(resistors, string_x, string_y, {pin.net: pin.net for pin in resistors.pins}),
                 Instance(switches, tree_x, tree_y, {pin.net: pin.net for pin in switches.pins})]
    tracks = {pin.net: box_nm(pin.box) for pin in switches.pins if pin.layer == "met2"}

    # PORTS
    # Pads on met2, each on the row of a grid track: the supplies and VREFH on the left, the rest on the right.
    half = TECH.via_pad("met2") // 2
    extent = db.Box(tree_box) + string_box.moved(db.Vector(string_x, string_y))
    left, right = extent.left - SIDE_ROOM - MARGIN // 2, extent.right + MARGIN // 2
    reference = tracks["OUT"].center().y

    def pad(net, x, y):
        y = y - (y - reference) % pitch
        return (net, "met2", db.Box(x - 2 * half, y - half, x + 2 * half, y + half))

    ports = [pad("VREFH", left, string_y + string_box.center().y),
             pad("VDD", left, tree_box.top - 4 * pitch),
             pad("VSS", left, tree_box.bottom + 4 * pitch),
             pad("VREFL", right, string_y + string_box.bottom - 2 * pitch)]
    for net in [f"B{bit}" for bit in range(LEVELS)]:
        ports.append(pad(net, right, tracks[net].center().y))
    # OUT leaves below the tree, under the middle of its short track.
    ports.append(pad("OUT", TECH.snap_down(tracks["OUT"].center().x), tree_box.bottom - MARGIN // 2))
    order = (["VREFL", *(f"TAP{tap}" for tap in range(1, sizing["units"]))] + ["OUT"]
             + [f"B{bit}" for bit in range(LEVELS)] + ["VREFH", "VSS", "VDD"])
    canvas.router = assemble(canvas, instances, ports, order, (left, reference), MARGIN)
    canvas.parts = {"string": resistors, "tree": switches}
    return canvas


# OUTPUT

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or ["strdac16_string", "strdac16_tree", "strdac16"]
    if not SIZING.is_file():
        print(f"layout failed: {SIZING} is missing, run python3 -m blocks.strdac16.sizing first", file=sys.stderr)
        return 1
    sizing = json.loads(SIZING.read_text())
    for name in names:
        start = time.perf_counter()
        layout = new_layout()
        try:
            if name == "strdac16_string":
                drawn = string(sizing, layout)
                worst = max(max(abs(x), abs(y)) for x, y in drawn.frame["centroids"].values())
                note = f"{len(drawn.devices)} segments, worst unit centroid {worst:.3f} um from the centre"
            elif name == "strdac16_tree":
                drawn = tree(sizing, layout)
                note = (f"{len(drawn.devices)} transistors in {drawn.frame['columns']} columns, "
                        f"{drawn.frame['channel_nets']} nets on {drawn.frame['track_rows']} track rows")
            elif name == "strdac16":
                drawn = top(sizing, layout)
                note = f"{len(drawn.router.routed)} nets routed"
            else:
                print(f"layout failed: no cell {name}", file=sys.stderr)
                return 1
        except (LayoutError, KeyError) as error:
            print(f"layout failed: {name}: {error}", file=sys.stderr)
            return 1
        path = OUTPUT / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        box = (drawn.top if isinstance(drawn, Canvas) else drawn.cell).dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, {note}, "
              f"drawn in {time.perf_counter() - start:.1f} s")
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
