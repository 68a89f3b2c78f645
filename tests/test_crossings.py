import json
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_runs(folder, runs):
    """runs maps a run folder such as dc/ss_cold_sample_1 to its post.log text."""
    for run, text in runs.items():
        (folder / "spec" / run).mkdir(parents=True)
        (folder / "spec" / run / "post.log").write_text(text)
    return folder


def test_crossings_are_the_added_corners():
    assert crossings.crossings() == ["ss_cold", "ff_hot_low", "ss_hot_passives_low", "ff_cold_passives_high",
                                     "sf_hot", "fs_hot"]


@pytest.mark.parametrize("value, low, high, worse_than_limit", [
    (0.99, None, 1.0, False), (1.01, None, 1.0, True), (15.1, 15.0, None, False), (14.9, 15.0, None, True),
    (76.1, 76.0, 84.0, False), (75.9, 76.0, 84.0, True), (84.1, 76.0, 84.0, True)])
def test_closeness_either_side_of_each_limit(value, low, high, worse_than_limit):
    assert (crossings.closeness(value, low, high) > 0) is worse_than_limit


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_in_both_orders(tmp_path, order):
    runs = {"compliance/ss_cold_sample_1": "unit_shift_pct = 0.30\n", "compliance/ss_cold_sample_2": "unit_shift_pct = 0.45\n",
            "dc/ss_cold_sample_1": "full_scale_ua = 80.5\ninl_lsb = 0.1\ndnl_lsb = 0.1\n",
            "dc/ss_cold_sample_2": "full_scale_ua = 77.0\ninl_lsb = 0.1\ndnl_lsb = 0.1\n"}
    if order < 0:
        runs = {run.replace("sample_1", "sample_x").replace("sample_2", "sample_1").replace("sample_x", "sample_2"): text
                for run, text in runs.items()}
    values = crossings.worst(write_runs(tmp_path, runs), ["ss_cold"])
    assert values[("compliance_mismatch", "ss_cold")] == (0.45, "%")
    assert values[("full_scale", "ss_cold")] == (77.0, "uA")
    assert ("compliance", "ss_cold") not in values


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.worst(tmp_path / "none", ["ss_cold"])
    nominal = crossings.worst(write_runs(tmp_path / "c", {"dc/ss_cold": "full_scale_ua = 79\ninl_lsb = 0.1\ndnl_lsb = 0.1\n"}),
                              ["ss_cold"])
    assert nominal[("full_scale, no mismatch", "ss_cold")] == (79.0, "uA")
    with pytest.raises(crossings.CrossingError, match="not name = number"):
        crossings.worst(write_runs(tmp_path / "a", {"compliance/ss_cold": "unit_shift_pct = x\n"}), ["ss_cold"])
    with pytest.raises(crossings.CrossingError, match="does not print"):
        crossings.worst(write_runs(tmp_path / "b", {"compliance/ss_cold": "other = 1\n"}), ["ss_cold"])


# STRDAC16

def test_strdac16_crossings_and_rows():
    assert crossings.crossings(crossings.configuration("strdac16")) == [
        "ss_cold", "ff_hot_low", "ss_hot_passives_low", "ff_cold_passives_high", "sf_hot", "fs_hot"]
    assert list(crossings.limits("strdac16")) == ["string_current", "inl", "dnl", "settling"]
    with pytest.raises(crossings.CrossingError, match="no crossings of 'nokit'"):
        crossings.configuration("nokit")


def test_hand_current_against_the_sizing(tmp_path):
    """The two passive crossings are the sizing's own cases, so its record gives their currents too."""
    from blocks.strdac16 import sizing

    kit = sizing.read_kit()
    unit = sizing.sized_unit(kit, sizing.WIDTH, sizing.SERIES, sizing.PARALLEL, 51.02e3, grid=sizing.GRID)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"unit": unit}))
    names = ["ss_hot_passives_low", "ff_cold_passives_high", "ss_cold"]
    found = crossings.hand_currents(names, sizing_path=path)
    expected = {name: 1e6 * sizing.string_current(kit, unit, sizing.UNITS, res, temp, True)
                for name, (temp, res) in (("ss_hot_passives_low", (125, "low")),
                                          ("ff_cold_passives_high", (-40, "high")), ("ss_cold", (-40, "nom")))}
    assert found == pytest.approx(expected, rel=1e-12)
    # With the body coefficient the cold string carries less than the warm one, by about a fifth.
    assert 0.7 < found["ss_cold"] / (1e6 * sizing.string_current(kit, unit, sizing.UNITS, "nom", 27, True)) < 0.9


def test_hand_current_needs_the_sizing(tmp_path):
    with pytest.raises(crossings.CrossingError, match="is missing"):
        crossings.hand_currents(["ss_cold"], sizing_path=tmp_path / "none.json")
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"unit": {"w": 5.73}}')
    with pytest.raises(crossings.CrossingError, match="hand calculation"):
        crossings.hand_currents(["ss_cold"], sizing_path=garbled)
    with pytest.raises(crossings.CrossingError, match="hand calculation"):
        crossings.hand_currents(["nokit_corner"], sizing_path=garbled)
