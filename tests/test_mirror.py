from fractions import Fraction

import klayout.db as db
import pytest

from cusplace.mirror import centroid_offsets, grid, mirror
from cusplace.primitive import LayoutError

PFET = {"model": "pfet_g5v0d10v5", "w": 4.0, "l": 1.0, "fingers": 2}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def gate_centres(layout, cell, tag):
    """Centre of every gate of the cells whose name ends in tag, read from the drawn shapes."""
    poly = layout.layer(66, 20)
    diff = layout.layer(65, 20)
    centres = []
    for instance in cell.each_inst():
        if not instance.cell.name.endswith(tag):
            continue
        gates = (db.Region(instance.cell.begin_shapes_rec(poly)) & db.Region(instance.cell.begin_shapes_rec(diff)))
        box = gates.bbox().transformed(instance.trans)
        centres.append(box.center())
    return centres


# CENTROID

@pytest.mark.parametrize("ratio", [(1, 1), (1, 4), (2, 3)])
def test_both_groups_share_one_centroid(ratio):
    layout = new_layout()
    primitive = mirror(layout, **PFET, ratio=ratio)
    offsets = centroid_offsets(primitive)
    assert offsets == {"input": (Fraction(0), Fraction(0)), "output": (Fraction(0), Fraction(0))}
    placement = primitive.frame["placement"]
    copies = primitive.frame["copies"]
    assert placement.count("input") == ratio[0] * copies
    assert placement.count("output") == ratio[1] * copies

    # The drawn gates agree with the placement: both groups' gate centres average to one point
    inputs = gate_centres(layout, primitive.cell, "_input")
    outputs = gate_centres(layout, primitive.cell, "_output")
    assert len(inputs) == ratio[0] * copies and len(outputs) == ratio[1] * copies
    mean = [(sum(point.x for point in group) / len(group), sum(point.y for point in group) / len(group))
            for group in (inputs, outputs)]
    assert abs(mean[0][0] - mean[1][0]) < 1 and abs(mean[0][1] - mean[1][1]) < 1


def test_cascode_group_is_matched_on_its_own():
    primitive = mirror(new_layout(), "pfet_g5v0d10v5", 8.0, 1.0, 4, ratio=(1, 4), cascode=True)
    offsets = centroid_offsets(primitive)
    assert offsets["input"] == offsets["output"]
    assert offsets["input_cascode"] == offsets["output_cascode"]
    assert offsets["input"][1] < offsets["input_cascode"][1]
    assert primitive.frame["wiring"].check() == []
    nets = {(item.name.rsplit("_", 1)[0], tuple(item.terminals[key] for key in "dgs")) for item in primitive.devices}
    assert nets == {("input", ("IN_MID", "IN", "VDD")), ("output", ("OUT_MID", "IN", "VDD")),
                    ("input_cascode", ("IN", "CASCODE", "IN_MID")), ("output_cascode", ("OUT", "CASCODE", "OUT_MID"))}


def test_nfet_mirror_sits_in_a_ptap_ring_on_its_supply():
    layout = new_layout()
    primitive = mirror(layout, "nfet_g5v0d10v5", 6.0, 2.0, 2, ratio=(1, 1))
    assert primitive.frame["wiring"].check() == []
    assert {item.terminals["s"] for item in primitive.devices} == {"VSS"}
    assert {item.terminals["g"] for item in primitive.devices} == {"IN"}
    assert layout.has_cell(f"{primitive.cell.name}_ptap_ring")
    assert not layout.has_cell(f"{primitive.cell.name}_ntap_ring")
    assert sorted({pin.net for pin in primitive.pins}) == ["IN", "OUT", "VSS"]


def test_record_names_every_segment_once():
    primitive = mirror(new_layout(), **PFET, ratio=(1, 4), copies=2)
    names = [item.name for item in primitive.devices]
    assert len(names) == len(set(names)) == 10
    assert {item.terminals["d"] for item in primitive.devices} == {"IN", "OUT"}


def test_fewest_copies_and_squarest_core():
    assert grid(1, 1) == (2, 2, 2)
    assert grid(1, 4) == (1, 1, 5)
    assert grid(1, 4, copies=2) == (2, 2, 5)
    assert grid(2, 3) == (1, 1, 5)


# REFUSALS

@pytest.mark.parametrize("change, message", [
    ({"ratio": (1, 100)}, "cannot place a 1:100 mirror"),
    ({"ratio": (1, 1), "copies": 1}, "cannot place a 1:1 mirror with 1 copies"),
    ({"ratio": (0, 4)}, "two whole numbers"),
    ({"ratio": (1.5, 4)}, "two whole numbers"),
    ({"w": 0.4}, "below the pfet_g5v0d10v5 minimum"),
    ({"l": 0.4}, "below the pfet_g5v0d10v5 minimum"),
    ({"model": "nokit_pfet"}, "unknown device 'nokit_pfet'"),
    ({"fingers": 0}, "fingers must be 1 or more"),
    ({"fingers": 3, "w": 6.0}, "even number of fingers"),
    ({"nets": {"drain": "X"}}, "unknown mirror 'drain'"),
    ({"w": 4.0, "l": 1.0, "fingers": 2, "cascode": True}, "lanes do not fit"),
])
def test_refused_with_its_message_and_nothing_drawn(change, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        mirror(layout, **(PFET | change))
    assert list(layout.each_cell()) == []
