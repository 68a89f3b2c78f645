import klayout.db as db
import pytest

from cusplace import device, tech
from cusplace.primitive import LayoutError

TECH = tech.load("sky130")
PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def extract(layout, cell, polarity):
    """MOS devices on our own connectivity, fingers combined, nets named by the pin labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("nwell", "hvi", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")
    layers = {name: l2n.make_layer(layout.layer(*TECH.layer(name)), name) for name in names}
    labels = {name: l2n.make_text_layer(layout.layer(*TECH.layer(name)), name)
              for name in ("met1.label", "met2.label")}
    gate = layers["diff"] & layers["poly"]
    source_drain = layers["diff"] - gate
    well = layers["nwell"] if polarity == "p" else layers["hvi"]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    extractor = db.DeviceExtractorMOS4Transistor("PMOS" if polarity == "p" else "NMOS")
    l2n.extract_devices(extractor, {"SD": source_drain, "G": gate, "P": layers["poly"], "W": well})
    chain = [source_drain, layers["licon1"], layers["li1"], layers["mcon"], layers["met1"],
             layers["via"], layers["met2"]]
    for layer in chain + [layers["poly"], well]:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"], layers["licon1"])
    l2n.connect(layers["met1"], labels["met1.label"])
    l2n.connect(layers["met2"], labels["met2.label"])
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.combine_devices()
    circuit = netlist.circuit_by_name(cell.name)
    return [{"W": found.parameter("W"), "L": found.parameter("L"),
             **{terminal: found.net_for_terminal(terminal).name for terminal in ("S", "G", "D")}}
            for found in circuit.each_device()]


# BAD INPUT

BAD = [
    (PFET, 4.0025, 0.5, 1, "W = 4.0025 um is off the 0.005 um grid"),
    (PFET, 4, 0.5025, 1, "L = 0.5025 um is off the 0.005 um grid"),
    (PFET, 4, 0.495, 1, "L = 0.495 um is below the pfet_g5v0d10v5 minimum of 0.5 um"),
    (NFET, 4, 0.495, 1, "L = 0.495 um is below the nfet_g5v0d10v5 minimum of 0.5 um"),
    (PFET, 0.83, 1, 2, "W per finger = 0.415 um is below the pfet_g5v0d10v5 minimum of 0.42 um"),
    (NFET, 0.415, 1, 1, "W per finger = 0.415 um is below the nfet_g5v0d10v5 minimum of 0.42 um"),
    (PFET, 1.0, 1, 3, "W per finger = 1.0/3 um is off the 0.005 um grid"),
    (PFET, 0, 1, 1, "W must be positive"),
    (PFET, 4, 1, 0, "fingers must be 1 or more, got 0"),
    (PFET, 4, 1, -2, "fingers must be 1 or more, got -2"),
    (PFET, 4, 1, 1.5, "fingers must be a whole number"),
    (PFET, 4, 1, True, "fingers must be a whole number"),
    ("xfet_g5v0d10v5", 4, 1, 1, "unknown device 'xfet_g5v0d10v5'"),
    (PFET, "4", 1, 1, "W must be a number"),
]


@pytest.mark.parametrize("model, w, l, fingers, message", BAD)
def test_bad_input_fails_and_draws_nothing(tmp_path, monkeypatch, model, w, l, fingers, message):
    monkeypatch.chdir(tmp_path)
    layout = new_layout()
    with pytest.raises(LayoutError) as caught:
        device.mos(layout, model, w, l, fingers)
    assert message in str(caught.value)
    assert layout.cells() == 0
    assert list(tmp_path.iterdir()) == []


def test_bad_nets_fail():
    layout = new_layout()
    with pytest.raises(LayoutError, match="unknown terminal 'x'"):
        device.mos(layout, PFET, 4, 1, nets={"x": "vdd"})
    with pytest.raises(LayoutError, match="terminal 'g' net must be a name"):
        device.mos(layout, PFET, 4, 1, nets={"g": ""})
    assert layout.cells() == 0


# LIMITS

@pytest.mark.parametrize("model", [PFET, NFET])
def test_minimum_l_draws_and_just_below_fails(model):
    layout = new_layout()
    device.mos(layout, model, 4, 0.5)
    with pytest.raises(LayoutError, match="below"):
        device.mos(layout, model, 4, 0.495)
    assert layout.cells() == 1


@pytest.mark.parametrize("model", [PFET, NFET])
def test_minimum_finger_width_draws_and_just_below_fails(model):
    layout = new_layout()
    device.mos(layout, model, 0.84, 0.5, 2)
    with pytest.raises(LayoutError, match="below"):
        device.mos(layout, model, 0.83, 0.5, 2)
    assert layout.cells() == 1


# DRAWN DEVICE

@pytest.mark.parametrize("model, w, l, fingers", [
    (PFET, 28, 5.6, 2), (PFET, 40, 1, 4), (PFET, 4, 0.5, 1), (PFET, 3, 0.6, 3),
    (NFET, 5, 4, 1), (NFET, 0.42, 0.5, 1), (NFET, 2.52, 0.5, 6),
])
def test_fingers_join_into_one_device(model, w, l, fingers):
    layout = new_layout()
    primitive = device.mos(layout, model, w, l, fingers, nets={"d": "out", "g": "bias", "s": "vdd"})
    record = primitive.devices[0]
    assert (record.model, record.w, record.l, record.fingers) == (model, w, l, fingers)
    assert primitive.nets == {"out", "bias", "vdd", "b"}
    assert {(pin.net, pin.layer) for pin in primitive.pins} == {
        ("out", "met2"), ("bias", "met1"), ("vdd", "met1")}

    devices = extract(layout, primitive.cell, TECH.device(model).polarity)
    assert len(devices) == 1
    found = devices[0]
    assert (found["W"], found["L"]) == pytest.approx((w, l))
    assert found["G"] == "bias"
    assert {found["S"], found["D"]} == {"out", "vdd"}


def test_gates_match_the_drawn_width_and_length():
    layout = new_layout()
    primitive = device.mos(layout, PFET, 40, 1, 4)
    cell = primitive.cell
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("diff"))))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("poly"))))
    gates = (diff & poly).merged()
    assert gates.count() == 4
    for gate in gates.each():
        box = gate.bbox().to_dtype(layout.dbu)
        assert (box.width(), box.height()) == pytest.approx((1.0, 10.0))


def test_pfet_sits_in_its_well_under_hvi():
    layout = new_layout()
    cell = device.mos(layout, PFET, 4, 0.5).cell

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name))))

    well = region("nwell")
    assert (region("diff").sized(330) - well).is_empty()
    assert (well - region("hvi")).is_empty()


def test_nfet_has_its_tip_implant():
    layout = new_layout()
    cell = device.mos(layout, NFET, 4, 0.5).cell
    tip = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("hvntm"))))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer("diff"))))
    assert (diff.sized(185) - tip).is_empty()
    assert layout.find_layer(*TECH.layer("nwell")) is None


def test_names_stay_unique():
    layout = new_layout()
    first = device.mos(layout, PFET, 4, 0.5, name="M1")
    second = device.mos(layout, PFET, 4, 0.5, name="M1")
    assert (first.cell.name, second.cell.name) == ("M1", "M1_1")


# TAP

@pytest.mark.parametrize("kind, implant", [("ntap", "nsdm"), ("ptap", "psdm")])
def test_tap_is_contacted_along_its_length(kind, implant):
    layout = new_layout()
    primitive = device.tap(layout, kind, 0.29, 5.0, "vdd")
    cell = primitive.cell

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name))))

    assert region("licon1").count() == 14
    assert region("mcon").count() > 10
    assert (region("tap") - region(implant)).is_empty()
    assert (region("tap") - region("hvi")).is_empty()
    if kind == "ntap":
        assert (region("tap").sized(330) - region("nwell")).is_empty()
    assert [(pin.net, pin.layer) for pin in primitive.pins] == [("vdd", "met1")]


@pytest.mark.parametrize("kind, width, length, message", [
    ("xtap", 0.29, 5, "unknown tap kind 'xtap'"),
    ("ntap", 0.285, 5, "tap width = 0.285 um is below the minimum of 0.29 um"),
    ("ptap", 0.29, 0.405, "tap length = 0.405 um is below the minimum of 0.41 um"),
    ("ptap", 0.2925, 5, "off the 0.005 um grid"),
])
def test_bad_tap_fails_and_draws_nothing(kind, width, length, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        device.tap(layout, kind, width, length, "vss")
    assert layout.cells() == 0


def test_extraction_sees_a_missing_drain_via():
    layout = new_layout()
    primitive = device.mos(layout, PFET, 40, 1, 4, nets={"d": "out", "g": "bias", "s": "vdd"})
    primitive.cell.shapes(layout.layer(*TECH.layer("via"))).clear()
    assert len(extract(layout, primitive.cell, "p")) > 1
