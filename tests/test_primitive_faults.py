import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter

import klayout.db as db
import pytest

import diffpair_post
import mirror_post
from conftest import ROOT, copy_project
from cusplace.tech import load
from test_primitive_benches import built

LIMITS = {row["name"]: float(row["max"])
          for row in tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]}
SIZING = ROOT / "build" / "primitives" / "sizing.json"
TECH = load("sky130")
# Each patch widens one segment of one test cell by this much W, in um, through these files.
FAULTS = {"mirror_wide": ("mirror_p4", "output_1", 0.2), "diffpair_wide": ("diffpair_n", "a_1", 0.28)}
TOUCHED = {"mirror_wide": ["blocks/primitives/cells.py", "cusplace/array.py", "cusplace/mirror.py"],
           "diffpair_wide": ["blocks/primitives/cells.py", "cusplace/array.py", "cusplace/diffpair.py"]}
# Drain and source, gate and body of the wider segment
NETS = {"mirror_wide": ({"OUT", "VDD"}, "IN", "VDD"), "diffpair_wide": ({"DP", "TAIL"}, "INP", "VSS")}


@pytest.fixture(scope="module")
def record():
    return json.loads(built(SIZING).read_text())


# MIRROR ERROR OF THE HAND CALCULATION

def mirror_error(width, wider):
    """mirror.error_pct of a 1:4 mirror of unit width W whose one output segment is wider by wider."""
    return mirror_post.figures(10e-6, 10e-6 * (4 + wider / width), 1.7, 1.7)["error_pct"]


@pytest.mark.parametrize("wider, passes", [(0.06, True), (0.07, False)])
def test_mirror_error_either_side_of_limit(record, wider, passes):
    # On W = 8.24 um, 0.06 um more gives 0.182 % and 0.07 um gives 0.212 %.
    width = record["mirror_p4"]["w"]
    error = mirror_error(width, wider)
    assert error == pytest.approx(100 * wider / (4 * width))
    assert (error <= LIMITS["mirror_error"]) is passes


def test_planted_mirror_width_gives_three_times_the_limit(record):
    error = mirror_error(record["mirror_p4"]["w"], FAULTS["mirror_wide"][2])
    assert error == pytest.approx(0.607, abs=0.001)
    assert error > 3 * LIMITS["mirror_error"]


# PAIR OFFSET OF THE HAND CALCULATION

def pair_offset(gm_id, share):
    """diffpair.offset_abs_mv of the bench's sweep for a pair whose side A is wider by share, with
    I(DP) / I(DN) = (1 + share) exp(gm/ID (VINP - VINN))."""
    rows = []
    for step in range(-20, 21):
        difference = step * 1e-3
        ratio = (1 + share) * math.exp(gm_id * difference)
        rows.append((difference, 20e-6 * ratio / (1 + ratio), 20e-6 / (1 + ratio)))
    return abs(diffpair_post.offset(rows)) * 1e3


@pytest.mark.parametrize("wider, passes", [(0.09, True), (0.10, False)])
def test_pair_offset_either_side_of_limit(record, wider, passes):
    # At ff_cold, gm/ID 14.9 /V and side A of 4 x 15.38 um: 0.09 um more gives 0.098 mV, 0.10 um gives 0.109 mV.
    pair = record["diffpair_n"]
    share = wider / (pair["segments_per_side"] * pair["w"])
    offset = pair_offset(pair["gm_id"]["ff_cold"], share)
    assert offset == pytest.approx(1e3 * math.log(1 + share) / pair["gm_id"]["ff_cold"], rel=1e-3)
    assert (offset <= LIMITS["diffpair_offset"]) is passes


def test_planted_pair_width_gives_three_times_the_limit(record):
    pair = record["diffpair_n"]
    share = FAULTS["diffpair_wide"][2] / (pair["segments_per_side"] * pair["w"])
    offsets = {corner: pair_offset(gm_id, share) for corner, gm_id in pair["gm_id"].items()}
    assert offsets == pytest.approx({"tt": 0.381, "ss_hot": 0.490, "ff_cold": 0.305}, abs=0.001)
    assert min(offsets.values()) > 3 * LIMITS["diffpair_offset"]


# PATCHED COPIES

@pytest.fixture(scope="module", params=list(FAULTS))
def patched(request, tmp_path_factory):
    name = request.param
    copy = copy_project(tmp_path_factory.mktemp(name))
    (copy / "build" / "primitives").mkdir(parents=True)
    shutil.copy(built(SIZING), copy / "build" / "primitives" / "sizing.json")
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{name}.patch no longer applies: {done.stdout}{done.stderr}"
    done = subprocess.run([sys.executable, "-m", "blocks.primitives.cells"], cwd=copy,
                          env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"the cells failed on the {name} copy: {done.stderr[-2000:]}"
    return name, copy


@pytest.mark.parametrize("name", list(FAULTS))
def test_patch_says_it_is_a_test_bug(name):
    text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    assert text.startswith("Deliberate test bug")
    assert re.findall(r"(?m)^\+\+\+ b/(\S+)", text) == TOUCHED[name]


def netlist_widths(path):
    return {name: float(width) for name, width in re.findall(r"(?m)^X(\S+) .* W=(\S+)", path.read_text())}


def test_netlist_draws_one_segment_wider(patched):
    name, copy = patched
    cell, segment, wider = FAULTS[name]
    clean = netlist_widths(built(ROOT / "build" / "spice" / f"{cell}.spice"))
    widths = netlist_widths(copy / "build" / "spice" / f"{cell}.spice")
    assert widths == clean | {segment: pytest.approx(clean[segment] + wider)}


def layout_widths(path):
    """How many diffusions of each W a layout draws, W being the height times the gate fingers."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff, poly = (db.Region(top.begin_shapes_rec(layout.find_layer(*TECH.layer(name)))) for name in ("diff", "poly"))
    gates = (poly & diff).merged()
    widths = Counter()
    for polygon in diff.merged().each():
        fingers = gates.interacting(db.Region(polygon)).count()
        widths[round(fingers * polygon.bbox().height() * layout.dbu, 3)] += 1
    return widths


def test_layout_draws_one_segment_wider(patched, record):
    name, copy = patched
    cell, _, wider = FAULTS[name]
    width = record[cell]["w"]
    clean = layout_widths(built(ROOT / "build" / "gds" / f"{cell}.gds"))
    assert set(clean) == {width}
    assert layout_widths(copy / "build" / "gds" / f"{cell}.gds") == {width: clean[width] - 1,
                                                                      round(width + wider, 3): 1}


@pytest.fixture(scope="module")
def checked(patched, tmp_path_factory):
    """DRC, LVS and extraction of the patched copy's cells."""
    name, copy = patched
    out = tmp_path_factory.mktemp(f"{name}_signoff")
    done = subprocess.run(["signoff", "run", "signoff/primitives.toml", "--only", "drc,lvs,pex", "-j", "2",
                           "--out", str(out)], cwd=copy, capture_output=True, text=True, timeout=600)
    return name, done, out


def test_patched_cells_pass_drc_and_lvs(checked):
    name, done, _ = checked
    passed = all(re.search(rf"(?m)^PASS +{check}\b", done.stdout) for check in ("drc", "lvs", "pex"))
    assert done.returncode == 0 and passed, f"{name}:\n{done.stdout}{done.stderr}"


def extracted_fingers(path):
    """Drain and source, gate, body and W of every kit device of an extracted netlist."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            drain, gate, source, body = (word.split("__")[0] for word in words[1:5])
            found.append(({drain, source}, gate, body, float(re.search(r"\bw=(\S+)", line)[1])))
    return found


def test_extracted_wider_fingers_sit_on_their_segment_nets(checked, record):
    # LVS alone would not show it: it passes with the wider segment written on side B of the schematic.
    name, _, out = checked
    cell, _, wider = FAULTS[name]
    fingers = record[cell]["fingers"]
    wide = round((record[cell]["w"] + wider) / fingers, 3)
    found = [finger[:3] for finger in extracted_fingers(out / "netlists" / f"{cell}.spice") if finger[3] == wide]
    assert found == [NETS[name]] * fingers
