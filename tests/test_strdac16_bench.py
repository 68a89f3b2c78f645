import csv
import json
import math
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

# These runs hold figures that signoff run can't judge yet, so they run in the block's sign-off part of CI.
pytestmark = pytest.mark.strdac16_bench

CONFIG = "signoff/strdac16.toml"
SIZING = ROOT / "build" / "strdac16" / "sizing.json"
BUILD = "python3 -m blocks.strdac16.sizing && python3 -m blocks.strdac16.schematic"
CELL = "strdac16_string"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "strdac16.limits.toml").read_text())["spec"]}
SAMPLES = LIMITS["inl"]["samples"]
# Only a guard against a hung run: 40 samples and the nominal run take about 10 s on two jobs.
HANG = 600


def library_path(view):
    pattern = tomllib.loads((ROOT / CONFIG).read_text())["library"][view]
    return ROOT / pattern.format(cell=CELL)


def built(path):
    """A file of the build, or a failure that names the commands which write it."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run {BUILD} from the project's root", pytrace=False)
    return path


def schematic_sizes(text, unit, units):
    """Fails unless every device of the schematic is one segment of the sizing's unit."""
    devices = re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", text)
    model = f"sky130_fd_pr__{unit['model']}_{unit['w']:g}".replace(".", "p")
    expected = units * unit["series"] * unit["parallel"]
    lengths = {float(re.search(r"\bL=(\S+)", rest, re.IGNORECASE)[1]) for _, rest in devices}
    if len(devices) != expected or {name.lower() for name, _ in devices} != {model} or lengths != {unit["l"]}:
        pytest.fail(f"{library_path('schematic').relative_to(ROOT)} holds {len(devices)} devices of "
                    f"{sorted({name for name, _ in devices})} with L {sorted(lengths)}, not {expected} of {model} "
                    f"with L {unit['l']:g}: run {BUILD}", pytrace=False)


CORNERS = LIMITS["inl"]["corners"]


def simulate(corner, out, on_layout):
    command = ["signoff", "sim", CONFIG, "dc", "--corner", corner, "--samples", str(SAMPLES), "--out", str(out),
               "-j", "2"] + ([] if on_layout else ["--schematic"])
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} hung", pytrace=False)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}", pytrace=False)
    return out / "spec"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """signoff sim of the dc bench, nominal and 40 samples, at each corner of the rows, on the layout when it
    is built. signoff sim takes one corner at a time here, since with all three it refuses a deck that never
    uses the supply that the corners set (see signoff/pending)."""
    record = json.loads(built(SIZING).read_text())
    on_layout = library_path("layout").is_file()
    if not on_layout:
        schematic_sizes(built(library_path("schematic")).read_text(), record["unit"], record["units"])
    folder = tmp_path_factory.mktemp("strdac16_dc")
    outs = {corner: simulate(corner, folder / corner, on_layout) for corner in CORNERS}
    return {"record": record, "outs": outs, "netlist": "layout" if on_layout else "schematic"}


@pytest.fixture(scope="module")
def run(runs):
    return {"record": runs["record"], "out": runs["outs"]["tt"], "netlist": runs["netlist"]}


def judged(run, row):
    """The values of one row that signoff wrote to values.csv, by where they were taken."""
    with (run["out"] / "values.csv").open() as table:
        values = {line["where"]: float(line["value"]) for line in csv.DictReader(table) if line["row"] == row}
    if not values:
        pytest.fail(f"{run['out'] / 'values.csv'} holds no row {row}", pytrace=False)
    return values


def sampled(run, name):
    """One figure of every mismatch sample at tt, read from each sample's post log."""
    logs = sorted((run["out"] / "dc").glob("tt_sample_*/post.log"))
    values = []
    for log in logs:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text())
        if len(found) != 1:
            pytest.fail(f"{log} holds {len(found)} lines of {name}, not 1", pytrace=False)
        values.append(float(found[0]))
    if len(values) != SAMPLES or len(set(values)) != SAMPLES:
        pytest.fail(f"{len(values)} samples of {name} with {len(set(values))} distinct values, not {SAMPLES}",
                    pytrace=False)
    return values


@pytest.mark.spice
@pytest.mark.slow
def test_unit_sigma_against_sizing(run, figure):
    """The spread of the 16 units within each sample estimates the unit's sigma, and 40 samples pool 600
    degrees of freedom, so the estimate lies within about 3 % of the true sigma."""
    spreads = sampled(run, "unit_spread_pct")
    measured = math.sqrt(sum(spread ** 2 for spread in spreads) / len(spreads))
    predicted = run["record"]["sigma_unit_pct"]
    inl, dnl = judged(run, "inl"), judged(run, "dnl")
    figure(f"tt {run['netlist']} strdac16 dc: unit sigma {measured:.4f} % over {len(spreads)} samples, "
           f"sizing {predicted:.4f} %; worst INL {max(inl.values()):.4f} LSB, worst DNL {max(dnl.values()):.4f} LSB")
    assert len(inl) == len(dnl) == SAMPLES
    assert measured == pytest.approx(predicted, rel=0.20)


@pytest.mark.spice
def test_string_current_against_sizing(run, figure):
    """The nominal string current at tt against the sizing's figure without the body's temperature
    coefficient, which ngspice drops and the sizing leaves out for that figure."""
    measured = judged(run, "string_current")["tt"]
    predicted = run["record"]["string_current_as_simulated_ua"]["tt"]
    figure(f"tt {run['netlist']} strdac16 dc: string current {measured:.4f} uA, sizing as simulated "
           f"{predicted:.4f} uA, with the kit's coefficients {run['record']['string_current_ua']['tt']:.4f} uA")
    assert measured == pytest.approx(predicted, rel=0.01)


# STAND-IN FOR THE ROWS
# signoff run can't judge string_current, inl and dnl on the string alone (see signoff/pending), so this
# holds the same figures of the same bench to the rows' limits at every corner until the switch tree joins.

@pytest.mark.spice
@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_rows_met_at_every_corner(runs, corner, figure):
    out = {"out": runs["outs"][corner]}
    current = judged(out, "string_current")[corner]
    inl = judged(out, "inl")
    dnl = judged(out, "dnl")
    worst_inl = max(inl, key=inl.get)
    worst_dnl = max(dnl, key=dnl.get)
    figure(f"{corner} {runs['netlist']} strdac16 dc: string current {current:.4f} uA, worst INL {inl[worst_inl]:.4f} "
           f"LSB at {worst_inl}, worst DNL {dnl[worst_dnl]:.4f} LSB at {worst_dnl} of {len(inl)} samples")
    assert len(inl) == len(dnl) == SAMPLES
    assert LIMITS["string_current"]["min"] <= current <= LIMITS["string_current"]["max"]
    assert inl[worst_inl] <= LIMITS["inl"]["max"]
    assert dnl[worst_dnl] <= LIMITS["dnl"]["max"]
