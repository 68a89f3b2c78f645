import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from benches.csdac6s import compliance_post, dc_post, settle_post
from conftest import ROOT
from wrdata import BenchError

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "csdac6s.limits.toml").read_text())["spec"]}
LSB = 2.5e-6
VDD = 3.3


def printed(main, argv, capsys):
    """The figures that a post script prints, after checking that it exits 0."""
    assert main(argv) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def failed(main, argv, capsys, reason):
    """Checks that a post script exits 1 with reason and prints no figure."""
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"{main.__module__.rsplit('.', 1)[-1]}: ")
    assert re.search(reason, captured.err), captured.err


def write_table(path, header, rows):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    text = " " + "  ".join(header) + " \n"
    text += "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows)
    path.write_text(text)
    return path


# DC

def states(off=0.0, binary=(2.5, 5.0, 10.0), unary=(20.0,) * 7):
    """I(OUTP) in A of the eleven states from the units in uA and the current with every unit off."""
    found = [off, *(off + unit for unit in binary)]
    total = off
    for unit in unary:
        total += unit
        found.append(total)
    return [current * 1e-6 for current in found]


def ideal_codes(errors=None):
    """I(OUTP) in A of an ideal transfer of 2.5 uA steps with errors in LSB added at some codes."""
    errors = errors or {}
    return [LSB * (code + errors.get(code, 0.0)) for code in range(64)]


def write_states(folder, currents, header=dc_post.STATES_COLUMNS):
    write_table(folder / dc_post.STATES_FILE, header, list(enumerate(currents)))
    return folder


def write_codes(folder, currents, header=dc_post.CODES_COLUMNS):
    write_table(folder / dc_post.CODES_FILE, header, list(enumerate(currents)))
    return folder


def dc_figures(folder, capsys):
    return printed(dc_post.main, ["dc_post.py", str(folder)], capsys)


def test_ideal_states(tmp_path, capsys):
    values = dc_figures(write_states(tmp_path, states()), capsys)
    assert values["full_scale_ua"] == pytest.approx(157.5, rel=1e-9)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-7)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-7)
    assert [values[f"l{bit}_ua"] for bit in range(3)] == pytest.approx([2.5, 5.0, 10.0], rel=1e-9)
    assert [values[f"t{unit}_ua"] for unit in range(1, 8)] == pytest.approx([20.0] * 7, rel=1e-9)


def test_codes_built_from_states_by_hand():
    # Every unit off leaves 0.02 uA, L0, L1 and L2 alone read 2.52, 5.02 and 10.02 uA, and T1 to Tm read
    # 0.02 + 20 m uA, but T4 is 20.5 uA, so T1 to T4 read 80.52 uA and T1 to T7 140.52 uA.
    # Code 0 is the state with every unit off, 0.02 uA.
    # Code 5 = L0 + L2 is 0.02 + 2.50 + 10.00 = 12.52 uA.
    # Code 31 = T1 to T3 + L0 + L1 + L2 is 60.02 + 2.50 + 5.00 + 10.00 = 77.52 uA.
    # Code 32 = T1 to T4 is 80.52 uA.
    # Code 42 = T1 to T5 + L1 is 100.52 + 5.00 = 105.52 uA.
    # Code 63 is 140.52 + 17.50 = 158.02 uA.
    currents = dc_post.transfer(states(0.02, unary=(20.0, 20.0, 20.0, 20.5, 20.0, 20.0, 20.0)))
    assert [currents[code] * 1e6 for code in (0, 5, 31, 32, 42, 63)] == pytest.approx(
        [0.02, 12.52, 77.52, 80.52, 105.52, 158.02], rel=1e-9)


def test_figures_against_hand_calculation(tmp_path, capsys):
    # The transfer above is 0.02 + 2.5 c uA below code 32 and 0.52 + 2.5 c uA from code 32 on. The
    # endpoint LSB is 158 / 63 = 2.5079365 uA, so code c lies 2.5 c / 2.5079365 - c = -0.0031646 c LSB
    # off the line below code 32, -0.0981013 LSB at code 31, and 0.5 / 2.5079365 = 0.1993671 LSB
    # higher from code 32 on, 0.0981013 LSB at code 32. The step from 31 to 32 is 3 uA, which is
    # 3 / 2.5079365 - 1 = 0.1962025 LSB of DNL.
    currents = states(0.02, binary=(2.5, 5.0, 10.0), unary=(20.0, 20.0, 20.0, 20.5, 20.0, 20.0, 20.0))
    values = dc_figures(write_states(tmp_path, currents), capsys)
    assert values["full_scale_ua"] == pytest.approx(158.02, abs=1e-4)
    assert values["inl_lsb"] == pytest.approx(0.0981013, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0.1962025, abs=1e-6)
    assert values["t4_ua"] == pytest.approx(20.5, abs=1e-5)
    assert values["l0_ua"] == pytest.approx(2.5, abs=1e-5)


def test_codes_file_gives_the_states_figures(tmp_path, capsys):
    currents = states(0.01, binary=(2.49, 5.03, 9.98), unary=(20.1, 19.9, 20.05, 20.0, 19.95, 20.2, 19.8))
    (tmp_path / "states").mkdir()
    (tmp_path / "codes").mkdir()
    by_states = dc_figures(write_states(tmp_path / "states", currents), capsys)
    by_codes = dc_figures(write_codes(tmp_path / "codes", dc_post.transfer(currents)), capsys)
    assert by_codes == pytest.approx(by_states, rel=1e-6)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_inl_either_side_of_limit(tmp_path, capsys, share):
    # T1 to T3 are d high and T4 to T6 d low, so codes 24 to 31 lie 3 d off the line and the largest step
    # error is d, a third of the INL.
    limit = LIMITS["inl"]["max"]
    error = share * limit * 2.5 / 3
    unary = (20 + error,) * 3 + (20 - error,) * 3 + (20.0,)
    values = dc_figures(write_states(tmp_path, states(unary=unary)), capsys)
    assert values["inl_lsb"] == pytest.approx(share * limit, rel=1e-6)
    assert values["dnl_lsb"] == pytest.approx(share * limit / 3, rel=1e-6)
    assert (values["inl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_dnl_either_side_of_limit(tmp_path, capsys, share):
    # L1 is e low and L2 e high, so the step from 3 to 4 in every group of eight is 2 e high, and the INL
    # is e.
    limit = LIMITS["dnl"]["max"]
    error = share * limit * 2.5 / 2
    values = dc_figures(write_states(tmp_path, states(binary=(2.5, 5.0 - error, 10.0 + error))), capsys)
    assert values["dnl_lsb"] == pytest.approx(share * limit, rel=1e-6)
    assert values["inl_lsb"] == pytest.approx(share * limit / 2, rel=1e-6)
    assert (values["dnl_lsb"] > limit) is (share > 1)


@pytest.mark.parametrize("full_scale, inside", [(149.5, False), (149.75, True), (165.25, True), (165.5, False)])
def test_full_scale_either_side_of_limits(tmp_path, capsys, full_scale, inside):
    scale = full_scale / 157.5
    units = {"binary": tuple(scale * unit for unit in (2.5, 5.0, 10.0)), "unary": (20.0 * scale,) * 7}
    values = dc_figures(write_states(tmp_path, states(**units)), capsys)
    assert values["full_scale_ua"] == pytest.approx(full_scale, rel=1e-9)
    row = LIMITS["full_scale"]
    assert (row["min"] <= values["full_scale_ua"] <= row["max"]) is inside


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1)])
def test_worst_inl_in_both_orders(first, second):
    values = dc_post.figures(ideal_codes({10: first, 50: second}))
    assert values["inl_lsb"] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.15, 0.05), (0.05, 0.15)])
def test_worst_dnl_in_both_orders(first, second):
    # Code 10 and code 50 each raised alone make steps of +e and -e on either side of them.
    values = dc_post.figures(ideal_codes({10: first, 50: second}))
    assert values["dnl_lsb"] == pytest.approx(0.15, rel=1e-9)


@pytest.mark.parametrize("first, second", [(20.3, 19.6), (19.6, 20.3)])
def test_worst_unary_unit_in_both_orders(tmp_path, capsys, first, second):
    # T2 and T6 read 20.3 and 19.6 uA, or the other way round, so the full scale is 157.4 uA either way and
    # the LSB 157.4 / 63 uA. With T2 high, code 47 reads 117.8 uA, 117.8 x 63 / 157.4 - 47 = 0.149936 LSB
    # off the line. With T2 low, code 16 reads 39.6 uA, 39.6 x 63 / 157.4 - 16 = -0.149936 LSB.
    unary = (20.0, first, 20.0, 20.0, 20.0, second, 20.0)
    values = dc_figures(write_states(tmp_path, states(unary=unary)), capsys)
    assert values["t2_ua"] == pytest.approx(first, rel=1e-9)
    assert values["t6_ua"] == pytest.approx(second, rel=1e-9)
    assert values["inl_lsb"] == pytest.approx(0.149936, abs=1e-6)


def test_stuck_unit_is_measured(tmp_path, capsys):
    # A unit that never steers into OUTP is a DNL of one unit, not a refusal.
    values = dc_figures(write_states(tmp_path, states(binary=(0.0, 5.0, 10.0))), capsys)
    assert values["dnl_lsb"] > 0.9
    assert values["l0_ua"] == pytest.approx(0.0, abs=1e-9)


def swapped_rows(text):
    lines = text.splitlines(True)
    lines[3], lines[4] = lines[4], lines[3]
    return "".join(lines)


def rewrite(name, change):
    """A change of the text of one file in a run folder."""
    def apply(folder):
        path = folder / name
        path.write_text(change(path.read_text()))
    return apply


def states_changed(change):
    return rewrite(dc_post.STATES_FILE, change)


BAD_DC = {
    "no file": (lambda folder: (folder / dc_post.STATES_FILE).unlink(), "holds neither"),
    "both files": (lambda folder: write_codes(folder, ideal_codes()), "holds both"),
    "empty": (states_changed(lambda text: ""), "is empty"),
    "garbled": (states_changed(lambda text: text.replace("2.5000000000e-06", "2.50000x0000e-06", 1)),
                "is not 2 numbers"),
    "column missing": (states_changed(lambda text: text.replace("  2.5000000000e-06", "", 1)), "has 1 columns, not 2"),
    "nan": (states_changed(lambda text: text.replace("2.5000000000e-06", "nan", 1)), "not finite"),
    "wrong header": (lambda folder: write_states(folder, states(), ["code", "outp"]), "does not start with"),
    "ten states": (states_changed(lambda text: "".join(text.splitlines(True)[:-1])), "holds 10 codes, not 11"),
    "states out of order": (states_changed(swapped_rows), "holds code 3 where code 2 belongs"),
    "two runs": (states_changed(lambda text: text * 2), "holds 2 runs"),
    "no current": (lambda folder: write_states(folder, [0.0] * 11), "does not rise"),
    "reversed current": (lambda folder: write_states(folder, [-current for current in states()]), "does not rise"),
}


@pytest.mark.parametrize("case", sorted(BAD_DC))
def test_dc_bad_run_fails_with_reason(tmp_path, capsys, case):
    change, reason = BAD_DC[case]
    write_states(tmp_path, states())
    change(tmp_path)
    failed(dc_post.main, ["dc_post.py", str(tmp_path)], capsys, reason)


def test_dc_missing_folder_fails(tmp_path, capsys):
    failed(dc_post.main, ["dc_post.py", str(tmp_path / "none")], capsys, "is missing")


def test_dc_codes_file_garbled_fails(tmp_path, capsys):
    path = write_codes(tmp_path, ideal_codes()) / dc_post.CODES_FILE
    path.write_text(path.read_text().replace("  7.5000000000e-05", "", 1))
    failed(dc_post.main, ["dc_post.py", str(tmp_path)], capsys, "has 1 columns, not 2")


def test_dc_script_from_project_root(tmp_path):
    # signoff runs the script by its path from the project's root, without this test's sys.path.
    write_states(tmp_path, states())
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "benches/csdac6s/dc_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("full_scale_ua = 157.5\ninl_lsb = ")


# COMPLIANCE

UNITS = len(compliance_post.UNITS)


def sweep(current, shift=0.0, falling=False):
    """Five points from 0.5 V to 2.5 V of a unit whose current moves linearly by shift percent of its mean."""
    rows = [[0.5 + 0.5 * step, current * (1 + shift / 100 * (step - 2) / 4)] for step in range(5)]
    return rows[::-1] if falling else rows


def flat():
    return [sweep(20e-6 if unit.startswith("T") else 2.5e-6 * 2 ** int(unit[1])) for unit in compliance_post.UNITS]


def compliance_rows(outp, outn):
    """Rows of a compliance run: segment k sweeps unit k into OUTP, then unit k - 10 into OUTN. A row inside
    each steering change carries a fractional segment and must be left out."""
    rows, time = [], 0.0
    for segment, sweep_rows in enumerate(outp + outn, start=1):
        rows.append([time, segment - 0.5, 1.5, 1e-3, 1.5, 1e-3])
        for voltage, current in sweep_rows:
            time += 0.25
            if segment <= UNITS:
                rows.append([time, segment, voltage, current, 1.5, 70e-6])
            else:
                rows.append([time, segment, 1.5, 70e-6, voltage, current])
    return rows


def write_compliance(folder, outp, outn, header=compliance_post.COLUMNS):
    return write_table(folder / compliance_post.FILE_NAME, header, compliance_rows(outp, outn))


def compliance_figures(path, capsys):
    return printed(compliance_post.main, ["compliance_post.py", str(path)], capsys)


@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("shift", [0.99, 1.01])
def test_unit_shift_either_side_of_limit(tmp_path, capsys, output, shift):
    # L0, the smallest unit, moves by shift percent into one output only.
    limit = LIMITS["compliance"]["max"]
    sweeps = {"outp": flat(), "outn": flat()}
    sweeps[output][compliance_post.UNITS.index("L0")] = sweep(2.5e-6, shift)
    values = compliance_figures(write_compliance(tmp_path, sweeps["outp"], sweeps["outn"]), capsys)
    assert values[f"unit_shift_{output}_pct"] == pytest.approx(shift, rel=1e-6)
    assert values["unit_shift_pct"] == pytest.approx(shift, rel=1e-6)
    assert (values["unit_shift_pct"] > limit) is (shift > 1)


@pytest.mark.parametrize("first, second", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_unit_in_both_orders(first, second):
    blocks = flat()
    blocks[1], blocks[8] = sweep(20e-6, first), sweep(5e-6, second)
    shifts = compliance_post.unit_shifts(blocks)
    assert max(shifts) == pytest.approx(0.8, rel=1e-6)
    assert shifts[1] == pytest.approx(first, rel=1e-6)
    assert shifts[8] == pytest.approx(second, rel=1e-6)


@pytest.mark.parametrize("outp_shift, outn_shift", [(0.9, 0.6), (0.6, 0.9)])
def test_worse_output_in_both_orders(tmp_path, capsys, outp_shift, outn_shift):
    outp, outn = flat(), flat()
    outp[2], outn[9] = sweep(20e-6, outp_shift), sweep(10e-6, outn_shift, falling=True)
    values = compliance_figures(write_compliance(tmp_path, outp, outn), capsys)
    assert values["unit_shift_outp_pct"] == pytest.approx(outp_shift, rel=1e-6)
    assert values["unit_shift_outn_pct"] == pytest.approx(outn_shift, rel=1e-6)
    assert values["unit_shift_pct"] == pytest.approx(0.9, rel=1e-6)


def test_unit_shift_against_hand_calculation(tmp_path, capsys):
    # L1 into OUTN reads 5.000, 5.030, 5.015, 5.025, 5.010 uA, so its shift is 100 x 0.030 / 5.016 =
    # 0.598086 %, where the last minus the first would give a third of it. OUTP carries 0.2 %, so a swap
    # of the two outputs shows.
    outp, outn = flat(), flat()
    outn[compliance_post.UNITS.index("L1")] = [[0.5, 5.000e-6], [1.0, 5.030e-6], [1.5, 5.015e-6], [2.0, 5.025e-6],
                                               [2.5, 5.010e-6]]
    outp[0] = sweep(20e-6, 0.2)
    values = compliance_figures(write_compliance(tmp_path, outp, outn), capsys)
    assert values["unit_shift_outn_pct"] == pytest.approx(0.598086, abs=1e-6)
    assert values["unit_shift_outp_pct"] == pytest.approx(0.2, abs=1e-6)
    assert values["unit_shift_pct"] == pytest.approx(0.598086, abs=1e-6)


def test_rows_inside_a_steering_change_are_left_out(tmp_path, capsys):
    values = compliance_figures(write_compliance(tmp_path, flat(), flat()), capsys)
    assert values == {"unit_shift_pct": 0.0, "unit_shift_outp_pct": 0.0, "unit_shift_outn_pct": 0.0}


def compliance_changed(change):
    return rewrite(compliance_post.FILE_NAME, change)


def outn_unit(rows):
    outn = flat()
    outn[compliance_post.UNITS.index("L2")] = rows
    return lambda folder: write_compliance(folder, flat(), outn)


BAD_COMPLIANCE = {
    "missing": (lambda folder: (folder / compliance_post.FILE_NAME).unlink(), "is missing"),
    "garbled": (compliance_changed(lambda text: text.replace("2.0000000000e-05", "2.00000x0000e-05", 1)),
                "is not 6 numbers"),
    "column missing": (compliance_changed(lambda text: text.replace("  2.0000000000e-05", "", 1)),
                       "has 5 columns, not 6"),
    "wrong header": (lambda folder: write_compliance(folder, flat(), flat(),
                                                     [name.replace("outn", "out") for name in
                                                      compliance_post.COLUMNS]), "does not start with"),
    "nineteen segments": (lambda folder: write_table(folder / compliance_post.FILE_NAME, compliance_post.COLUMNS,
                                                     [row for row in compliance_rows(flat(), flat()) if row[1] != 20]),
                          "no sweep in segment 20"),
    "segment twenty-one": (compliance_changed(lambda text: text + " 1.0e+02  2.1e+01  1.5e+00  1.0e-05  1.5e+00"
                                                                  "  1.0e-05 \n"), "segment 21 lies outside"),
    "short sweep": (outn_unit(sweep(10e-6)[:2]), "sweep of L2 does not run"),
    "sweep turning back": (outn_unit([sweep(10e-6)[index] for index in (0, 2, 1, 3, 4)]), "L2 turns back"),
    "dead unit": (outn_unit(sweep(0.0)), "L2 sources no current into OUTN"),
}


@pytest.mark.parametrize("case", sorted(BAD_COMPLIANCE))
def test_compliance_bad_run_fails_with_reason(tmp_path, capsys, case):
    change, reason = BAD_COMPLIANCE[case]
    write_compliance(tmp_path, flat(), flat())
    change(tmp_path)
    failed(compliance_post.main, ["compliance_post.py", str(tmp_path / compliance_post.FILE_NAME)], capsys, reason)


# SETTLING

# A single pole settles to 0.5 LSB after ln(2 n) tau from a step of n LSB.
FULL_SCALE = math.log(126)
SAMPLE = 0.5e-9


def inputs(code):
    """T1 to T7, L0, L1 and L2 at code in V."""
    return [VDD * (code >= 8 * unit) for unit in range(1, 8)] + [VDD * (code >> bit & 1) for bit in range(3)]


def settle_rows(taus=None, swap=False, codes=None):
    """Rows as the deck writes them, each output moving from each edge's start with a single pole towards
    its code's level. taus maps a step to its tau in s, 5 ns where it is not given."""
    taus = taus or {}
    steps = codes or settle_post.STEPS
    load = settle_post.LOAD
    starts = [settle_post.FIRST + index * settle_post.HOLD for index in range(len(steps))]
    end = settle_post.FIRST + len(steps) * settle_post.HOLD
    levels = [[LSB * load * steps[0][0], LSB * load * (63 - steps[0][0])]]
    for (origin, destination), start in zip(steps, starts):
        target = [LSB * load * destination, LSB * load * (63 - destination)]
        decay = math.exp(-settle_post.HOLD / taus.get((origin, destination), 5e-9))
        levels.append([goal + (level - goal) * decay for level, goal in zip(levels[-1], target)])
    rows = []
    for point in range(round(end / SAMPLE) + 1):
        time = point * SAMPLE
        index = sum(1 for start in starts if time >= start - 1e-15) - 1
        if index < 0:
            rows.append([time, *levels[0], *inputs(steps[0][0])])
            continue
        origin, destination = steps[index]
        elapsed = time - starts[index]
        target = [LSB * load * destination, LSB * load * (63 - destination)]
        decay = math.exp(-elapsed / taus.get((origin, destination), 5e-9))
        outputs = [goal + (level - goal) * decay for level, goal in zip(levels[index], target)]
        ramp = min(elapsed / 1e-9, 1.0)
        drive = [low + ramp * (high - low) for low, high in zip(inputs(origin), inputs(destination))]
        rows.append([time, *(outputs[::-1] if swap else outputs), *drive])
    return rows


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_settling_either_side_of_limit(share):
    # A tau of 41 ns leaves 0.004 LSB at the end of the 0.4 us hold, which the post takes as the final
    # value, so the time reads up to 0.5 ns early.
    limit = LIMITS["settling"]["max"] * 1e-9
    values = settle_post.figures(settle_rows({(63, 0): share * limit / FULL_SCALE}))
    assert values["t_settle_ns"] == pytest.approx(share * limit * 1e9, abs=0.5)
    assert values["t_63_to_0_ns"] == values["t_settle_ns"]
    assert (values["t_settle_ns"] > LIMITS["settling"]["max"]) is (share > 1)


@pytest.mark.parametrize("full_scale_time, carry_time", [(30e-9, 15e-9), (15e-9, 30e-9)])
def test_worst_step_in_both_orders(full_scale_time, carry_time):
    # A step of 1 LSB settles after ln(2) tau. Both times stay far inside the hold, whose end is the final value.
    values = settle_post.figures(settle_rows({(0, 63): full_scale_time / FULL_SCALE,
                                              (32, 31): carry_time / math.log(2)}))
    assert values["t_settle_ns"] == pytest.approx(30, abs=0.05)
    assert values["t_0_to_63_ns"] == pytest.approx(full_scale_time * 1e9, abs=0.05)
    assert values["t_32_to_31_ns"] == pytest.approx(carry_time * 1e9, abs=0.05)


def test_link_step_is_not_judged():
    # 31 to 0 is a step of 31 LSB, ln(62) tau.
    values = settle_post.figures(settle_rows({(31, 0): 30e-9}))
    assert values["t_31_to_0_ns"] == pytest.approx(30 * math.log(62), abs=0.05)
    assert values["t_settle_ns"] == pytest.approx(5 * FULL_SCALE, abs=0.05)


def test_carry_step_against_hand_calculation():
    # 31 to 32 with tau 30 ns: OUTP rises by 25 mV and OUTN falls by 25 mV, and both enter 12.5 mV of their
    # final values after 30 ns x ln 2 = 20.79 ns.
    values = settle_post.figures(settle_rows({(31, 32): 30e-9}))
    assert values["t_31_to_32_ns"] == pytest.approx(20.794, abs=0.01)


BAD_SETTLE = {
    "outputs swapped": (lambda: settle_rows(swap=True), "v\\(outp\\) moves by -25 mV at the step from 31 to 32"),
    "unsettled": (lambda: settle_rows({(0, 63): 400e-9}), "v\\(outp\\) has not settled by 1620 ns"),
    "other schedule": (lambda: settle_rows(codes=[(31, 32), (32, 31), (31, 63), (63, 0), (0, 63)]),
                       "from code 31 to code 63 at 820 ns"),
    "cut short": (lambda: settle_rows()[:-100], "not over the schedule"),
    "inputs dead": (lambda: [row[:3] + [0.0] * 10 for row in settle_rows()], "never leave 0 V"),
    "not thermometer": (lambda: [row[:4] + [VDD if row[0] > 1.3e-6 else row[4]] + row[5:] for row in settle_rows()],
                        "not in thermometer order"),
    "sparse": (lambda: settle_rows()[::50] + settle_rows()[-1:], "fewer than 100"),
}


@pytest.mark.parametrize("case", sorted(BAD_SETTLE))
def test_settle_bad_run_fails_with_reason(case):
    rows, reason = BAD_SETTLE[case]
    with pytest.raises(BenchError, match=reason):
        settle_post.figures(rows())


def write_settle(folder, rows=None):
    return write_table(folder / settle_post.FILE_NAME, settle_post.COLUMNS, rows or settle_rows())


def test_settle_file_round_trip(tmp_path, capsys):
    values = printed(settle_post.main, ["settle_post.py", str(write_settle(tmp_path))], capsys)
    assert list(values) == ["t_settle_ns", "t_31_to_32_ns", "t_32_to_31_ns", "t_31_to_0_ns", "t_0_to_63_ns",
                            "t_63_to_0_ns"]
    assert values["t_settle_ns"] == pytest.approx(5 * FULL_SCALE, abs=0.05)


BAD_SETTLE_FILES = {
    "missing": (lambda path: path.unlink(), "is missing"),
    "garbled": (lambda path: path.write_text(path.read_text().replace("3.3000000000e+00", "3.3O00000000e+00", 1)),
                "is not 13 numbers"),
    "column missing": (lambda path: path.write_text(path.read_text().replace("  3.3000000000e+00", "", 1)),
                       "has 12 columns, not 13"),
}


@pytest.mark.parametrize("case", sorted(BAD_SETTLE_FILES))
def test_settle_bad_file_fails_with_reason(tmp_path, capsys, case):
    change, reason = BAD_SETTLE_FILES[case]
    path = write_settle(tmp_path, settle_rows()[:2000])
    change(path)
    failed(settle_post.main, ["settle_post.py", str(path)], capsys, reason)
