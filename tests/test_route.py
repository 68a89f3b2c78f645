import klayout.db as db
import pytest

from cusplace import route
from cusplace.route import GridRouter, RouteError, Wiring
from cusplace.tech import load

TECH = load("sky130")


def two_pins(first=("met2", db.Box(1000, 1000, 3000, 1370))):
    """A router over 20 um with net A's pins in opposite corners."""
    router = GridRouter(db.Box(0, 0, 20000, 20000), TECH)
    router.pin("A", *first)
    router.pin("A", "met2", db.Box(15000, 15000, 17000, 15370))
    return router


def routed_pair(first, second):
    router = GridRouter(db.Box(0, 0, 20000, 20000), TECH)
    router.pin("A", "met2", db.Box(1000, 1000, 3000, 1370))
    router.pin("A", "met2", db.Box(15000, 15000, 17000, 15370))
    router.pin("B", "met2", db.Box(1000, 15000, 3000, 15370))
    router.pin("B", "met2", db.Box(15000, 1000, 17000, 1370))
    router.route(first)
    router.route(second)
    return router


# WIRING CHECK

def test_two_nets_crossing_on_one_layer_are_refused():
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 1000, 5000, 1370))
    wiring.wire("B", "met2", db.Box(2000, 0, 2370, 5000))
    assert any(fault.startswith("short on met2 between A and B") for fault in wiring.check())


def test_crossing_on_two_layers_is_no_short():
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 1000, 5000, 1370))
    wiring.wire("B", "met3", db.Box(2000, 0, 2370, 5000))
    assert wiring.check() == []


@pytest.mark.parametrize("gap, faults", [(140, 0), (135, 1)])
def test_spacing_either_side_of_the_rule(gap, faults):
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 0, 5000, 370))
    wiring.wire("B", "met2", db.Box(0, 370 + gap, 5000, 740 + gap))
    assert len([fault for fault in wiring.check() if "closer than" in fault]) == faults


def test_open_net_is_found():
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 0, 5000, 370))
    wiring.wire("A", "met2", db.Box(6000, 0, 9000, 370))
    assert wiring.check() == ["net A is open: 2 separate pieces"]


def test_a_joined_piece_closes_an_open_and_only_that():
    # Two wires of A both touch one piece of a placed cell's metal, which joins them.
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 0, 5000, 370))
    wiring.wire("A", "met2", db.Box(6000, 0, 9000, 370))
    joined = [route.Wire("A", "met2", db.Box(5000, 0, 6000, 370), 0)]
    assert wiring.check(joined=joined) == []
    elsewhere = [route.Wire("A", "met2", db.Box(20000, 0, 21000, 370), 0)]
    assert wiring.check(joined=elsewhere) == ["net A is open: 2 separate pieces"]
    other_net = [route.Wire("B", "met2", db.Box(5000, 0, 6000, 370), 0)]
    assert wiring.check(joined=other_net) == ["net A is open: 2 separate pieces"]

def test_via_joins_two_layers_and_a_lone_via_is_open():
    wiring = Wiring(TECH)
    wiring.wire("A", "met2", db.Box(0, 0, 5000, 370))
    wiring.wire("A", "met3", db.Box(4630, 0, 5000, 5000))
    wiring.cut("A", "via2", db.Box(4715, 85, 4915, 285))
    assert wiring.check() == []
    wiring.cut("A", "via2", db.Box(8000, 85, 8200, 285))
    assert any("is not enclosed" in fault for fault in wiring.check())


def test_equal_length_report_is_the_same_in_both_orders():
    wiring = Wiring(TECH)
    wiring.wire("A", "met3", db.Box(0, 0, 370, 10370))
    wiring.wire("B", "met3", db.Box(1000, 0, 1370, 10370))
    wiring.wire("C", "met3", db.Box(2000, 0, 2370, 12370))
    for first, second in (("A", "B"), ("B", "A")):
        report = wiring.matched([first, second])
        assert report["equal"] and report["length_spread_um"] == 0
    forward, backward = wiring.matched(["A", "C"]), wiring.matched(["C", "A"])
    assert not forward["equal"] and not backward["equal"]
    assert forward["length_spread_um"] == backward["length_spread_um"] == pytest.approx(2.0)
    assert [report.line() for report in forward["reports"].values()] == \
        [report.line() for report in backward["reports"].values()]


def test_matched_group_of_one_net_is_refused():
    wiring = Wiring(TECH)
    wiring.wire("A", "met3", db.Box(0, 0, 370, 10370))
    with pytest.raises(RouteError, match="two nets"):
        wiring.matched(["A", "A"])


def test_report_of_an_unknown_net_fails():
    with pytest.raises(RouteError, match="no wire"):
        Wiring(TECH).report("A")


# GRID ROUTER

def test_two_nets_route_clean_in_either_order():
    for first, second in (("A", "B"), ("B", "A")):
        router = routed_pair(first, second)
        assert router.check() == []
        assert {wire.net for wire in router.wiring.wires} == {"A", "B"}


def test_route_is_the_same_every_time():
    first, second = routed_pair("A", "B"), routed_pair("A", "B")
    assert [(wire.net, wire.layer, wire.box) for wire in first.wiring.wires] == \
        [(wire.net, wire.layer, wire.box) for wire in second.wiring.wires]


def test_routed_result_with_a_crossing_on_one_layer_is_refused():
    router = routed_pair("A", "B")
    assert router.check() == []
    across = [wire.box for wire in router.wiring.wires if wire.net == "A" and wire.layer == "met2"][0]
    router.wiring.wire("B", "met2", db.Box(across.left, across.bottom - 1000, across.left + 370, across.top + 1000))
    assert any(fault.startswith("short on met2 between A and B") for fault in router.check())


def test_net_with_no_path_is_an_error():
    router = two_pins()
    wall = db.Box(5000, -1000, 6000, 21000)
    for layer in route.METALS:
        router.obstacle(layer, wall)
    with pytest.raises(RouteError, match="net A: no path"):
        router.route("A")


def test_pin_under_an_obstacle_has_no_access():
    router = two_pins()
    router.obstacle("met2", db.Box(0, 0, 4000, 2000))
    with pytest.raises(RouteError, match="has no free grid node"):
        router.route("A")


def test_net_with_one_pin_is_refused():
    router = GridRouter(db.Box(0, 0, 20000, 20000), TECH)
    router.pin("A", "met2", db.Box(1000, 1000, 3000, 1370))
    with pytest.raises(RouteError, match="nothing to route"):
        router.route("A")


def test_pin_off_the_grid_is_bridged():
    router = two_pins(("met1", db.Box(1000, 1000, 1290, 5000)))
    router.route("A")
    assert router.check() == []


def test_grid_pitches_come_from_the_rules():
    router = GridRouter(db.Box(0, 0, 10000, 10000), TECH)
    assert router.dx == max(TECH.via_pad(layer) + TECH.spacing(layer) for layer in ("met1", "met3")) == 670
    assert router.dy == TECH.via_pad("met2") + TECH.spacing("met2") == 510
