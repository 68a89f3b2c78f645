import math

import pytest

from blocks.csdac9.sizing import OXIDE_CAPACITANCE, Corner, SizingError, kit_library, printed
from blocks.strdac16 import sizing, switches

TAPS = sizing.taps()
LIMIT = switches.PATH_LIMIT / switches.SWITCHES_IN_PATH
TT = sizing.CORNERS["tt"]


def table(switch, pulldown=1e3, pullup=1e3, side=10e-15):
    """Resistances and capacitances of one corner in the form that measure gives, switch by width as a list over
    the codes."""
    return {"switch": switch,
            "pulldown": {width: pulldown for width in switches.INVERTER_WIDTHS},
            "pullup": {width: pullup for width in switches.INVERTER_WIDTHS},
            "side_capacitance": {width: side for width in switches.SWITCH_WIDTHS}}


def flat(value):
    return {width: [value] * 16 for width in switches.SWITCH_WIDTHS}


# SWITCH SELECTION

@pytest.mark.parametrize("share, chosen", [(1.001, 1.5), (0.999, 1.0)])
def test_switch_limit_either_side_at_one_tap_and_corner(share, chosen):
    hot = flat(LIMIT / 2)
    hot[1.0][9] = share * LIMIT
    measured = {"tt": table(flat(LIMIT / 2)), "ss_hot": table(hot), "ff_cold": table(flat(LIMIT / 2))}
    assert switches.choose_switch(measured, ["tt", "ss_hot", "ff_cold"]) == chosen


def test_crossings_are_not_judged():
    measured = {"tt": table(flat(LIMIT / 2)), "ss_cold": table(flat(2 * LIMIT))}
    assert switches.choose_switch(measured, ["tt"]) == min(switches.SWITCH_WIDTHS)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_both_orders(reverse):
    rows = {"tt": [1e3, 3e3, 2e3, 1.5e3], "ss_hot": [2.5e3, 1e3, 2.9e3, 2.99e3]}
    if reverse:
        rows = {name: row[::-1] for name, row in reversed(rows.items())}
    assert switches.worst_path(rows) == ("tt", 2 if reverse else 1, 12e3)
    with pytest.raises(SizingError):
        switches.worst_path({})


def test_no_candidate_passing_is_refused():
    measured = {"tt": table(flat(LIMIT / 2)), "ss_hot": table(flat(LIMIT))}
    with pytest.raises(SizingError, match=r"widest, nfet W 8 um, reaches 12\.500 kOhm at ss_hot code 0"):
        switches.choose_switch(measured, ["tt", "ss_hot"])


def test_size_refuses_a_corner_without_resistances():
    with pytest.raises(SizingError, match="ff_cold"):
        switches.size({"tt": table(flat(1e3))}, ["tt", "ff_cold"], 3200.0, 16)


# INVERTER

def test_gate_load_against_hand_number():
    # 8 gates of each polarity, 3 um x 0.5 um and 6 um x 0.5 um, so 36 um^2 of 2.93881 fF/um^2 oxide.
    switch = switches.pair(3.0, 2.0)
    assert OXIDE_CAPACITANCE == pytest.approx(2.93881e-15, rel=1e-5)
    assert switches.gate_load(switch) == pytest.approx(105.797e-15, rel=1e-5)


@pytest.mark.parametrize("weaker", ["pulldown", "pullup"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_inverter_limit_either_side(weaker, share):
    load = 100e-15
    edge = share * switches.INVERTER_EDGE_LIMIT / load
    measured = {"tt": table(flat(1e3)), "ss_hot": table(flat(1e3), edge / 2, edge / 2)}
    smallest = min(switches.INVERTER_WIDTHS)
    measured["ss_hot"][weaker][smallest] = edge
    chosen = switches.choose_inverter(measured, ["tt", "ss_hot"], load)
    assert chosen == (smallest if share < 1 else sorted(switches.INVERTER_WIDTHS)[1])


def test_no_inverter_passing_is_refused():
    measured = {"tt": table(flat(1e3), 1e6, 1e3)}
    with pytest.raises(SizingError, match="widest, nfet W 6 um, takes 100.000 ns at tt"):
        switches.choose_inverter(measured, ["tt"], 100e-15)


# SETTLING ESTIMATE

def test_elmore_against_hand_calculation():
    # 3 kOhm to the tap, then 2 kOhm a switch, with 50 fF at the tap and the inner nodes and 250 fF at OUT:
    # 3 x 50 + 5 x 50 + 7 x 50 + 9 x 50 + 11 x 250 = 3950 ps. The lumped 11 kOhm x 450 fF = 4950 ps is 25 % more.
    tau = switches.elmore(3e3, 2e3, [50e-15, 50e-15, 50e-15, 50e-15, 250e-15])
    assert tau == pytest.approx(3.95e-9)
    assert abs(11e3 * 450e-15 / tau - 1) > 0.10


def test_elmore_weighs_each_node_by_its_resistance():
    # 100 fF moved from the tap to OUT sees 8 kOhm more, 0.8 ns.
    early = switches.elmore(3e3, 2e3, [150e-15, 50e-15, 50e-15, 50e-15, 150e-15])
    late = switches.elmore(3e3, 2e3, [50e-15, 50e-15, 50e-15, 50e-15, 250e-15])
    assert late - early == pytest.approx(0.8e-9)


def test_settle_estimate_against_hand_calculation():
    # Tap 15 of 3.2 kOhm units is 15 x 3.2 / 16 = 3 kOhm, four switches of 2 kOhm add 8 kOhm. With 10 fF a
    # switch side the nodes carry tap 10 + 35.1, node1 30 + 18.9, node2 30 + 22.7, node3 30 + 26.2 and
    # OUT 20 + 12.9 + 200 fF, so tau = 3 x 45.1 + 5 x 48.9 + 7 x 52.7 + 9 x 56.2 + 11 x 232.9 = 3816.4 ps,
    # and ln(30) tau = 3.401197 x 3.8164 = 12.980330 ns.
    estimate = switches.settle_estimate(3200.0, 2000.0, 10e-15, 16)
    assert estimate == {"code": 15, "source_ohm": pytest.approx(3000.0), "switches_ohm": pytest.approx(8000.0),
                        "capacitance_pf": pytest.approx(0.4358), "tau_ns": pytest.approx(3.8164),
                        "time_ns": pytest.approx(12.980330, rel=1e-6), "side_capacitance_pf": pytest.approx(0.01),
                        "node_capacitance_pf": {"tap": pytest.approx(0.0451), "node1": pytest.approx(0.0489),
                                                "node2": pytest.approx(0.0527), "node3": pytest.approx(0.0562),
                                                "out": pytest.approx(0.2329)}}


def test_settle_constants_give_ln_thirty():
    assert math.log(switches.SETTLE_STEP / switches.SETTLE_BAND) == pytest.approx(math.log(30))


def test_size_takes_tap_fifteen_for_the_estimate():
    rows = flat(1e3)
    rows[1.0] = [1e3] * 15 + [2e3]
    measured = {name: table(rows, side=50e-15) for name in ("tt", "ss_hot", "ff_cold", "ss_cold")}
    measured["tt"]["side_capacitance"][1.0] = 10e-15
    tree = switches.size(measured, ["tt", "ss_hot", "ff_cold"], 3200.0, 16)
    assert tree["switch"]["nfet"] == {"model": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "fingers": 1}
    assert tree["switch"]["pfet"] == {"model": "pfet_g5v0d10v5", "w": 2.0, "l": 0.5, "fingers": 1}
    assert tree["path_resistance_ohm"] == {name: 8e3 for name in measured}
    assert set(tree["settle_estimate"]) == {"tt", "ss_hot", "ff_cold"}
    assert tree["settle_estimate"]["tt"]["switches_ohm"] == 8e3
    assert tree["settle_estimate"]["tt"]["side_capacitance_pf"] == pytest.approx(0.01)


# RUN OUTPUT

NFET_SIDES = ("1.600000e-15", "1.000000e-15", "9.000000e-16", "9.000000e-16", "1.000000e-15", "1.000000e-15")
PFET_SIDES = ("2.700000e-15", "1.100000e-15", "1.900000e-15", "1.900000e-15", "1.300000e-15", "1.300000e-15")


def log(changes=None, dropped=()):
    """An ngspice log of a run with one switch and one inverter candidate, with changed or dropped lines."""
    values = {f"tap_code{code}": f"{tap:e}" for code, tap in enumerate(TAPS)}
    values.update({f"switch0_code{code}": "-1.000000e-06" for code in range(16)})
    values.update({"pulldown0": "-1.000000e-03", "pullup0": "1.250000e-03"})
    values.update({f"nside0_{quantity}": value for quantity, value in zip(switches.CAPACITANCES, NFET_SIDES)})
    values.update({f"pside0_{quantity}": value for quantity, value in zip(switches.CAPACITANCES, PFET_SIDES)})
    values.update(changes or {})
    return "\n".join(f"{name} = {value}" for name, value in values.items() if name not in dropped) + "\n"


def read(text):
    return switches.resistances(printed(text), TT, TAPS, (1.0,), (1.0,))


def read_sides(text):
    return switches.side_capacitances(printed(text), TT, (1.0,))


def test_run_output_read():
    found = read(log())
    assert found["switch"] == {1.0: [pytest.approx(1e3)] * 16}
    assert found["pulldown"] == {1.0: pytest.approx(1.65e3)}
    assert found["pullup"] == {1.0: pytest.approx(1.32e3)}


@pytest.mark.parametrize("changes, dropped, reason", [
    (None, ("switch0_code15",), "did not print switch0_code15"),
    ({"switch0_code3": "1.0e-0x"}, (), "did not print switch0_code3"),
    ({"switch0_code3": "nan"}, (), "no current"),
    ({"pullup0": "0.000000e+00"}, (), "no current"),
    (None, ("pulldown0",), "did not print pulldown0"),
    ({"tap_code4": "8.125000e-01"}, (), "swept tap 4"),
    (None, ("tap_code0",), "did not print tap_code0"),
], ids=["missing code", "garbled number", "not a number", "no current", "missing inverter", "wrong tap",
        "missing tap"])
def test_garbled_run_output_is_refused(changes, dropped, reason):
    with pytest.raises(SizingError, match=reason):
        read(log(changes, dropped))


def test_empty_run_output_is_refused():
    with pytest.raises(SizingError):
        read("")
    with pytest.raises(SizingError):
        read_sides("")


def test_side_capacitance_read():
    # Half of 6.4 fF of the nfet and 10.2 fF of the pfet.
    assert read_sides(log()) == {1.0: pytest.approx(8.3e-15)}


@pytest.mark.parametrize("changes, dropped, reason", [
    (None, ("pside0_cgso",), "did not print pside0_cgso"),
    ({"nside0_capbd": "9.0e-1x"}, (), "did not print nside0_capbd"),
    ({"nside0_cdd": "nan"}, (), "no capacitance"),
    ({"pside0_css": "0.000000e+00"}, (), "no capacitance"),
    ({"pside0_capbs": "-1.900000e-15"}, (), "no capacitance"),
], ids=["missing", "garbled number", "not a number", "zero", "negative"])
def test_garbled_capacitance_is_refused(changes, dropped, reason):
    with pytest.raises(SizingError, match=reason):
        read_sides(log(changes, dropped))


# CORNERS

@pytest.mark.parametrize("text, reason", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.0\ntemp = 27\n", "twice"),
    ("[[corner]]\nname = 'cold'\nprocess = 'ss'\ntemp = -40\n", "lacks or garbles"),
    ("[[corner]\n", "can't be read"),
], ids=["name of a corner", "no vdd", "not TOML"])
def test_garbled_crossings_are_refused(tmp_path, text, reason):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=reason):
        switches.read_crossings(path, sizing.CORNERS)
    with pytest.raises(SizingError, match="does not exist"):
        switches.read_crossings(tmp_path / "missing.toml", sizing.CORNERS)


def test_deck_sweeps_the_taps_at_the_corner():
    corner = sizing.CORNERS["ss_hot"]
    lines = switches.deck(corner, TAPS).split("\n")
    assert f".lib {kit_library()} ss" in lines
    assert ".temp 125" in lines
    assert "vdd vdd 0 3" in lines
    assert "dc vtap 0.5 1.4375 0.0625" in lines
    assert sum(line.startswith("xnswitch") for line in lines) == len(switches.SWITCH_WIDTHS)
    # The capacitance's switches sit at tap 15 and carry the layout's 0.29 um source and drain strips.
    assert "vsettle settle 0 1.4375" in lines
    assert ("xnside4 settle vdd side4 0 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 "
            "ad=0.87 as=0.87 pd=6.58 ps=6.58") in lines
    assert ("xpside4 settle 0 side4 vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 "
            "ad=1.74 as=1.74 pd=12.58 ps=12.58") in lines


# NGSPICE

@pytest.mark.spice
def test_resistances_at_tt(tmp_path):
    found = switches.measure({"tt": TT}, TAPS, tmp_path)["tt"]
    widths = sorted(switches.SWITCH_WIDTHS)
    for code in range(16):
        row = [found["switch"][width][code] for width in widths]
        assert row == sorted(row, reverse=True)
        # A switch of W conducts close to W times one of 1 um, less what W does not scale.
        assert row[-1] * widths[-1] == pytest.approx(row[0] * widths[0], rel=0.15)
    for name in ("pulldown", "pullup"):
        row = [found[name][width] for width in sorted(switches.INVERTER_WIDTHS)]
        assert row == sorted(row, reverse=True)
    sides = [found["side_capacitance"][width] for width in widths]
    assert sides == sorted(sides)
    # The widest switch is 8 times the narrowest in W, and its sides grow with W less the perimeter's share.
    assert 4 < sides[-1] / sides[0] < 8


@pytest.mark.spice
def test_failed_run_is_refused(tmp_path):
    corner = Corner("tt", "nokit", 3.3, 27.0, "nom")
    with pytest.raises(SizingError, match="nokit"):
        switches.measure({"tt": corner}, TAPS, tmp_path)
