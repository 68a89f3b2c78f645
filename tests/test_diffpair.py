from fractions import Fraction

import klayout.db as db
import pytest

from cusplace.diffpair import diffpair
from cusplace.primitive import LayoutError

NFET = {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 1.0, "fingers": 4}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# PLACEMENT

def test_quad_is_abba_over_baab_with_one_centroid():
    primitive = diffpair(new_layout(), **NFET)
    placement = primitive.frame["placement"]
    core = [[placement.at(row, column) for column in range(1, 5)] for row in (1, 2)]
    assert core == [["a", "b", "b", "a"], ["b", "a", "a", "b"]]
    assert placement.centroid("a") == placement.centroid("b") == (Fraction(0), Fraction(0))
    assert placement.neighbours("a") == placement.neighbours("b")


@pytest.mark.parametrize("quads, tail_rows", [(1, 0), (2, 0), (1, 1), (2, 2)])
def test_sides_match_in_centroid_and_wiring(quads, tail_rows):
    primitive = diffpair(new_layout(), **NFET, quads=quads, tail_rows=tail_rows)
    placement = primitive.frame["placement"]
    assert placement.centroid("a") == placement.centroid("b")
    wiring = primitive.frame["wiring"]
    assert wiring.check() == []
    for pair in (["DP", "DN"], ["INP", "INN"]):
        matched = wiring.matched(pair)
        assert matched["equal"], [report.line() for report in matched["reports"].values()]
    if tail_rows:
        # The tail stands below the pair on its axis, all of its rows full width
        tail = placement.positions("tail")
        assert placement.centroid("tail")[0] == 0
        assert max(row for row, _ in tail) < min(row for row, _ in placement.positions("a"))
        assert len(tail) == 4 * quads * tail_rows


def test_record_gives_each_side_its_gate_and_drain():
    primitive = diffpair(new_layout(), **NFET, tail_rows=1)
    seen = {(item.name.rsplit("_", 1)[0], tuple(item.terminals[key] for key in "dgsb")) for item in primitive.devices}
    assert seen == {("a", ("DP", "INP", "TAIL", "VSS")), ("b", ("DN", "INN", "TAIL", "VSS")),
                    ("tail", ("TAIL", "VBN", "VSS", "VSS"))}
    assert len(primitive.devices) == 12


def test_pfet_pair_has_its_well_on_the_supply():
    layout = new_layout()
    primitive = diffpair(layout, "pfet_g5v0d10v5", 8.0, 1.0, 4)
    assert primitive.frame["wiring"].check() == []
    assert {item.terminals["b"] for item in primitive.devices} == {"VDD"}
    assert layout.has_cell(f"{primitive.cell.name}_ntap_ring")
    assert layout.has_cell(f"{primitive.cell.name}_ptap_ring")


# REFUSALS

@pytest.mark.parametrize("change, message", [
    ({"quads": 0}, "quads must be a whole number from 1"),
    ({"tail_rows": -1}, "tail_rows must be a whole number from 0"),
    ({"w": 0.4, "fingers": 2}, "below the nfet_g5v0d10v5 minimum"),
    ({"model": "nokit_nfet"}, "unknown device 'nokit_nfet'"),
    ({"fingers": 0}, "fingers must be 1 or more"),
    ({"fingers": 1}, "even number of fingers"),
    ({"nets": {"plus": ""}}, "must be a name"),
    ({"w": 4.0, "fingers": 2, "tail_rows": 1}, "lanes do not fit"),
])
def test_refused_with_its_message_and_nothing_drawn(change, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        diffpair(layout, **(NFET | change))
    assert list(layout.each_cell()) == []
