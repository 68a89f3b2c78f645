import pytest

from cusplace import tech
from cusplace.primitive import LayoutError


@pytest.fixture(scope="module")
def sky130():
    return tech.load("sky130")


def test_load_gives_kit_rules_and_layers(sky130):
    assert sky130.name == "sky130"
    assert sky130.rule("poly.13") == 0.5
    assert sky130.rule("difftap.14") == 0.29
    assert sky130.rule("difftap.17") == 0.33
    assert sky130.rule("hvntm.3") == 0.185
    assert sky130.layer("met1.pin") == (68, 16)
    assert sky130.layer("hvntm") == (125, 20)
    assert sky130.device("pfet_g5v0d10v5").spice_name == "sky130_fd_pr__pfet_g5v0d10v5"


def test_unknown_kit_fails():
    with pytest.raises(LayoutError, match="unknown kit 'nokit'"):
        tech.load("nokit")


def test_layout_error_is_a_value_error():
    assert issubclass(LayoutError, ValueError)


@pytest.mark.parametrize("lookup, argument, message", [
    ("rule", "poly.99", "no rule 'poly.99'"),
    ("layer", "met9", "no layer 'met9'"),
    ("device", "xfet_g5v0d10v5", "unknown device 'xfet_g5v0d10v5'"),
    ("contact_size", "via9", "no contact rules for layer 'via9'"),
    ("track_width", "met4", "no track width for layer 'met4'"),
])
def test_unknown_names_fail(sky130, lookup, argument, message):
    with pytest.raises(LayoutError, match=message):
        getattr(sky130, lookup)(argument)


def test_grid_accepts_values_on_grid(sky130):
    assert sky130.nm(0.005) == 5
    assert sky130.nm(5.6) == 5600
    assert sky130.nm(-0.125) == -125


@pytest.mark.parametrize("value", [0.0025, 0.501, 1.2345, 0.0049])
def test_grid_refuses_off_grid_values(sky130, value):
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        sky130.nm(value, "W")


@pytest.mark.parametrize("value", ["0.5", None, float("nan"), True])
def test_grid_refuses_garbled_values(sky130, value):
    with pytest.raises(LayoutError, match="must be a number"):
        sky130.nm(value, "W")


def test_derived_pitches_come_from_the_rules(sky130):
    rule = sky130.rule_nm
    assert sky130.contact_pitch("licon1") == rule("licon.1") + rule("licon.2") == 340
    assert sky130.contact_pitch("mcon") == rule("ct.1") + rule("ct.2") == 360
    assert sky130.contact_pitch("via") == rule("via.1a") + rule("via.2") == 320
    assert sky130.sd_width() == rule("licon.1") + 2 * rule("licon.5c") == 290
    assert sky130.finger_pitch(500) == 790
    assert sky130.track_width("met1") == rule("via.1a") + 2 * rule("via.4a") == 260
    assert sky130.track_pitch("met1") == 260 + rule("m1.2")
    assert sky130.gate_contact_gap() == rule("licon.9") + rule("psd.5a") == 235


def test_ring_clearance_takes_the_largest_rule(sky130):
    rule = sky130.rule_nm
    assert sky130.ring_clearance("ptap") == rule("difftap.15b")
    assert sky130.ring_clearance("ntap") == rule("difftap.3")
    with pytest.raises(LayoutError, match="unknown tap kind"):
        sky130.ring_clearance("xtap")


def test_cut_positions_fit_and_centre(sky130):
    assert sky130.cut_positions(0, 169, "licon1") == []
    assert sky130.cut_positions(0, 170, "licon1") == [0]
    assert sky130.cut_positions(0, 510, "licon1") == [0, 340]
    assert sky130.cut_positions(0, 520, "licon1") == [5, 345]


def variant(rules=None, bin_l_min=0.5, bin_w_min=0.42):
    model = tech.DeviceModel("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p", bin_l_min, bin_w_min)
    devices = {"pfet_g5v0d10v5": model}
    rules = {**tech.SKY130_RULES, **(rules or {})}
    return tech.Tech("sky130", 0.005, tech.SKY130_LAYERS, rules, devices)


def test_minimum_l_takes_the_larger_of_bin_and_rule():
    assert variant().l_min("pfet_g5v0d10v5") == 0.5
    assert variant(bin_l_min=0.6).l_min("pfet_g5v0d10v5") == 0.6
    assert variant({"poly.13": 0.7}).l_min("pfet_g5v0d10v5") == 0.7


def test_minimum_w_takes_the_largest_of_bin_and_rules():
    assert variant().w_min("pfet_g5v0d10v5") == 0.42
    assert variant(bin_w_min=0.45).w_min("pfet_g5v0d10v5") == 0.45
    assert variant({"difftap.14": 0.5}).w_min("pfet_g5v0d10v5") == 0.5
    assert variant({"difftap.2": 0.55}).w_min("pfet_g5v0d10v5") == 0.55


def test_gate_contact_gap_takes_the_largest_rule():
    assert variant({"licon.14": 0.3}).gate_contact_gap() == 300
    assert variant({"npc.4": 0.2}).gate_contact_gap() == 300
    assert variant({"psd.5a": 0.2}).gate_contact_gap() == 310
