import json
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, copy_project
from cusplace.tech import load

pytestmark = pytest.mark.spice

FAULT = ROOT / "tests" / "faults" / "compliance_cliff.patch"
WIDENING = 5
# Only a guard against a hung run. The sizing and the bias cell's layout take seconds.
HANG = 900
TECH = load("sky130")


# HELPERS

def build_step(copy, module, *args):
    """One build step run in the copy, so that the copy's own packages come first."""
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=environment,
                              capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        pytest.fail(f"python3 -m {module} hung in the patched copy {copy}", pytrace=False)
    if done.returncode != 0:
        pytest.fail(f"python3 -m {module} failed in the patched copy {copy}:\n{done.stdout}{done.stderr}",
                    pytrace=False)
    return done.stdout


def netlist_device(path, name):
    """W, L and nf of one device line of a written netlist."""
    line = re.search(rf"(?m)^{name} .*$", path.read_text())
    assert line, f"{path.name} has no device {name}"
    sizes = dict(re.findall(r"\b(W|L|nf)=(\S+)", line[0]))
    return float(sizes["W"]), float(sizes["L"]), int(sizes["nf"])


def gate(path, cell_name):
    """Gate area in um^2 and finger count of one device cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path.name} has no cell {cell_name}"
    poly, diff = (db.Region(cell.begin_shapes_rec(layout.layer(*TECH.layer(name)))) for name in ("poly", "diff"))
    fingers = (poly & diff).merged()
    return fingers.area() * layout.dbu ** 2, fingers.count()


# PATCHED COPY

@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """What the build needs, copied, with the fault applied, sized, written and drawn."""
    for tool in ("patch", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = copy_project(tmp_path_factory.mktemp("compliance_cliff"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{FAULT.relative_to(ROOT)} no longer applies to the tree:\n{done.stdout}{done.stderr}",
                    pytrace=False)
    build_step(copy, "blocks.csdac9.sizing")
    build_step(copy, "blocks.csdac9.schematic")
    build_step(copy, "blocks.csdac9.layout", "csdac9_bias")
    return {"folder": copy, "record": json.loads((copy / "build" / "sizing.json").read_text())}


# CHECKS

def test_patch_says_it_is_a_test_bug():
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    assert re.findall(r"(?m)^\+\+\+ (\S+)", text) == ["b/blocks/csdac9/sizing.py"]


def test_sizing_draws_m6_five_times_as_wide(patched, design, figure):
    record, clean = patched["record"], design["record"]
    triode, asked = record["devices"]["bias_triode"], clean["devices"]["bias_triode"]
    figure(f"compliance_cliff: M6 W {triode['w']:g} um in {triode['fingers']} fingers, "
           f"against W {asked['w']:g} um in {asked['fingers']} on the clean sizing")
    assert record["triode_aspect"] == pytest.approx(clean["triode_aspect"], rel=1e-9)
    assert triode["w"] == pytest.approx(WIDENING * asked["w"], abs=0.005)
    assert triode["fingers"] == WIDENING * asked["fingers"]
    assert (triode["l"], triode["model"]) == (asked["l"], asked["model"])
    others = {role: item for role, item in record["devices"].items() if role != "bias_triode"}
    assert others == {role: item for role, item in clean["devices"].items() if role != "bias_triode"}
    assert record["design"] == clean["design"]


@pytest.mark.parametrize("cell", ["csdac9_bias", "csdac9"])
def test_netlist_carries_the_wider_m6(patched, cell):
    triode = patched["record"]["devices"]["bias_triode"]
    diode = patched["record"]["devices"]["bias_diode"]
    path = patched["folder"] / "build" / "spice" / f"{cell}.spice"
    assert netlist_device(path, "XM6") == (triode["w"], triode["l"], triode["fingers"])
    assert netlist_device(path, "XM5") == (diode["w"], diode["l"], diode["fingers"])


def test_layout_draws_the_wider_m6(patched):
    devices = patched["record"]["devices"]
    path = patched["folder"] / "build" / "gds" / "csdac9_bias.gds"
    for part, role in (("m6", "bias_triode"), ("m5", "bias_diode")):
        item = devices[role]
        area, fingers = gate(path, f"csdac9_bias_{part}")
        assert area == pytest.approx(item["w"] * item["l"], rel=1e-3), f"{part} gate area {area:.2f} um^2"
        assert fingers == item["fingers"]
