import json
import math
import shutil

import pytest

from blocks.csdac9.sizing import SizingError, kit_library, ngspice, printed
from blocks.strdac16 import schematic, sizing, switches, temperature
from cusplace.netlist import NetlistError, Subcircuit

SAMPLES = 40
SEED = 7


@pytest.fixture(scope="module")
def kit():
    return sizing.read_kit()


@pytest.fixture(scope="module")
def measured():
    """Made-up switch and inverter resistances of 2 kOhm and switch sides of 10 fF at every corner, crossing, width
    and tap, so that the string's tests run without the switches' ngspice runs."""
    every = {**sizing.CORNERS, **switches.read_crossings(sizing.CROSSINGS_FILE, sizing.CORNERS)}
    return {name: {"switch": {width: [2e3] * sizing.UNITS for width in switches.SWITCH_WIDTHS},
                   "pulldown": {width: 2e3 for width in switches.INVERTER_WIDTHS},
                   "pullup": {width: 2e3 for width in switches.INVERTER_WIDTHS},
                   "side_capacitance": {width: 10e-15 for width in switches.SWITCH_WIDTHS}} for name in every}


@pytest.fixture(scope="module")
def record(kit, measured):
    return sizing.size(kit, measured=measured)


def written(record, folder):
    path = folder / "sizing.json"
    path.write_text(json.dumps(record))
    return path


# UNIT

def test_length_gives_the_unit_target(record):
    assert record["r_unit_ohm"] == pytest.approx(record["r_unit_target_ohm"], rel=1e-3)
    assert record["r_total_ohm"] == pytest.approx(16 * record["r_unit_ohm"])
    assert round(record["unit"]["l"] / sizing.GRID, 6).is_integer()


def test_segment_against_hand_number(kit):
    # 2000 x (8.955 - 0.0592) / (5.73 - 0.056) = 3135.636 ohm, and two heads of 188.2 / (5.674 + 1.41) = 26.5669 ohm
    assert sizing.segment(kit, 5.73, 8.955) == pytest.approx(3188.770, rel=1e-6)
    assert sizing.body_length(kit, 5.73, 3188.770) == pytest.approx(8.955, abs=1e-5)


def test_unit_sigma_against_hand_number(kit):
    # body 3135.636 ohm x 0.0464 / sqrt(5.73 x 8.955) = 20.3111 ohm, both heads together
    # 53.1338 ohm x 0.063 / sqrt(5.73) = 1.39841 ohm, so 20.3592 / 3188.770 = 0.638465 % a segment,
    # and half of that for two branches of two segments
    assert sizing.segment_sigma(kit, 5.73, 8.955) == pytest.approx(0.00638465, rel=1e-5)
    assert sizing.unit_sigma(kit, 5.73, 8.955, 2, 2) == pytest.approx(0.00319233, rel=1e-5)
    assert sizing.inl_sigma(0.00319233, 16, 8) == pytest.approx(2 * 0.00319233)
    assert sizing.dnl_sigma(0.00319233, 16) == pytest.approx(0.00319233 * math.sqrt(15 / 16))


def test_record_holds_the_tree(record, measured):
    assert record["lengths"] == [record["unit"]["l"]] * 16
    assert set(record["switch_resistance_ohm"]) == set(record["path_resistance_ohm"]) == set(measured)
    assert set(record["settle_estimate"]) == set(sizing.CORNERS)
    assert schematic.read_switches(record) == (record["switch"], record["inverter"])
    assert "Switch tree of nfet W 1 um and pfet W 2 um, L 0.5 um" in sizing.tables(record)
    estimate = record["settle_estimate"]["tt"]
    assert list(estimate["node_capacitance_pf"]) == ["tap", "node1", "node2", "node3", "out"]
    assert sum(estimate["node_capacitance_pf"].values()) == pytest.approx(estimate["capacitance_pf"])
    assert "| tt | " in sizing.tables(record).split("Settling estimate")[1]


# TEMPERATURE

def test_temperature_term_against_hand_number(kit):
    # Low resistors at 125 C: tc1 = -1.47e-3 - 5e-7 x 1700 = -2.32e-3, so the body takes
    # 1 - 0.232 + 2.7e-6 x 100^2 = 0.795 of 1700 x 8.8958 / 5.674 = 2665.291 ohm, and each head
    # 1 - 0.043 - 1.3e-5 x 100^2 = 0.827 of 0.875 x 26.5669 = 23.2460 ohm. Two branches of two segments.
    unit = {"w": 5.73, "l": 8.955, "series": 2, "parallel": 2}
    expected = 2665.291 * 0.795 + 2 * 23.2460 * 0.827
    assert sizing.unit_resistance(kit, unit, "low", 125, True, 0.0, 0.0) == pytest.approx(expected, rel=1e-6)
    assert sizing.unit_resistance(kit, unit, "low", 125, False, 0.0, 0.0) == pytest.approx(
        2665.291 + 2 * 23.2460 * 0.827, rel=1e-6)


def test_plan_currents_at_fifty_kilohm(kit):
    # The plan's figures for R_T = 50 kOhm with the kit's coefficients, Next release, strdac16, Temperature.
    unit = sizing.sized_unit(kit, 5.73, 2, 2, 50e3)
    flowing = sizing.currents(kit, unit, sizing.cases(), True)
    assert flowing["ff_cold_passives_high"] == pytest.approx(14.7, abs=0.1)
    assert flowing["ss_hot_passives_low"] == pytest.approx(29.6, abs=0.1)


def test_crossings_balance_inside_the_limits(record):
    low, high = record["string_current_limits_ua"]
    flowing = record["string_current_ua"]
    lowest, highest = min(flowing.values()), max(flowing.values())
    # Half a grid step of l moves each share by about 3e-4.
    assert 1 - highest / high == pytest.approx(lowest / low - 1, abs=1e-3)
    assert set(flowing) == set(record["string_current_as_simulated_ua"]) == {
        "tt", "ss_hot", "ff_cold", "ff_cold_passives_high", "ss_hot_passives_low"}


@pytest.mark.spice
def test_temperature_term_against_ngspice(kit, tmp_path):
    """The hand temperature term against ngspice's own, on plain resistors that carry the kit's coefficients."""
    unit = {"w": 5.73, "l": 8.955, "series": 2, "parallel": 2}
    res, temp = "low", 125
    body = sizing.body(kit, 5.73, 8.955, res)
    head = sizing.head(kit, 5.73, res)
    lines = ["* strdac16 unit with the kit's coefficients on plain resistors", ".option tnom=25", f".temp {temp}",
             "v1 high 0 1"]
    for branch in (1, 2):
        nodes = ["high", f"a{branch}", f"b{branch}", f"c{branch}", f"d{branch}", f"e{branch}", "0"]
        for index, (above, below) in enumerate(zip(nodes, nodes[1:])):
            value, tc1, tc2 = ((body, sizing.body_tc1(kit, res), kit.body_tc2) if index % 3 == 1
                               else (head, kit.head_tc1, kit.head_tc2))
            lines.append(f"r{branch}_{index} {above} {below} {value!r} tc1={tc1!r} tc2={tc2!r}")
    lines += [".control", "op", "let unit = -i(v1)", "print unit", ".endc", ".end", ""]
    current = printed(ngspice("\n".join(lines), tmp_path))["unit"]
    assert current == pytest.approx(1 / sizing.unit_resistance(kit, unit, res, temp, True, 0.0, 0.0), rel=1e-5)


# SIZING LIMITS

def test_sigma_bar_either_side(kit, measured, record):
    sigma = record["sigma_unit_pct"] / 100
    assert sizing.size(kit, sigma_bar=sigma * 1.001, measured=measured)["sigma_unit_pct"] == record["sigma_unit_pct"]
    with pytest.raises(SizingError, match="over the bar"):
        sizing.size(kit, sigma_bar=sigma * 0.999, measured=measured)


def test_one_segment_a_unit_misses_the_sigma_bar(kit, measured):
    with pytest.raises(SizingError, match="over the bar"):
        sizing.size(kit, series=1, parallel=1, measured=measured)


def test_centring_limit_either_side(kit, measured, record):
    shift = record["r_total_balanced_ohm"] / record["r_total_planned_ohm"] - 1
    assert sizing.size(kit, centring_limit=shift * 1.01, measured=measured)["unit"] == record["unit"]
    with pytest.raises(SizingError, match="past the"):
        sizing.size(kit, centring_limit=shift * 0.99, measured=measured)


@pytest.mark.parametrize("value", [13.99, 30.01, 14.01, 29.99])
@pytest.mark.parametrize("first", [True, False])
def test_current_limits_either_side(value, first):
    currents = {"judged": value, "other": 20.0} if first else {"other": 20.0, "judged": value}
    if 14.0 <= value <= 30.0:
        sizing.judge_currents(currents, 14.0, 30.0, "here")
    else:
        with pytest.raises(SizingError, match="judged"):
            sizing.judge_currents(currents, 14.0, 30.0, "here")


def test_extremes_in_both_orders():
    assert sizing.extremes({"a": 15.0, "b": 29.0, "c": 20.0}) == ("a", "b")
    assert sizing.extremes({"c": 20.0, "b": 29.0, "a": 15.0}) == ("a", "b")
    with pytest.raises(SizingError):
        sizing.extremes({})


# REFUSALS

def test_width_the_kit_lacks_is_refused(kit, measured, record):
    with pytest.raises(SizingError, match="no width 3"):
        sizing.size(kit, width=3.0, measured=measured)
    cell = Subcircuit("strdac16_string", ["VREFL", "VREFH", "VSS"])
    with pytest.raises(NetlistError, match="no width 3"):
        schematic.add_unit(cell, 1, "VREFL", "VREFH", {**record["unit"], "w": 3.0})


KIT_FILES = ["sky130.lib.spice", "continuous/models_resistors.spice", "continuous/models_global.spice",
             "continuous/parameters_res_nom.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_res_low.spice"]


@pytest.mark.parametrize("file, old, new", [
    ("continuous/models_resistors.spice", "tc1 = {-1.47e-3-5e-7*", "tc1 = {-1.47e-3+5e-7*"),
    ("continuous/models_resistors.spice", "rhead0 = {188.2/(weff", "rhead0 = {188.2*(weff"),
    ("continuous/models_resistors.spice", "min(v(sub,r1)+v(sub,r1),sub4)", "min(v(sub,r0)+v(sub,r1),sub4)"),
    ("continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po =", "sw_mm_res_xhigh_po ="),
    ("continuous/parameters_res_low.spice", "{2000.0+corner_factor*-300.0}", "2000.0"),
    ("sky130.lib.spice", ".param corner_factor=1\n", ".param corner_factor=2\n"),
    ("continuous/parameters_res_high.spice", None, None),
], ids=["tc1 sign", "head formula", "substrate term", "body mismatch", "sheet of res low", "corner factor",
        "missing file"])
def test_garbled_kit_is_refused(tmp_path, file, old, new):
    source = kit_library().parent
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, tmp_path / name)
    sizing.read_kit(tmp_path / "sky130.lib.spice")
    target = tmp_path / file
    if old is None:
        target.unlink()
    else:
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError):
        sizing.read_kit(tmp_path / "sky130.lib.spice")


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'inl'\nmax = 0.05\n",
                                  "[[spec]]\nname = 'string_current'\nmax = 30.0\nunit = 'uA'\n", "[[spec]\n"],
                         ids=["empty", "no row", "no min", "not TOML"])
def test_garbled_limits_are_refused(tmp_path, text):
    path = tmp_path / "strdac16.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError):
        sizing.current_limits(path)
    with pytest.raises(SizingError):
        sizing.current_limits(tmp_path / "missing.toml")


@pytest.mark.parametrize("change", [
    lambda record: None,
    lambda record: "{\"unit\": ",
    lambda record: {key: value for key, value in record.items() if key != "unit"},
    lambda record: {**record, "units": "16"},
    lambda record: {**record, "unit": {**record["unit"], "series": 0}},
    lambda record: {**record, "unit": {**record["unit"], "l": -1.0}},
], ids=["missing", "not JSON", "no unit", "units as text", "no series", "negative length"])
def test_garbled_sizing_is_refused(tmp_path, record, change):
    changed = change(record)
    path = tmp_path / "sizing.json"
    if changed is not None:
        path.write_text(changed if isinstance(changed, str) else json.dumps(changed))
    with pytest.raises(NetlistError):
        schematic.write_string(path, tmp_path / "strdac16_string.spice")
    assert not (tmp_path / "strdac16_string.spice").exists()


# SCHEMATIC

def test_schematic_text(record, tmp_path):
    text = schematic.write_string(written(record, tmp_path), tmp_path / "strdac16_string.spice").read_text()
    lines = text.split("\n")
    assert lines[0].startswith("* Generated by python3 -m blocks.strdac16.schematic")
    ports = ["VREFL", *(f"TAP{k}" for k in range(1, 16)), "VREFH", "VSS"]
    assert f".subckt strdac16_string {' '.join(ports)}" in lines
    cards = [line for line in lines if line.startswith("X")]
    assert len(cards) == 64
    card = f"sky130_fd_pr__res_xhigh_po_5p73 L={record['unit']['l']:g}"
    assert [line for line in cards if line.startswith("XR5_")] == [
        f"XR5_1_1 TAP4 U5_1_1 VSS {card}", f"XR5_1_2 U5_1_1 TAP5 VSS {card}",
        f"XR5_2_1 TAP4 U5_2_1 VSS {card}", f"XR5_2_2 U5_2_1 TAP5 VSS {card}"]
    assert cards[0] == f"XR1_1_1 VREFL U1_1_1 VSS {card}"
    assert cards[-1] == f"XR16_2_2 U16_2_1 VREFH VSS {card}"


def test_three_series_segments_name_their_inner_nodes(record):
    cell = Subcircuit("strdac16_unit", ["LOW", "HIGH", "VSS"])
    schematic.add_unit(cell, 3, "LOW", "HIGH", {**record["unit"], "series": 3, "parallel": 1})
    assert [line.split()[:3] for line in cell.lines] == [
        ["XR3_1_1", "LOW", "U3_1_1"], ["XR3_1_2", "U3_1_1", "U3_1_2"], ["XR3_1_3", "U3_1_2", "HIGH"]]


@pytest.mark.spice
def test_string_current_against_combined_library(record, tmp_path):
    """The sizing's current without the body's coefficient against the kit's library at ss_hot."""
    netlist = schematic.write_string(written(record, tmp_path), tmp_path / "strdac16_string.spice")
    corner = sizing.CORNERS["ss_hot"]
    taps = " ".join(f"tap{k}" for k in range(1, 16))
    deck = "\n".join([
        "* strdac16 string current at ss_hot", f".lib {kit_library()} hh", f".temp {corner.temp:g}",
        f".include {netlist}", "vrefh vrefh 0 1.5", "vrefl vrefl 0 0.5",
        f"xdut vrefl {taps} vrefh 0 strdac16_string",
        ".control", "op", "let string = -i(vrefh)", "print string", ".endc", ".end", ""])
    current = printed(ngspice(deck, tmp_path / "run"))["string"]
    assert 1e6 * current == pytest.approx(record["string_current_as_simulated_ua"]["ss_hot"], rel=1e-4)


@pytest.mark.spice
def test_unit_sigma_against_monte_carlo(record, tmp_path, figure):
    """Design review N4: the sized sigma against 40 units drawn by the kit."""
    cell = Subcircuit("strdac16_unit", ["LOW", "HIGH", "VSS"])
    schematic.add_unit(cell, 1, "LOW", "HIGH", record["unit"])
    lines = ["* strdac16 unit sigma, 40 units with mismatch", f".lib {kit_library()} tt_mm",
             f".option seed={SEED}", f".temp {sizing.CORNERS['tt'].temp:g}", cell.text()]
    for index in range(1, SAMPLES + 1):
        lines += [f"v{index} high{index} 0 1", f"x{index} 0 high{index} 0 strdac16_unit"]
    lines += [".control", "op"] + [f"let unit{index} = -i(v{index})" for index in range(1, SAMPLES + 1)]
    lines += ["print " + " ".join(f"unit{index}" for index in range(1, SAMPLES + 1)), ".endc", ".end", ""]
    values = printed(ngspice("\n".join(lines), tmp_path))
    currents = [values[f"unit{index}"] for index in range(1, SAMPLES + 1)]
    mean = sum(currents) / SAMPLES
    sigma = math.sqrt(sum((current - mean) ** 2 for current in currents) / (SAMPLES - 1))
    figure(f"strdac16 unit at tt: sigma/mean {100 * sigma / mean:.3f} % over {SAMPLES} draws, "
           f"sized {record['sigma_unit_pct']:.3f} %")
    assert len(set(currents)) == SAMPLES
    assert 100 * sigma / mean == pytest.approx(record["sigma_unit_pct"], rel=0.20)


# SEPARATE-LIBRARY COMPARISON

def test_comparison_units_draw_both_models(record):
    cell, text = temperature.unit_cells(record)
    assert len(cell.lines) == 4
    assert text.count("sky130_fd_pr__res_xhigh_po_5p73 L=") == 4
    assert text.count(f"sky130_fd_pr__res_xhigh_po w=5.73 l={record['unit']['l']:g}") == 4


@pytest.mark.parametrize("missing, value", [("generic_125", None), ("cell_m40", 0.0)],
                         ids=["missing value", "no current"])
def test_comparison_refuses_an_incomplete_run(missing, value):
    values = {f"{device}_{temperature.label(temp)}": 3e-4
              for device in temperature.DEVICES for temp in temperature.TEMPERATURES}
    assert temperature.collect(values, "nom")[("cell", -40)] == 3e-4
    if value is None:
        del values[missing]
    else:
        values[missing] = value
    with pytest.raises(SizingError, match=missing):
        temperature.collect(values, "nom")
