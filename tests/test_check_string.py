import dataclasses
import re

import klayout.db as db
import pytest

from blocks.strdac16.layout import string_units
from cusplace import check
from cusplace.resistor_array import place, resistor_array
from cusplace.tech import load

TECH = load("sky130")
SIZE = {"w": 5.73, "l": 8.7, "series": 2, "parallel": 2}


def drawn(path, placement=None):
    layout = db.Layout()
    layout.dbu = 0.001
    resistor_array(layout, string_units(16), SIZE["w"], SIZE["l"], series=2, parallel=2,
                   name="strdac16_string", tech=TECH, placement=placement, feeds=("VREFL", "VREFH"))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def string_gds(tmp_path_factory):
    return drawn(tmp_path_factory.mktemp("string") / "strdac16_string.gds")


def run(path, capsys):
    status = check.main([str(path)])
    return status, capsys.readouterr().out


def misses(out):
    return [line for line in out.splitlines() if " MISS " in line]


def edited(source, target, edit):
    drawing = db.Layout()
    drawing.read(str(source))
    edit(drawing, drawing.top_cells()[0])
    drawing.write(str(target))
    return target


def segment_instances(drawing, top):
    return sorted((instance for instance in top.each_inst() if instance.cell.name.endswith("_segment")),
                  key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))


# DRAWN STRING

def test_drawn_string_passes(string_gds, capsys):
    status, out = run(string_gds, capsys)
    assert status == 0, out
    assert "72 segments in 4 rows and 18 columns, supply VSS" in out
    assert out.count("symmetry ") == 16
    assert "VREFL" in out and "TAP15-VREFH" in out


def test_neighbours_trading_one_segment_fail_with_their_own_message(tmp_path, capsys):
    rows, columns, segments = place(16, 2, 2)
    first = next(index for index, item in enumerate(segments) if item.unit == 0 and item.row == 0)
    second = next(index for index, item in enumerate(segments) if item.unit == 1 and item.row == 0)
    segments[first], segments[second] = (dataclasses.replace(segments[first], column=segments[second].column),
                                         dataclasses.replace(segments[second], column=segments[first].column))
    status, out = run(drawn(tmp_path / "swapped.gds", (rows, columns, segments)), capsys)
    assert status == 1
    found = misses(out)
    assert len(found) == 2
    # One of four segments moves one column, so each centroid moves a quarter of the column pitch.
    quarter = (5.73 + 0.5) / 4
    for line in found:
        assert "not point-symmetric about the resistor array centre within 0.05 um" in line
        offset = float(re.search(r"offset x ([-+][0-9.]+) um", line).group(1))
        assert abs(abs(offset) - quarter) < 0.005


@pytest.mark.parametrize("which, expected", [(0, "7 of 8 row ends hold a dummy"), (-1, "7 of 8 row ends hold a dummy")])
def test_missing_dummy_at_either_end_fails(string_gds, tmp_path, capsys, which, expected):
    def drop(drawing, top):
        instances = segment_instances(drawing, top)
        ends = [instance for instance in instances if instance.trans.disp.x in
                (min(item.trans.disp.x for item in instances), max(item.trans.disp.x for item in instances))]
        ends[which].delete()

    status, out = run(edited(string_gds, tmp_path / "dummy.gds", drop), capsys)
    assert status == 1
    assert expected in out


def test_unit_missing_a_segment_fails(string_gds, tmp_path, capsys):
    def drop(drawing, top):
        instances = segment_instances(drawing, top)
        # The middle of the list is the dummy at the left end of row 3, and the next is a unit's.
        instances[len(instances) // 2 + 1].delete()

    status, out = run(edited(string_gds, tmp_path / "hole.gds", drop), capsys)
    assert status == 1
    assert "where the other units have 4 segments" in out
    assert "63 of 64 inner positions hold a segment" in out


def test_ring_with_a_gap_fails(string_gds, tmp_path, capsys):
    def cut(drawing, top):
        ring = next(instance.cell for instance in top.each_inst() if instance.cell.name.endswith("ptap_ring"))
        tap = db.Region(ring.shapes(drawing.layer(*TECH.layer("tap"))))
        box = tap.bbox()
        gap = db.Box(box.center().x - 500, box.bottom - 10, box.center().x + 500, box.bottom + 2000)
        shapes = ring.shapes(drawing.layer(*TECH.layer("tap")))
        shapes.clear()
        shapes.insert(tap - db.Region(gap))

    status, out = run(edited(string_gds, tmp_path / "open.gds", cut), capsys)
    assert status == 1
    assert "a closed ring has one" in out or "no ptap surrounds the array" in out


def test_string_without_resistor_marker_is_judged_as_a_transistor_array_and_fails(string_gds, tmp_path, capsys):
    def strip(drawing, top):
        for cell in drawing.each_cell():
            cell.shapes(drawing.layer(*TECH.layer("poly_resistor"))).clear()

    status, out = run(edited(string_gds, tmp_path / "bare.gds", strip), capsys)
    assert status == 2
    assert "LAYOUT CHECK FAIL: the array can't be judged" in out
