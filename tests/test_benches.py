import pytest

import math
import re
import subprocess
from pathlib import Path

import compliance_post
import dc_post
import settle_post
import startup_post
from wrdata import BenchError, read_run

ROOT = Path(__file__).resolve().parents[1]
LSB = 10e-6


def transfer(errors=None):
    """Currents of an ideal 10 uA DAC with errors in LSB added at some codes."""
    errors = errors or {}
    return [LSB * (code + errors.get(code, 0.0)) for code in range(9)]


def write_dc(path, currents, header="code            outp"):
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
    "short": "code outp\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(8)),
    "garbled": "code outp\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(4)) + "4 1.2e-5x\n"
               + "".join(f"{code} {code * 1e-5}\n" for code in range(5, 9)),
    "nan": "code outp\n" + "".join(f"{code} {'nan' if code == 3 else code * 1e-5}\n" for code in range(9)),
    "no header": "".join(f"{code} {code * 1e-5}\n" for code in range(9)),
    "codes out of order": "code outp\n" + "".join(f"{code} {code * 1e-5}\n" for code in (0, 2, 1, 3, 4, 5, 6, 7, 8)),
    "extra column": "code outp\n" + "".join(f"{code} {code * 1e-5} 0\n" for code in range(9)),
    "two sweeps": ("code outp\n" + "".join(f"{code} {code * 1e-5}\n" for code in range(9))) * 2,
    "dead": "code outp\n" + "".join(f"{code} 1e-12\n" for code in range(9)),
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


def compliance_rows(outp, outn):
    """Rows of a compliance run: segment k sweeps unit k into OUTP, then unit k - 8 into OUTN.

    A row inside each steering change carries a fractional segment and must be left out.
    """
    rows = []
    time = 0.0
    for segment, sweep_rows in enumerate(outp + outn, start=1):
        into_outp = segment <= 8
        rows.append([time, segment - 0.5, 1.5, 70e-6, 1.5, 70e-6])
        for voltage, current in sweep_rows:
            time += 1.0
            if into_outp:
                rows.append([time, segment, voltage, current, 1.5, 70e-6])
            else:
                rows.append([time, segment, 1.5, 70e-6, voltage, current])
    return rows


def write_rows(folder, rows, header=compliance_post.COLUMNS):
    text = " " + "  ".join(header) + " \n"
    text += "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows)
    (folder / compliance_post.FILE_NAME).write_text(text)
    return folder


def write_compliance(folder, outp, outn):
    return write_rows(folder, compliance_rows(outp, outn))


def compliance_figures(folder, capsys):
    assert compliance_post.main(["compliance_post.py", str(folder / compliance_post.FILE_NAME)]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def flat():
    return [sweep(10e-6, 0.0) for _ in range(8)]


def linear(shift, sense=1):
    """A unit whose current moves linearly by shift percent of its mean over the sweep."""
    return [[0.5 + 0.5 * step, 10e-6 * (1 + sense * shift / 100 * (step - 2) / 4)] for step in range(5)]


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


def test_compliance_outn_alone_just_past_one_percent(tmp_path, capsys):
    outn = flat()
    outn[4] = linear(1.01, sense=-1)
    values = compliance_figures(write_compliance(tmp_path, flat(), outn), capsys)
    assert values["unit_shift_outn_pct"] == pytest.approx(1.01, rel=1e-5)
    assert values["unit_shift_outp_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["unit_shift_pct"] == pytest.approx(1.01, rel=1e-5)


@pytest.mark.parametrize("outp_shift, outn_shift", [(0.9, 0.6), (0.6, 0.9)])
def test_compliance_worse_output_in_both_orders(tmp_path, capsys, outp_shift, outn_shift):
    outp, outn = flat(), flat()
    outp[2], outn[6] = linear(outp_shift), linear(outn_shift)
    values = compliance_figures(write_compliance(tmp_path, outp, outn), capsys)
    assert values["unit_shift_outp_pct"] == pytest.approx(outp_shift, rel=1e-5)
    assert values["unit_shift_outn_pct"] == pytest.approx(outn_shift, rel=1e-5)
    assert values["unit_shift_pct"] == pytest.approx(0.9, rel=1e-5)


def test_compliance_outn_against_hand_calculation(tmp_path, capsys):
    # Unit 3 into OUTN reads 10.00, 10.06, 10.03, 10.05, 10.02 uA, so the shift is
    # 100 x 0.06 / 10.032 = 0.59809 %, and the last minus the first would give a third of it.
    outn = flat()
    outn[2] = [[0.5, 10.00e-6], [1.0, 10.06e-6], [1.5, 10.03e-6], [2.0, 10.05e-6], [2.5, 10.02e-6]]
    # OUTP carries a different figure, 0.2 %, so a swap of the two outputs shows.
    outp = flat()
    outp[0] = linear(0.2)
    values = compliance_figures(write_compliance(tmp_path, outp, outn), capsys)
    assert values["unit_shift_outn_pct"] == pytest.approx(0.59809, abs=1e-5)
    assert values["unit_shift_outp_pct"] == pytest.approx(0.2, abs=1e-5)
    assert values["unit_shift_pct"] == pytest.approx(0.59809, abs=1e-5)


@pytest.mark.parametrize("falling", [2, 5])
def test_compliance_sweep_down_reads_as_up(tmp_path, capsys, falling):
    # The deck sweeps up and down in turn, so one unit read from 2.5 V down to 0.5 V must give the
    # figure of the same unit read upwards.
    outp = flat()
    outp[falling] = linear(0.7)[::-1]
    values = compliance_figures(write_compliance(tmp_path, outp, flat()), capsys)
    assert values["unit_shift_outp_pct"] == pytest.approx(0.7, rel=1e-5)


def test_compliance_rows_inside_a_steering_change_are_left_out(tmp_path, capsys):
    rows = compliance_rows(flat(), flat())
    changing = [row for row in rows if row[1] != round(row[1])]
    assert len(changing) == 16
    for row in changing:
        row[3] = row[5] = 1e-3
    write_rows(tmp_path, rows)
    values = compliance_figures(tmp_path, capsys)
    assert values["unit_shift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_compliance_signoff_folder(tmp_path, capsys, monkeypatch):
    write_compliance(tmp_path, flat(), flat())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compliance_post.main(["compliance_post.py"]) == 0
    assert capsys.readouterr().out == "unit_shift_pct = 0\nunit_shift_outp_pct = 0\nunit_shift_outn_pct = 0\n"


def garbled(folder):
    path = folder / compliance_post.FILE_NAME
    path.write_text(path.read_text().replace("1.0000000000e-05", "1.00000x0000e-05", 1))


def rows_changed(change):
    def edit(folder):
        write_rows(folder, change(compliance_rows(flat(), flat())))
    return edit


def outn_unit(index, rows):
    outn = flat()
    outn[index] = rows
    return lambda folder: write_compliance(folder, flat(), outn)


BAD_COMPLIANCE = {
    "missing": lambda folder: (folder / compliance_post.FILE_NAME).unlink(),
    "empty": lambda folder: (folder / compliance_post.FILE_NAME).write_text(""),
    "garbled": garbled,
    "two runs": lambda folder: (folder / compliance_post.FILE_NAME).write_text(
        (folder / compliance_post.FILE_NAME).read_text() * 2),
    "wrong header": lambda folder: write_rows(folder, compliance_rows(flat(), flat()),
                                              [name.replace("segment", "window") for name in compliance_post.COLUMNS]),
    "outn seven sweeps": rows_changed(lambda rows: [row for row in rows if row[1] != 16]),
    "segment seventeen": rows_changed(lambda rows: rows + [[1.0, 17, 0.5, 1e-5, 1.5, 7e-5]]),
    "outn short sweep": outn_unit(5, sweep(10e-6, 0.0)[:2]),
    "outn sweep short of 2.5 V": outn_unit(5, sweep(10e-6, 0.0)[:4]),
    "outn sweep out of order": outn_unit(5, [sweep(10e-6, 0.0)[index] for index in (0, 2, 1, 3, 4)]),
    "outn dead unit": outn_unit(5, sweep(0.0, 0.0)),
    "outn reversed current": outn_unit(5, sweep(-10e-6, 0.001)),
    "outn nan": outn_unit(5, [[0.5 + 0.5 * step, math.nan if step == 2 else 10e-6] for step in range(5)]),
}


@pytest.mark.parametrize("case", sorted(BAD_COMPLIANCE))
def test_compliance_bad_input_fails(tmp_path, capsys, case):
    BAD_COMPLIANCE[case](write_compliance(tmp_path, flat(), flat()))
    assert compliance_post.main(["compliance_post.py", str(tmp_path / compliance_post.FILE_NAME)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("compliance_post: ")


def test_compliance_missing_folder_fails(tmp_path, capsys):
    assert compliance_post.main(["compliance_post.py", str(tmp_path / "none" / compliance_post.FILE_NAME)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "missing" in captured.err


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


# DECKS ON THE SCHEMATIC

def signoff_sim(bench, corner, folder, *options):
    """The figures that signoff prints for one run of a bench of signoff/csdac9.toml."""
    done = subprocess.run(["signoff", "sim", "signoff/csdac9.toml", bench, "--corner", corner, "--out", str(folder),
                           "-j", "1", *options], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"signoff sim {bench} failed:\n{done.stdout}{done.stderr}"
    line = re.search(rf"(?m)^{bench} {corner}: (.+)$", done.stdout)
    assert line, f"signoff sim {bench} printed no figures at {corner}:\n{done.stdout}"
    return {name: float(value) for name, value in (item.split("=") for item in line[1].split(", "))}


@pytest.mark.spice
def test_dc_deck_on_schematic(tmp_path):
    values = signoff_sim("dc", "tt", tmp_path / "signoff", "--schematic", "--samples", "0")
    print(" ".join(f"{name}={value:.5g}" for name, value in values.items()))
    assert 76 <= values["full_scale_ua"] <= 84
    assert sorted(values) == sorted(dc_post.figures(transfer()))


@pytest.mark.spice
def test_compliance_deck_on_schematic(tmp_path, figure):
    folder = tmp_path / "signoff"
    values = signoff_sim("compliance", "tt", folder, "--schematic", "--samples", "0")
    figure("tt schematic: " + ", ".join(f"{name} {value:.4g} %" for name, value in values.items()))
    assert sorted(values) == ["unit_shift_outn_pct", "unit_shift_outp_pct", "unit_shift_pct"]
    assert values["unit_shift_pct"] == max(values["unit_shift_outp_pct"], values["unit_shift_outn_pct"])
    assert values["unit_shift_pct"] <= 1.0
    # Each sweep carries one unit, about 1 LSB, so the deck steers the unit under test alone.
    run = folder / "spec" / "compliance" / "tt"
    sweeps = compliance_post.segments(read_run(run / compliance_post.FILE_NAME, compliance_post.COLUMNS))
    for output, blocks in sweeps.items():
        means = [sum(current for _, current in rows) / len(rows) for rows in blocks]
        assert len(means) == 8 and all(0.9 * LSB < mean < 1.1 * LSB for mean in means), (output, means)


# COMPLIANCE AGAINST A DC SWEEP

# Models, netlist, supplies, reference and outputs of our own second simulations
DECK_TOP = """.lib {library} tt
.include {netlist}
.param vdd=3.3
vdd vdd 0 {{vdd}}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5
"""


def deck_top():
    from blocks.csdac9.sizing import kit_library

    return DECK_TOP.format(library=kit_library(), netlist=ROOT / "build" / "spice" / "csdac9.spice")


DC_COMPLIANCE = """* csdac9 output compliance by dc sweeps, the second simulation of the compliance bench
{top}{inputs}
xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9
.control
set wr_singlescale
set wr_vecnames
unset appendwrite
foreach unit 1 2 3 4 5 6 7 8
  alter ed$unit gain = 1
  dc voutp 0.5 2.5 0.02
  wrdata sweep_outp.txt i(voutp)
  set appendwrite
  alter ed$unit gain = 0
end
foreach unit 1 2 3 4 5 6 7 8
  alter ed$unit gain = 1
end
unset appendwrite
foreach unit 1 2 3 4 5 6 7 8
  alter ed$unit gain = 0
  dc voutn 0.5 2.5 0.02
  wrdata sweep_outn.txt i(voutn)
  set appendwrite
  alter ed$unit gain = 1
end
.endc
.end
"""


@pytest.mark.spice
def test_compliance_steps_against_dc_sweeps(tmp_path, figure):
    # The bench moves each output from 0.5 V to 2.5 V in one transient. Plain dc sweeps
    # of the same schematic, our own run with the kit's tt models, must give the same figures.
    from blocks.csdac9.sizing import ngspice
    from wrdata import read_blocks

    steps = signoff_sim("compliance", "tt", tmp_path / "signoff", "--schematic", "--samples", "0")
    inputs = "\n".join(f"ed{unit} d{unit} 0 vdd 0 0" for unit in range(1, 9))
    deck = DC_COMPLIANCE.format(top=deck_top(), inputs=inputs)
    ngspice(deck, tmp_path / "dc")
    sweeps = {}
    for output in ("outp", "outn"):
        blocks = read_blocks(tmp_path / "dc" / f"sweep_{output}.txt", ["v-sweep", f"i(v{output})"])
        sweeps[output] = max(compliance_post.unit_shifts(blocks, output))
    figure(f"tt schematic compliance: bench OUTP {steps['unit_shift_outp_pct']:.4f} %, OUTN "
           f"{steps['unit_shift_outn_pct']:.4f} %; dc sweeps OUTP {sweeps['outp']:.4f} %, OUTN {sweeps['outn']:.4f} %")
    for output in ("outp", "outn"):
        assert steps[f"unit_shift_{output}_pct"] == pytest.approx(sweeps[output], abs=0.01)


# STATIC TRANSFER AGAINST A DC SWEEP

DC_STATIC = """* csdac9 static transfer by a dc sweep of the code, the second simulation of the dc bench
{top}vcode code 0 0
{inputs}
xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9
.control
dc vcode 0 8 1
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(voutp)
.endc
.end
"""


@pytest.mark.spice
def test_dc_steps_against_a_dc_sweep(tmp_path, figure):
    # The bench steps the code in one transient. A plain dc sweep of the same schematic, our own
    # run with the kit's tt models, must give the same currents.
    from blocks.csdac9.sizing import ngspice
    from wrdata import read_run

    folder = tmp_path / "signoff"
    signoff_sim("dc", "tt", folder, "--schematic", "--samples", "0")
    steps = dc_post.read_currents(folder / "spec" / "dc" / "tt" / dc_post.FILE_NAME)
    inputs = "\n".join(f"bd{unit} d{unit} 0 v = v(code) > {unit - 0.5} ? {{vdd}} : 0" for unit in range(1, 9))
    deck = DC_STATIC.format(top=deck_top(), inputs=inputs)
    ngspice(deck, tmp_path / "dc")
    sweep = [current for _, current in read_run(tmp_path / "dc" / "sweep.txt", ["v-sweep", "i(voutp)"])]
    worst = max(abs(step - dc) for step, dc in zip(steps, sweep))
    figure(f"tt schematic static transfer: steps against dc sweep, worst difference {worst * 1e9:.3f} nA over 9 codes")
    assert len(steps) == len(sweep) == 9
    assert worst < 1e-9
