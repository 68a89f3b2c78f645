import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

import dc_post
from blocks.csdac9 import layout
from conftest import ROOT

SEGMENT_CURRENT = 2.5e-6
TECH_FILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


# SPREAD FIGURE

def transfer(units):
    currents = [0.0]
    for unit in units:
        currents.append(currents[-1] + unit * 1e-6)
    return currents


@pytest.mark.parametrize("units", [[10.1, 9.9] + [10.0] * 6, [9.9, 10.1] + [10.0] * 6])
def test_unit_spread_in_both_orders(units):
    assert dc_post.figures(transfer(units))["unit_spread_pct"] == pytest.approx(2.0)


# HAND CALCULATION OF THE VDD DROP

def sheet_resistance(layer):
    """Ohms per square of a metal from the extraction section of the kit's Magic technology file."""
    assert TECH_FILE.is_file(), f"{TECH_FILE} is missing"
    found = re.search(rf"^\s*resist\s+\(all{layer}\)/\S+\s+(\d+)", TECH_FILE.read_text(), re.MULTILINE)
    assert found, f"no resist line for {layer} in {TECH_FILE}"
    return int(found.group(1)) / 1000


def unit_drops(array, sheet, dbu):
    """Mean VDD drop of each unit's segments from the left end of the bus.

    Each active segment draws its 2.5 uA from the straps on both sides of its column, or from
    the one strap it has. A strap takes its rows' current down from the bus, and the bus is fed
    at its left end, where the route from the VDD pad lands.
    """
    placement = array.placement
    pitch_x, pitch_y = (value * dbu for value in array.pitch)
    width = array.frame["bus"].height() * dbu
    straps = list(range(1, placement.grid_columns - 2))
    rows = range(1, placement.grid_rows - 1)
    current = {(strap, row): 0.0 for strap in straps for row in rows}
    for _, row, column in placement.segments:
        sides = [strap for strap in (column - 1, column) if strap in straps]
        for strap in sides:
            current[(strap, row)] += SEGMENT_CURRENT / len(sides)
    bus = {}
    drop = 0.0
    for index, strap in enumerate(straps):
        if index:
            drop += sum(current[(later, row)] for later in straps[index:] for row in rows) * sheet * pitch_x / width
        bus[strap] = drop

    def down(strap, row):
        total = 0.0
        for upper in range(max(rows), row, -1):
            total += sum(current[(strap, lower)] for lower in rows if lower < upper) * sheet * pitch_y / width
        return bus[strap] + total

    drops = {}
    for unit, row, column in placement.segments:
        sides = [strap for strap in (column - 1, column) if strap in straps]
        drops.setdefault(unit, []).append(statistics.fmean(down(strap, row) for strap in sides))
    return {unit: statistics.fmean(values) for unit, values in drops.items()}, max(bus.values())


@pytest.mark.spice
def test_vdd_drop_against_the_extracted_unit_spread(design, tmp_path, figure):
    canvas = layout.array_cell(design["record"])
    drops, bus_end = unit_drops(canvas.array, sheet_resistance("m2"), canvas.layout.dbu)
    gm_id = design["record"]["corners"]["tt"]["gm_id"]
    units = [drop for unit, drop in drops.items() if unit != "reference"]
    hand = 100 * gm_id * (max(units) - min(units))
    done = subprocess.run(["signoff", "sim", "signoff/csdac9.toml", "dc", "--corner", "tt", "--samples", "0",
                           "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = re.search(r"unit_spread_pct=([-+.\deE]+)", done.stdout)
    assert printed, f"signoff sim printed no unit_spread_pct:\n{done.stdout}"
    simulated = float(printed.group(1))
    figure(f"tt: VDD drop along the bus {1e6 * bus_end:.0f} uV; unit spread from the drawn squares "
           f"{hand:.4f} %, extracted {simulated:.4f} %")
    assert 0.5 <= simulated / hand <= 2.0
