import json
import sys
import time
from pathlib import Path

import klayout.db as db

from cusplace import array
from cusplace.route import Canvas, Instance, assemble, box_nm
from cusplace.mirror import mirror
from cusplace.rows import Block, Part, draw_part, ring_around, strap_sources, two_row_cell
from cusplace.tech import load

TECH = load("sky130")
SIZING = Path("build/sizing.json")
OUTPUT = Path("build/gds")
ARRAY_COLUMNS = 8


# CELLS

def seg_cell(sizing, layout=None):
    canvas = Canvas("csdac9_seg", TECH, layout)
    part = Part("m1", sizing["devices"]["source_segment"], {"d": "DRAIN", "g": "GATE", "s": "VDD", "b": "VDD"})
    draw_part(canvas, part)
    canvas.place(part.primitive, 0, 0)
    _, sides = ring_around(canvas, "ntap", "VDD", part.bbox())
    strap_sources(canvas, [part], "VDD", sides[0], downward=True)
    canvas.pin("VDD", "met1", sides[0])
    canvas.pin("GATE", *part.pin("g"))
    canvas.pin("DRAIN", *part.pin("d"))
    return canvas


def slice_cell(sizing, layout=None, name="csdac9_slice", devices=None):
    """The slice of a unit, with csdac9's devices or those that devices gives for each role."""
    devices = devices or sizing["devices"]
    p_parts = [
        Part("m2", devices["cascode"], {"d": "CASCODE_DRAIN", "g": "VBC", "s": "CASCODE_SOURCE", "b": "VDD"}),
        Part("m3", devices["switch"], {"d": "OUTP", "g": "SWITCH_GATE_P", "s": "CASCODE_DRAIN", "b": "VDD"}),
        Part("m4", devices["switch"], {"d": "OUTN", "g": "SWITCH_GATE_N", "s": "CASCODE_DRAIN", "b": "VDD"}),
        Part("mp1", devices["driver_p"], {"d": "SWITCH_GATE_P", "g": "D", "s": "VDD", "b": "VDD"}),
        Part("mp2", devices["driver_p"], {"d": "SWITCH_GATE_N", "g": "SWITCH_GATE_P", "s": "VDD", "b": "VDD"}),
    ]
    n_parts = [
        Part("mn1", devices["driver_n"], {"d": "SWITCH_GATE_P", "g": "D", "s": "VSS", "b": "VSS"}),
        Part("mn2", devices["driver_n"], {"d": "SWITCH_GATE_N", "g": "SWITCH_GATE_P", "s": "VSS", "b": "VSS"}),
    ]
    return two_row_cell(name, p_parts, n_parts, ["VBC", "CASCODE_SOURCE", "D", "OUTP", "OUTN"], TECH, layout)


def bias_cell(sizing, layout=None):
    devices = sizing["devices"]
    p_parts = [Part(f"m2r{index}", devices["reference_cascode"],
                    {"d": "VBP", "g": "VBC", "s": "CASCODE_SOURCE", "b": "VDD"}) for index in range(1, 5)]
    p_parts += [
        Part("m6", devices["bias_triode"], {"d": "TRIODE_DRAIN", "g": "VBC", "s": "VDD", "b": "VDD"}),
        Part("m5", devices["bias_diode"], {"d": "VBC", "g": "VBC", "s": "TRIODE_DRAIN", "b": "VDD"}),
        Part("m7", devices["bias_source"], {"d": "MIRROR_IN", "g": "VBP", "s": "VDD", "b": "VDD"}),
    ]
    # M8 and M9 are a 1:1 mirror of two half-width segments each, the fewest that share one centroid.
    size = devices["bias_mirror"]
    nmos = Block(lambda layout: mirror(layout, size["model"], size["w"] / 2, size["l"], size["fingers"], ratio=(1, 1),
                                       copies=2, name="csdac9_bias_mirror", tech=TECH),
                 {"IN": "MIRROR_IN", "OUT": "VBC", "VSS": "VSS"})
    return two_row_cell("csdac9_bias", p_parts, [], ["VBP", "VBC", "CASCODE_SOURCE"], TECH, layout, n_block=nmos)


def array_units(sizing):
    design = sizing["design"]
    units = {str(unit): design["segments_per_unit"] for unit in range(1, design["units"] + 1)}
    units["reference"] = design["segments_per_unit"] * design["reference_copies"]
    return units


def array_cell(sizing, layout=None):
    units = array_units(sizing)
    rows, left = divmod(sum(units.values()), ARRAY_COLUMNS)
    if left:
        raise SystemExit(f"{sum(units.values())} segments do not fill rows of {ARRAY_COLUMNS}")
    placement = array.place(units, rows, ARRAY_COLUMNS)
    drains = {unit: f"CASCODE_SOURCE{unit}" for unit in units} | {"reference": "CASCODE_SOURCE_REFERENCE"}
    canvas = Canvas("csdac9_array", TECH, layout)
    canvas.array = array.draw(canvas, placement, sizing["devices"]["source_segment"], drains,
                              "VBP", "VDD", "VSS", "csdac9_array")
    return canvas


# TOP

SLICE_GAP = 6000
ROW_GAP = 8000
ARRAY_GAP = 12000
BIAS_GAP = 10000
MARGIN = 8000


def track_y(cell, net):
    return box_nm([pin.box for pin in cell.pins if pin.net == net][0]).center().y


def aligned(y, cell, net, reference):
    """The lowest y at or above y that puts the cell's track of net on the grid row of reference."""
    return y + (reference - (y + track_y(cell, net))) % TECH.channel_pitch()


def edge_pad(net, x, y, reference):
    """A met2 pad at the edge of the top cell, centred on x and on the grid row at or below y."""
    pitch = TECH.channel_pitch()
    half = TECH.via_pad("met2") // 2
    y = y - (y - reference) % pitch
    return (net, "met2", db.Box(x - 2 * half, y - half, x + 2 * half, y + half))


def top_cell(sizing):
    canvas = Canvas("csdac9", TECH)
    sources = array_cell(sizing, canvas.layout)
    unit_slice = slice_cell(sizing, canvas.layout)
    bias = bias_cell(sizing, canvas.layout)
    units = sizing["design"]["units"]
    pitch = TECH.channel_pitch()

    # PLACES
    # The bias sits at the bottom, the slices in two rows of four above it and the array on top.
    bias_box, slice_box, array_box = (cell.top.bbox() for cell in (bias, unit_slice, sources))
    per_row = (units + 1) // 2
    row_width = per_row * slice_box.width() + (per_row - 1) * SLICE_GAP
    reference = 0
    bias_y = aligned(-bias_box.bottom, bias, "VBP", reference)
    instances = [Instance(bias, TECH.snap_down(-bias_box.width() // 2 - bias_box.left), bias_y,
                          {"VDD": "VDD", "VSS": "VSS", "VBP": "IREF", "VBC": "VBC",
                           "CASCODE_SOURCE": "CASCODE_SOURCE_REFERENCE"})]
    y = bias_y + bias_box.top + BIAS_GAP
    for row in reversed(range(2)):
        slice_y = aligned(y - slice_box.bottom, unit_slice, "CASCODE_SOURCE", reference)
        for index in range(per_row):
            unit = row * per_row + index + 1
            x = -row_width // 2 + index * (slice_box.width() + SLICE_GAP) - slice_box.left
            instances.append(Instance(unit_slice, TECH.snap_down(x), slice_y,
                                      {"VDD": "VDD", "VSS": "VSS", "VBC": "VBC", "D": f"D{unit}", "OUTP": "OUTP",
                                       "OUTN": "OUTN", "CASCODE_SOURCE": f"CASCODE_SOURCE{unit}"}))
        y = slice_y + slice_box.top + (ROW_GAP if row else ARRAY_GAP)
    array_y = aligned(y - array_box.bottom, sources, "VBP", reference)
    instances.append(Instance(sources, TECH.snap_down(-array_box.width() // 2 - array_box.left), array_y,
                              {"VDD": "VDD", "VSS": "VSS", "VBP": "IREF"}
                              | {f"CASCODE_SOURCE{unit}": f"CASCODE_SOURCE{unit}" for unit in range(1, units + 1)}
                              | {"CASCODE_SOURCE_REFERENCE": "CASCODE_SOURCE_REFERENCE"}))

    # PORTS
    # Pads on met2 at the edges, each on a grid row: the inputs on the left, the outputs on the right.
    extent = db.Box()
    for instance in instances:
        extent += instance.canvas.top.bbox().moved(db.Vector(instance.x, instance.y))
    left, right = extent.left - MARGIN // 2, extent.right + MARGIN // 2

    def pad(net, x, y):
        return edge_pad(net, x, y, reference)

    slice_rows = sorted({instance.y for instance in instances[1:-1]}, reverse=True)
    ports = []
    for row, row_y in enumerate(slice_rows):
        for index in range(per_row):
            unit = row * per_row + index + 1
            ports.append(pad(f"D{unit}", left, row_y + slice_box.bottom + (index + 1) * slice_box.height() // (per_row + 1)))
    ports.append(pad("OUTP", right, slice_rows[0] + slice_box.center().y + pitch * 2))
    ports.append(pad("OUTN", right, slice_rows[0] + slice_box.center().y - pitch * 2))
    ports.append(pad("IREF", left, bias_y + bias_box.center().y))
    ports.append(pad("VSS", left, bias_y + bias_box.bottom))
    ports.append(pad("VDD", left, array_y + array_box.top - 2 * pitch))

    order = ([f"CASCODE_SOURCE{unit}" for unit in range(1, units + 1)] + ["CASCODE_SOURCE_REFERENCE", "IREF", "VBC"]
             + ["OUTP", "OUTN"] + [f"D{unit}" for unit in range(1, units + 1)] + ["VSS", "VDD"])
    canvas.router = assemble(canvas, instances, ports, order, (left, reference), MARGIN)
    return canvas


CELLS = {"csdac9_seg": seg_cell, "csdac9_slice": slice_cell, "csdac9_bias": bias_cell,
         "csdac9_array": array_cell, "csdac9": top_cell}


def array_figures(canvas):
    """Gate area of the array's segments over the active core, the core with its dummy ring, and the cell."""
    result = canvas.array
    pitch_x, pitch_y = result.pitch
    diff = result.frame["diff"]
    placement = result.placement
    gate = sum(device.w * device.l for *_, device in result.devices)

    def grid_area(rows, columns):
        return ((columns - 1) * pitch_x + diff.width()) * ((rows - 1) * pitch_y + diff.height()) * 1e-6

    active = grid_area(placement.rows, placement.columns)
    ringed = grid_area(placement.grid_rows, placement.grid_columns)
    cell = canvas.top.dbbox().area()
    return {"gate_um2": gate, "active_um2": active, "ringed_um2": ringed, "cell_um2": cell}


def gate_area_line(name, figures):
    gate = figures["gate_um2"]
    return (f"{name}: gate area {gate:.1f} um2, {100 * gate / figures['active_um2']:.1f} % of the active segments "
            f"({figures['active_um2']:.0f} um2), {100 * gate / figures['ringed_um2']:.1f} % with the dummy ring "
            f"({figures['ringed_um2']:.0f} um2), {100 * gate / figures['cell_um2']:.1f} % of the cell")


def routes(canvas):
    """Length and vias of every net the router joined, and the spread of the matched unit drains."""
    lines = [report.line() for report in (canvas.router.wiring.report(net) for net in canvas.router.routed)]
    return lines


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    if not SIZING.exists():
        raise SystemExit(f"missing {SIZING}: run python3 -m blocks.csdac9.sizing first")
    sizing = json.loads(SIZING.read_text())
    for name in names:
        start = time.perf_counter()
        canvas = CELLS[name](sizing)
        canvas.write(OUTPUT / f"{name}.gds")
        seconds = time.perf_counter() - start
        box = canvas.top.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
        if name == "csdac9_array":
            print(gate_area_line(name, array_figures(canvas)))
            matched = canvas.wiring.matched([f"CASCODE_SOURCE{unit}" for unit in range(1, sizing["design"]["units"] + 1)])
            print(f"csdac9_array: unit drains {'equal' if matched['equal'] else 'unequal'}, "
                  f"{matched['reports']['CASCODE_SOURCE1'].line()}")
        if name == "csdac9":
            report = OUTPUT / "csdac9_routes.txt"
            report.write_text("\n".join(routes(canvas)) + "\n")
            print(f"csdac9: {len(canvas.router.routed)} nets routed, lengths and vias in {report}")
            print(f"csdac9: layout from the sizing in {seconds:.1f} s (a benchmark to compare between commits)")


if __name__ == "__main__":
    main()
