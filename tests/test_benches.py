import pytest

import math

import compliance_post
import dc_post
import settle_post
import startup_post
from wrdata import BenchError

LSB = 10e-6


def transfer(errors=None):
    """Currents of an ideal 10 uA DAC with errors in LSB added at some codes."""
    errors = errors or {}
    return [LSB * (code + errors.get(code, 0.0)) for code in range(9)]


def write_dc(path, currents, header="v-sweep         i(voutp)"):
    lines = [header] + [f" {code:.8e}  {current:.8e}" for code, current in enumerate(currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


# DC FIGURES

def test_ideal_transfer():
    values = dc_post.figures(transfer())
    assert values["full_scale_ua"] == pytest.approx(80.0)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert [values[f"unit{unit}_ua"] for unit in range(1, 9)] == pytest.approx([10.0] * 8)


@pytest.mark.parametrize("error", [0.49, 0.51])
def test_inl_either_side_of_half_lsb(error):
    values = dc_post.figures(transfer({4: error}))
    assert values["inl_lsb"] == pytest.approx(error)
    assert values["unit4_ua"] == pytest.approx(10 * (1 + error))
    assert values["unit5_ua"] == pytest.approx(10 * (1 - error))


@pytest.mark.parametrize("step", [0.49, 0.51])
def test_dnl_either_side_of_half_lsb(step):
    # Unit 3 is off by step and unit 6 by -step, so the end points stay.
    values = dc_post.figures(transfer({3: step, 4: step, 5: step}))
    assert values["dnl_lsb"] == pytest.approx(step)
    assert values["inl_lsb"] == pytest.approx(step)


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_inl_in_both_orders(first, second):
    values = dc_post.figures(transfer({2: first, 6: second}))
    assert values["inl_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_dnl_in_both_orders(first, second):
    # Steps 2 and 6 carry the errors, steps 3 and 7 give them back.
    values = dc_post.figures(transfer({2: first, 6: second}))
    assert values["dnl_lsb"] == pytest.approx(0.45)


def test_endpoint_fit_removes_gain_and_offset():
    currents = [2e-6 + 1.05 * current for current in transfer({5: 0.2})]
    values = dc_post.figures(currents)
    assert values["inl_lsb"] == pytest.approx(0.2)
    assert values["full_scale_ua"] == pytest.approx(2 + 84)


def test_file_round_trip(tmp_path, capsys):
    path = write_dc(tmp_path / "dc_outp.txt", transfer({4: 0.51}))
    assert dc_post.main(["dc_post.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "inl_lsb = 0.51\n" in printed
    assert "full_scale_ua = 80\n" in printed


def test_signoff_folder(tmp_path, capsys, monkeypatch):
    write_dc(tmp_path / "dc_outp.txt", transfer())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_post.main(["dc_post.py"]) == 0
    assert "unit8_ua = 10\n" in capsys.readouterr().out


BAD_FILES = {
    "short": "v-sweep i(voutp)\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(8)),
    "garbled": "v-sweep i(voutp)\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(4)) + "4 1.2e-5x\n"
               + "".join(f"{code} {code * 1e-5}\n" for code in range(5, 9)),
    "nan": "v-sweep i(voutp)\n" + "".join(f"{code} {'nan' if code == 3 else code * 1e-5}\n" for code in range(9)),
    "no header": "".join(f"{code} {code * 1e-5}\n" for code in range(9)),
    "codes out of order": "v-sweep i(voutp)\n" + "".join(f"{code} {code * 1e-5}\n" for code in (0, 2, 1, 3, 4, 5, 6, 7, 8)),
    "extra column": "v-sweep i(voutp)\n" + "".join(f"{code} {code * 1e-5} 0\n" for code in range(9)),
    "two sweeps": ("v-sweep i(voutp)\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(9))) * 2,
    "dead": "v-sweep i(voutp)\n" + "".join(f"{code} 1e-12\n" for code in range(9)),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file_fails_without_figures(tmp_path, capsys, case):
    path = tmp_path / "dc_outp.txt"
    path.write_text(BAD_FILES[case])
    assert dc_post.main(["dc_post.py", str(path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out and "=" not in captured.err
    assert captured.err.startswith("dc_post: ")


def test_missing_file_fails(tmp_path, capsys):
    assert dc_post.main(["dc_post.py", str(tmp_path / "dc_outp.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "missing" in captured.err


def test_too_few_codes_given():
    with pytest.raises(BenchError):
        dc_post.figures(transfer()[:8])


# COMPLIANCE

def sweep(current, slope):
    return [[0.5 + 0.5 * step, current * (1 + slope * step)] for step in range(5)]


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worst_unit_in_both_orders(order):
    blocks = [sweep(10e-6, 0.001) for _ in range(8)]
    blocks[1], blocks[6] = sweep(10e-6, 0.0025 * order), sweep(10e-6, 0.0015 * -order)
    shifts = compliance_post.unit_shifts(blocks)
    # Over five points the shift is 4 |slope| against a mean of 1 + 2 slope.
    expected = max(100 * 4 * abs(slope) / (1 + 2 * slope) for slope in (0.0025 * order, -0.0015 * order, 0.001))
    assert max(shifts) == pytest.approx(expected)


def test_compliance_just_past_one_percent():
    # A linear rise of 1.01 % of the mean over the sweep.
    rows = [[0.5 + 0.5 * step, 10e-6 * (1 + 0.0101 * (step - 2) / 4)] for step in range(5)]
    shifts = compliance_post.unit_shifts([rows] + [sweep(10e-6, 0.0)] * 7)
    assert shifts[0] == pytest.approx(1.01)


def test_compliance_bad_input_fails(tmp_path, capsys):
    assert compliance_post.main(["compliance_post.py", str(tmp_path / "none.txt")]) != 0
    path = tmp_path / "compliance_outp.txt"
    path.write_text(("v-sweep i(voutp)\n" + "".join(f"{0.5 + 0.5 * step} 1e-5\n" for step in range(5))) * 7)
    assert compliance_post.main(["compliance_post.py", str(path)]) != 0
    assert capsys.readouterr().out == ""


# START-UP

def startup_rows(settle_at, edge=2e-6, end=8e-6, step=1e-8):
    rows, time = [], 0.0
    while time <= end + 1e-15:
        reference = 40e-6 if time >= edge else 0.0
        output = 80e-6 if time >= settle_at else (0.0 if time < edge else 30e-6)
        rows.append([time, output, -reference])
        time += step
    return rows


def test_startup_time():
    assert startup_post.start_time(startup_rows(2.5e-6)) == pytest.approx(500e-9, abs=11e-9)


def test_startup_never_starting_fails():
    rows = [[time, 0.0, -40e-6] for time, _, _ in startup_rows(9e-6)]
    with pytest.raises(BenchError, match="not near the full scale"):
        startup_post.start_time(rows)


def test_startup_still_moving_fails():
    rows = startup_rows(7.9e-6)
    with pytest.raises(BenchError):
        startup_post.start_time(rows)


def test_startup_missing_file_fails(tmp_path, capsys):
    assert startup_post.main(["startup_post.py", str(tmp_path / "none.txt")]) != 0
    assert capsys.readouterr().out == ""


# SETTLING

def settle_rows(rise_tau, fall_tau, step=1e-9, end=8e-6):
    """Full-scale steps at 2 us and 5 us, each a single pole."""
    rows, time, full = [], 0.0, 0.8
    while time <= end + 1e-15:
        if time < 2e-6:
            outp, drive = 0.0, 0.0
        elif time < 5e-6:
            outp, drive = full * (1 - math.exp(-(time - 2e-6) / rise_tau)), 3.3
        else:
            start = full * (1 - math.exp(-3e-6 / rise_tau))
            outp, drive = start * math.exp(-(time - 5e-6) / fall_tau), 0.0
        rows.append([time, outp, full - outp, drive])
        time += step
    return rows


@pytest.mark.parametrize("rise_tau, fall_tau", [(11e-9, 20e-9), (20e-9, 11e-9)])
def test_settle_worst_edge_in_both_orders(rise_tau, fall_tau):
    # A single pole settles to 0.5 LSB of 8 LSB after ln(16) tau.
    assert settle_post.settle_time(settle_rows(rise_tau, fall_tau)) == pytest.approx(20e-9 * math.log(16), abs=2e-9)


def test_settle_ignores_the_next_edge_before_its_input_crosses():
    # 1 ns input edges, and the falling one pulls the output by 20 mV before it crosses half way,
    # as the extracted netlist does.
    rows, full, tau = [], 0.8, 11e-9
    rise, fall = 2.0005e-6, 5.0005e-6
    kicked = full * (1 - math.exp(-(fall - rise) / tau)) - 0.02
    for step in range(80001):
        time = step * 1e-10
        drive = 3.3 * (min(max((time - 2e-6) / 1e-9, 0.0), 1.0) - min(max((time - 5e-6) / 1e-9, 0.0), 1.0))
        if time < rise:
            outp = 0.0
        elif time < 5e-6:
            outp = full * (1 - math.exp(-(time - rise) / tau))
        elif time < fall:
            outp = kicked + 0.02 * (fall - time) / (fall - 5e-6)
        else:
            outp = kicked * math.exp(-(time - fall) / tau)
        rows.append([time, outp, full - outp, drive])
    assert settle_post.settle_time(rows) == pytest.approx(tau * math.log(16), abs=1e-9)


def test_settle_unsettled_output_fails():
    with pytest.raises(BenchError, match="not settled"):
        settle_post.settle_time(settle_rows(11e-9, 2e-6))


def test_settle_dead_output_fails():
    rows = [[time, 0.0, 0.0, drive] for time, _, _, drive in settle_rows(11e-9, 11e-9)]
    with pytest.raises(BenchError, match="not full scale"):
        settle_post.settle_time(rows)


def test_settle_missing_file_fails(tmp_path, capsys):
    assert settle_post.main(["settle_post.py", str(tmp_path / "none.txt")]) != 0
    assert capsys.readouterr().out == ""


# DC DECK

@pytest.mark.spice
def test_dc_deck_on_schematic(design, tmp_path):
    import run

    values = run.run("dc", "tt", tmp_path, netlist=design["netlist"])
    print(" ".join(f"{name}={value:.5g}" for name, value in values.items()))
    assert 76 <= values["full_scale_ua"] <= 84
    assert sorted(values) == sorted(["full_scale_ua", "inl_lsb", "dnl_lsb", *(f"unit{unit}_ua" for unit in range(1, 9))])
