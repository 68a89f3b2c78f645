import klayout.db as db
import pytest

from blocks.csdac9 import layout
from blocks.csdac9.schematic import PORTS
from cusplace import guardring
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


def ring_cells(canvas):
    return [cell for cell in canvas.layout.each_cell() if "_ring" in cell.name]


def diffusion_boxes(canvas):
    index = canvas.layout.find_layer(*TECH.layer("diff"))
    return [polygon.bbox() for polygon in db.Region(canvas.top.begin_shapes_rec(index)).merged().each()]


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_port_is_labelled_on_metal_in_the_top_cell(cells, name):
    assert set(PORTS[name]) <= labels(cells[name])


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_ring_is_closed(cells, name):
    canvas = cells[name]
    rings = ring_cells(canvas)
    assert rings
    for ring in rings:
        guarded = db.Box()
        for box in diffusion_boxes(canvas):
            if box.inside(ring.bbox()):
                guarded += box
        assert not guarded.empty(), f"{ring.name} guards no device"
        report = guardring.check_ring(canvas.layout, ring, guarded.to_dtype(canvas.layout.dbu))
        assert report.closed, f"{ring.name}: {report.reason}"


@pytest.mark.parametrize("name", list(layout.CELLS))
def test_every_device_lies_inside_a_ring(cells, name):
    canvas = cells[name]
    inside = [ring.bbox() for ring in ring_cells(canvas)]
    for box in diffusion_boxes(canvas):
        if any(box.inside(ring) for ring in inside):
            continue
        pytest.fail(f"diffusion at {box} is outside every ring of {name}")


def test_lanes_of_the_two_rows_keep_apart():
    lane = layout.Lane("A", 0, 0, "met1", db.Box(0, 0, 1, 1))
    near = layout.Lane("B", layout.LANE_PITCH - 5, 0, "met1", db.Box(0, 0, 1, 1))
    far = layout.Lane("B", layout.LANE_PITCH, 0, "met1", db.Box(0, 0, 1, 1))
    assert layout.lanes_clash([lane], [near])
    assert layout.lanes_clash([near], [lane])
    assert not layout.lanes_clash([lane], [far])
    assert not layout.lanes_clash([far], [lane])


def test_missing_sizing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "SIZING", tmp_path / "none.json")
    with pytest.raises(SystemExit, match="missing"):
        layout.main([])
