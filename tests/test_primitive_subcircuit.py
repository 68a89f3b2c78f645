from dataclasses import replace

import klayout.db as db
import pytest

from cusplace.diffpair import diffpair
from cusplace.mirror import mirror
from cusplace.netlist import NetlistError, Subcircuit, write
from cusplace.primitive import Device, Pin, Primitive
from cusplace.resistor_array import resistor_array

PFET = {"model": "pfet_g5v0d10v5", "w": 4.0, "l": 1.0, "fingers": 2}
NFET = {"model": "nfet_g5v0d10v5", "w": 8.0, "l": 1.0, "fingers": 4}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def cards(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def marked(primitive, net, ring):
    """The record with every pin on net marked (or unmarked) as a tap ring's."""
    pins = [replace(pin, tap_ring=ring) if pin.net == net else pin for pin in primitive.pins]
    return replace(primitive, pins=pins)


def resistor(name, r0, r1, l=8.7):
    return Device(name, "res_xhigh_po", 5.73, l, 1, {"r0": r0, "r1": r1, "sub": "VSS"})


def pin(net, ring=False):
    return Pin(net, "met2", db.DBox(0, 0, 1, 1), ring)


def resistor_record(cell_name="divider"):
    layout = new_layout()
    devices = [resistor("R1", "TOP", "MID"), resistor("R2", "MID", "BOTTOM")]
    pins = [pin("TOP"), pin("MID"), pin("BOTTOM"), pin("VSS", ring=True)]
    return Primitive(layout.create_cell(cell_name), devices, pins, {"TOP", "MID", "BOTTOM", "VSS"},
                     {"layout": layout})


# MIRROR, PFET

def test_pfet_mirror_keeps_its_ring_only_substrate(tmp_path):
    layout = new_layout()
    primitive = mirror(layout, **PFET, ratio=(1, 4), name="bias")
    path = write(tmp_path / "bias.spice", primitive.subcircuit(), "the subcircuit test")
    text = path.read_text()
    assert ".subckt bias VSS VDD IN OUT\n* VSS holds a tap ring and no device\n" in text
    assert len(cards(text)) == 5


def test_pfet_mirror_with_its_ring_marked():
    layout = new_layout()
    primitive = marked(mirror(layout, **PFET, ratio=(1, 4), name="bias"), "VSS", True)
    cell = primitive.subcircuit()
    assert cell.ports == ["VSS", "VDD", "IN", "OUT"]
    text = cell.text()
    assert "* VSS holds a tap ring and no device\n" in text
    assert cards(text) == [f"X{item.name} {item.terminals['d']} IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 "
                           "W=4 L=1 nf=2" for item in primitive.devices]
    assert [line.split()[1] for line in cards(text)] == ["IN", "OUT", "OUT", "OUT", "OUT"]


def test_pfet_mirror_with_an_unmarked_ring_is_refused():
    layout = new_layout()
    primitive = marked(mirror(layout, **PFET, ratio=(1, 4), name="bias"), "VSS", False)
    with pytest.raises(NetlistError, match="bias: port VSS is connected to nothing inside"):
        primitive.subcircuit()


def test_ports_given_by_the_caller_write_what_a_hand_built_subcircuit_does():
    layout = new_layout()
    primitive = mirror(layout, **PFET, ratio=(1, 4), name="bias")
    by_hand = Subcircuit("mirror_p4", ["VDD", "IN", "OUT"])
    for item in primitive.devices:
        by_hand.add(item)
    assert primitive.subcircuit("mirror_p4", ["VDD", "IN", "OUT"]).text() == by_hand.text()


# DIFFERENTIAL PAIR, NFET

def test_nfet_diffpair_has_its_substrate_on_the_bodies():
    layout = new_layout()
    primitive = diffpair(layout, **NFET, name="pair")
    cell = primitive.subcircuit()
    assert cell.name == "pair"
    assert cell.ports == list(dict.fromkeys(item.net for item in primitive.pins))
    assert sorted(cell.ports) == ["DN", "DP", "INN", "INP", "TAIL", "VSS"]
    text = cell.text()
    assert "holds a tap ring" not in text
    sides = {"DP INP TAIL VSS": 0, "DN INN TAIL VSS": 0}
    for line in cards(text):
        sides[" ".join(line.split()[1:5])] += 1
    assert sides == {"DP INP TAIL VSS": 4, "DN INN TAIL VSS": 4}


# RESISTORS

def test_resistor_record_writes_the_kit_resistors():
    text = resistor_record().subcircuit().text()
    assert text == (".subckt divider TOP MID BOTTOM VSS\n"
                    "XR1 TOP MID VSS sky130_fd_pr__res_xhigh_po_5p73 L=8.7\n"
                    "XR2 MID BOTTOM VSS sky130_fd_pr__res_xhigh_po_5p73 L=8.7\n"
                    ".ends divider\n")


def test_drawn_resistor_array():
    layout = new_layout()
    primitive = resistor_array(layout, [("TOP", "MID"), ("MID", "BOTTOM")], 5.73, 8.7, series=2, name="divider")
    cell = primitive.subcircuit()
    assert cell.ports == ["TOP", "MID", "BOTTOM", "VSS"]
    lines = cards(cell.text())
    assert len(lines) == 4
    assert all(line.endswith("VSS sky130_fd_pr__res_xhigh_po_5p73 L=8.7") for line in lines)


# PORT ORDER

def test_ports_follow_the_first_pin_in_either_order():
    record = resistor_record()
    for first, second in (("TOP", "BOTTOM"), ("BOTTOM", "TOP")):
        record.pins = [pin(first), pin("MID"), pin(second), pin(first), pin("VSS", ring=True)]
        assert record.subcircuit().ports == [first, "MID", second, "VSS"]


# REFUSALS

def test_port_left_open_by_mistake_is_refused():
    record = resistor_record()
    with pytest.raises(NetlistError, match="port SPARE is connected to nothing inside"):
        record.subcircuit(ports=["TOP", "MID", "BOTTOM", "VSS", "SPARE"])
    record.pins.append(pin("BIAS"))
    with pytest.raises(NetlistError, match="port BIAS is connected to nothing inside"):
        record.subcircuit()


def test_a_ring_mark_does_not_excuse_another_open_port():
    record = resistor_record()
    record.devices = [resistor("R1", "TOP", "MID")]
    record.pins[-1] = pin("VSS", ring=True)
    record.pins.append(pin("BOTTOM", ring=False))
    with pytest.raises(NetlistError, match="port BOTTOM is connected to nothing inside"):
        record.subcircuit()


def garbled(change):
    record = resistor_record()
    change(record)
    return record


@pytest.mark.parametrize("change, reason", [
    (lambda record: setattr(record.devices[0], "terminals", {"r0": "TOP", "r1": "MID"}), "needs terminals r0 r1 sub"),
    (lambda record: setattr(record.devices[1], "model", "nokit"), "unknown model 'nokit'"),
    (lambda record: setattr(record.devices[1], "w", 3.0), "res_xhigh_po has no width 3 um"),
    (lambda record: setattr(record.devices[0], "terminals", None), "lacks terminals"),
    (lambda record: record.devices.append(resistor("R1", "TOP", "BOTTOM")), "duplicate instance name 'R1'"),
    (lambda record: setattr(record, "devices", None), "devices are None, not a list"),
    (lambda record: setattr(record, "devices", []), "divider holds no device"),
    (lambda record: setattr(record, "pins", "TOP MID"), "pins are 'TOP MID', not a list"),
    (lambda record: setattr(record, "pins", []), "divider has no ports"),
    (lambda record: record.pins.append(("VREF", "met2")), r"\('VREF', 'met2'\) is not a pin"),
    (lambda record: setattr(record.pins[0], "net", None), "port None is not a SPICE name"),
    (lambda record: setattr(record.pins[0], "net", "1TOP"), "port '1TOP' is not a SPICE name"),
    (lambda record: setattr(record, "cell", None), "cell is None, so the subcircuit needs a name"),
])
def test_garbled_record_is_refused(change, reason):
    with pytest.raises(NetlistError, match=reason):
        garbled(change).subcircuit()


def test_cell_of_a_freed_layout_is_refused():
    record = Primitive(new_layout().create_cell("divider"), resistor_record().devices, resistor_record().pins)
    with pytest.raises(NetlistError, match="so the subcircuit needs a name"):
        record.subcircuit()
    assert record.subcircuit("divider").ports == ["TOP", "MID", "BOTTOM", "VSS"]


def test_ports_given_as_one_string_are_refused():
    with pytest.raises(NetlistError, match="ports must be a list of net names"):
        resistor_record().subcircuit(ports="TOP MID BOTTOM VSS")
