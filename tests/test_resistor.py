import klayout.db as db
import pytest

from cusplace.netlist import Subcircuit
from cusplace.primitive import LayoutError
from cusplace.resistor import head_length, resistor
from cusplace.tech import load

TECH = load("sky130")


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name)))).merged()


# DRAWING

@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width_draws_with_its_heads(w):
    layout = fresh()
    drawn = resistor(layout, "res_xhigh_po", w, 4.0, nets={"r0": "A", "r1": "B"})
    body = region(layout, drawn.cell, "poly") & region(layout, drawn.cell, "poly_resistor")
    assert body.bbox().to_dtype(0.001) == db.DBox(0, 0, w, 4.0)
    assert region(layout, drawn.cell, "poly").bbox().height() == 4000 + 2 * head_length(TECH)
    assert [pin.net for pin in drawn.pins] == ["A", "B"]
    assert drawn.devices[0].terminals == {"r0": "A", "r1": "B", "sub": "sub"}


def test_head_reaches_the_kit_contact_length_past_the_body():
    # Magic wants the contact head 2.16 um past the body, and takes 0.08 um of the marked poly into the head.
    assert head_length(TECH) + 80 >= 2160
    assert head_length(TECH) + 80 - 2160 < 50


@pytest.mark.parametrize("w, along_x", [(5.73, True), (2.85, True), (1.41, False), (0.35, False)])
def test_contact_slots_are_the_kit_slot_size(w, along_x):
    layout = fresh()
    drawn = resistor(layout, "res_xhigh_po", w, 2.0)
    slots = list(region(layout, drawn.cell, "licon1").each())
    assert slots
    sizes = {(slot.bbox().width(), slot.bbox().height()) for slot in slots}
    assert sizes == ({(2000, 190)} if along_x else {(190, 2000)})


def test_record_writes_the_kit_subcircuit():
    drawn = resistor(fresh(), "res_xhigh_po", 5.73, 8.7, nets={"r0": "A", "r1": "B", "sub": "VSS"})
    cell = Subcircuit("one", ["A", "B", "VSS"])
    cell.add(drawn.devices[0])
    assert "A B VSS sky130_fd_pr__res_xhigh_po_5p73 L=8.7" in cell.text()


# REFUSALS

@pytest.mark.parametrize("model, w, l, reason", [
    ("res_xhigh_po", 3.0, 8.7, "is not a width of res_xhigh_po"),
    ("res_xhigh_po", 5.73, 0.495, "below the res_xhigh_po minimum of 0.5 um"),
    ("res_xhigh_po", 5.73, 8.7021, "off the 0.005 um grid"),
    ("nokit_res", 5.73, 8.7, "unknown resistor 'nokit_res'"),
    ("res_xhigh_po", "5.73", 8.7, "must be a number"),
])
def test_refused_with_its_reason_and_no_cell(model, w, l, reason):
    layout = fresh()
    with pytest.raises(LayoutError, match=reason.replace("(", r"\(").replace(".", r"\.")):
        resistor(layout, model, w, l)
    assert layout.cells() == 0


def test_shortest_body_draws():
    assert resistor(fresh(), "res_xhigh_po", 0.35, 0.5).devices[0].l == 0.5


def test_lone_resistor_takes_its_body_terminal_as_a_port():
    layout = fresh()
    drawn = resistor(layout, "res_xhigh_po", 5.73, 8.7, nets={"r0": "A", "r1": "B", "sub": "VSS"})
    assert drawn.subcircuit().ports == ["A", "B", "VSS"]
