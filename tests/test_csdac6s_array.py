import json

import pytest

from blocks.csdac6s import layout, schematic, sizing
from blocks.csdac6s.sizing import SizingError
from cusplace import check


@pytest.fixture(scope="module")
def record(design):
    return sizing.size(design["record"])


@pytest.fixture(scope="module")
def drawn(record):
    return layout.array_cell(record)


# SIZING

def test_units_fill_the_core_but_one_dummy(record):
    units = record["design"]["units"]
    assert units == {**{f"T{index}": 8 for index in range(1, 8)}, "L0": 1, "L1": 2, "L2": 4, "reference": 16}
    assert sum(units.values()) + record["design"]["core_dummies"] == 8 * 10
    assert record["design"]["core_dummies"] == 1
    assert sum(count for name, count in units.items() if name != "reference") == 63
    assert units["reference"] * record["design"]["lsb_current"] == pytest.approx(40e-6)


def test_slices_keep_csdac9s_width_per_segment(design, record):
    csdac9 = design["record"]
    per_unit = csdac9["design"]["segments_per_unit"]
    for count, devices in record["slices"].items():
        for role in ("cascode", "switch"):
            assert devices[role]["w"] / int(count) == pytest.approx(csdac9["devices"][role]["w"] / per_unit), role
            assert devices[role]["l"] == csdac9["devices"][role]["l"]
        for role in ("driver_n", "driver_p"):
            assert devices[role]["w"] == pytest.approx(csdac9["devices"][role]["w"] * max(1, int(count) // per_unit))
    assert sorted(record["slices"], key=int) == ["1", "2", "4", "8"]
    assert record["slices"]["4"]["cascode"] == {key: csdac9["devices"]["cascode"][key] for key in ("model", "w", "l", "fingers")}


def test_a_segment_of_another_current_is_refused(design):
    other = json.loads(json.dumps(design["record"]))
    other["design"]["segments_per_unit"] = 5
    with pytest.raises(SizingError, match="csdac6s needs 2.5 uA"):
        sizing.size(other)


@pytest.mark.parametrize("content, message", [
    (None, "is missing"),
    ("{not json", "is not JSON"),
    ('{"design": {}, "devices": {}}', "gives no units"),
    ('{"design": {"units": {"T1": 0}, "rows": 8, "columns": 10}, "devices": {}}', "unit T1 must have"),
    ('{"design": {"units": {"T1": 8}, "rows": 8, "columns": 10}, "devices": {"source_segment": {"w": 1}}}',
     "source_segment needs a model"),
])
def test_missing_or_garbled_sizing_is_refused(tmp_path, content, message):
    path = tmp_path / "sizing.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SizingError, match=message):
        sizing.read_sizing(path)


# SCHEMATIC

def test_schematic_holds_every_segment_and_the_core_dummy(record):
    cell = schematic.array(record)
    devices = [line for line in cell.text().splitlines() if line.upper().startswith(("M", "X"))]
    assert len(devices) == 80
    dummies = [line for line in devices if "DUMMY" in line.split()[0].upper()]
    assert len(dummies) == 1
    assert dummies[0].split()[1:5] == ["VDD", "VBP", "VDD", "VDD"]


# LAYOUT

def test_even_units_are_centred_and_the_smallest_faces_the_core_dummy(drawn):
    placement = drawn.array.placement
    for unit in placement.units:
        if placement.count(unit) % 2 == 0:
            assert placement.centroid(unit) == (0, 0), unit
    (dummy,) = placement.core_dummies
    (single,) = placement.positions("L0")
    assert (placement.grid_rows - 1 - dummy[0], placement.grid_columns - 1 - dummy[1]) == single


def test_drain_lanes_are_equal_and_the_wiring_clean(drawn):
    assert drawn.wiring.check() == []
    placement = drawn.array.placement
    reports = {unit: drawn.wiring.report(schematic.drain(unit)) for unit in placement.units}
    assert len({round(report.by_layer["met3"], 3) for report in reports.values()}) == 1
    # Each segment adds one drain bar and one via to its unit's track and lanes.
    bars = {round((report.by_layer["met2"] - reports["L0"].by_layer["met2"]) / (placement.count(unit) - 1), 3)
            for unit, report in reports.items() if unit != "L0"}
    vias = {report.vias - placement.count(unit) for unit, report in reports.items()}
    assert len(bars) == 1 and len(vias) == 1
    assert any("unit drain lanes equal" in line for line in layout.report(drawn))


def test_layout_check_reads_the_weighted_array(drawn, tmp_path, capsys):
    path = tmp_path / "csdac6s_array.gds"
    drawn.write(path)
    status = check.main([str(path)])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "80 of 80 inner positions hold a segment, 1 of them a core dummy" in output
    assert "CASCODE_SOURCE_L0          figure  1 segment" in output
    assert "odd units with dummies     pass" in output
