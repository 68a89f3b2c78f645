import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from blocks.csdac6s import decoder
from blocks.csdac6s.decoder import COLUMNS, check, model, read_trace

RTL = ROOT / "rtl" / "seg_decoder.v"
TESTBENCH = ROOT / "tb" / "seg_decoder_tb.v"


# HELPERS

def simulate(folder, rtl=RTL):
    """Compiles the decoder with Icarus and runs the testbench through all 64 codes."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = folder / "decoder.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(program), str(rtl), str(TESTBENCH)],
                              check=True, capture_output=True, text=True, timeout=10)
    assert compiled.stdout + compiled.stderr == "", f"iverilog warned: {compiled.stdout + compiled.stderr}"
    trace = folder / "decoder.trace"
    subprocess.run(["vvp", "-n", str(program), f"+trace={trace}"],
                   check=True, capture_output=True, text=True, timeout=10)
    assert trace.is_file(), "the testbench wrote no trace"
    return trace


def judge(path, capsys):
    status = decoder.main([str(path)])
    return status, capsys.readouterr().out


def planted(tmp_path, lines):
    path = tmp_path / "planted.trace"
    path.write_text("\n".join(lines) + "\n")
    return path


def index_of(lines, code):
    return next(index for index, line in enumerate(lines) if line.split()[0] == str(code))


@pytest.fixture
def lines(tmp_path):
    """Lines of the real trace, header first."""
    return simulate(tmp_path).read_text().splitlines()


# REAL TRACE

def test_real_trace_passes(tmp_path, capsys):
    trace = simulate(tmp_path)
    lines = trace.read_text().splitlines()
    assert lines[0] == " ".join(COLUMNS)
    assert [int(line.split()[0]) for line in lines[1:]] == list(range(64))
    status, output = judge(trace, capsys)
    assert status == 0, output
    assert output.splitlines()[-1] == "DECODER PASS"
    assert output.count(" pass  ") == 3


def test_decoder_with_a_wrong_comparison_fails(tmp_path, capsys):
    # msb > i turns every T_i on one MSB step late
    broken = tmp_path / "seg_decoder.v"
    text = RTL.read_text()
    assert text.count("msb >= i") == 1
    broken.write_text(text.replace("msb >= i", "msb > i"))
    status, output = judge(simulate(tmp_path, rtl=broken), capsys)
    assert status == 1
    assert "wrong t1 at code 8" in output
    assert output.splitlines()[-1] == "DECODER FAIL: 112 mismatches"


# PLANTED TRACES

@pytest.mark.parametrize("code, output, column, total", [
    (45, "t6", 6, 53),
    (0, "l0", 8, 1),
    (63, "t7", 7, 55),
])
def test_one_flipped_output_fails_naming_the_code(tmp_path, capsys, lines, code, output, column, total):
    index = index_of(lines, code)
    fields = lines[index].split()
    fields[column] = "1" if fields[column] == "0" else "0"
    lines[index] = " ".join(fields)
    status, printed = judge(planted(tmp_path, lines), capsys)
    assert status == 1
    assert f"wrong {output} at code {code}" in printed
    assert f"sum {total} at code {code}" in printed
    assert printed.splitlines()[-1] == "DECODER FAIL: 2 mismatches"


@pytest.mark.parametrize("code", [0, 17, 63])
def test_a_code_left_out_fails(tmp_path, capsys, lines, code):
    del lines[index_of(lines, code)]
    status, output = judge(planted(tmp_path, lines), capsys)
    assert status == 1
    assert f"63 of 64 codes present, missing {code}, none repeated" in output
    assert output.splitlines()[-1] == "DECODER FAIL: 1 mismatch"


def test_a_code_repeated_fails(tmp_path, capsys, lines):
    lines.insert(index_of(lines, 31), lines[index_of(lines, 30)])
    status, output = judge(planted(tmp_path, lines), capsys)
    assert status == 1
    assert "64 of 64 codes present, repeated 30" in output
    assert output.splitlines()[-1] == "DECODER FAIL: 1 mismatch"


def test_a_code_in_place_of_another_fails(tmp_path, capsys, lines):
    lines[index_of(lines, 17)] = lines[index_of(lines, 18)]
    status, output = judge(planted(tmp_path, lines), capsys)
    assert status == 1
    assert "missing 17, repeated 18" in output
    assert output.splitlines()[-1] == "DECODER FAIL: 2 mismatches"


@pytest.mark.parametrize("edit, reason", [
    (lambda fields: fields[:-1], "has 10 fields, not 11"),
    (lambda fields: fields + ["0"], "has 12 fields, not 11"),
    (lambda fields: fields[:3] + ["2"] + fields[4:], "not 0 or 1"),
    (lambda fields: fields[:9] + ["-1"] + fields[10:], "not 0 or 1"),
    (lambda fields: fields[:5] + ["x"] + fields[6:], "not an integer"),
    (lambda fields: ["64"] + fields[1:], "holds code 64, outside 0 to 63"),
    (lambda fields: ["-1"] + fields[1:], "holds code -1, outside 0 to 63"),
    (lambda fields: [], "has 0 fields"),
])
def test_a_garbled_line_is_not_judged(tmp_path, capsys, lines, edit, reason):
    index = index_of(lines, 45)
    lines[index] = " ".join(edit(lines[index].split()))
    status, output = judge(planted(tmp_path, lines), capsys)
    assert status == 2
    assert f"line {index + 1} of" in output and reason in output
    assert output.splitlines()[-1] == "DECODER FAIL: the trace can't be judged"


@pytest.mark.parametrize("header, reason", [
    ("code t1 t2 t3 t4 t5 t6 t7 l2 l1 l0", "does not start with the header"),
    ("code t0 t1 t2 t3 t4 t5 t6 l0 l1 l2", "does not start with the header"),
    ("code t1 t2 t3 t4 t5 t6 t7 l0 l1", "does not start with the header"),
    (None, "does not start with the header"),
])
def test_a_wrong_header_is_not_judged(tmp_path, capsys, lines, header, reason):
    if header is None:
        del lines[0]
    else:
        lines[0] = header
    status, output = judge(planted(tmp_path, lines), capsys)
    assert status == 2
    assert reason in output
    assert output.splitlines()[-1] == "DECODER FAIL: the trace can't be judged"


@pytest.mark.parametrize("text, reason", [
    ("", "is empty"),
    (" ".join(COLUMNS) + "\n", "holds no codes"),
])
def test_a_trace_without_codes_is_not_judged(tmp_path, capsys, text, reason):
    path = tmp_path / "planted.trace"
    path.write_text(text)
    status, output = judge(path, capsys)
    assert status == 2
    assert reason in output


def test_a_missing_trace_is_not_judged(tmp_path, capsys):
    status, output = judge(tmp_path / "none.trace", capsys)
    assert status == 2
    assert "does not exist" in output
    assert output.splitlines()[-1] == "DECODER FAIL: the trace can't be judged"


def test_rows_pass_in_either_order(tmp_path, lines):
    rows = read_trace(planted(tmp_path, lines))
    for order in (rows, rows[::-1]):
        assert all(result.passed for result in check(order))


# MODEL

def test_model_is_thermometer_and_sums_to_the_code():
    for code in range(64):
        *t, l0, l1, l2 = model(code)
        assert len(t) == 7
        assert all(t[index] >= t[index + 1] for index in range(6)), f"code {code}"
        assert 8 * sum(t) + l0 + 2 * l1 + 4 * l2 == code


@pytest.mark.parametrize("code, bits", [
    # t1 t2 t3 t4 t5 t6 t7 l0 l1 l2
    (45, (1, 1, 1, 1, 1, 0, 0, 1, 0, 1)),
    (0, (0, 0, 0, 0, 0, 0, 0, 0, 0, 0)),
    (7, (0, 0, 0, 0, 0, 0, 0, 1, 1, 1)),
    (8, (1, 0, 0, 0, 0, 0, 0, 0, 0, 0)),
    (55, (1, 1, 1, 1, 1, 1, 0, 1, 1, 1)),
    (56, (1, 1, 1, 1, 1, 1, 1, 0, 0, 0)),
    (63, (1, 1, 1, 1, 1, 1, 1, 1, 1, 1)),
])
def test_model_at_hand_worked_codes(code, bits):
    assert model(code) == bits


@pytest.mark.parametrize("code", [-1, 64])
def test_model_refuses_a_code_past_its_range(code):
    with pytest.raises(ValueError, match="outside 0 to 63"):
        model(code)


# RTL UNDER YOSYS

@pytest.mark.parametrize("reader", ["read_verilog", "read_slang"])
def test_yosys_reads_the_decoder_as_gates_without_warnings(tmp_path, reader):
    assert shutil.which("yosys"), "yosys is not on PATH"
    report = tmp_path / "stat.txt"
    # Run yosys with TMPDIR=/tmp, since its abc hangs on a long TMPDIR when TERM is unset.
    run = subprocess.run(["yosys", "-q", "-p",
                          f"{reader} {RTL}; synth -flatten -top seg_decoder; tee -q -o {report} stat"],
                         check=True, capture_output=True, text=True, timeout=10,
                         env={**os.environ, "TMPDIR": "/tmp"})
    assert run.stdout + run.stderr == "", f"yosys printed: {run.stdout + run.stderr}"
    cells = [line.split() for line in report.read_text().splitlines() if "$_" in line]
    assert cells, "yosys printed no cells"
    assert not [fields for fields in cells if "DFF" in fields[1] or "LATCH" in fields[1]]
