import klayout.db as db
import pytest

from cusplace.primitive import LayoutError
from cusplace.route import box_nm
from cusplace.switch_tree import columns, switch_tree, switches
from cusplace.tech import load

TECH = load("sky130")
NFET = {"model": "nfet_g5v0d10v5", "w": 3.0, "l": 0.5, "fingers": 1}
PFET = {"model": "pfet_g5v0d10v5", "w": 6.0, "l": 0.5, "fingers": 1}
SWITCH = {"nfet": NFET, "pfet": PFET}
INVERTER = {"nfet": {**NFET, "w": 4.0}, "pfet": {**PFET, "w": 8.0}}


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# NETS

def test_columns_of_two_levels():
    assert columns(2) == [(1, 0), (1, 1), (2, 0), (2, 1), (1, 2), (1, 3), None]


def test_node_spans_of_four_levels():
    """Each node spans the columns of its switches: two at level 1, the last level's output one."""
    place = {switch: column for column, switch in enumerate(columns(4)) if switch}
    spans = {}
    for level, index, source, drain, _, _ in switches(4, [f"IN{k}" for k in range(16)], "OUT", list("ABCD")):
        for net in (source, drain):
            spans.setdefault(net, []).append(place[(level, index)])
    widest = {}
    for net, found in spans.items():
        if not net.startswith("IN"):
            level = 4 if net == "OUT" else int(net[4])
            widest[level] = max(widest.get(level, 0), max(found) - min(found))
    assert widest == {1: 2, 2: 4, 3: 8, 4: 1}


def test_every_path_selects_its_input():
    """Following the on switches from the output down for each code reaches the code's input."""
    levels = 4
    inputs = [f"IN{index}" for index in range(16)]
    bits = [f"B{bit}" for bit in range(levels)]
    found = switches(levels, inputs, "OUT", bits)
    assert len(found) == 30
    for code in range(16):
        high = {bits[bit] for bit in range(levels) if code >> bit & 1}
        on = {bit: "VDD" if bit in high else "VSS" for bit in bits}
        on |= {f"NOT_{bit}": "VSS" if bit in high else "VDD" for bit in bits}
        net = "OUT"
        for _ in range(levels):
            feeding = [source for _, _, source, drain, gate_n, gate_p in found
                       if drain == net and on[gate_n] == "VDD" and on[gate_p] == "VSS"]
            assert len(feeding) == 1, (code, net)
            net = feeding[0]
        assert net == inputs[code]


# LAYOUT

def test_four_levels_draw_the_schematic_devices():
    layout = fresh()
    tree = switch_tree(layout, 4, SWITCH, INVERTER, name="tree")
    assert len(tree.devices) == 68
    assert tree.frame["columns"] == 34
    text = tree.subcircuit().text()
    assert "XMN1_1 NODE1_0 B0 IN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1" in text
    assert "XMP1_1 NODE1_0 NOT_B0 IN1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1" in text
    assert "XMNIB3 NOT_B3 B3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1" in text
    assert "XMN4_1 OUT B3 NODE3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1" in text


def test_bits_reach_the_right_side():
    layout = fresh()
    tree = switch_tree(layout, 2, SWITCH, INVERTER, name="tree", right_inputs=["IN0"])
    right = tree.cell.bbox().right
    tracks = {pin.net: box_nm(pin.box) for pin in tree.pins if pin.layer == "met2"}
    for net in ("B0", "B1", "IN0"):
        assert tracks[net].right == right, net
    for net in ("IN1", "OUT"):
        assert tracks[net].right < right, net


def test_one_level_draws():
    tree = switch_tree(fresh(), 1, SWITCH, INVERTER, inputs=["LOW", "HIGH"], bits=["SELECT"], name="pair")
    assert len(tree.devices) == 6
    assert {"LOW", "HIGH", "SELECT", "OUT", "VDD", "VSS"} <= {pin.net for pin in tree.pins}


# REFUSALS

@pytest.mark.parametrize("levels, switch, inverter, extra, reason", [
    (0, SWITCH, INVERTER, {}, "levels must be a whole number from 1"),
    (7, SWITCH, INVERTER, {}, "levels must be a whole number from 1"),
    (True, SWITCH, INVERTER, {}, "levels must be a whole number"),
    (2, {"nfet": NFET}, INVERTER, {}, "the switch must give an nfet and a pfet"),
    (2, {"nfet": NFET, "pfet": NFET}, INVERTER, {}, "the switch's pfet is a nfet_g5v0d10v5"),
    (2, SWITCH, {"nfet": NFET, "pfet": {"model": "pfet_g5v0d10v5", "w": 1.0}}, {}, "needs a model, w, l"),
    (2, SWITCH, INVERTER, {"inputs": ["A", "B", "C"]}, "takes 4 inputs, got 3"),
    (2, SWITCH, INVERTER, {"bits": ["B0"]}, "takes 2 bits, got 1"),
    (2, SWITCH, INVERTER, {"inputs": ["A", "B", "A", "C"]}, "A is given twice"),
    (2, SWITCH, INVERTER, {"output": "NODE1_0"}, "NODE1_0 is given twice or is an inner net"),
    (2, SWITCH, INVERTER, {"inputs": ["A", "B", "C", "NOT_B1"]}, "NOT_B1 is given twice or is an inner net"),
    (2, SWITCH, INVERTER, {"inputs": ["A", "B", "C", ""]}, "net must be a name"),
    (2, SWITCH, INVERTER, {"right_inputs": ["OUT"]}, "OUT is not an input"),
])
def test_refusals_draw_nothing(levels, switch, inverter, extra, reason):
    layout = fresh()
    with pytest.raises(LayoutError, match=reason):
        switch_tree(layout, levels, switch, inverter, **extra)
    assert not list(layout.each_cell())


def test_a_thin_oxide_switch_is_refused():
    layout = fresh()
    with pytest.raises(LayoutError):
        switch_tree(layout, 2, {"nfet": {**NFET, "model": "nfet_nokit"}, "pfet": PFET}, INVERTER)
    assert not list(layout.each_cell())
