import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from cusplace.dem import check
from cusplace.dem.check import BLOCKS, COLUMNS, Trace, TraceError, read_trace
from cusplace.dem.codes import CodeError, read_codes, write_codes
from cusplace.dem.encoder import Random, run
from cusplace.dem.modulator import level, second_order, sine

RTL = ROOT / "rtl" / "dem_encoder.v"
TESTBENCH = ROOT / "tb" / "dem_encoder_tb.v"
CASES = ROOT / "tests" / "cases" / "encoder"
FAULT = ROOT / "tests" / "faults" / "dem_one_flipflop.patch"
COMPARED_CYCLES = 10_000


# HELPERS

def simulate(tmp_path, codes, rtl=RTL):
    """Compiles the encoder with Icarus and runs the testbench on the codes."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = tmp_path / "encoder.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(program), str(rtl), str(TESTBENCH)],
                   check=True, capture_output=True, text=True)
    code_file = tmp_path / "input.codes"
    write_codes(code_file, codes, "test input")
    trace = tmp_path / "encoder.trace"
    subprocess.run(["vvp", "-n", str(program), f"+codes={code_file}", f"+trace={trace}"],
                   check=True, capture_output=True, text=True)
    return trace


def model_rows(codes):
    return [[n, cycle.x, *cycle.c, *cycle.s, *cycle.r] for n, cycle in enumerate(run(codes))]


def write_trace(path, rows, columns=COLUMNS, end=True):
    """A trace in the testbench's format, with the columns in the order given."""
    order = [COLUMNS.index(name) for name in columns]
    lines = [" ".join(columns)]
    lines += [" ".join(str(row[index]) for index in order) for row in rows]
    if end:
        lines.append(f"end {len(rows)} cycles")
    path.write_text("\n".join(lines) + "\n")
    return path


def verdict(results):
    return {(result.equation, result.block): result.passed for result in results}


def misses(results):
    return {(result.equation, result.block) for result in results if not result.passed}


def column(name):
    return COLUMNS.index(name)


def bare_trace(x, s_root, r_root):
    """A trace that only the root block's sign figures read."""
    cycles = len(x)
    s = np.zeros((cycles, len(BLOCKS)), dtype=np.int64)
    r = np.zeros((cycles, len(BLOCKS)), dtype=np.int64)
    s[:, 0] = s_root
    r[:, 0] = r_root
    return Trace(np.asarray(x), np.zeros((cycles, 8), dtype=np.int64), s, r)


def doublets(plus, total):
    """Root s at zero sum with odd input: plus of total doublets start at +1, r agreeing."""
    first = np.where(np.arange(total) < plus, 1, -1)
    s = np.ravel(np.column_stack((first, -first)))
    r = np.where(s > 0, 1, 0)
    return bare_trace(np.ones(2 * total, dtype=np.int64), s, r)


# MODEL AGAINST ICARUS

@pytest.mark.parametrize("case", ["ramp", "held", "random", "deltasigma"])
def test_model_agrees_with_icarus(tmp_path, case):
    codes = read_codes(CASES / f"{case}.codes")[:COMPARED_CYCLES]
    trace = simulate(tmp_path, codes)
    lines = trace.read_text().splitlines()
    assert lines[0].split() == COLUMNS
    assert lines[-1] == f"end {len(codes)} cycles"
    icarus = [[int(field) for field in line.split()] for line in lines[1:-1]]
    model = model_rows(codes)
    assert len(icarus) == len(model) == len(codes)
    first_difference = next((n for n, (a, b) in enumerate(zip(icarus, model)) if a != b), None)
    assert first_difference is None, f"model and Icarus differ first at cycle {first_difference}"


def test_good_encoder_passes_the_held_codes(tmp_path):
    trace = simulate(tmp_path, read_codes(CASES / "held.codes"))
    assert check.main([str(trace), "--codes", str(CASES / "held.codes")]) == 0


# PLANTED FAULT

def test_one_flipflop_fault_fails_on_held_odd_codes(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)],
                   check=True, capture_output=True, text=True)
    held = [code for code in (1, 3, 5, 7) for _ in range(64)]
    trace = simulate(tmp_path, held, rtl=copy / "rtl" / "dem_encoder.v")
    assert check.main([str(trace)]) == 1
    output = capsys.readouterr().out
    assert "sign  1-8  MISS" in output


def test_fault_patch_says_it_is_a_test_bug():
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")


# RTL UNDER YOSYS

def flip_flops(tmp_path, rtl):
    assert shutil.which("yosys"), "yosys is not on PATH"
    report = tmp_path / "stat.txt"
    # Run yosys with TMPDIR=/tmp, since its abc hangs on a long TMPDIR when TERM is unset.
    subprocess.run(["yosys", "-q", "-p",
                    f"read_verilog {rtl}; synth -flatten -top dem_encoder; tee -q -o {report} stat"],
                   check=True, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    counts = [line.split() for line in report.read_text().splitlines() if "DFF" in line]
    assert counts, "yosys printed no flip-flops"
    return sum(int(fields[0]) for fields in counts)


def test_yosys_reads_the_encoder_with_two_flipflops_a_block(tmp_path):
    # 23 LFSR bits and two sign flip-flops in each of the seven blocks
    assert flip_flops(tmp_path, RTL) == 23 + 2 * len(BLOCKS)


# PSEUDORANDOM BITS

def poly_mod(value, modulus):
    degree = modulus.bit_length() - 1
    while value.bit_length() - 1 >= degree:
        value ^= modulus << (value.bit_length() - 1 - degree)
    return value


def poly_power_of_x(exponent, modulus):
    result, base = 1, 2
    while exponent:
        if exponent & 1:
            result = poly_mod(clmul(result, base), modulus)
        base = poly_mod(clmul(base, base), modulus)
        exponent >>= 1
    return result


def clmul(a, b):
    product = 0
    while b:
        if b & 1:
            product ^= a
        a <<= 1
        b >>= 1
    return product


def test_feedback_polynomial_is_primitive():
    polynomial = (1 << 23) | (1 << 18) | 1
    period = 2 ** 23 - 1
    assert period == 47 * 178481
    assert poly_power_of_x(period, polynomial) == 1
    for factor in (47, 178481):
        assert poly_power_of_x(period // factor, polynomial) != 1


def test_random_bits_follow_the_recurrence_without_reuse():
    source = Random()
    sequence = []
    for _ in range(2000):
        sequence += source.bits()
        source.step()
    a = np.array(sequence)
    assert np.array_equal(a[23:], a[5:-18] ^ a[:-23])
    assert abs(a.mean() - 0.5) < 0.02


def test_random_rejects_a_zero_seed():
    with pytest.raises(ValueError):
        Random(0)


# EQUATION (13)

def test_bits_summing_to_x_plus_one_fail_13(tmp_path):
    rows = model_rows([3, 4, 5, 2])
    bits = slice(column("c1"), column("c8") + 1)
    rows[2][bits.start + rows[2][bits].index(0)] = 1
    assert sum(rows[2][bits]) == rows[2][column("x")] + 1
    results = check.check(read_trace(write_trace(tmp_path / "t.trace", rows)))
    assert ("(13)", "all") in misses(results)


def test_model_trace_passes_every_equation(tmp_path):
    rows = model_rows(read_codes(CASES / "ramp.codes"))
    results = check.check(read_trace(write_trace(tmp_path / "t.trace", rows)))
    assert not misses(results)


# EQUATION (4)

def test_s_of_the_wrong_sense_fails_4(tmp_path):
    rows = model_rows([1, 1, 1, 1])
    index = column("s1-2")
    nonzero = next(n for n, row in enumerate(rows) if row[index] != 0)
    rows[nonzero][index] = -rows[nonzero][index]
    results = check.check(read_trace(write_trace(tmp_path / "t.trace", rows)))
    assert ("(4)", "1-2") in misses(results)


def test_nonzero_s_at_even_input_fails_4(tmp_path):
    rows = model_rows([2, 2])
    rows[0][column("s5-8")] = 1
    results = check.check(read_trace(write_trace(tmp_path / "t.trace", rows)))
    assert ("(4)", "5-8") in misses(results)


# EQUATION (6)

def test_running_sum_of_plus_two_fails_6():
    trace = bare_trace([1, 0, 1], [1, 0, 1], [1, 0, 1])
    assert not check.equation_6(trace, "1-8").passed


def test_running_sum_held_at_plus_one_passes_6():
    trace = bare_trace([1, 2, 4, 1, 1], [1, 0, 0, -1, 1], [1, 0, 0, 0, 1])
    result = check.equation_6(trace, "1-8")
    assert result.passed
    assert "from +0 to +1" in result.text


# SIGN RULE

@pytest.mark.parametrize("plus, passes", [(4890, False), (4910, True), (5090, True), (5110, False)])
def test_sign_ratio_either_side_of_the_limit(plus, passes):
    result = check.sign_rule(doublets(plus, 10_000), "1-8", judge_ratio=True)
    assert f"+1 in {plus / 100:.2f} %" in result.text
    assert result.passed is passes


def test_sign_ratio_with_too_few_cycles_fails_when_judged():
    assert not check.sign_rule(doublets(4000, 8000), "1-8", judge_ratio=True).passed
    assert check.sign_rule(doublets(4000, 8000), "1-8", judge_ratio=False).passed


def test_s_against_r_at_zero_sum_fails():
    trace = doublets(5, 10)
    trace.r[4, 0] = 1 - trace.r[4, 0]
    result = check.sign_rule(trace, "1-8", judge_ratio=False)
    assert not result.passed
    assert "sign of r in 9" in result.text


def test_zero_sum_count_on_held_codes_matches_hand_count(tmp_path):
    # four odd codes held 64 cycles each, and every other odd cycle starts at zero sum
    trace = read_trace(simulate(tmp_path, read_codes(CASES / "held.codes")))
    result = check.sign_rule(trace, "1-8", judge_ratio=False)
    assert result.text.startswith(f"{4 * 64 // 2} cycles at zero sum")


# BOTH ORDERS

@pytest.mark.parametrize("broken", ["1-4", "5-8"])
def test_block_order_in_the_header_does_not_change_the_verdict(tmp_path, broken):
    rows = model_rows([5, 5, 5, 5, 5, 5])
    index = column(f"s{broken}")
    nonzero = next(n for n, row in enumerate(rows) if row[index] != 0)
    rows[nonzero][index] = -rows[nonzero][index]
    swapped = list(COLUMNS)
    a, b = swapped.index("s1-4"), swapped.index("s5-8")
    swapped[a], swapped[b] = swapped[b], swapped[a]
    straight = check.check(read_trace(write_trace(tmp_path / "a.trace", rows)))
    crossed = check.check(read_trace(write_trace(tmp_path / "b.trace", rows, swapped)))
    assert verdict(straight) == verdict(crossed)
    assert ("(4)", broken) in misses(straight)
    other = "5-8" if broken == "1-4" else "1-4"
    assert ("(4)", other) not in misses(straight)


# UNREADABLE TRACES

def test_missing_trace_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.trace")]) == 2
    assert "does not exist" in capsys.readouterr().out


def test_empty_trace_fails(tmp_path):
    (tmp_path / "t.trace").write_text("")
    with pytest.raises(TraceError, match="is empty"):
        read_trace(tmp_path / "t.trace")


def test_trace_without_end_line_fails(tmp_path):
    path = write_trace(tmp_path / "t.trace", model_rows([1, 2, 3]), end=False)
    with pytest.raises(TraceError, match="no end line"):
        read_trace(path)


def test_trace_cut_inside_a_line_fails(tmp_path):
    path = write_trace(tmp_path / "t.trace", model_rows([1, 2, 3]), end=False)
    path.write_text(path.read_text()[:-9])
    with pytest.raises(TraceError, match="fields"):
        read_trace(path)


def test_end_count_other_than_the_lines_fails(tmp_path):
    path = write_trace(tmp_path / "t.trace", model_rows([1, 2, 3]))
    path.write_text(path.read_text().replace("end 3 cycles", "end 4 cycles"))
    with pytest.raises(TraceError, match="ends with 4 cycles but holds 3"):
        read_trace(path)


def test_garbled_field_fails(tmp_path):
    path = write_trace(tmp_path / "t.trace", model_rows([1, 2, 3]))
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TraceError, match="not an integer"):
        read_trace(path)


def test_value_out_of_range_fails(tmp_path):
    rows = model_rows([1, 2, 3])
    rows[1][column("s3-4")] = 2
    with pytest.raises(TraceError, match="value of s outside -1 to 1"):
        read_trace(write_trace(tmp_path / "t.trace", rows))


def test_wrong_header_fails(tmp_path):
    path = write_trace(tmp_path / "t.trace", model_rows([1, 2]))
    path.write_text(path.read_text().replace("c8", "c9", 1))
    with pytest.raises(TraceError, match="header"):
        read_trace(path)


def test_testbench_error_line_fails(tmp_path):
    path = simulate(tmp_path, [1, 2])
    program = tmp_path / "encoder.vvp"
    bad = tmp_path / "bad.codes"
    bad.write_text("1\n9\n")
    subprocess.run(["vvp", "-n", str(program), f"+codes={bad}", f"+trace={path}"],
                   check=True, capture_output=True)
    with pytest.raises(TraceError, match="testbench stopped"):
        read_trace(path)


def test_codes_other_than_the_trace_fail(tmp_path):
    codes = [1, 2, 3]
    path = write_trace(tmp_path / "t.trace", model_rows(codes))
    write_codes(tmp_path / "other.codes", [1, 2, 4], "test input")
    assert check.main([str(path), "--codes", str(tmp_path / "other.codes")]) == 1


# CODE FILES

def test_code_file_errors(tmp_path):
    with pytest.raises(CodeError, match="does not exist"):
        read_codes(tmp_path / "none.codes")
    (tmp_path / "empty.codes").write_text("# nothing\n")
    with pytest.raises(CodeError, match="no codes"):
        read_codes(tmp_path / "empty.codes")
    (tmp_path / "garbled.codes").write_text("1\n7x\n")
    with pytest.raises(CodeError, match="line 2"):
        read_codes(tmp_path / "garbled.codes")
    (tmp_path / "high.codes").write_text("9\n")
    with pytest.raises(CodeError, match="outside 0 to 8"):
        read_codes(tmp_path / "high.codes")


def test_committed_cases_are_what_the_generator_writes(tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    for name, codes, _ in generate.cases():
        assert read_codes(CASES / f"{name}.codes") == [int(code) for code in codes], name


# MODULATOR

def test_second_order_modulator_noise_matches_the_closed_form():
    samples, osr, amplitude = 2 ** 14, 16, 0.5
    codes = second_order(sine(samples, 67, -6.0))
    assert codes.min() >= 0 and codes.max() <= 8
    spectrum = np.abs(np.fft.rfft(level(codes) * np.hanning(samples))) ** 2
    band = spectrum[1:samples // (2 * osr) + 1]
    signal = spectrum[64:71].sum()
    noise = band.sum() - signal
    measured = 10 * np.log10(signal / noise)
    # step 0.25 of full scale, noise step^2 / 12 shaped by (1 - z^-1)^2: pi^4 / (5 OSR^5) in band
    expected = 10 * np.log10((amplitude ** 2 / 2) / ((0.25 ** 2 / 12) * np.pi ** 4 / (5 * osr ** 5)))
    assert expected == pytest.approx(61.1, abs=0.1)
    assert measured == pytest.approx(expected, abs=2.0)
