import dataclasses
import re

import klayout.db as db
import pytest

from blocks.csdac9 import layout
from cusplace import array, check
from cusplace.check import LayoutCheckError, Segment, find_array
from cusplace.tech import load

TECH = load("sky130")
PITCH = (10.0, 12.0)
CORE = ["ABBA", "BAAB"]


# SYNTHETIC ARRAYS

def segment(row, column, unit, dx=0.0):
    x, y = column * PITCH[0] + dx, row * PITCH[1]
    box = db.DBox(x - 3, y - 4, x + 3, y + 4)
    if unit is None:
        return Segment(box, 2, 10.0, 5.0, frozenset({"VDD"}), frozenset({"VDD"}))
    return Segment(box, 2, 10.0, 5.0, frozenset({"VBP"}), frozenset({"VDD", f"DRAIN_{unit}"}))


def synthetic(shift=None, leave_out=()):
    """The two-row core in a ring of dummies; shift moves every segment of one unit in x."""
    shift = shift or {}
    segments = []
    for row in range(len(CORE) + 2):
        for column in range(len(CORE[0]) + 2):
            inside = 0 < row <= len(CORE) and 0 < column <= len(CORE[0])
            unit = CORE[row - 1][column - 1] if inside else None
            if (row, column) not in leave_out:
                segments.append(segment(row, column, unit, shift.get(unit, 0.0)))
    return segments


def arrayed(segments):
    return find_array(check.Extraction(segments, [], {}, db.Region(), 0.001))


def by_name(items):
    return {(item.check, item.name): item for item in items}


# CENTROID

@pytest.mark.parametrize("offset, passes", [(0.04, True), (0.06, False), (-0.04, True), (-0.06, False)])
def test_unit_offset_either_side_of_the_limit(offset, passes):
    items = by_name(check.centroid_items(arrayed(synthetic({"A": offset}))))
    assert items[("centroid", "DRAIN_A")].passed is passes
    assert f"offset x {offset:+.3f} um" in items[("centroid", "DRAIN_A")].text
    assert items[("centroid", "DRAIN_B")].passed


@pytest.mark.parametrize("moved", ["A", "B"])
def test_units_in_both_orders_give_the_same_verdict(moved):
    segments = synthetic({moved: 0.06})
    forward = [item.line() for item in check.centroid_items(arrayed(segments))]
    backward = [item.line() for item in check.centroid_items(arrayed(list(reversed(segments))))]
    assert forward == backward
    assert [line for line in forward if "MISS" in line] == [
        line for line in forward if f"DRAIN_{moved} " in line]


def test_swapped_neighbours_move_both_centroids_a_quarter_pitch(tmp_path, design, capsys):
    # One of four segments moves one column, so each unit's centroid moves a quarter of a pitch.
    placement = array.place(layout.array_units(design["record"]), 6, layout.ARRAY_COLUMNS)
    owners = {(row, column): unit for unit, row, column in placement.segments}
    first, second = next(((row, column), (row, column + 1)) for (row, column), unit in sorted(owners.items())
                         if unit != "reference" and owners.get((row, column + 1)) not in (None, "reference", unit))
    left, right = owners[first], owners[second]
    moved = {first: second, second: first}
    swapped = dataclasses.replace(placement, segments=tuple(
        (unit, *moved.get((row, column), (row, column))) for unit, row, column in placement.segments))
    canvas = layout.array_cell(design["record"])
    original = canvas.array.pitch[0] * canvas.layout.dbu
    place = array.place
    try:
        array.place = lambda *arguments, **options: swapped
        canvas = layout.array_cell(design["record"])
    finally:
        array.place = place
    path = tmp_path / "swapped.gds"
    canvas.write(path)
    assert check.main([str(path)]) == 1
    output = capsys.readouterr().out
    quarter = original / 4
    assert f"CASCODE_SOURCE{left} " in output and f"CASCODE_SOURCE{right} " in output
    offsets = {}
    for unit in (left, right):
        line = next(line for line in output.splitlines() if f"centroid  CASCODE_SOURCE{unit} " in line)
        x, y = (float(value) for value in re.search(r"offset x ([-+.\d]+) um, y ([-+.\d]+) um", line).groups())
        offsets[unit] = (x, y)
    assert offsets[left] == pytest.approx((quarter, 0.0), abs=0.001)
    assert offsets[right] == pytest.approx((-quarter, 0.0), abs=0.001)
    assert quarter == pytest.approx(3.4, abs=0.01)


# WEIGHTED UNITS
# C has one segment and shares its pair with the core dummy D.
WEIGHTED = ["ABCA", "ADBA"]


def weighted(shift=None, rows=WEIGHTED):
    shift = shift or {}
    segments = []
    for row in range(len(rows) + 2):
        for column in range(len(rows[0]) + 2):
            inside = 0 < row <= len(rows) and 0 < column <= len(rows[0])
            unit = rows[row - 1][column - 1] if inside else None
            if unit == "D":
                x, y = column * PITCH[0] + shift.get("D", 0.0), row * PITCH[1]
                segments.append(Segment(db.DBox(x - 3, y - 4, x + 3, y + 4), 2, 10.0, 5.0, frozenset({"VBP"}),
                                        frozenset({"VDD"})))
            else:
                segments.append(segment(row, column, unit, shift.get(unit, 0.0)))
    return segments


def test_weighted_array_passes_with_the_odd_unit_as_a_figure():
    built = arrayed(weighted())
    items = by_name(check.centroid_items(built) + check.dummy_items(built))
    assert all(item.passed for item in items.values())
    single = items[("centroid", "DRAIN_C")]
    assert single.figure
    assert "1 segment, offset x +5.000 um, y -6.000 um" in single.text
    assert "offset x +0.000 um, y +0.000 um" in items[("centroid", "odd units with dummies")].text
    assert "8 of 8 inner positions hold a segment, 1 of them a core dummy" in items[("dummies", "inner positions")].text
    assert set(check.units(built)) == {"DRAIN_A", "DRAIN_B", "DRAIN_C"}


@pytest.mark.parametrize("shift, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_odd_unit_and_core_dummy_either_side_of_the_limit(shift, passes):
    items = by_name(check.centroid_items(arrayed(weighted({"C": shift}))))
    assert items[("centroid", "odd units with dummies")].passed is passes
    assert f"offset x {shift / 2:+.3f} um" in items[("centroid", "odd units with dummies")].text
    assert items[("centroid", "DRAIN_C")].passed


def test_an_even_unit_off_the_centre_fails_beside_an_odd_one():
    items = by_name(check.centroid_items(arrayed(weighted({"B": 0.06, "C": 3.0}))))
    assert not items[("centroid", "DRAIN_B")].passed
    assert items[("centroid", "DRAIN_C")].passed
    assert not items[("centroid", "odd units with dummies")].passed


@pytest.mark.parametrize("moved", ["B", "D"])
def test_weighted_units_in_both_orders_give_the_same_verdict(moved):
    segments = weighted({moved: 0.12})
    forward = [item.line() for item in check.centroid_items(arrayed(segments))]
    backward = [item.line() for item in check.centroid_items(arrayed(list(reversed(segments))))]
    assert forward == backward
    missed = {line.split()[1] for line in forward if "MISS" in line}
    assert missed == ({"DRAIN_B"} if moved == "B" else {"odd"})


def test_core_dummy_on_the_outer_ring_fails():
    segments = [item for item in weighted() if (item.x, item.y) != (2 * PITCH[0], 0.0)]
    x = 2 * PITCH[0]
    segments.append(Segment(db.DBox(x - 3, -4, x + 3, 4), 2, 10.0, 5.0, frozenset({"VBP"}), frozenset({"VDD"})))
    items = by_name(check.dummy_items(arrayed(segments)))
    assert "unit segments at row 1 column 3" in items[("dummies", "outer ring")].text


# DUMMIES

def test_one_missing_dummy_fails():
    items = by_name(check.dummy_items(arrayed(synthetic(leave_out={(0, 3)}))))
    assert not items[("dummies", "outer ring")].passed
    assert "none at row 1 column 4" in items[("dummies", "outer ring")].text


def test_unit_segment_on_the_outer_ring_fails():
    segments = synthetic(leave_out={(0, 2)}) + [segment(0, 2, "A")]
    items = by_name(check.dummy_items(arrayed(segments)))
    assert "unit segments at row 1 column 3" in items[("dummies", "outer ring")].text


def test_full_synthetic_array_passes():
    built = arrayed(synthetic())
    assert all(item.passed for item in check.centroid_items(built) + check.dummy_items(built))


# GDS CASES

@pytest.fixture(scope="module")
def array_gds(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "csdac9_array.gds"
    layout.array_cell(design["record"]).write(path)
    return path


def edited(source, target, edit):
    drawing = db.Layout()
    drawing.read(str(source))
    edit(drawing)
    drawing.write(str(target))
    return target


def ring_frame(drawing, kind):
    """Outer box and hole box of the array's ring of one kind, in database units."""
    cell = drawing.cell(f"csdac9_array_{kind}_ring")
    tap = db.Region(cell.shapes(drawing.layer(*TECH.layer("tap")))).merged()
    polygon = next(tap.each())
    return cell, polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


def cut_ring(drawing, kind, box):
    cell, _, _ = ring_frame(drawing, kind)
    for index in drawing.layer_indexes():
        shapes = cell.shapes(index)
        drawn = db.Region(shapes)
        if not drawn.is_empty():
            shapes.clear()
            shapes.insert(drawn - db.Region(box))


def run(path, capsys):
    status = check.main([str(path)])
    return status, capsys.readouterr().out


def test_drawn_array_passes(array_gds, capsys):
    status, output = run(array_gds, capsys)
    assert status == 0, output
    assert "80 segments in 8 rows and 10 columns" in output


def test_single_missing_dummy_in_the_gds_fails(array_gds, tmp_path, capsys):
    def drop(drawing):
        top = drawing.cell("csdac9_array")
        dummy = drawing.cell("csdac9_array_dummy").cell_index()
        instance = next(instance for instance in top.each_inst() if instance.cell_index == dummy)
        instance.delete()
    status, output = run(edited(array_gds, tmp_path / "dummy.gds", drop), capsys)
    assert status == 1
    assert re.search(r"outer ring +MISS +31 of 32 positions", output)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("where", ["side", "corner"])
def test_ring_with_a_gap_fails(array_gds, tmp_path, capsys, kind, where):
    def gap(drawing):
        _, outer, hole = ring_frame(drawing, kind)
        if where == "side":
            middle = outer.center().y
            box = db.Box(outer.left - 100, middle - 100, hole.left + 100, middle + 100)
        else:
            box = db.Box(outer.left - 100, outer.bottom - 100, hole.left + 200, hole.bottom + 200)
        cut_ring(drawing, kind, box)
    status, output = run(edited(array_gds, tmp_path / f"{kind}_{where}.gds", gap), capsys)
    assert status == 1
    assert f"{kind} ring" in output
    assert re.search(rf"{kind} ring +MISS +the {kind} around the array is one polygon with 0 holes", output)


def strip_contacts(drawing, kind, part):
    """Removes the ring's tap contacts that touch the box part(outer, hole) gives."""
    cell, outer, hole = ring_frame(drawing, kind)
    area = db.Region(part(outer, hole))
    licon = cell.shapes(drawing.layer(*TECH.layer("licon1")))
    for shape in list(licon.each()):
        if area.interacting(db.Region(shape.polygon)).count():
            licon.erase(shape)


def test_ring_without_contacts_along_one_side_fails(array_gds, tmp_path, capsys):
    def strip(drawing):
        strip_contacts(drawing, "ptap", lambda outer, hole: db.Box(outer.left, outer.bottom, hole.left, outer.top))
    status, output = run(edited(array_gds, tmp_path / "contacts.gds", strip), capsys)
    assert status == 1
    assert re.search(r"ptap ring +pass", output)
    assert re.search(r"ptap contacts +MISS .* on the left side", output)


def test_contact_gap_just_past_the_limit(array_gds, tmp_path, capsys):
    # Removing the tap contacts along a run of 1.1 um of the bottom side opens a gap past 1 um.
    def strip(drawing):
        strip_contacts(drawing, "ptap", lambda outer, hole: db.Box(outer.center().x - 550, outer.bottom,
                                                                   outer.center().x + 550, hole.bottom))
    status, output = run(edited(array_gds, tmp_path / "run.gds", strip), capsys)
    assert status == 1
    gap = float(re.search(r"ptap contacts +MISS .* without a tap contact ([\d.]+) um on the bottom", output).group(1))
    assert 1.0 < gap < 1.6


# UNREADABLE OR EMPTY INPUT

def test_missing_gds_fails(tmp_path, capsys):
    status, output = run(tmp_path / "none.gds", capsys)
    assert status == 2
    assert "does not exist" in output


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    status, output = run(path, capsys)
    assert status == 2
    assert "error:" in output


def test_empty_gds_fails(tmp_path, capsys):
    drawing = db.Layout()
    drawing.create_cell("empty")
    path = tmp_path / "empty.gds"
    drawing.write(str(path))
    status, output = run(path, capsys)
    assert status == 2
    assert "is empty" in output


def test_gds_without_the_array_fails(design, tmp_path, capsys):
    path = tmp_path / "bias.gds"
    layout.bias_cell(design["record"]).write(path)
    status, output = run(path, capsys)
    assert status == 2
    assert "too few for an array" in output


def test_no_transistor_fails():
    with pytest.raises(LayoutCheckError, match="no pfet_g5v0d10v5 transistor"):
        arrayed([])
