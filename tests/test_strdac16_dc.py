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


def taps(errors=None, top=None):
    """Taps 0 to 16 of an ideal string in V, with errors in LSB added at some taps and top in place of VREFH."""
    errors = errors or {}
    voltages = [0.5 + LSB * (tap + errors.get(tap, 0.0)) for tap in range(17)]
    voltages[16] = 1.5 if top is None else top
    return voltages


def write_run(folder, tap_voltages, current=20e-6, taps_header=dc_post.TAPS_COLUMNS,
              string_header=dc_post.STRING_COLUMNS):
    """Both wrdata files of one run, written as ngspice writes them."""
    text = " " + "  ".join(taps_header) + " \n"
    text += "".join(f" {tap:.8e}  {voltage:.8e} \n" for tap, voltage in enumerate(tap_voltages))
    (folder / dc_post.TAPS_FILE).write_text(text)
    (folder / dc_post.STRING_FILE).write_text(" " + "  ".join(string_header) + f" \n 1.00000000e+00  {current:.8e} \n")
    return folder


def printed(folder, capsys):
    """The figures that the script prints for a run folder, after checking that it exits 0."""
    assert dc_post.main(["dc_post.py", str(folder)]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


# IDEAL STRING

def test_ideal_string(tmp_path, capsys):
    values = printed(write_run(tmp_path, taps(), 20e-6), capsys)
    assert values == {"string_ua": 20.0, "inl_lsb": pytest.approx(0.0, abs=1e-7),
                      "dnl_lsb": pytest.approx(0.0, abs=1e-7), "unit_spread_pct": pytest.approx(0.0, abs=1e-5)}


# EITHER SIDE OF EACH LIMIT

@pytest.mark.parametrize("share", [0.99, 1.01])
def test_inl_either_side_of_limit(tmp_path, capsys, share):
    # A bow over taps 5 to 9 whose steps are a third of its height, so that only the INL nears its limit.
    limit = LIMITS["inl"]["max"]
    error = share * limit
    bow = {5: error / 3, 6: 2 * error / 3, 7: error, 8: 2 * error / 3, 9: error / 3}
    values = printed(write_run(tmp_path, taps(bow)), capsys)
    assert values["inl_lsb"] == pytest.approx(error, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(error / 3, rel=1e-4)
    assert (values["inl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_dnl_either_side_of_limit(tmp_path, capsys, share):
    # Tap 3 up and tap 4 down by half the error make steps of +e/2, -e and +e/2.
    limit = LIMITS["dnl"]["max"]
    error = share * limit
    values = printed(write_run(tmp_path, taps({3: error / 2, 4: -error / 2})), capsys)
    assert values["dnl_lsb"] == pytest.approx(error, rel=1e-5)
    assert values["inl_lsb"] == pytest.approx(error / 2, rel=1e-5)
    assert (values["dnl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("bound, share", [("min", 0.99), ("min", 1.01), ("max", 0.99), ("max", 1.01)])
def test_string_current_either_side_of_limits(tmp_path, capsys, bound, share):
    limit = LIMITS["string_current"][bound]
    values = printed(write_run(tmp_path, taps(), share * limit * 1e-6), capsys)
    assert values["string_ua"] == pytest.approx(share * limit, rel=1e-6)
    assert (values["string_ua"] < LIMITS["string_current"]["min"]) is (bound == "min" and share < 1)
    assert (values["string_ua"] > LIMITS["string_current"]["max"]) is (bound == "max" and share > 1)


# WORST CODE AND STEP IN BOTH ORDERS

@pytest.mark.parametrize("low, high", [(0.02, -0.03), (-0.03, 0.02)])
def test_worst_inl_at_either_end(tmp_path, capsys, low, high):
    values = printed(write_run(tmp_path, taps({1: low, 14: high})), capsys)
    assert values["inl_lsb"] == pytest.approx(0.03, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.02, 0.03), (0.03, 0.02)])
def test_worst_dnl_at_either_end(tmp_path, capsys, low, high):
    # Step 1 carries low and step 15 carries high.
    errors = {tap: low for tap in range(1, 15)}
    errors[15] = low + high
    values = printed(write_run(tmp_path, taps(errors)), capsys)
    # The endpoint fit spreads code 15's error over all steps.
    fit = 1 + (low + high) / 15
    expected = max(abs((1 + low) / fit - 1), abs((1 + high) / fit - 1), abs(1 / fit - 1))
    assert values["dnl_lsb"] == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx((1 + max(low, high)) / fit - 1)


def test_top_unit_outside_codes(tmp_path, capsys):
    # Units 1 to 15 of 62 mV and unit 16 of 70 mV. Unit 16 only sets the gain of codes 0 to 15, which
    # the endpoint fit removes, but it counts in the spread.
    voltages = [0.5 + 62e-3 * tap for tap in range(16)] + [1.5]
    values = printed(write_run(tmp_path, voltages), capsys)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    # The mean is 62.5 mV and the deviations are 15 of -0.5 mV and one of 7.5 mV, so the sample sigma
    # is sqrt((15 x 0.25 + 56.25) / 15) = 2 mV, 3.2 % of the mean.
    assert values["unit_spread_pct"] == pytest.approx(3.2, rel=1e-5)


# HAND CALCULATION

def test_transfer_against_hand_calculation(tmp_path, capsys):
    # Units of 62.5 mV but unit 3 at 63.1 mV, unit 10 at 62.2 mV and unit 16 at 62.2 mV.
    # Code 15 sits 937.8 mV above VREFL, so the fitted LSB is 62.52 mV. Codes 3 to 9 lie
    # 0.6 - 0.02 k mV above the line, the most at code 3 with 0.54 mV, or 0.0086372 LSB. Step 3
    # is 0.58 mV over the fitted LSB, 0.0092770 LSB. The units have a mean of 62.5 mV and
    # deviations 0.6, -0.3 and -0.3 mV, so the sample sigma is sqrt(0.54 / 15) = 0.189737 mV,
    # 0.303579 % of the mean.
    units = [62.5e-3] * 16
    units[2], units[9], units[15] = 63.1e-3, 62.2e-3, 62.2e-3
    voltages = [0.5]
    for unit in units:
        voltages.append(voltages[-1] + unit)
    values = printed(write_run(tmp_path, voltages, 21.37e-6), capsys)
    assert values["inl_lsb"] == pytest.approx(0.0086372, abs=2e-7)
    assert values["dnl_lsb"] == pytest.approx(0.0092770, abs=2e-7)
    assert values["unit_spread_pct"] == pytest.approx(0.303579, abs=2e-6)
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
    "taps missing": lambda folder: (folder / dc_post.TAPS_FILE).unlink(),
    "string missing": lambda folder: (folder / dc_post.STRING_FILE).unlink(),
    "taps empty": rewrite(dc_post.TAPS_FILE, lambda text: ""),
    "string empty": rewrite(dc_post.STRING_FILE, lambda text: ""),
    "taps header only": rewrite(dc_post.TAPS_FILE, lambda text: text.splitlines(True)[0]),
    "string header only": rewrite(dc_post.STRING_FILE, lambda text: text.splitlines(True)[0]),
    "tap garbled": rewrite(dc_post.TAPS_FILE, replaced("8.12500000e-01", "8.125x0000e-01")),
    "tap cut short": rewrite(dc_post.TAPS_FILE, replaced("8.12500000e-01 \n", "8.125\n 5.00000000e+00 \n")),
    "tap nan": rewrite(dc_post.TAPS_FILE, replaced("8.12500000e-01", "nan")),
    "string garbled": rewrite(dc_post.STRING_FILE, replaced("2.00000000e-05", "2.0000O000e-05")),
    "string inf": rewrite(dc_post.STRING_FILE, replaced("2.00000000e-05", "inf")),
    "wrong taps header": lambda folder: write_run(folder, taps(), taps_header=["code", "voltage"]),
    "wrong string header": lambda folder: write_run(folder, taps(), string_header=["point", "i(vrefh)"]),
    "files swapped": lambda folder: [(folder / dc_post.TAPS_FILE).rename(folder / "held"),
                                     (folder / dc_post.STRING_FILE).rename(folder / dc_post.TAPS_FILE),
                                     (folder / "held").rename(folder / dc_post.STRING_FILE)],
    "16 taps": rewrite(dc_post.TAPS_FILE, dropped_row(16)),
    "tap 7 left out": rewrite(dc_post.TAPS_FILE, dropped_row(7)),
    "18 taps": rewrite(dc_post.TAPS_FILE, lambda text: text + " 1.70000000e+01  1.56250000e+00 \n"),
    "taps out of order": rewrite(dc_post.TAPS_FILE, swapped_rows),
    "two runs": rewrite(dc_post.TAPS_FILE, lambda text: text * 2),
    "two string points": rewrite(dc_post.STRING_FILE, lambda text: text + text.splitlines(True)[1]),
    # Taps 1 to 15 in reverse order on the cell's ports.
    "taps reversed": lambda folder: write_run(folder, [0.5, *reversed(taps()[1:16]), 1.5]),
    "one step falls": lambda folder: write_run(folder, taps({6: 1.2})),
    "one step flat": lambda folder: write_run(folder, taps({6: -1.0})),
    "top step falls": lambda folder: write_run(folder, taps({15: 1.5})),
    "VREFL off": lambda folder: write_run(folder, [0.4] + taps()[1:]),
    "VREFH off": lambda folder: write_run(folder, taps(top=1.6)),
    "no string current": lambda folder: write_run(folder, taps(), 0.0),
    "string current reversed": lambda folder: write_run(folder, taps(), -20e-6),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_bad_run_fails_without_figures(tmp_path, capsys, case):
    write_run(tmp_path, taps())
    BAD_RUNS[case](tmp_path)
    assert dc_post.main(["dc_post.py", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("dc_post: ")


def test_wrong_count_of_taps_given():
    with pytest.raises(BenchError, match="16 taps given"):
        dc_post.figures(taps()[:16], 20e-6)


# AS SIGNOFF RUNS IT

def test_signoff_folder(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, taps({4: 0.01}), 19.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_post.main(["dc_post.py"]) == 0
    assert capsys.readouterr().out.startswith("string_ua = 19.5\ninl_lsb = 0.01\ndnl_lsb = 0.01\n")


def test_script_from_project_root(tmp_path):
    # signoff runs the script by its path from the project's root, without this test's sys.path.
    write_run(tmp_path, taps())
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "benches/strdac16/dc_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("string_ua = 20\n")
    (tmp_path / dc_post.TAPS_FILE).unlink()
    done = subprocess.run([sys.executable, "benches/strdac16/dc_post.py", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert done.stdout == "" and "missing" in done.stderr
