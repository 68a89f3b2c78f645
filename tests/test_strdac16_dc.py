import os
import re
import subprocess
import sys
import tomllib

import pytest

from benches.strdac16 import dc_post
from conftest import ROOT
from wrdata import BenchError

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "strdac16.limits.toml").read_text())["spec"]}
LSB = 62.5e-3


def outputs(errors=None):
    """OUT at codes 0 to 15 of an ideal string in V, with errors in LSB added at some codes."""
    errors = errors or {}
    return [0.5 + LSB * (code + errors.get(code, 0.0)) for code in range(16)]


def write_run(folder, voltages, current=20e-6, low=0.5, high=1.5, out_header=dc_post.OUT_COLUMNS,
              string_header=dc_post.STRING_COLUMNS):
    """Both wrdata files of one run, written as ngspice writes them."""
    text = " " + "  ".join(out_header) + " \n"
    text += "".join(f" {code:.8e}  {voltage:.8e} \n" for code, voltage in enumerate(voltages))
    (folder / dc_post.OUT_FILE).write_text(text)
    (folder / dc_post.STRING_FILE).write_text(" " + "  ".join(string_header) +
                                             f" \n 1.00000000e+00  {current:.8e}  {low:.8e}  {high:.8e} \n")
    return folder


def printed(folder, capsys):
    """The figures that the script prints for a run folder, after checking that it exits 0."""
    assert dc_post.main(["dc_post.py", str(folder)]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


# IDEAL STRING

def test_ideal_string(tmp_path, capsys):
    values = printed(write_run(tmp_path, outputs(), 20e-6), capsys)
    assert values == {"string_ua": 20.0, "inl_lsb": pytest.approx(0.0, abs=1e-7),
                      "dnl_lsb": pytest.approx(0.0, abs=1e-7), "unit_spread_pct": pytest.approx(0.0, abs=1e-5)}


# EITHER SIDE OF EACH LIMIT

@pytest.mark.parametrize("share", [0.99, 1.01])
def test_inl_either_side_of_limit(tmp_path, capsys, share):
    # A bow over codes 5 to 9 whose steps are a third of its height, so that only the INL nears its limit.
    limit = LIMITS["inl"]["max"]
    error = share * limit
    bow = {5: error / 3, 6: 2 * error / 3, 7: error, 8: 2 * error / 3, 9: error / 3}
    values = printed(write_run(tmp_path, outputs(bow)), capsys)
    assert values["inl_lsb"] == pytest.approx(error, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(error / 3, rel=1e-4)
    assert (values["inl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_dnl_either_side_of_limit(tmp_path, capsys, share):
    # Code 3 up and code 4 down by half the error make steps of +e/2, -e and +e/2.
    limit = LIMITS["dnl"]["max"]
    error = share * limit
    values = printed(write_run(tmp_path, outputs({3: error / 2, 4: -error / 2})), capsys)
    assert values["dnl_lsb"] == pytest.approx(error, rel=1e-5)
    assert values["inl_lsb"] == pytest.approx(error / 2, rel=1e-5)
    assert (values["dnl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("bound, share", [("min", 0.99), ("min", 1.01), ("max", 0.99), ("max", 1.01)])
def test_string_current_either_side_of_limits(tmp_path, capsys, bound, share):
    limit = LIMITS["string_current"][bound]
    values = printed(write_run(tmp_path, outputs(), share * limit * 1e-6), capsys)
    assert values["string_ua"] == pytest.approx(share * limit, rel=1e-6)
    assert (values["string_ua"] < LIMITS["string_current"]["min"]) is (bound == "min" and share < 1)
    assert (values["string_ua"] > LIMITS["string_current"]["max"]) is (bound == "max" and share > 1)


# WORST CODE AND STEP IN BOTH ORDERS

@pytest.mark.parametrize("low, high", [(0.02, -0.03), (-0.03, 0.02)])
def test_worst_inl_at_either_end(tmp_path, capsys, low, high):
    values = printed(write_run(tmp_path, outputs({1: low, 14: high})), capsys)
    assert values["inl_lsb"] == pytest.approx(0.03, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.02, 0.03), (0.03, 0.02)])
def test_worst_dnl_at_either_end(tmp_path, capsys, low, high):
    # Step 1 carries low and step 15 carries high.
    errors = {code: low for code in range(1, 15)}
    errors[15] = low + high
    values = printed(write_run(tmp_path, outputs(errors)), capsys)
    # The endpoint fit spreads code 15's error over all steps.
    fit = 1 + (low + high) / 15
    expected = max(abs((1 + low) / fit - 1), abs((1 + high) / fit - 1), abs(1 / fit - 1))
    assert values["dnl_lsb"] == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx((1 + max(low, high)) / fit - 1)


def test_gain_error_left_out(tmp_path, capsys):
    # Steps of 62 mV: the endpoint fit takes the gain, so every figure but the current is zero.
    voltages = [0.5 + 62e-3 * code for code in range(16)]
    values = printed(write_run(tmp_path, voltages), capsys)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["unit_spread_pct"] == pytest.approx(0.0, abs=1e-5)


# SWITCH THAT NEVER CLOSES

@pytest.mark.parametrize("error", [-1.2, -1.0, 1.2])
def test_falling_or_flat_step_is_measured(tmp_path, capsys, error):
    # Code 6 off by error LSB makes steps 6 and 7 of 1 + error and 1 - error LSB, one of them falling
    # or flat. The fault switch_open leaves one code on a floating OUT, and the DNL row must fail it
    # with a figure.
    values = printed(write_run(tmp_path, outputs({6: error})), capsys)
    assert values["dnl_lsb"] == pytest.approx(abs(error), rel=1e-6)
    assert values["dnl_lsb"] > LIMITS["dnl"]["max"]


# HAND CALCULATION

def test_transfer_against_hand_calculation(tmp_path, capsys):
    # Steps of 62.5 mV but step 3 of 63.1 mV and step 10 of 62.2 mV.
    # Code 15 sits 937.8 mV above VREFL, so the fitted LSB is 62.52 mV. Codes 3 to 9 lie
    # 0.6 - 0.02 k mV above the line, the most at code 3 with 0.54 mV, or 0.0086372 LSB. Step 3
    # is 0.58 mV over the fitted LSB, 0.0092770 LSB. The steps have a mean of 62.52 mV and
    # deviations of 0.58 mV, -0.32 mV and 13 of -0.02 mV, so the sample sigma is
    # sqrt(0.444 / 14) = 0.178085 mV, 0.284845 % of the mean.
    steps = [62.5e-3] * 15
    steps[2], steps[9] = 63.1e-3, 62.2e-3
    voltages = [0.5]
    for step in steps:
        voltages.append(voltages[-1] + step)
    values = printed(write_run(tmp_path, voltages, 21.37e-6), capsys)
    assert values["inl_lsb"] == pytest.approx(0.0086372, abs=2e-7)
    assert values["dnl_lsb"] == pytest.approx(0.0092770, abs=2e-7)
    assert values["unit_spread_pct"] == pytest.approx(0.284845, abs=2e-6)
    assert values["string_ua"] == pytest.approx(21.37, abs=1e-9)


# BAD INPUT

def rewrite(name, change):
    def apply(folder):
        path = folder / name
        path.write_text(change(path.read_text()))
    return apply


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def dropped_row(index):
    return lambda text: "".join(line for number, line in enumerate(text.splitlines(True)) if number != index + 1)


def swapped_rows(text):
    lines = text.splitlines(True)
    lines[5], lines[6] = lines[6], lines[5]
    return "".join(lines)


BAD_RUNS = {
    "outputs missing": lambda folder: (folder / dc_post.OUT_FILE).unlink(),
    "string missing": lambda folder: (folder / dc_post.STRING_FILE).unlink(),
    "outputs empty": rewrite(dc_post.OUT_FILE, lambda text: ""),
    "string empty": rewrite(dc_post.STRING_FILE, lambda text: ""),
    "outputs header only": rewrite(dc_post.OUT_FILE, lambda text: text.splitlines(True)[0]),
    "string header only": rewrite(dc_post.STRING_FILE, lambda text: text.splitlines(True)[0]),
    "output garbled": rewrite(dc_post.OUT_FILE, replaced("8.12500000e-01", "8.125x0000e-01")),
    "output cut short": rewrite(dc_post.OUT_FILE, replaced("8.12500000e-01 \n", "8.125\n 5.00000000e+00 \n")),
    "output nan": rewrite(dc_post.OUT_FILE, replaced("8.12500000e-01", "nan")),
    "string garbled": rewrite(dc_post.STRING_FILE, replaced("2.00000000e-05", "2.0000O000e-05")),
    "string inf": rewrite(dc_post.STRING_FILE, replaced("2.00000000e-05", "inf")),
    "string column missing": rewrite(dc_post.STRING_FILE, replaced("  1.50000000e+00 ", " ")),
    "wrong outputs header": lambda folder: write_run(folder, outputs(), out_header=["code", "v(out)"]),
    "wrong string header": lambda folder: write_run(folder, outputs(), string_header=["point", "i(vrefh)",
                                                                                      "vrefl", "vrefh"]),
    "files swapped": lambda folder: [(folder / dc_post.OUT_FILE).rename(folder / "held"),
                                     (folder / dc_post.STRING_FILE).rename(folder / dc_post.OUT_FILE),
                                     (folder / "held").rename(folder / dc_post.STRING_FILE)],
    "15 codes": rewrite(dc_post.OUT_FILE, dropped_row(15)),
    "code 7 left out": rewrite(dc_post.OUT_FILE, dropped_row(7)),
    "17 codes": rewrite(dc_post.OUT_FILE, lambda text: text + " 1.60000000e+01  1.50000000e+00 \n"),
    "codes out of order": rewrite(dc_post.OUT_FILE, swapped_rows),
    "two runs": rewrite(dc_post.OUT_FILE, lambda text: text * 2),
    "two string points": rewrite(dc_post.STRING_FILE, lambda text: text + text.splitlines(True)[1]),
    # The bits in reverse order on the block's ports would still rise, so this is the whole transfer upside down.
    "outputs reversed": lambda folder: write_run(folder, list(reversed(outputs()))),
    "outputs flat": lambda folder: write_run(folder, [1.0] * 16),
    "VREFL off": lambda folder: write_run(folder, outputs(), low=0.4),
    "VREFH off": lambda folder: write_run(folder, outputs(), high=1.6),
    "no string current": lambda folder: write_run(folder, outputs(), 0.0),
    "string current reversed": lambda folder: write_run(folder, outputs(), -20e-6),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_bad_run_fails_without_figures(tmp_path, capsys, case):
    write_run(tmp_path, outputs())
    BAD_RUNS[case](tmp_path)
    assert dc_post.main(["dc_post.py", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("dc_post: ")


def test_wrong_count_of_outputs_given():
    with pytest.raises(BenchError, match="15 outputs given"):
        dc_post.figures(outputs()[:15], 20e-6)


# AS SIGNOFF RUNS IT

def test_signoff_folder(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, outputs({4: 0.01}), 19.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_post.main(["dc_post.py"]) == 0
    assert capsys.readouterr().out.startswith("string_ua = 19.5\ninl_lsb = 0.01\ndnl_lsb = 0.01\n")


def test_script_from_project_root(tmp_path):
    # signoff runs the script by its path from the project's root, without this test's sys.path.
    write_run(tmp_path, outputs())
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "benches/strdac16/dc_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("string_ua = 20\n")
    (tmp_path / dc_post.OUT_FILE).unlink()
    done = subprocess.run([sys.executable, "benches/strdac16/dc_post.py", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert done.stdout == "" and "missing" in done.stderr
