import time
from fractions import Fraction

import klayout.db as db
import pytest

from cusplace import array
from cusplace.primitive import LayoutError

SOURCES = {**{str(index): 4 for index in range(1, 9)}, "reference": 16}
SEGMENTED = {**{f"T{index}": 8 for index in range(1, 8)}, "L0": 1, "L1": 2, "L2": 4, "reference": 16}
LABELS = {"reference": "R"}
UNIT_NEIGHBOURS = 1
REFERENCE_NEIGHBOURS = 4


def moment_spread(placement):
    """Largest difference of one second moment between two units."""
    moments = [placement.moments(unit) for unit in placement.units]
    return max(max(values) - min(values) for values in zip(*moments))


# CENTROID

@pytest.mark.parametrize("units, rows, columns", [
    ({"A": 2, "B": 2}, 2, 2),
    ({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4),
    ({"A": 2, "B": 6, "C": 8}, 4, 4),
    (SOURCES, 6, 8),
    ({"A": 9}, 3, 3),
    ({"A": 4, "B": 5}, 3, 3),
    ({"A": 3, "B": 4}, 3, 3),
    ({"A": 2, "B": 2}, 3, 5),
])
@pytest.mark.parametrize("ring", [True, False])
def test_every_unit_is_centred_on_the_core(units, rows, columns, ring):
    placement = array.place(units, rows, columns, dummy_ring=ring)
    assert placement.units == tuple(units)
    for unit, count in units.items():
        assert placement.centroid(unit) == (0, 0)
        assert len(placement.positions(unit)) == count


def test_source_array_fills_the_core_and_rings_it_with_dummies():
    placement = array.place(SOURCES, 6, 8)
    assert (placement.grid_rows, placement.grid_columns) == (8, 10)
    assert len(placement.segments) == 48
    assert len(placement.dummies) == 32
    for row, column in placement.dummies:
        assert row in (0, 7) or column in (0, 9)
    assert placement.dummies == tuple(sorted(placement.dummies))


def test_odd_unit_takes_the_centre():
    placement = array.place({"A": 4, "B": 5}, 3, 3)
    assert placement.at(2, 2) == "B"
    assert placement.dummies == tuple(sorted(placement.dummies))
    assert len(placement.dummies) == 16
    assert array.place({"A": 9}, 3, 3).positions("A") == [(row, column) for row in range(1, 4)
                                                          for column in range(1, 4)]


# WEIGHTED UNITS

def mirror(placement, position):
    row, column = position
    return placement.grid_rows - 1 - row, placement.grid_columns - 1 - column


def test_segmented_units_are_centred_but_the_smallest():
    placement = array.place(SEGMENTED, 8, 10)
    print()
    print(placement.text(LABELS))
    for unit, count in SEGMENTED.items():
        assert placement.count(unit) == count
        if count % 2 == 0:
            assert placement.centroid(unit) == (0, 0), unit
    assert len(placement.core_dummies) == 1
    (single,) = placement.positions("L0")
    assert placement.core_dummies == (mirror(placement, single),)
    assert placement.centroid("L0") != (0, 0)


@pytest.mark.parametrize("units, rows, columns, centre, shared", [
    ({"A": 3, "B": 5}, 3, 3, "B", "A"),
    ({"A": 5, "B": 3}, 3, 3, "A", "B"),
    ({"A": 1, "B": 2}, 2, 2, None, "A"),
    ({"A": 2, "B": 3}, 2, 3, None, "B"),
])
def test_an_odd_unit_shares_its_last_pair_with_a_core_dummy(units, rows, columns, centre, shared):
    placement = array.place(units, rows, columns)
    middle = (Fraction(placement.grid_rows - 1, 2), Fraction(placement.grid_columns - 1, 2))
    if centre:
        assert placement.at(*middle) == centre
        assert placement.centroid(centre) == (0, 0)
    (dummy,) = placement.core_dummies
    partners = [position for position in placement.positions(shared) if placement.at(*mirror(placement, position)) is None]
    assert partners == [mirror(placement, dummy)]
    assert placement.count(shared) == units[shared]


def test_the_search_keeps_the_shared_pair_whole():
    for passes in range(4):
        placement = array.place(SEGMENTED, 8, 10, passes=passes)
        (dummy,) = placement.core_dummies
        assert placement.positions("L0") == [mirror(placement, dummy)]
        for unit in SEGMENTED:
            if unit != "L0":
                assert placement.centroid(unit) == (0, 0)


def test_inner_dummies_and_no_ring():
    placement = array.place({"A": 2, "B": 2}, 3, 5, dummy_ring=False)
    assert (placement.grid_rows, placement.grid_columns) == (3, 5)
    assert placement.at(1, 2) is None
    assert len(placement.dummies) == 11
    assert {(row, column) for _, row, column in placement.segments} | set(placement.dummies) == {
        (row, column) for row in range(3) for column in range(5)}


# REFUSALS

@pytest.mark.parametrize("units, rows, columns, message", [
    ({"A": 1, "B": 1, "C": 1}, 2, 2,
     "unit A has 1 segment, unit B has 1 segment, unit C has 1 segment and the core leaves "
     "1 position to dummies: a 2 by 2 core has no centre position, so only one unit can have an odd count"),
    ({"A": 3, "B": 5, "C": 1}, 3, 3,
     "unit A has 3 segments, unit B has 5 segments and unit C has 1 segment: a 3 by 3 core has one centre "
     "position and one pair that a unit can share with a core dummy, so at most two units can have an odd count"),
    ({"A": 3, "B": 3}, 2, 4,
     "unit A has 3 segments and unit B has 3 segments: a 2 by 4 core has no centre position, "
     "so only one unit can have an odd count, sharing a pair with a core dummy"),
    ({"A": 1, "B": 3}, 2, 2, "a 2 by 2 core has no centre position, so only one unit can have an odd count"),
    ({"A": 6, "B": 4}, 3, 3, "10 segments do not fit in a 3 by 3 core of 9 positions"),
    ({"A": 0}, 2, 2, "unit A must have a whole number of at least 1 segment, got 0"),
    ({"A": -2}, 2, 2, "unit A must have a whole number of at least 1 segment, got -2"),
    ({"A": True}, 2, 2, "unit A must have a whole number of at least 1 segment, got True"),
    ({"A": 2.0}, 2, 2, "unit A must have a whole number of at least 1 segment, got 2.0"),
    ({7: 2}, 2, 2, "unit names must be non-empty strings, got 7"),
    ({"": 2}, 2, 2, "unit names must be non-empty strings, got ''"),
    ({}, 2, 2, "units must be a non-empty dict"),
    ({"A": 2}, 0, 2, "rows must be a whole number of at least 1, got 0"),
    ({"A": 2}, 2, True, "columns must be a whole number of at least 1, got True"),
])
def test_impossible_request_is_refused(units, rows, columns, message):
    with pytest.raises(LayoutError, match=message):
        array.place(units, rows, columns)


def test_bad_ring_flag_and_position_are_refused():
    with pytest.raises(LayoutError, match="dummy_ring must be True or False, got 1"):
        array.place({"A": 2}, 1, 2, dummy_ring=1)
    placement = array.place({"A": 2, "B": 2}, 2, 2)
    with pytest.raises(LayoutError, match=r"position \(4, 0\) is outside the 4 by 4 grid"):
        placement.at(4, 0)
    with pytest.raises(LayoutError, match="no unit 'C' in the placement"):
        placement.positions("C")


# DATA

def test_placement_is_repeatable_and_consistent():
    placement = array.place(SOURCES, 6, 8)
    assert array.place(SOURCES, 6, 8) == placement
    for name, row, column in placement.segments:
        assert placement.at(row, column) == name
        assert (row, column) in placement.positions(name)
    for row, column in placement.dummies:
        assert placement.at(row, column) is None
    counted = sum(len(placement.positions(unit)) for unit in placement.units)
    assert counted == len(placement.segments)


def test_moments_are_exact_fractions_about_the_core_centre():
    placement = array.place({"A": 9}, 3, 3)
    assert placement.moments("A") == placement.core_moments() == (Fraction(2, 3), Fraction(2, 3), 0)
    assert all(isinstance(value, Fraction) for value in placement.moments("A"))


# DISPERSION

def test_search_disperses_the_source_array():
    start = array.place(SOURCES, 6, 8, passes=0)
    started = time.perf_counter()
    placement = array.place(SOURCES, 6, 8)
    elapsed = time.perf_counter() - started
    print()
    print(placement.text(LABELS))
    print(f"cost {float(array.cost(start)):.2f} at the start, {float(array.cost(placement)):.2f} "
          f"after the search, place() took {elapsed * 1000:.1f} ms")
    assert elapsed < 1
    assert array.cost(placement) < array.cost(start)
    assert moment_spread(placement) < moment_spread(start)
    for unit in placement.units:
        limit = REFERENCE_NEIGHBOURS if unit == "reference" else UNIT_NEIGHBOURS
        assert placement.neighbours(unit) <= limit, unit


@pytest.mark.parametrize("units, rows, columns", [
    ({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4),
    ({"A": 2, "B": 6, "C": 8}, 4, 4),
    ({"A": 4, "B": 5}, 3, 3),
    (SOURCES, 6, 8),
    (SEGMENTED, 8, 10),
])
def test_more_passes_never_raise_the_cost(units, rows, columns):
    costs = [array.cost(array.place(units, rows, columns, passes=passes)) for passes in range(5)]
    assert costs == sorted(costs, reverse=True)


def test_text_shows_rows_top_first():
    placement = array.place({"A": 4, "B": 5}, 3, 3, dummy_ring=False)
    lines = placement.text().splitlines()
    assert len(lines) == 3
    assert lines[-1].split() == [placement.at(0, column) or "." for column in range(3)]


# DRAWING

SEGMENT = {"model": "pfet_g5v0d10v5", "w": 4.0, "l": 1.0, "fingers": 2}


def drawn(units, rows, columns, size=SEGMENT, dummy_ring=True):
    from cusplace.route import Canvas

    placement = array.place(units, rows, columns, dummy_ring=dummy_ring)
    canvas = Canvas("sample")
    drains = {unit: f"DRAIN_{unit}" for unit in units}
    return placement, canvas, array.draw(canvas, placement, size, drains, "GATE", "VDD", "VSS", "sample")


def gate_boxes(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    return sorted(polygon.bbox() for polygon in (poly & diff).merged().each())


@pytest.mark.parametrize("units, rows, columns", [
    ({"A": 2, "B": 2}, 2, 2),
    ({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4),
])
def test_drawn_gates_stand_where_the_placement_says(tmp_path, units, rows, columns):
    placement, canvas, result = drawn(units, rows, columns)
    path = tmp_path / "sample.gds"
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    gates = gate_boxes(layout, layout.top_cell())
    one = gate_boxes(layout, layout.cell("sample_dummy"))
    pitch_x, pitch_y = result.pitch
    expected = sorted(box.moved(db.Vector(column * pitch_x, row * pitch_y)) for box in one
                      for row in range(placement.grid_rows) for column in range(placement.grid_columns))
    assert gates == expected

    # Each device cell stands at the grid place that the data gives to its unit
    names = {f"sample_{unit}": unit for unit in units} | {"sample_dummy": None}
    seen = 0
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name
        if name not in names:
            continue
        column, left = divmod(instance.trans.disp.x, pitch_x)
        row, low = divmod(instance.trans.disp.y, pitch_y)
        assert (left, low) == (0, 0)
        assert placement.at(row, column) == names[name]
        seen += 1
    assert seen == placement.grid_rows * placement.grid_columns


def test_drawn_wiring_is_clean_and_the_units_matched():
    placement, _, result = drawn({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4)
    assert result.wiring.check() == []
    matched = result.wiring.matched([f"DRAIN_{unit}" for unit in placement.units])
    assert matched["equal"], [report.line() for report in matched["reports"].values()]


@pytest.mark.parametrize("case, message", [
    ("nfet", "supply and substrate must be one net"),
    ("no ring", "needs the dummy ring"),
    ("core dummy off the supply", "keep core dummies in rows on the supply"),
    ("one column", "two active columns"),
    ("odd fingers", "even number of fingers"),
])
def test_drawing_refuses_what_it_cannot_draw(case, message):
    units, rows, columns, size, ring = {"A": 2, "B": 2}, 2, 2, SEGMENT, True
    if case == "nfet":
        size = SEGMENT | {"model": "nfet_g5v0d10v5"}
    elif case == "no ring":
        ring = False
    elif case == "core dummy off the supply":
        placement = array.place({"A": 2, "B": 1}, 1, 4)
        with pytest.raises(LayoutError, match=message):
            drawn_with(placement, sources={"A": "SOURCE", "B": "SOURCE"})
        return
    elif case == "one column":
        units, rows, columns = {"A": 2}, 2, 1
    elif case == "odd fingers":
        size = SEGMENT | {"w": 6.0, "fingers": 3}
    with pytest.raises(LayoutError, match=message):
        drawn(units, rows, columns, size, ring)


# PATTERNS, GATES AND SOURCES

def test_pattern_keeps_the_rows_it_is_given():
    placement = array.pattern([["A", "B", "B", "A"], ["B", "A", "A", "B"]])
    assert placement.text().splitlines()[1:3] == [". B A A B .", ". A B B A ."]
    assert placement.centroid("A") == placement.centroid("B") == (0, 0)


@pytest.mark.parametrize("rows, message", [
    ([], "non-empty list"),
    ([["A", "B"], ["A"]], "every row needs 2"),
    ([["A", ""]], "non-empty strings"),
])
def test_pattern_refuses_a_ragged_or_empty_grid(rows, message):
    with pytest.raises(LayoutError, match=message):
        array.pattern(rows)


def drawn_with(placement, size=SEGMENT, **nets):
    from cusplace.route import Canvas

    canvas = Canvas("sample")
    drains = nets.pop("drains", {unit: f"DRAIN_{unit}" for unit in placement.units})
    supply, substrate = ("VSS", "VSS") if size["model"].startswith("nfet") else ("VDD", "VSS")
    return canvas, array.draw(canvas, placement, size, drains, "GATE", supply, substrate, "sample", **nets)


@pytest.mark.parametrize("gates", [None, {"A": "GATE_A", "B": "GATE_B"}])
def test_a_core_dummy_is_drawn_and_wired(tmp_path, gates):
    placement = array.place({"A": 4, "B": 3}, 2, 4)
    size = SEGMENT | {"w": 8.0, "fingers": 4}
    canvas, result = drawn_with(placement, size, **({"gates": gates} if gates else {}))
    assert result.wiring.check() == []
    layout = canvas.layout
    (dummy,) = placement.core_dummies
    pitch_x, pitch_y = result.pitch
    placed = {(instance.trans.disp.y // pitch_y, instance.trans.disp.x // pitch_x): instance.cell.name
              for instance in canvas.top.each_inst()}
    assert placed[dummy] == ("sample_dummy" if gates else "sample_core_dummy")
    assert sum(name == "sample_core_dummy" for name in placed.values()) == (0 if gates else 1)
    assert layout.cell("sample_core_dummy") is None if gates else layout.cell("sample_core_dummy") is not None


def test_gate_may_be_a_drain_for_a_diode():
    placement = array.place({"A": 2, "B": 2}, 2, 2)
    canvas, result = drawn_with(placement, drains={"A": "GATE", "B": "OUT"})
    assert result.wiring.check() == []
    assert list(result.frame["tracks"]) == ["GATE", "OUT"]


def test_gates_of_their_own_take_lanes_of_equal_length():
    placement = array.pattern([["A", "B", "B", "A"], ["B", "A", "A", "B"]])
    size = SEGMENT | {"w": 8.0, "fingers": 4}
    _, result = drawn_with(placement, size, gates={"A": "GATE_A", "B": "GATE_B"})
    assert result.wiring.check() == []
    assert result.wiring.matched(["GATE_A", "GATE_B"])["equal"]
    assert set(result.frame["tracks"]) == {"DRAIN_A", "DRAIN_B", "GATE_A", "GATE_B"}


def test_a_shared_source_off_the_supply_comes_out_on_the_straps():
    placement = array.pattern([["A", "B", "B", "A"], ["B", "A", "A", "B"]])
    size = {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 1.0, "fingers": 4}
    _, result = drawn_with(placement, size, gates={"A": "GATE_A", "B": "GATE_B"},
                           sources={"A": "TAIL", "B": "TAIL"})
    assert result.wiring.check() == []
    assert result.frame["strap_net"] == "TAIL"
    assert "TAIL" not in result.frame["tracks"]


def test_a_row_of_mixed_sources_takes_source_lanes():
    placement = array.pattern([["A", "B", "B", "A"]])
    size = SEGMENT | {"w": 8.0, "fingers": 4}
    _, result = drawn_with(placement, size, sources={"A": "SOURCE_A", "B": "SOURCE_B"})
    assert result.wiring.check() == []
    assert result.frame["strap_net"] == "VDD"
    assert {"SOURCE_A", "SOURCE_B"} <= set(result.frame["tracks"])


def test_two_strapped_source_nets_are_refused():
    placement = array.pattern([["A", "A"], ["B", "B"]])
    with pytest.raises(LayoutError, match="at most one source net"):
        drawn_with(placement, sources={"A": "SOURCE_A", "B": "SOURCE_B"})


@pytest.mark.parametrize("nets, message", [
    ({"drains": {"A": "X", "B": "X"}}, "a drain net of its own"),
    ({"drains": {"A": "VDD", "B": "X"}}, "must all differ"),
    ({"sources": {"A": "DRAIN_A"}}, "is also its drain or gate"),
    ({"sources": {"A": "VSS"}}, "would short the well"),
])
def test_nets_that_cannot_be_wired_are_refused(nets, message):
    with pytest.raises(LayoutError, match=message):
        drawn_with(array.place({"A": 2, "B": 2}, 2, 2), **nets)
