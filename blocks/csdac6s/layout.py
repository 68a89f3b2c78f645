import sys
import time
from pathlib import Path

from blocks.csdac6s.schematic import drain
from blocks.csdac6s.sizing import SIZING, SizingError, read_sizing
from blocks.csdac9.layout import array_figures, gate_area_line
from cusplace import array
from cusplace.route import Canvas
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


CELLS = {"csdac6s_array": array_cell}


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
        lines.append(f"csdac6s_array: unit {unit}, {placement.count(unit)} segments, centroid offset "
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
        print("\n".join(report(canvas)))
        print(f"{name}: drawn in {time.perf_counter() - start:.1f} s")


if __name__ == "__main__":
    main()
