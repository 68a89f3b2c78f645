import klayout.db as db
import pytest

from cusplace import device, guardring, tech
from cusplace.primitive import LayoutError

TECH = tech.load("sky130")
INNER = db.DBox(0, 0, 6, 4)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name))))


def cut_tap(layout, cell, gap):
    index = layout.layer(*TECH.layer("tap"))
    tap = db.Region(cell.shapes(index)) - db.Region(gap.to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(tap)


# RING

@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ring_is_closed_and_contacted_on_every_side(kind):
    layout = new_layout()
    primitive = guardring.ring(layout, kind, INNER, "guard")
    cell = primitive.cell
    report = guardring.check_ring(layout, cell.name, INNER)
    assert report.closed, report.reason
    for name in ("li1", "met1"):
        merged = list(region(layout, cell, name).merged().each())
        assert len(merged) == 1 and merged[0].holes() == 1
    hole = db.Region(db.Polygon(list(merged[0].each_point_hole(0))))
    licons = region(layout, cell, "licon1") - hole
    outer = cell.dbbox()
    for side in (db.DBox(outer.left, outer.bottom, outer.right, INNER.bottom),
                 db.DBox(outer.left, INNER.top, outer.right, outer.top),
                 db.DBox(outer.left, INNER.bottom, INNER.left, INNER.top),
                 db.DBox(INNER.right, INNER.bottom, outer.right, INNER.top)):
        assert licons.interacting(db.Region(side.to_itype(layout.dbu))).count() > 5
    assert primitive.nets == {"guard"}
    assert {(pin.net, pin.layer) for pin in primitive.pins} == {("guard", "met1")}


def test_ntap_ring_well_covers_everything_inside():
    layout = new_layout()
    cell = guardring.ring(layout, "ntap", INNER, "vdd").cell
    well = region(layout, cell, "nwell")
    assert (db.Region(cell.bbox()) - well).is_empty()
    assert (well - region(layout, cell, "hvi")).is_empty()


def test_ptap_ring_has_no_well():
    layout = new_layout()
    cell = guardring.ring(layout, "ptap", INNER, "vss").cell
    assert region(layout, cell, "nwell").is_empty()
    assert (region(layout, cell, "tap") - region(layout, cell, "psdm")).is_empty()


@pytest.mark.parametrize("kind, box, width, spacing, message", [
    ("xtap", INNER, None, None, "unknown tap kind 'xtap'"),
    ("ntap", INNER, 0.285, None, "ring width = 0.285 um is below the minimum of 0.29 um"),
    ("ntap", db.DBox(0, 0, 6.0025, 4), None, None, "inner box right = 6.0025 um is off the"),
    ("ptap", db.DBox(0, 0, 0.5, 4), None, 0, "ring too small for a licon1"),
    ("ptap", (0, 0, 6, 4), None, None, "inner box must be"),
    ("ptap", INNER, None, -0.1, "ring spacing must not be negative"),
])
def test_bad_ring_fails_and_draws_nothing(kind, box, width, spacing, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        guardring.ring(layout, kind, box, "vss", width=width, spacing=spacing)
    assert layout.cells() == 0


# CLOSED RING CHECK

def test_ring_with_a_gap_is_open():
    layout = new_layout()
    cell = guardring.ring(layout, "ptap", INNER, "vss").cell
    outer = cell.dbbox()
    cut_tap(layout, cell, db.DBox(3.0, outer.bottom - 1, 3.2, INNER.bottom))
    report = guardring.check_ring(layout, cell.name, INNER)
    assert not report.closed
    assert (report.polygons, report.holes) == (1, 0)
    assert "0 holes" in report.reason


def test_ring_cut_twice_is_two_polygons():
    layout = new_layout()
    cell = guardring.ring(layout, "ntap", INNER, "vdd").cell
    outer = cell.dbbox()
    cut_tap(layout, cell, db.DBox(3.0, outer.bottom - 1, 3.2, INNER.bottom))
    cut_tap(layout, cell, db.DBox(3.0, INNER.top, 3.2, outer.top + 1))
    report = guardring.check_ring(layout, cell, INNER)
    assert not report.closed
    assert report.polygons == 2


def test_box_outside_the_hole_is_not_guarded():
    layout = new_layout()
    cell = guardring.ring(layout, "ntap", INNER, "vdd").cell
    report = guardring.check_ring(layout, cell.name, db.DBox(0, 0, 9, 4))
    assert not report.closed
    assert "not inside" in report.reason


def test_ring_inside_a_top_cell_is_read_through_the_hierarchy():
    layout = new_layout()
    top = layout.create_cell("TOP")
    ring_cell = guardring.ring(layout, "ntap", INNER, "vdd").cell
    top.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans(db.DVector(10, 0))))
    assert guardring.check_ring(layout, "TOP", INNER.moved(10, 0)).closed
    assert not guardring.check_ring(layout, "TOP", INNER).closed


def test_missing_cell_fails():
    layout = new_layout()
    guardring.ring(layout, "ntap", INNER, "vdd")
    with pytest.raises(LayoutError, match="no cell 'nosuch'"):
        guardring.check_ring(layout, "nosuch", INNER)


def test_layout_without_tap_layer_fails():
    layout = new_layout()
    cell = layout.create_cell("BARE")
    cell.shapes(layout.layer(*TECH.layer("met1"))).insert(db.DBox(0, 0, 1, 1))
    with pytest.raises(LayoutError, match="no tap layer"):
        guardring.check_ring(layout, "BARE", INNER)


def test_cell_with_empty_tap_layer_fails():
    layout = new_layout()
    device.tap(layout, "ptap", 0.29, 2, "vss")
    cell = layout.create_cell("EMPTY")
    cell.shapes(layout.layer(*TECH.layer("met1"))).insert(db.DBox(0, 0, 1, 1))
    with pytest.raises(LayoutError, match="empty tap layer"):
        guardring.check_ring(layout, "EMPTY", INNER)


def test_garbled_box_fails():
    layout = new_layout()
    cell = guardring.ring(layout, "ntap", INNER, "vdd").cell
    with pytest.raises(LayoutError, match="inner box must be"):
        guardring.check_ring(layout, cell.name, "0 0 6 4")
