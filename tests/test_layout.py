import klayout.db as db
import pytest

from blocks.csdac9 import layout
from blocks.csdac9.schematic import PORTS
from cusplace import guardring, route
from cusplace.tech import load

TECH = load("sky130")
METAL_LABELS = ("met1.label", "met2.label")


@pytest.fixture(scope="module")
def cells(design):
    return {name: make(design["record"]) for name, make in layout.CELLS.items()}


def labels(canvas):
    found = set()
    for name in METAL_LABELS:
        index = canvas.layout.find_layer(*TECH.layer(name))
        if index is None:
            continue
        for shape in canvas.top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def placed_rings(canvas):
    """Each placed ring cell with the transformation from its own coordinates to the top cell's."""
    found = []
    iterator = canvas.top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if "_ring" in cell.name:
            found.append((cell, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def diffusion_boxes(canvas):
    index = canvas.layout.find_layer(*TECH.layer("diff"))
    return [polygon.bbox() for polygon in db.Region(canvas.top.begin_shapes_rec(index)).merged().each()]


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_port_is_labelled_on_metal_in_the_top_cell(cells, name):
    assert set(PORTS[name]) <= labels(cells[name])


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_ring_is_closed(cells, name):
    canvas = cells[name]
    rings = placed_rings(canvas)
    assert rings
    for ring, trans in rings:
        guarded = db.Box()
        for box in diffusion_boxes(canvas):
            if box.inside(trans * ring.bbox()):
                guarded += box
        assert not guarded.empty(), f"{ring.name} at {trans} guards no device"
        local = trans.inverted() * guarded
        report = guardring.check_ring(canvas.layout, ring, local.to_dtype(canvas.layout.dbu))
        assert report.closed, f"{ring.name} at {trans}: {report.reason}"


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_device_lies_inside_a_ring(cells, name):
    canvas = cells[name]
    inside = [trans * ring.bbox() for ring, trans in placed_rings(canvas)]
    for box in diffusion_boxes(canvas):
        if any(box.inside(ring) for ring in inside):
            continue
        pytest.fail(f"diffusion at {box} is outside every ring of {name}")


def test_lanes_of_the_two_rows_keep_apart():
    pitch = TECH.lane_pitch()
    lane = route.Lane("A", 0, 0, "met1", db.Box(0, 0, 1, 1))
    near = route.Lane("B", pitch - 5, 0, "met1", db.Box(0, 0, 1, 1))
    far = route.Lane("B", pitch, 0, "met1", db.Box(0, 0, 1, 1))
    assert route.lanes_clash([lane], [near], pitch)
    assert route.lanes_clash([near], [lane], pitch)
    assert not route.lanes_clash([lane], [far], pitch)
    assert not route.lanes_clash([far], [lane], pitch)


def test_missing_sizing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "SIZING", tmp_path / "none.json")
    with pytest.raises(SystemExit, match="missing"):
        layout.main([])


def test_array_figures_against_the_drawn_cell(cells, design, figure):
    canvas = cells["csdac9_array"]
    figures = layout.array_figures(canvas)
    segment = design["record"]["devices"]["source_segment"]
    plan = design["record"]["design"]
    segments = plan["segments_per_unit"] * (plan["units"] + plan["reference_copies"])
    assert figures["gate_um2"] == pytest.approx(segments * segment["w"] * segment["l"], rel=1e-9)
    diffusion = db.Region(canvas.top.begin_shapes_rec(canvas.layout.find_layer(*TECH.layer("diff"))))
    assert figures["ringed_um2"] == pytest.approx(diffusion.bbox().area() * 1e-6, rel=1e-9)
    gates = db.Region(canvas.top.begin_shapes_rec(canvas.layout.find_layer(*TECH.layer("poly")))) & diffusion
    devices = canvas.array.placement.grid_rows * canvas.array.placement.grid_columns
    assert gates.area() * 1e-6 == pytest.approx(figures["gate_um2"] * devices / segments, rel=1e-6)
    figure(f"csdac9_array: gate area {figures['gate_um2']:.1f} um2 of {segments:.0f} segments, "
           f"{100 * figures['gate_um2'] / figures['ringed_um2']:.1f} % of the array with its dummy ring")


def test_bias_mirror_is_the_mirror_primitive(cells, design):
    canvas = cells["csdac9_bias"]
    assert canvas.wiring.check() == []
    names = {instance.cell.name for instance in canvas.top.each_inst()}
    assert "csdac9_bias_mirror" in names
    mirror = canvas.layout.cell("csdac9_bias_mirror")
    segments = [instance for instance in mirror.each_inst() if instance.cell.name.endswith(("_input", "_output"))]
    size = design["record"]["devices"]["bias_mirror"]
    assert len(segments) == 2 * size["count"]


def test_two_row_cell_takes_parts_or_a_block_not_both():
    from cusplace.primitive import LayoutError
    from cusplace.rows import Block, Part, two_row_cell

    part = Part("m1", {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 2},
                {"d": "A", "g": "A", "s": "VSS", "b": "VSS"})
    with pytest.raises(LayoutError, match="either as parts or as one block"):
        two_row_cell("both", [], [part], [], TECH, n_block=Block(lambda layout: None, {}))
    with pytest.raises(LayoutError, match="either as parts or as one block"):
        two_row_cell("neither", [], [], [], TECH)
