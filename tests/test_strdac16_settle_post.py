import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from benches.strdac16 import settle_post
from conftest import ROOT
from wrdata import BenchError

LIMIT = {row["name"]: row for row in
         tomllib.loads((ROOT / "signoff" / "strdac16.limits.toml").read_text())["spec"]}["settling"]["max"]
VDD = 3.3
EDGE = 1e-9
# A 15 LSB step of a single pole settles to 0.5 LSB after ln(30) tau, and a 1 LSB step after ln(2) tau.
FULL_SCALE = math.log(30)
ONE_LSB = math.log(2)


def bits(code):
    return [VDD * (code >> bit & 1) for bit in range(4)]


def waveform(taus, step=0.1e-9, end=None):
    """Rows as the deck writes them, OUT moving from each edge's start with a single pole of the step's tau
    towards its code's level. taus maps a step to its tau in s, 2 ns where it is not given."""
    hold, steps = settle_post.HOLD, settle_post.STEPS
    starts = [(index + 1) * hold for index in range(len(steps))]
    begins = [settle_post.level(steps[0][0])]
    for index, (origin, destination) in enumerate(steps):
        decay = math.exp(-hold / taus.get((origin, destination), 2e-9))
        begins.append(settle_post.level(destination) + (begins[-1] - settle_post.level(destination)) * decay)
    end = end or starts[-1] + hold
    rows = []
    for point in range(round(end / step) + 1):
        time = point * step
        index = sum(1 for start in starts if time >= start - 1e-15) - 1
        if index < 0:
            rows.append([time, begins[0], *bits(steps[0][0])])
            continue
        origin, destination = steps[index]
        elapsed = max(time - starts[index], 0.0)
        target = settle_post.level(destination)
        output = target + (begins[index] - target) * math.exp(-elapsed / taus.get((origin, destination), 2e-9))
        ramp = min(elapsed / EDGE, 1.0)
        rows.append([time, output, *[low + ramp * (high - low) for low, high in zip(bits(origin), bits(destination))]])
    return rows


def write_rows(folder, rows, header=settle_post.COLUMNS):
    """The wrdata file of one run, written as ngspice writes it."""
    text = " " + "  ".join(header) + " \n"
    text += "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows)
    (folder / settle_post.FILE_NAME).write_text(text)
    return folder


def printed(folder, capsys):
    """The figures that the script prints for a run folder, after checking that it exits 0, and its stderr."""
    assert settle_post.main(["settle_post.py", str(folder / settle_post.FILE_NAME)]) == 0
    captured = capsys.readouterr()
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return values, captured.err


# SINGLE POLES

def test_every_step_named(tmp_path, capsys):
    taus = {(0, 15): 3e-9, (15, 0): 2e-9, (0, 7): 4e-9, (7, 8): 5e-9, (8, 7): 6e-9}
    values, err = printed(write_rows(tmp_path, waveform(taus)), capsys)
    expected = {"t_0_to_15_ns": 3 * FULL_SCALE, "t_15_to_0_ns": 2 * FULL_SCALE,
                "t_0_to_7_ns": 4 * math.log(14), "t_7_to_8_ns": 5 * ONE_LSB, "t_8_to_7_ns": 6 * ONE_LSB}
    assert values == {"t_settle_ns": pytest.approx(3 * FULL_SCALE, abs=2e-3),
                      **{name: pytest.approx(value, abs=2e-3) for name, value in expected.items()}}
    assert err == ""


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_either_side_of_limit(tmp_path, capsys, share):
    tau = share * LIMIT * 1e-9 / FULL_SCALE
    values, err = printed(write_rows(tmp_path, waveform({(15, 0): tau})), capsys)
    assert values["t_settle_ns"] == pytest.approx(share * LIMIT, abs=2e-3)
    assert (values["t_settle_ns"] > LIMIT) is (share > 1)
    assert err == ""


# WORST STEP IN BOTH ORDERS

@pytest.mark.parametrize("first, last, worst", [(6e-9, 20e-9, "t_0_to_15_ns"), (3e-9, 30e-9, "t_8_to_7_ns")])
def test_worst_of_unequal_steps(tmp_path, capsys, first, last, worst):
    # 0 to 15 in 6 ln(30) = 20.4 ns against 8 to 7 in 20 ln(2) = 13.9 ns, then 3 ln(30) = 10.2 ns
    # against 30 ln(2) = 20.8 ns.
    values, _ = printed(write_rows(tmp_path, waveform({(0, 15): first, (8, 7): last})), capsys)
    assert values["t_0_to_15_ns"] == pytest.approx(first * 1e9 * FULL_SCALE, abs=2e-3)
    assert values["t_8_to_7_ns"] == pytest.approx(last * 1e9 * ONE_LSB, abs=2e-3)
    assert values["t_settle_ns"] == values[worst]
    assert values["t_settle_ns"] > LIMIT * 0.8


@pytest.mark.parametrize("middle", [(7, 8), (15, 0)])
def test_worst_among_the_middle_steps(tmp_path, capsys, middle):
    taus = {middle: 12e-9}
    values, _ = printed(write_rows(tmp_path, waveform(taus)), capsys)
    assert values["t_settle_ns"] == values[settle_post.name(middle)]
    assert values["t_settle_ns"] == pytest.approx(12 * (ONE_LSB if middle == (7, 8) else FULL_SCALE), abs=2e-3)


def test_step_to_seven_not_judged(tmp_path, capsys):
    # 0 to 7 takes 20 ln(14) = 52.8 ns, which no row judges.
    values, _ = printed(write_rows(tmp_path, waveform({(0, 7): 20e-9})), capsys)
    assert values["t_0_to_7_ns"] == pytest.approx(20 * math.log(14), abs=2e-3)
    assert values["t_settle_ns"] == pytest.approx(2 * FULL_SCALE, abs=2e-3)


# A STEP THAT NEVER SETTLES

@pytest.mark.parametrize("step", settle_post.JUDGED)
def test_unsettled_step_takes_whole_hold(tmp_path, capsys, step):
    # A tau of 200 ns leaves even a 1 LSB step outside 0.5 LSB at the next edge.
    values, err = printed(write_rows(tmp_path, waveform({step: 200e-9})), capsys)
    assert values[settle_post.name(step)] == pytest.approx(settle_post.HOLD * 1e9)
    assert values["t_settle_ns"] == pytest.approx(settle_post.HOLD * 1e9)
    assert values["t_settle_ns"] > LIMIT
    assert err.startswith(f"settle_post: step {step[0]} to {step[1]} has not settled")
    assert err.count("\n") == 1


def test_output_that_overshoots_and_comes_back(tmp_path, capsys):
    # OUT passes through the band of 15 to 0 and leaves it below VREFL from 10 ns to 12 ns, so the time
    # counts from its last exit, interpolated towards the next point at 12.1 ns.
    rows = waveform({})
    start = 2 * settle_post.HOLD
    for row in rows:
        if start + 9.95e-9 <= row[0] <= start + 12.05e-9:
            row[1] = settle_post.level(0) - 2 * settle_post.BAND
    following = 15 * settle_post.LSB * math.exp(-12.1 / 2)
    expected = 12.0 + 0.1 * settle_post.BAND / (2 * settle_post.BAND + following)
    values, _ = printed(write_rows(tmp_path, rows), capsys)
    assert values["t_15_to_0_ns"] == pytest.approx(expected, abs=1e-4)
    assert values["t_15_to_0_ns"] > 12.0


# BAD INPUT

def rewrite(change):
    def apply(folder):
        path = folder / settle_post.FILE_NAME
        path.write_text(change(path.read_text()))
    return apply


def kept_rows(keep):
    return rewrite(lambda text: "".join(line for number, line in enumerate(text.splitlines(True))
                                        if number == 0 or keep(number - 1)))


def changed_value(row, column, word):
    def change(text):
        lines = text.splitlines(True)
        words = lines[row + 1].split()
        words[column] = word
        lines[row + 1] = " " + "  ".join(words) + " \n"
        return "".join(lines)
    return rewrite(change)


BAD_RUNS = {
    "missing": lambda folder: (folder / settle_post.FILE_NAME).unlink(),
    "empty": rewrite(lambda text: ""),
    "header only": rewrite(lambda text: text.splitlines(True)[0]),
    "garbled": changed_value(2500, 1, "1.2O00000000e+00"),
    "nan": changed_value(2500, 1, "nan"),
    "cut short": changed_value(2500, 5, ""),
    "wrong header": lambda folder: write_rows(folder, waveform({}), header=["time", "v(out)", "v(b3)", "v(b2)",
                                                                           "v(b1)", "v(b0)"]),
    "two runs": rewrite(lambda text: text * 2),
    "too few points": lambda folder: write_rows(folder, waveform({}, step=2e-9)),
    "ends before the last edge": lambda folder: write_rows(folder, waveform({}, end=450e-9)),
    "ends before the first edge": lambda folder: write_rows(folder, waveform({}, end=90e-9)),
    "ends inside the last hold": lambda folder: write_rows(folder, waveform({}, end=560e-9)),
    "starts after the first edge": kept_rows(lambda number: number > 1100),
    "times out of order": rewrite(lambda text: "".join(
        [*text.splitlines(True)[:3001], text.splitlines(True)[3002], text.splitlines(True)[3001],
         *text.splitlines(True)[3003:]])),
    "bits in reverse order": lambda folder: write_rows(folder, [row[:2] + row[:1:-1] for row in waveform({})]),
    "bits dead": lambda folder: write_rows(folder, [row[:2] + [0.0] * 4 for row in waveform({})]),
    "edge late": lambda folder: write_rows(folder, [[row[0] - 5e-9, *row[1:]] for row in waveform({})
                                                    if row[0] >= 5e-9] + [[600e-9, *waveform({})[-1][1:]]]),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_bad_run_fails_without_figures(tmp_path, capsys, case):
    write_rows(tmp_path, waveform({}))
    BAD_RUNS[case](tmp_path)
    assert settle_post.main(["settle_post.py", str(tmp_path / settle_post.FILE_NAME)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settle_post: ")


def test_edge_missing_named():
    with pytest.raises(BenchError, match="edge of step 8 to 7 at 500 ns is not in the data"):
        settle_post.settle_times(waveform({}, end=450e-9))


# AS SIGNOFF RUNS IT

def test_script_from_project_root(tmp_path):
    # signoff runs the script by its path from the project's root, without this test's sys.path.
    write_rows(tmp_path, waveform({(0, 15): 4e-9}))
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "benches/strdac16/settle_post.py"], cwd=ROOT, capture_output=True,
                          text=True, env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"t_settle_ns = {4 * FULL_SCALE:.4f}")
    (tmp_path / settle_post.FILE_NAME).unlink()
    done = subprocess.run([sys.executable, "benches/strdac16/settle_post.py"], cwd=ROOT, capture_output=True,
                          text=True, env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert done.stdout == "" and "missing" in done.stderr
