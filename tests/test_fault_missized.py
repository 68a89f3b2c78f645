import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

import dc_post
from conftest import ROOT, copy_project
from cusplace import check

PATCH = ROOT / "tests" / "faults" / "unit_missized.patch"
NARROW = 0.35


# INL OF THE PREDICTED TRANSFER

def transfer(first_unit):
    """Currents of a DAC whose unit 1 carries first_unit of a nominal 10 uA unit."""
    units = [first_unit] + [1.0] * 7
    currents = [0.0]
    for unit in units:
        currents.append(currents[-1] + 10e-6 * unit)
    return currents


@pytest.mark.parametrize("short, passes", [(0.52, True), (0.55, False)])
def test_end_point_inl_either_side_of_half_an_lsb(short, passes):
    # INL(1) = 7 x / (8 - x) for unit 1 short by x: 0.52 gives 0.4887 LSB, 0.55 gives 0.5168 LSB.
    inl = dc_post.figures(transfer(1 - short))["inl_lsb"]
    assert inl == pytest.approx(7 * short / (8 - short))
    assert (inl <= 0.5) is passes


def test_chosen_width_gives_inl_past_half_an_lsb():
    assert dc_post.figures(transfer(NARROW))["inl_lsb"] == pytest.approx(0.619, abs=0.001)


# PATCHED COPY

@pytest.fixture(scope="module")
def patched(design, tmp_path_factory):
    copy = copy_project(tmp_path_factory.mktemp("missized"))
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, f"the patch no longer applies: {done.stdout}{done.stderr}"
    (copy / "build").mkdir()
    (copy / "build" / "sizing.json").write_text(json.dumps(design["record"]))
    environment = dict(os.environ, PYTHONPATH=str(copy))
    for module in ("blocks.csdac9.schematic", "blocks.csdac9.layout"):
        done = subprocess.run([sys.executable, "-m", module], cwd=copy, env=environment,
                              capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, f"{module} failed on the patched copy: {done.stderr[-2000:]}"
    return copy


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_netlist_draws_unit_one_narrow(patched, design):
    wide = design["record"]["devices"]["source_segment"]["w"]
    netlist = (patched / "build" / "spice" / "csdac9_array.spice").read_text()
    narrow = re.search(r"\.subckt csdac9_seg_narrow .*?\n(.*?)\.ends", netlist, re.DOTALL)
    assert narrow, "no narrow segment in the patched array netlist"
    width = float(re.search(r"\bW=([\d.]+)", narrow.group(1)).group(1))
    assert width == pytest.approx(round(wide * NARROW, 2))
    users = re.findall(r"^(X\S+) .* csdac9_seg_narrow$", netlist, re.MULTILINE)
    assert sorted(users) == [f"XU1_{index}" for index in range(1, 5)]


def test_layout_draws_unit_one_narrow(patched, design):
    size = design["record"]["devices"]["source_segment"]
    drawing = db.Layout()
    drawing.read(str(patched / "build" / "gds" / "csdac9_array.gds"))
    extraction = check.extract(drawing, drawing.top_cell())
    widths = {}
    for segment in extraction.segments:
        if segment.gates == {"VBP"}:
            drain = next(iter(segment.terminals - {"VDD"}))
            widths.setdefault(drain, set()).add(round(segment.width * segment.fingers, 2))
    assert widths["CASCODE_SOURCE1"] == {round(size["w"] * NARROW, 2)}
    for unit in range(2, 9):
        assert widths[f"CASCODE_SOURCE{unit}"] == {size["w"]}
    assert widths["CASCODE_SOURCE_REFERENCE"] == {size["w"]}
