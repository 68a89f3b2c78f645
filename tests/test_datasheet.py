import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/datasheet"
CASES = ROOT / "tests/cases/datasheet"
CONFIG = ROOT / "signoff/csdac9.toml"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def signoff(tmp_path):
    """A copy of the sign-off results that doc/datasheet.md was last written from, for a test to damage."""
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    for name in ("spec/values.csv", "spec/table.md", "report.json"):
        shutil.copyfile(FIXTURE / name, folder / name)
    return folder


def run(tmp_path, signoff, *extra):
    output, images = tmp_path / "out/datasheet.md", tmp_path / "out/img"
    code = datasheet.main(["--config", str(CONFIG), "--signoff", str(signoff), "--sims", str(tmp_path / "no_sims"),
                           "--crossings", str(tmp_path / "no_crossings.csv"), "--output", str(output),
                           "--images", str(images), *extra])
    return code, output, images


def rows():
    return datasheet.spec_rows(datasheet.load_config(CONFIG))


def read(signoff):
    every = rows()
    values = datasheet.read_values(signoff / "spec/values.csv", every)
    return datasheet.results(every, values, datasheet.read_status(signoff / "spec/table.md"))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def value(where, number):
    return datasheet.Value("row", where, number, "")


# FAILING INPUTS

def test_missing_values_fail_and_write_nothing(tmp_path, signoff, capsys):
    (signoff / "spec/values.csv").unlink()
    code, output, images = run(tmp_path, signoff)
    assert code == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not output.exists() and not images.exists()


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("row,where,value,unit", "row;where;value;unit", 1), "starts with"),
    (lambda text: text.replace("79.9278", "79.9278x", 1), "is not a number"),
    (lambda text: text.replace("79.9278,uA,layout", "79.9278,uA", 1), "columns, not 5"),
    (lambda text: text.replace("79.9278", "nan", 1), "is not finite"),
])
def test_garbled_values_fail_and_write_nothing(tmp_path, signoff, capsys, damage, message):
    path = signoff / "spec/values.csv"
    path.write_text(damage(path.read_text()))
    code, output, images = run(tmp_path, signoff)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists() and not images.exists()


@pytest.mark.parametrize("name", ["settling", "full_scale"])
def test_row_without_value_fails(tmp_path, signoff, capsys, name):
    drop_lines(signoff / "spec/values.csv", f"{name},")
    code, output, _ = run(tmp_path, signoff)
    assert code == 1
    assert f"holds no value of row {name}" in capsys.readouterr().err
    assert not output.exists()


def test_unit_it_cannot_read_fails(tmp_path, signoff, capsys):
    path = signoff / "spec/values.csv"
    path.write_text(path.read_text().replace("settling,tt,33.2813,ns", "settling,tt,0.0332813,us"))
    code, output, _ = run(tmp_path, signoff)
    assert code == 1
    assert "row settling is given in 'us'" in capsys.readouterr().err
    assert not output.exists()


def test_limit_in_unit_it_cannot_read_fails():
    config = {"spec": [{"name": "gain", "figure": "ac.gain", "min": 50, "unit": "dB(A)"}]}
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.spec_rows(config)


def test_values_and_table_that_disagree_fail(tmp_path, signoff, capsys):
    path = signoff / "spec/values.csv"
    path.write_text(path.read_text().replace("settling,ss_hot,33.8343,ns", "settling,ss_hot,30.8343,ns"))
    code, output, _ = run(tmp_path, signoff)
    assert code == 1
    assert "row settling: values.csv gives the worst as 33.2813 at tt" in capsys.readouterr().err
    assert not output.exists()


def test_missing_report_fails(tmp_path, signoff, capsys):
    (signoff / "report.json").unlink()
    code, output, _ = run(tmp_path, signoff)
    assert code == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not output.exists()


def test_missing_sims_fail(tmp_path, signoff, capsys):
    code, output, _ = run(tmp_path, signoff)
    assert code == 1
    assert "holds no run tt_sample_1" in capsys.readouterr().err
    assert not output.exists()


# MARGINS

@pytest.mark.parametrize("number, minimum, maximum, expected", [
    (199.9, None, 200.0, 0.05),
    (200.1, None, 200.0, -0.05),
    (15.03, 15.0, None, 0.2),
    (14.97, 15.0, None, -0.2),
    (83.996, 76.0, 84.0, 0.1),
    (84.004, 76.0, 84.0, -0.1),
    (76.004, 76.0, 84.0, 0.1),
    (75.996, 76.0, 84.0, -0.1),
])
def test_margin_just_inside_and_just_past_each_limit(number, minimum, maximum, expected):
    assert datasheet.margin(number, minimum, maximum) == pytest.approx(expected)


@pytest.mark.parametrize("number, expected", [
    (80.0, 100.0),
    (80.67, 83.25),
    (79.33, 83.25),
    (76.0, 0.0),
    (84.0, 0.0),
    (72.0, -100.0),
    (88.0, -100.0),
])
def test_margin_of_a_two_sided_row_is_in_its_half_band(number, expected):
    assert datasheet.margin(number, 76.0, 84.0) == pytest.approx(expected)


@pytest.mark.parametrize("number, minimum, maximum, expected", [
    (150.0, None, 200.0, 25.0),
    (-50.0, None, 200.0, 125.0),
    (20.0, 15.0, None, 100 / 3),
    (-0.5, None, -1.0, -50.0),
])
def test_margin_of_a_one_sided_row_is_in_its_limit(number, minimum, maximum, expected):
    assert datasheet.margin(number, minimum, maximum) == pytest.approx(expected)


def test_margin_of_a_row_without_limit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin(1.0)


@pytest.mark.parametrize("number, minimum, maximum, message", [
    (80.0, 84.0, 76.0, "hold no band"),
    (80.0, 80.0, 80.0, "hold no band"),
    (float("nan"), 76.0, 84.0, "finite value"),
    (float("inf"), None, 200.0, "finite value"),
    (None, 76.0, 84.0, "finite value"),
    ("80.67", 76.0, 84.0, "finite value"),
    (80.0, float("nan"), 84.0, "finite lower limit"),
    (80.0, 76.0, float("inf"), "finite upper limit"),
    (1.0, 0.0, None, "limit of zero"),
])
def test_margin_of_garbled_input_fails(number, minimum, maximum, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.margin(number, minimum, maximum)


@pytest.mark.parametrize("limits, message", [
    ({"min": 84.0, "max": 76.0}, "min 84 not below max 76"),
    ({"min": 80.0, "max": 80.0}, "min 80 not below max 80"),
    ({"min": "76", "max": 84.0}, "min = '76', not a finite number"),
    ({"max": float("nan")}, "max = nan, not a finite number"),
    ({"min": True}, "min = True, not a finite number"),
])
def test_garbled_limits_fail(limits, message):
    config = {"spec": [{"name": "full_scale", "figure": "dc.full_scale", "unit": "uA", **limits}]}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.spec_rows(config)


@pytest.mark.parametrize("values", [
    [value("tt", 30.0), value("ss_hot", 34.0)],
    [value("ss_hot", 34.0), value("tt", 30.0)],
])
def test_worst_of_a_max_row_in_both_orders(values):
    assert datasheet.worst(values, maximum=200.0).corner == "ss_hot"


@pytest.mark.parametrize("values", [
    [value("tt", 20.0), value("ff_cold sample 3", 16.0)],
    [value("ff_cold sample 3", 16.0), value("tt", 20.0)],
])
def test_worst_of_a_min_row_in_both_orders(values):
    pick = datasheet.worst(values, minimum=15.0)
    assert (pick.corner, pick.sample) == ("ff_cold", "3")


@pytest.mark.parametrize("values", [
    [value("tt", 77.0), value("ff_cold", 82.5)],
    [value("ff_cold", 82.5), value("tt", 77.0)],
])
def test_worst_of_a_two_sided_row_is_nearest_its_limit(values):
    assert datasheet.worst(values, 76.0, 84.0).corner == "tt"


@pytest.mark.parametrize("values", [
    [value("tt", 83.89), value("ff_cold", 76.1)],
    [value("ff_cold", 76.1), value("tt", 83.89)],
])
def test_worst_of_a_two_sided_row_goes_by_distance_not_by_percent_of_the_limit(values):
    # In percent of the limit 83.89 would be the worst, at 0.131 % against 0.132 %.
    assert datasheet.worst(values, 76.0, 84.0).corner == "ff_cold"


@pytest.mark.parametrize("numbers, expected", [
    ((80.5, 82.0), 82.0),
    ((82.0, 80.5), 82.0),
    ((78.0, 77.0), 77.0),
    ((77.0, 78.0), 77.0),
    ((84.2, 76.1), 84.2),
    ((76.1, 84.2), 84.2),
    ((75.9, 84.05), 75.9),
    ((84.05, 75.9), 75.9),
])
def test_worst_of_a_two_sided_row_in_both_orders(numbers, expected):
    values = [value(f"corner {index}", number) for index, number in enumerate(numbers)]
    assert datasheet.worst(values, 76.0, 84.0).value == expected


def test_worst_of_no_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.worst([], 76.0, 84.0)


def test_sign_off_rows_of_the_fixture(signoff):
    found = {result.row.name: result for result in read(signoff)}
    assert (found["full_scale"].worst.where, found["full_scale"].margin) == ("ff_cold sample 16", pytest.approx(
        (84.0 - 80.6699) / 4.0 * 100))
    assert found["settling"].margin == pytest.approx((200.0 - 33.8343) / 200.0 * 100)
    assert found["compliance_mismatch"].worst.where == "ss_hot sample 36"
    assert found["unit_sigma_3"].worst.corner == "ff_cold"
    assert found["dem_gain"].worst.where == "tt sample 9" and found["dem_gain"].row.stretch


def test_stretch_row_is_printed_and_marked(signoff):
    table = datasheet.spec_table(read(signoff))
    assert "| dem_gain (stretch) | at least 15 | dB | 9.558 | tt | 9 |" in table
    assert table.count("stretch") == table.count("| dem_gain (stretch) |") * 2
    drop_lines(signoff / "spec/values.csv", "dem_gain,")
    table = datasheet.spec_table(read(signoff))
    assert "| dem_gain (stretch) | at least 15 | dB |" in table
    assert "not measured, stretch" in table


# CROSSINGS

def test_crossings_not_run_say_so_and_draw_nothing(tmp_path):
    path = tmp_path / "crossings_values.csv"
    assert datasheet.read_crossings(path, rows()) is None
    text, drawn = datasheet.crossing_section(None, rows(), path, tmp_path / "crossings.png", "img/crossings.png", "")
    assert "have not been run" in text and drawn is None
    assert not (tmp_path / "crossings.png").exists()


def test_crossing_in_a_unit_it_cannot_read_fails():
    with pytest.raises(datasheet.DatasheetError, match="row settling is given in 'us'"):
        datasheet.read_crossings(CASES / "crossings_bad_unit.csv", rows())


def test_crossings_plot_their_margins(tmp_path):
    crossings = datasheet.read_crossings(CASES / "crossings_values.csv", rows())
    text, drawn = datasheet.crossing_section(crossings, rows(), "crossings_values.csv", tmp_path / "crossings.png",
                                             "img/crossings.png", "test")
    assert drawn["compliance"]["ff_hot_low"] == pytest.approx(48.0)
    assert drawn["full_scale"]["ss_cold"] == pytest.approx((79.2 - 76.0) / 4.0 * 100)
    assert drawn["full_scale"]["ff_hot_low"] == pytest.approx((84.0 - 80.9) / 4.0 * 100)
    assert "| full_scale | at least 76 and at most 84 | uA | ff_hot_low | 80.9 | 77.5 |" in text
    assert "| settling | at most 200 | ns | ss_cold | 41.5 | 79.2 |" in text
    assert (tmp_path / "crossings.png").stat().st_size > 0


# PLOTTED CURVES

def test_static_plot_draws_the_sign_off_inl_and_dnl(tmp_path, signoff):
    curves = datasheet.static_curves(FIXTURE / "dc", 40)
    drawn = datasheet.plot_static(curves, tmp_path / "static.png", "test")
    values = datasheet.read_values(signoff / "spec/values.csv", rows())
    for corner in datasheet.CORNERS:
        for name in ("inl", "dnl"):
            assert datasheet.largest(drawn[corner][f"{name}_lsb"]) == pytest.approx(
                datasheet.at_corner(values[name], corner), rel=1e-5)
        assert max(drawn[corner]["transfer_ua"]["high"]) == pytest.approx(
            datasheet.at_corner(values["full_scale"], corner), rel=1e-5)
    assert (tmp_path / "static.png").stat().st_size < datasheet.LARGEST_IMAGE


def test_static_curves_need_every_sample(tmp_path):
    shutil.copytree(FIXTURE / "dc", tmp_path / "dc")
    shutil.rmtree(tmp_path / "dc/ss_hot_sample_7")
    with pytest.raises(datasheet.DatasheetError, match="ss_hot_sample_7"):
        datasheet.static_curves(tmp_path / "dc", 40)


# STRDAC16

STRDAC16 = FIXTURE / "strdac16"
STRDAC16_CONFIG = ROOT / "signoff/strdac16.toml"


@pytest.fixture
def strdac16(tmp_path):
    """strdac16's sign-off results and settle runs that its part was last written from, for a test to damage."""
    signoff, sims = tmp_path / "strdac16_signoff", tmp_path / "sims"
    shutil.copytree(STRDAC16, signoff, ignore=shutil.ignore_patterns("settle"))
    shutil.copytree(STRDAC16 / "settle", sims / "strdac16_settle/spec/settle")
    output = tmp_path / "out/datasheet.md"
    output.parent.mkdir()
    shutil.copyfile(CASES / "two_parts.md", output)
    return {"signoff": signoff, "sims": sims, "output": output, "images": tmp_path / "out/img"}


def run_strdac16(folders):
    return datasheet.main(["--only", "strdac16", "--strdac16-config", str(STRDAC16_CONFIG),
                           "--strdac16-signoff", str(folders["signoff"]), "--sims", str(folders["sims"]),
                           "--gds", str(ROOT / "build/gds"), "--output", str(folders["output"]),
                           "--images", str(folders["images"])])


def strdac16_rows():
    return datasheet.spec_rows(datasheet.load_config(STRDAC16_CONFIG))


def settle_runs():
    return datasheet.transient_runs(STRDAC16 / "settle", datasheet.strdac16_settle.FILE_NAME,
                                    datasheet.strdac16_settle.COLUMNS)


def test_strdac16_part_replaces_its_own_and_keeps_the_csdac9_part(strdac16):
    assert run_strdac16(strdac16) == 0
    parts = datasheet.split_parts(strdac16["output"].read_text(), "datasheet.md")
    assert parts["csdac9"] == datasheet.split_parts((CASES / "two_parts.md").read_text(), "two_parts.md")["csdac9"]
    text = parts["strdac16"]
    assert "as an earlier run left it" not in text
    assert "| string_current | at least 14 and at most 30 | uA | 17.03 | ss_hot | no mismatch | 37.9 | met |" in text
    assert "| settling | at most 25 | ns | 15.41 | ss_hot | no mismatch | 38.3 | met |" in text
    assert "| strdac16_tree | the thirty switches and four bit inverters | 3942 |" in text
    for name in ("strdac16_transfer.png", "strdac16_settle.png", "strdac16_layout.png"):
        assert f"img/{name}" in text
        assert 0 < (strdac16["images"] / name).stat().st_size < datasheet.LARGEST_IMAGE


def damage_report(folders):
    path = folders["signoff"] / "report.json"
    path.write_text(path.read_text().replace('"strdac16_tree.area_um2"', '"strdac16_tree.width_um"'))


def shorten_dc(folders):
    drop_lines(folders["signoff"] / "spec/dc/tt/dc_out.txt", " 1.5000000000e+01")


def garble_dc(folders):
    path = folders["signoff"] / "spec/dc/ff_cold/dc_out.txt"
    path.write_text(path.read_text().replace("e-01", "e-0l", 1))


def cut_settle(folders):
    path = folders["sims"] / "strdac16_settle/spec/settle/ss_hot/settle_out.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0] + "".join(line for line in lines[1:] if float(line.split()[0]) < 550e-9))


@pytest.mark.parametrize("damage, message", [
    (lambda folders: (folders["signoff"] / "spec/values.csv").unlink(), "values.csv is missing"),
    (lambda folders: (folders["signoff"] / "spec/table.md").write_text(""), "table.md holds no rows"),
    (damage_report, "holds no area of strdac16_tree"),
    (lambda folders: shutil.rmtree(folders["signoff"] / "spec/dc/ss_hot"), "holds no run ss_hot"),
    (shorten_dc, "holds 15 codes, not 16"),
    (garble_dc, "is not 2 numbers"),
    (lambda folders: shutil.rmtree(folders["sims"] / "strdac16_settle/spec/settle/ff_cold"), "holds no run ff_cold"),
    (cut_settle, "before the last hold ends at 600 ns"),
])
def test_strdac16_missing_or_garbled_input_fails_and_keeps_the_output(strdac16, capsys, damage, message):
    damage(strdac16)
    assert run_strdac16(strdac16) == 1
    assert message in capsys.readouterr().err
    assert strdac16["output"].read_text() == (CASES / "two_parts.md").read_text()
    assert not strdac16["images"].exists()


@pytest.mark.parametrize("text, message", [
    ("A line before the first part.\n\n# csdac9 datasheet\n", "does not start with the title of a part"),
    ("# csdac12 datasheet\n", "part csdac12 that the datasheet does not write once"),
    ("# csdac9 datasheet\n\n# csdac9 datasheet\n", "part csdac9 that the datasheet does not write once"),
])
def test_datasheet_whose_parts_cannot_be_told_apart_fails(tmp_path, text, message):
    path = tmp_path / "datasheet.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.kept_parts(path, ["strdac16"])


def test_strdac16_transfer_draws_the_post_script_figures(tmp_path):
    curves = datasheet.static_curves(STRDAC16 / "spec/dc", 0, datasheet.CORNERS,
                                     datasheet.strdac16_dc.read_outputs, datasheet.strdac16_dc.OUT_FILE)
    drawn = datasheet.plot_static(curves, tmp_path / "transfer.png", "test", ("V(OUT)", "V", 1))
    for corner in datasheet.CORNERS:
        figures = datasheet.strdac16_dc.measure(STRDAC16 / "spec/dc" / corner)
        assert datasheet.largest(drawn[corner]["inl_lsb"]) == pytest.approx(figures["inl_lsb"], rel=1e-9)
        assert datasheet.largest(drawn[corner]["dnl_lsb"]) == pytest.approx(figures["dnl_lsb"], rel=1e-9)
        assert drawn[corner]["transfer_v"]["high"][0] == pytest.approx(0.5, abs=1e-3)


def test_strdac16_settling_plot_gives_the_sign_off_times(tmp_path):
    runs = settle_runs()
    times = datasheet.step_times(runs)
    drawn = datasheet.plot_steps(runs, times, tmp_path / "settle.png", "test", 25.0)
    values = datasheet.read_values(STRDAC16 / "spec/values.csv", strdac16_rows())["settling"]
    for value in values:
        judged = max(drawn[value.corner][step]["settle_ns"] for step in datasheet.strdac16_settle.JUDGED)
        assert judged == pytest.approx(value.value, rel=1e-5)
    corner, step, took = datasheet.slowest(times, datasheet.strdac16_settle.JUDGED)
    assert (corner, step) == ("ss_hot", (0, 15)) and took * 1e9 == pytest.approx(15.4138, rel=1e-5)


def test_transfer_that_falls_fails():
    with pytest.raises(datasheet.DatasheetError, match="does not rise from code 0 to code 15"):
        datasheet.linearity([1.5 - code / 16 for code in range(16)])


@pytest.mark.parametrize("times", [
    {"tt": {(0, 15): 10e-9, (7, 8): 3e-9}, "ss_hot": {(0, 15): 15e-9, (7, 8): 4e-9}},
    {"ss_hot": {(0, 15): 15e-9, (7, 8): 4e-9}, "tt": {(0, 15): 10e-9, (7, 8): 3e-9}},
])
def test_slowest_corner_in_both_orders(times):
    assert datasheet.slowest(times, [(0, 15), (7, 8)]) == ("ss_hot", (0, 15), 15e-9)


@pytest.mark.parametrize("steps", [[(0, 15), (7, 8)], [(7, 8), (0, 15)]])
def test_slowest_step_in_both_orders(steps):
    times = {"tt": {(0, 15): 10e-9, (7, 8): 12e-9}}
    assert datasheet.slowest(times, steps) == ("tt", (7, 8), 12e-9)


def test_slowest_of_no_steps_fails():
    with pytest.raises(datasheet.DatasheetError, match="no settling times"):
        datasheet.slowest({"tt": {(0, 15): 10e-9}}, [])


@pytest.mark.parametrize("low, high", [([-0.003, 0.0], [0.0, 0.002]), ([0.0, -0.001], [0.002, 0.0])])
def test_largest_goes_by_magnitude_in_both_orders(low, high):
    expected = max(abs(point) for point in low + high)
    assert datasheet.largest({"low": low, "high": high}) == expected
    assert datasheet.largest({"low": high, "high": low}) == expected


# CSDAC6S

CSDAC6S = CASES / "csdac6s"
CSDAC6S_CONFIG = ROOT / "signoff/csdac6s.toml"
# Gain of each corner's LSB, scale of its unit errors, which grows with the sample, and time constant of its
# outputs in s, which a step down takes 1.25 times as long
CORNER_LSB = {"tt": 1.0, "ss_hot": 0.97, "ff_cold": 1.02}
CORNER_ERRORS = {"tt": 1.0, "ss_hot": 0.8, "ff_cold": 1.3}
CORNER_TAU = {"tt": 10e-9, "ss_hot": 16e-9, "ff_cold": 7e-9}
BINARY_ERRORS = (0.002, -0.001, 0.003)
UNARY_ERRORS = (0.001, -0.002, 0.0, 0.003, -0.001, 0.002, -0.003)
LEAKAGE = 1e-11
SAMPLES = 40
HIGH = 3.3


def synthetic_states(corner, sample):
    """I(OUTP) in A of the eleven states of csdac6s's dc bench, with units a few parts in a thousand off, their
    errors turned by one unary unit a sample."""
    lsb, scale = 2.5e-6 * CORNER_LSB[corner], CORNER_ERRORS[corner] * (1 + sample / 40)
    states = [LEAKAGE] + [LEAKAGE + lsb * 2 ** bit * (1 + scale * error) for bit, error in enumerate(BINARY_ERRORS)]
    total = LEAKAGE
    for error in UNARY_ERRORS[sample % 7:] + UNARY_ERRORS[:sample % 7]:
        total += 8 * lsb * (1 + scale * error)
        states.append(total)
    return states


def write_states(path, states):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f" {state:.10e} {current:.10e}\n" for state, current in enumerate(states)]
    path.write_text(" state outp\n" + "".join(lines))


def code_inputs(code):
    """T1 to T7 and L0 to L2 in V at code."""
    unary, binary = divmod(code, 8)
    return [HIGH if unit < unary else 0.0 for unit in range(7)] + [HIGH if code >> bit & 1 else 0.0 for bit in range(3)]


def synthetic_settle(tau):
    """Rows of csdac6s's settle bench, each output moving to its code's level with time constant tau from the start
    of each edge, and 1.25 tau on a step down."""
    post = datasheet.csdac6s_settle
    starts = [post.step_start(step) for step in post.STEPS]
    code = post.STEPS[0][0]
    outp, outn = code * post.LSB, (63 - code) * post.LSB
    rows = []
    for nanosecond in range(round((starts[-1] + post.HOLD) * 1e9) + 1):
        time = nanosecond * 1e-9
        passed = [step for step, start in zip(post.STEPS, starts) if start < time - 1e-15]
        if passed:
            origin, code = passed[-1]
            decay = math.exp(-1e-9 / (tau * (1.25 if code < origin else 1.0)))
            outp = code * post.LSB + (outp - code * post.LSB) * decay
            outn = (63 - code) * post.LSB + (outn - (63 - code) * post.LSB) * decay
        rows.append([time, outp, outn, *code_inputs(code)])
    return rows


def write_settle(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = " ".join(datasheet.csdac6s_settle.COLUMNS)
    path.write_text(f" {header}\n" + "".join(" " + " ".join(f"{word:.10e}" for word in row) + "\n" for row in rows))


@pytest.fixture
def csdac6s(tmp_path):
    """A small written csdac6s sign-off run with synthetic nominal dc and settle runs, for a test to damage."""
    signoff = tmp_path / "csdac6s_signoff"
    shutil.copytree(CSDAC6S, signoff)
    for corner in datasheet.CORNERS:
        for sample in range(1, SAMPLES + 1):
            write_states(signoff / f"spec/dc/{corner}_sample_{sample}" / datasheet.csdac6s_dc.STATES_FILE,
                         synthetic_states(corner, sample))
        write_settle(signoff / "spec/settle" / corner / datasheet.csdac6s_settle.FILE_NAME,
                     synthetic_settle(CORNER_TAU[corner]))
    output = tmp_path / "out/datasheet.md"
    output.parent.mkdir()
    shutil.copyfile(CASES / "three_parts.md", output)
    return {"signoff": signoff, "crossings": tmp_path / "no_crossings.csv", "output": output,
            "images": tmp_path / "out/img"}


def run_csdac6s(folders):
    return datasheet.main(["--only", "csdac6s", "--csdac6s-config", str(CSDAC6S_CONFIG),
                           "--csdac6s-signoff", str(folders["signoff"]), "--csdac6s-crossings",
                           str(folders["crossings"]), "--gds", str(ROOT / "build/gds"), "--output",
                           str(folders["output"]), "--images", str(folders["images"])])


def csdac6s_part(folders):
    return datasheet.split_parts(folders["output"].read_text(), "datasheet.md")["csdac6s"]


def csdac6s_rows():
    return datasheet.spec_rows(datasheet.load_config(CSDAC6S_CONFIG))


def test_csdac6s_part_replaces_its_own_and_keeps_the_others_byte_for_byte(csdac6s):
    before = (CASES / "three_parts.md").read_text()
    assert run_csdac6s(csdac6s) == 0
    after = csdac6s["output"].read_text()
    kept = before[:before.index("# csdac6s datasheet")]
    assert after.startswith(kept)
    text = csdac6s_part(csdac6s)
    assert "as an earlier run left it" not in text
    assert f"sign-off run in {csdac6s['signoff']}" in text and "signoff 1.6c, verdict PASS" in text
    assert "| full_scale | at least 149.625 and at most 165.375 | uA | 152.8 | ss_hot | 1 | 40.3 | met |" in text
    assert "| dnl | at most 0.25 | LSB | 0.09405 | ff_cold | 40 | 62.4 | met |" in text
    assert "| settling | at most 200 | ns | 96.73 | ss_hot | no mismatch | 51.6 | met |" in text
    assert "| csdac6s_array | the 79 segments of the units and the reference, the core dummy and the ring of " \
           "dummies | 27494 |" in text
    assert "| csdac6s | the array, the ten slices and the bias cell | 61210 |" in text
    assert "The slowest judged step in these runs is 63 to 0 at ss_hot, 96.7 ns." in text
    assert "The step from 31 to 0 only links the carry steps to the full-scale steps" in text
    assert "The largest INL in these runs is 0.0789 LSB at tt, 0.06312 LSB at ss_hot, 0.1026 LSB at ff_cold" in text
    assert "The band spans the 40 mismatch samples" in text
    assert "## Crossings" not in text
    assert text.count("were not run for this datasheet") == 1
    for name in ("csdac6s_transfer.png", "csdac6s_settle.png", "csdac6s_layout.png", "csdac6s_array.png"):
        assert f"img/{name}" in text
        assert 0 < (csdac6s["images"] / name).stat().st_size < datasheet.LARGEST_IMAGE
    assert not (csdac6s["images"] / "csdac6s_crossings.png").exists()


def test_csdac6s_part_follows_the_two_others(csdac6s):
    shutil.copyfile(CASES / "two_parts.md", csdac6s["output"])
    assert run_csdac6s(csdac6s) == 0
    before = (CASES / "two_parts.md").read_text()
    after = csdac6s["output"].read_text()
    assert after.startswith(before + "\n# csdac6s datasheet\n")
    assert list(datasheet.split_parts(after, "datasheet.md")) == ["csdac9", "strdac16", "csdac6s"]


def test_csdac6s_worst_values_in_both_orders_of_the_report(tmp_path):
    shutil.copytree(CSDAC6S, tmp_path / "backward")
    path = tmp_path / "backward/spec/values.csv"
    header, *lines = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(reversed(lines)))
    read = [datasheet.signoff_results(CSDAC6S_CONFIG, folder, datasheet.CSDAC6S_CELLS)
            for folder in (CSDAC6S, tmp_path / "backward")]
    tables = [datasheet.spec_table(found["results"]) for found in read]
    assert tables[0] == tables[1]
    assert "| full_scale | at least 149.625 and at most 165.375 | uA | 152.8 | ss_hot | 1 |" in tables[0]
    assert "| inl | at most 0.25 | LSB | 0.1026 | ff_cold | 38 |" in tables[0]


def test_csdac6s_crossings_give_their_section_and_picture_until_a_run_without_them(csdac6s):
    csdac6s["crossings"] = CASES / "csdac6s_crossings_values.csv"
    assert run_csdac6s(csdac6s) == 0
    text = csdac6s_part(csdac6s)
    assert "were not run" not in text and text.count("## Crossings") == 1
    assert "| full_scale | at least 149.625 and at most 165.375 | uA | ss_hot_passives_low | 152.3 | 34.0 |" in text
    assert "| inl | at most 0.25 | LSB | sf_hot | 0.041 | 83.6 |" in text
    assert "| dnl | at most 0.25 | LSB | fs_hot | 0.052 | 79.2 |" in text
    assert 0 < (csdac6s["images"] / "csdac6s_crossings.png").stat().st_size < datasheet.LARGEST_IMAGE
    csdac6s["crossings"] = csdac6s["signoff"] / "no_crossings.csv"
    assert run_csdac6s(csdac6s) == 0
    assert "## Crossings" not in csdac6s_part(csdac6s)
    assert not (csdac6s["images"] / "csdac6s_crossings.png").exists()


def test_csdac6s_crossings_in_both_orders(tmp_path):
    header, *lines = (CASES / "csdac6s_crossings_values.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "reversed.csv"
    path.write_text(header + "".join(reversed(lines)))
    forward = datasheet.read_crossings(CASES / "csdac6s_crossings_values.csv", csdac6s_rows())
    backward = datasheet.read_crossings(path, csdac6s_rows())
    table = datasheet.crossing_table(forward, csdac6s_rows())
    assert datasheet.crossing_table(backward, csdac6s_rows()) == table
    assert "ss_hot_passives_low" in table


def garble_report(folders):
    path = folders["signoff"] / "report.json"
    path.write_text(path.read_text()[:-20])


def drop_area(folders):
    path = folders["signoff"] / "report.json"
    path.write_text(path.read_text().replace('"csdac6s_array.area_um2"', '"csdac6s_array.width_um"'))


def garble_states(folders):
    path = folders["signoff"] / "spec/dc/ss_hot_sample_3" / datasheet.csdac6s_dc.STATES_FILE
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))


def shorten_states(folders):
    path = folders["signoff"] / "spec/dc/tt_sample_40" / datasheet.csdac6s_dc.STATES_FILE
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))


def unordered_inputs(folders):
    rows = synthetic_settle(CORNER_TAU["tt"])
    for row in rows:
        row[3], row[9] = row[9], row[3]
    write_settle(folders["signoff"] / "spec/settle/tt" / datasheet.csdac6s_settle.FILE_NAME, rows)


def cut_settle_run(folders):
    rows = [row for row in synthetic_settle(CORNER_TAU["ff_cold"]) if row[0] < 1.9e-6]
    write_settle(folders["signoff"] / "spec/settle/ff_cold" / datasheet.csdac6s_settle.FILE_NAME, rows)


@pytest.mark.parametrize("damage, message", [
    (lambda folders: (folders["signoff"] / "report.json").unlink(), "report.json is missing"),
    (garble_report, "report.json can't be read"),
    (drop_area, "holds no area of csdac6s_array"),
    (lambda folders: (folders["signoff"] / "spec/values.csv").unlink(), "values.csv is missing"),
    (lambda folders: (folders["signoff"] / "spec/table.md").write_text(""), "table.md holds no rows"),
    (lambda folders: shutil.rmtree(folders["signoff"] / "spec/dc/ff_cold_sample_7"), "holds no run ff_cold_sample_7"),
    (garble_states, "is not 2 numbers"),
    (shorten_states, "holds 10 codes, not 11"),
    (lambda folders: shutil.rmtree(folders["signoff"] / "spec/settle"), "holds no run tt"),
    (unordered_inputs, "are not in thermometer order"),
    (cut_settle_run, "not over the schedule from 20 ns to 2020 ns"),
])
def test_csdac6s_missing_or_garbled_input_fails_and_keeps_the_output(csdac6s, capsys, damage, message):
    damage(csdac6s)
    assert run_csdac6s(csdac6s) == 1
    assert message in capsys.readouterr().err
    assert csdac6s["output"].read_text() == (CASES / "three_parts.md").read_text()
    assert not csdac6s["images"].exists()


def test_csdac6s_transfer_draws_the_post_script_figures(tmp_path):
    curves = {corner: [datasheet.csdac6s_dc.transfer(synthetic_states(corner, sample))
                       for sample in range(1, SAMPLES + 1)] for corner in datasheet.CORNERS}
    drawn = datasheet.plot_static(curves, tmp_path / "transfer.png", "test")
    for corner in datasheet.CORNERS:
        figures = [datasheet.csdac6s_dc.figures(sample) for sample in curves[corner]]
        for name in ("inl_lsb", "dnl_lsb", "full_scale_ua"):
            drawn_name = "transfer_ua" if name == "full_scale_ua" else name
            largest = max(figure[name] for figure in figures)
            assert datasheet.largest(drawn[corner][drawn_name]) == pytest.approx(largest, rel=1e-9)
    assert (tmp_path / "transfer.png").stat().st_size < datasheet.LARGEST_IMAGE


def test_csdac6s_settling_plot_gives_the_post_script_times(tmp_path):
    runs = {corner: synthetic_settle(CORNER_TAU[corner]) for corner in datasheet.CORNERS}
    times = datasheet.step_times(runs, datasheet.csdac6s_settle)
    drawn = datasheet.plot_steps(runs, times, tmp_path / "settle.png", "test", 200.0, datasheet.CSDAC6S_STEPS)
    values = datasheet.read_values(CSDAC6S / "spec/values.csv", csdac6s_rows())["settling"]
    for value in values:
        judged = max(drawn[value.corner][step]["settle_ns"] for step in datasheet.csdac6s_settle.JUDGED)
        assert judged == pytest.approx(value.value, rel=1e-5)
    # A step of n LSB settles to 0.5 LSB in tau ln 2n, and a step down takes 1.25 tau.
    assert times["tt"][(0, 63)] == pytest.approx(10e-9 * math.log(126), rel=1e-2)
    assert times["tt"][(63, 0)] == pytest.approx(12.5e-9 * math.log(126), rel=1e-2)
    final = drawn["ss_hot"][(0, 63)]
    assert final["OUTP"]["error_lsb"][-1] == pytest.approx(0, abs=0.05)
    assert final["OUTN"]["volts"][0] == pytest.approx(63 * datasheet.csdac6s_settle.LSB, rel=1e-6)
    assert 0 < (tmp_path / "settle.png").stat().st_size < datasheet.LARGEST_IMAGE


@pytest.mark.parametrize("corners", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
@pytest.mark.parametrize("judged", [datasheet.csdac6s_settle.JUDGED, datasheet.csdac6s_settle.JUDGED[::-1]])
def test_csdac6s_slowest_step_in_both_orders(corners, judged):
    times = {corner: {step: CORNER_TAU[corner] * (1.25 if step[1] < step[0] else 1.0) * math.log(2 * abs(
        step[1] - step[0])) for step in judged} for corner in corners}
    corner, step, took = datasheet.slowest(times, judged)
    assert (corner, step) == ("ss_hot", (63, 0)) and took == pytest.approx(20e-9 * math.log(126))


@pytest.mark.parametrize("name, label", [
    ("CASCODE_SOURCE_T1", "T1"),
    ("CASCODE_SOURCE_T7", "T7"),
    ("CASCODE_SOURCE_L0", "L0"),
    ("CASCODE_SOURCE_L2", "L2"),
    ("CASCODE_SOURCE_REFERENCE", "R"),
    ("CASCODE_SOURCE3", "3"),
    ("CASCODE_SOURCE8", "8"),
])
def test_unit_labels_of_both_arrays(name, label):
    assert datasheet.unit_label(name) == label


def test_drain_net_without_unit_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no unit"):
        datasheet.unit_label("CASCODE_SOURCE_X")


def test_csdac6s_array_picture_boxes_every_unit(tmp_path):
    drawn = datasheet.picture_array(ROOT / "build/gds/csdac6s_array.gds", tmp_path / "array.png", "test",
                                    datasheet.CSDAC6S_ARRAY_WIDTH)
    counts = {label: len(places) for label, places in drawn.items()}
    assert counts == {**{f"T{unit}": 8 for unit in range(1, 8)}, "L0": 1, "L1": 2, "L2": 4, "R": 16}
    assert 0 < (tmp_path / "array.png").stat().st_size < datasheet.LARGEST_IMAGE
