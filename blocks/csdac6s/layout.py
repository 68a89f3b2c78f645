import sys
import time
from pathlib import Path

import klayout.db as db

from blocks.csdac6s.schematic import drain, inputs, slice_name
from blocks.csdac6s.sizing import SIZING, SizingError, read_sizing
from blocks.csdac9.layout import aligned, array_figures, bias_cell, edge_pad, gate_area_line, slice_cell
from cusplace import array
from cusplace.route import Canvas, Instance, assemble
from cusplace.tech import load

TECH = load("sky130")
OUTPUT = Path("build/gds")


def array_cell(sizing, layout=None):
    design = sizing["design"]
    units = design["units"]
    placement = array.place(units, design["rows"], design["columns"])
    canvas = Canvas("csdac6s_array", TECH, layout)
    canvas.array = array.draw(canvas, placement, sizing["devices"]["source_segment"],
                              {unit: drain(unit) for unit in units}, "VBP", "VDD", "VSS", "csdac6s_array")
    return canvas


# TOP

SLICE_GAP = 6000
ROW_GAP = 8000
ARRAY_GAP = 12000
BIAS_GAP = 10000
MARGIN = 8000
# The unary units fill the upper row of slices and the binary units end the lower one.
SLICE_ROWS = (("T1", "T2", "T3", "T4", "T5"), ("T6", "T7", "L2", "L1", "L0"))


def top_cell(sizing):
    canvas = Canvas("csdac6s", TECH)
    counts = sizing["design"]["units"]
    sources = array_cell(sizing, canvas.layout)
    slices = {count: slice_cell(sizing, canvas.layout, slice_name(count), sizing["slices"][str(count)])
              for count in sorted({counts[unit] for unit in inputs(counts)})}
    bias = bias_cell(sizing, canvas.layout)
    if sorted(unit for row in SLICE_ROWS for unit in row) != sorted(inputs(counts)):
        raise SystemExit(f"the slice rows hold {SLICE_ROWS}, the sizing has the units {inputs(counts)}")
    pitch = TECH.channel_pitch()

    # PLACES
    # The bias sits at the bottom, the slices in two rows above it and the array on top.
    reference = 0
    bias_box, array_box = bias.top.bbox(), sources.top.bbox()
    bias_y = aligned(-bias_box.bottom, bias, "VBP", reference)
    instances = [Instance(bias, TECH.snap_down(-bias_box.width() // 2 - bias_box.left), bias_y,
                          {"VDD": "VDD", "VSS": "VSS", "VBP": "IREF", "VBC": "VBC",
                           "CASCODE_SOURCE": drain("reference")})]
    y = bias_y + bias_box.top + BIAS_GAP
    rows = []
    for index, row in enumerate(reversed(SLICE_ROWS)):
        boxes = [slices[counts[unit]].top.bbox() for unit in row]
        width = sum(box.width() for box in boxes) + (len(row) - 1) * SLICE_GAP
        x = -width // 2
        top = y
        placed = []
        for unit, box in zip(row, boxes):
            cell = slices[counts[unit]]
            slice_y = aligned(y - box.bottom, cell, "CASCODE_SOURCE", reference)
            instance = Instance(cell, TECH.snap_down(x - box.left), slice_y,
                                {"VDD": "VDD", "VSS": "VSS", "VBC": "VBC", "D": unit, "OUTP": "OUTP",
                                 "OUTN": "OUTN", "CASCODE_SOURCE": drain(unit)})
            instances.append(instance)
            placed.append((unit, instance, box))
            top = max(top, slice_y + box.top)
            x += box.width() + SLICE_GAP
        rows.append(placed)
        y = top + (ARRAY_GAP if index == len(SLICE_ROWS) - 1 else ROW_GAP)
    array_y = aligned(y - array_box.bottom, sources, "VBP", reference)
    instances.append(Instance(sources, TECH.snap_down(-array_box.width() // 2 - array_box.left), array_y,
                              {"VDD": "VDD", "VSS": "VSS", "VBP": "IREF"} | {drain(unit): drain(unit) for unit in counts}))

    # PORTS
    # Pads on met2 at the edges, each on a grid row: the inputs on the left, the outputs on the right.
    extent = db.Box()
    for instance in instances:
        extent += instance.canvas.top.bbox().moved(db.Vector(instance.x, instance.y))
    left, right = extent.left - MARGIN // 2, extent.right + MARGIN // 2

    def pad(net, x, y):
        return edge_pad(net, x, y, reference)

    ports = []
    for placed in rows:
        low = min(instance.y + box.bottom for _, instance, box in placed)
        high = max(instance.y + box.top for _, instance, box in placed)
        for index, (unit, _, _) in enumerate(reversed(placed)):
            ports.append(pad(unit, left, high - (index + 1) * (high - low) // (len(placed) + 1)))
    upper = rows[-1]
    middle = (min(instance.y + box.bottom for _, instance, box in upper)
              + max(instance.y + box.top for _, instance, box in upper)) // 2
    ports.append(pad("OUTP", right, middle + pitch * 2))
    ports.append(pad("OUTN", right, middle - pitch * 2))
    ports.append(pad("IREF", left, bias_y + bias_box.center().y))
    ports.append(pad("VSS", left, bias_y + bias_box.bottom))
    ports.append(pad("VDD", left, array_y + array_box.top - 2 * pitch))

    order = ([drain(unit) for unit in counts] + ["IREF", "VBC", "OUTP", "OUTN"] + inputs(counts) + ["VSS", "VDD"])
    canvas.router = assemble(canvas, instances, ports, order, (left, reference), MARGIN)
    return canvas


CELLS = {"csdac6s_array": array_cell, "csdac6s": top_cell}


def report(canvas):
    """Area, gate-area efficiency, each unit's centroid offset and the drain wiring of the drawn array."""
    result = canvas.array
    placement = result.placement
    pitch_x, pitch_y = result.pitch
    box = canvas.top.dbbox()
    lines = [f"csdac6s_array: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2",
             gate_area_line("csdac6s_array", array_figures(canvas))]
    for unit in placement.units:
        x, y = placement.centroid(unit)
        count = placement.count(unit)
        lines.append(f"csdac6s_array: unit {unit}, {count} {'segment' if count == 1 else 'segments'}, centroid offset "
                     f"x {float(x) * pitch_x / 1000:+.3f} um, y {float(y) * pitch_y / 1000:+.3f} um")
    # Each drain has its met3 lanes over every column and its met2 track, and one met2 bar and via a segment.
    reports = {unit: canvas.wiring.report(drain(unit)) for unit in placement.units}
    lanes = {round(report.by_layer["met3"], 3) for report in reports.values()}
    fewest, most = (min(reports, key=placement.count), max(reports, key=placement.count))
    lines.append(f"csdac6s_array: unit drain lanes {'equal' if len(lanes) == 1 else 'unequal'}, met3 "
                 f"{', '.join(f'{length:.2f}' for length in sorted(lanes))} um, met2 from "
                 f"{reports[fewest].by_layer['met2']:.2f} um ({fewest}) to {reports[most].by_layer['met2']:.2f} um "
                 f"({most})")
    return lines


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    try:
        sizing = read_sizing(SIZING)
    except SizingError as error:
        raise SystemExit(f"layout failed: {error}")
    for name in names:
        start = time.perf_counter()
        canvas = CELLS[name](sizing)
        canvas.write(OUTPUT / f"{name}.gds")
        if name == "csdac6s_array":
            print("\n".join(report(canvas)))
        else:
            box = canvas.top.dbbox()
            print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, "
                  f"{len(canvas.router.routed)} nets routed")
        print(f"{name}: drawn in {time.perf_counter() - start:.1f} s")


if __name__ == "__main__":
    main()
