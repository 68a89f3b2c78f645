from collections import Counter

import klayout.db as db
import pytest

from cusplace.primitive import LayoutError
from cusplace.resistor_array import centroids, place, resistor_array
from cusplace.tech import load

TECH = load("sky130")


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def chain(count):
    taps = ["LOW", *(f"T{index}" for index in range(1, count)), "HIGH"]
    return list(zip(taps, taps[1:]))


# PLACEMENT

@pytest.mark.parametrize("count, series, parallel", [(16, 2, 2), (5, 1, 2), (3, 2, 1), (4, 3, 2), (2, 2, 3)])
def test_every_unit_is_point_symmetric(count, series, parallel):
    rows, columns, segments = place(count, series, parallel)
    units = [segment for segment in segments if segment.unit is not None]
    assert Counter(segment.unit for segment in units) == {unit: series * parallel for unit in range(count)}
    for unit, (x, y) in centroids(segments, (1000, 1000), rows, columns).items():
        assert (x, y) == (0.0, 0.0), unit
    places = {(segment.row, segment.column): segment for segment in units}
    for (row, column), segment in places.items():
        mirror = places[(rows - 1 - row, columns - 1 - column)]
        assert mirror.unit == segment.unit
        assert mirror.start_at_bottom != segment.start_at_bottom


def test_every_row_ends_in_a_dummy_and_the_core_is_full():
    rows, columns, segments = place(16, 2, 2)
    owners = {(segment.row, segment.column): segment.unit for segment in segments}
    assert len(owners) == len(segments) == rows * columns
    for row in range(rows):
        assert owners[(row, 0)] is None and owners[(row, columns - 1)] is None
        assert all(owners[(row, column)] is not None for column in range(1, columns - 1))


# REFUSALS

@pytest.mark.parametrize("units, series, parallel, reason", [
    (chain(4), 1, 1, "has no point-symmetric place"),
    (chain(4), 3, 1, "has no point-symmetric place"),
    ([], 2, 2, "non-empty list"),
    ([("A", "A")], 2, 2, "both ends on A"),
    ([("A",)], 2, 2, "must be a pair of nets"),
    (chain(4), 0, 2, "series must be a whole number"),
    (chain(4), 2, True, "parallel must be a whole number"),
    ([("A", "VSS")], 2, 2, "substrate VSS is also a unit end"),
])
def test_refused_with_its_reason_and_no_cell(units, series, parallel, reason):
    layout = fresh()
    with pytest.raises(LayoutError, match=reason):
        resistor_array(layout, units, 5.73, 8.7, series=series, parallel=parallel)
    assert layout.cells() == 0


def test_unknown_width_refused_before_drawing():
    layout = fresh()
    with pytest.raises(LayoutError, match="not a width"):
        resistor_array(layout, chain(2), 4.0, 8.7, series=2, parallel=1)
    assert layout.cells() == 0


# DRAWN ARRAY

LAYOUT = fresh()


@pytest.fixture(scope="module")
def drawn():
    return resistor_array(LAYOUT, chain(6), 5.73, 8.7, series=2, parallel=2, name="string6")


def test_record_holds_every_segment_with_its_nets(drawn):
    assert len(drawn.devices) == 24
    names = {device.name: device.terminals for device in drawn.devices}
    assert names["R1_1_1"] == {"r0": "LOW", "r1": "U1_1_1", "sub": "VSS"}
    assert names["R1_1_2"] == {"r0": "U1_1_1", "r1": "T1", "sub": "VSS"}
    assert names["R6_2_2"] == {"r0": "U6_2_1", "r1": "HIGH", "sub": "VSS"}
    assert all(device.model == "res_xhigh_po" and device.w == 5.73 and device.l == 8.7 for device in drawn.devices)


def test_every_unit_end_has_a_labelled_pin_and_the_ring_is_a_pin(drawn):
    pins = Counter(pin.net for pin in drawn.pins)
    assert set(pins) == {"LOW", "HIGH", "VSS", *(f"T{index}" for index in range(1, 6))}
    assert pins["VSS"] == 4
    labels = db.Texts(drawn.cell.shapes(LAYOUT.layer(*TECH.layer("met2.label"))))
    assert sorted(text.string for text in labels.each()) == sorted(
        ["LOW", "HIGH", *(f"T{index}" for index in range(1, 6))])


def test_routing_leaves_no_short_or_open(drawn):
    router = drawn.frame["router"]
    assert router.wiring.check(router.obstacles, router.owned) == []
    assert set(router.routed) == {net for device in drawn.devices for net in device.terminals.values()} - {"VSS"}


def test_centroids_of_the_drawn_units_are_at_the_centre(drawn):
    assert all(abs(x) < 1e-9 and abs(y) < 1e-9 for x, y in drawn.frame["centroids"].values())


# UNITS OF THEIR OWN LENGTH

def test_a_shorter_unit_sits_centred_in_its_places():
    layout = fresh()
    lengths = [8.7, 7.83, 8.7, 8.7]
    drawn = resistor_array(layout, chain(4), 5.73, lengths, series=2, parallel=2, name="short")
    assert {device.l for device in drawn.devices if device.name.startswith("R2_")} == {7.83}
    assert {device.l for device in drawn.devices if not device.name.startswith("R2_")} == {8.7}
    assert drawn.frame["router"].check() == []
    centres = {}
    for instance in drawn.cell.each_inst():
        if "segment" in instance.cell.name:
            centre = instance.cell.bbox().transformed(instance.trans).center().y
            centres.setdefault(instance.cell.name, set()).add(centre)
    rows = centres.pop("short_segment")
    assert list(centres) == ["short_segment_l7830"]
    assert all(min(abs(centre - row) for row in rows) <= 5 for centre in centres["short_segment_l7830"])


def test_lengths_for_every_unit_or_refused():
    layout = fresh()
    with pytest.raises(LayoutError, match="3 lengths given for 4 units"):
        resistor_array(layout, chain(4), 5.73, [8.7, 8.7, 8.7], series=2, parallel=2)
    assert not list(layout.each_cell())
