import csv
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

# These runs take minutes, so they run in the block's sign-off part of CI.
pytestmark = pytest.mark.strdac16_bench

CONFIG = "signoff/strdac16.toml"
TREE_CONFIG = "signoff/strdac16_tree.toml"
SIZING = ROOT / "build" / "strdac16" / "sizing.json"
BUILD = "python3 -m blocks.strdac16.sizing && python3 -m blocks.strdac16.schematic"
CELL = "strdac16_string"
TOP = "strdac16"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "strdac16.limits.toml").read_text())["spec"]}
SAMPLES = LIMITS["inl"]["samples"]
# Only a guard against a hung run: 40 samples and the nominal run take about a minute on two jobs.
HANG = 900
# The code of the resistance bench, whose path runs from tap 8 through four switches to OUT.
PATH_CODE = 8
SWITCHES = 4
PATH_TOLERANCE = 0.10
# A window that holds a settling time within 40 % of the sizing's estimate, so that a factor of 2 fails.
SETTLE_WINDOW = (0.6, 1.4)
# A folder that signoff run has just written, whose spec runs at tt the dc and settle tests read in place
# of running signoff sim again.
SIGNOFF_RUN = os.environ.get("STRDAC16_SIGNOFF_RUN")


def library_path(view, cell=CELL):
    pattern = tomllib.loads((ROOT / CONFIG).read_text())["library"][view]
    return ROOT / pattern.format(cell=cell)


ON_LAYOUT = library_path("layout", TOP).is_file()


def built(path):
    """A file of the build, or a failure that names the commands which write it."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run {BUILD} from the project's root", pytrace=False)
    return path


def sized(record, *keys):
    """One entry of the sizing, or a failure that names the key which is missing."""
    value = record
    for depth, key in enumerate(keys):
        if not isinstance(value, (dict, list)) or (key not in value if isinstance(value, dict) else
                                                   not 0 <= key < len(value)):
            where = "".join(f"[{known!r}]" for known in keys[:depth])
            pytest.fail(f"{SIZING.relative_to(ROOT)} has no {where}[{key!r}]: run {BUILD}", pytrace=False)
        value = value[key]
    return value


def schematic_sizes(text, unit, units):
    """Fails unless every device of the string's schematic is one segment of the sizing's unit."""
    devices = re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", text)
    model = f"sky130_fd_pr__{unit['model']}_{unit['w']:g}".replace(".", "p")
    expected = units * unit["series"] * unit["parallel"]
    lengths = {float(re.search(r"\bL=(\S+)", rest, re.IGNORECASE)[1]) for _, rest in devices}
    if len(devices) != expected or {name.lower() for name, _ in devices} != {model} or lengths != {unit["l"]}:
        pytest.fail(f"{library_path('schematic').relative_to(ROOT)} holds {len(devices)} devices of "
                    f"{sorted({name for name, _ in devices})} with L {sorted(lengths)}, not {expected} of {model} "
                    f"with L {unit['l']:g}: run {BUILD}", pytrace=False)


def simulate(config, bench, samples, out, on_layout):
    """signoff sim of one bench at tt, and the folder of its spec runs."""
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", str(samples), "--out", str(out),
               "-j", "2"] + ([] if on_layout else ["--schematic"])
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} hung", pytrace=False)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}", pytrace=False)
    return out / "spec"


@pytest.fixture(scope="module")
def record():
    return json.loads(built(SIZING).read_text())


@pytest.fixture(scope="module")
def netlist(record):
    """The netlist that the runs take: the layout's when the whole block is drawn, else the schematic, after
    checking that the schematic's string is the sizing's."""
    if not ON_LAYOUT:
        schematic_sizes(built(library_path("schematic")).read_text(), record["unit"], record["units"])
        built(library_path("schematic", TOP))
    return "layout" if ON_LAYOUT else "schematic"


def spec_runs(bench, samples, folder, netlist):
    """The folder of the bench's spec runs at tt: signoff run's where one is given, else a signoff sim of its own."""
    if not SIGNOFF_RUN:
        return simulate(CONFIG, bench, samples, folder, netlist == "layout")
    out = Path(SIGNOFF_RUN) / "spec"
    expected = [out / bench / "tt"] + [out / bench / f"tt_sample_{sample}" for sample in range(1, samples + 1)]
    if missing := [str(path) for path in expected if not path.is_dir()]:
        pytest.fail(f"the signoff run in {SIGNOFF_RUN} lacks {len(missing)} of the {len(expected)} run folders "
                    f"of {bench} at tt, the first {missing[0]}", pytrace=False)
    return out


def ran_on(out):
    """The netlist that values.csv names for every value, layout or schematic."""
    with (out / "values.csv").open() as table:
        netlists = {line["netlist"] for line in csv.DictReader(table)}
    if len(netlists) != 1:
        pytest.fail(f"{out / 'values.csv'} names the netlists {sorted(netlists)}, not one", pytrace=False)
    return netlists.pop()


@pytest.fixture(scope="module")
def dc_run(record, netlist, tmp_path_factory):
    """The dc bench at tt, nominal and 40 samples."""
    out = spec_runs("dc", SAMPLES, tmp_path_factory.mktemp("strdac16_dc"), netlist)
    return {"record": record, "out": out, "netlist": ran_on(out)}


@pytest.fixture(scope="module")
def settle_run(record, netlist, tmp_path_factory):
    out = spec_runs("settle", 0, tmp_path_factory.mktemp("strdac16_settle"), netlist)
    return {"record": record, "out": out, "netlist": ran_on(out)}


def judged(run, row):
    """The values of one row at tt that signoff wrote to values.csv, by where they were taken. signoff run
    writes every corner there."""
    with (run["out"] / "values.csv").open() as table:
        values = {line["where"]: float(line["value"]) for line in csv.DictReader(table)
                  if line["row"] == row and (line["where"] == "tt" or line["where"].startswith("tt sample "))}
    if not values:
        pytest.fail(f"{run['out'] / 'values.csv'} holds no row {row} at tt", pytrace=False)
    return values


def printed(log, name):
    """The one value of name that a run printed to log."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text()) if log.is_file() else []
    if len(found) != 1:
        pytest.fail(f"{log} holds {len(found)} lines of {name}, not 1", pytrace=False)
    return float(found[0])


def sampled(run, name):
    """One figure of every mismatch sample at tt, read from each sample's post log."""
    values = [printed(log, name) for log in sorted((run["out"] / "dc").glob("tt_sample_*/post.log"))]
    if len(values) != SAMPLES or len(set(values)) != SAMPLES:
        pytest.fail(f"{len(values)} samples of {name} with {len(set(values))} distinct values, not {SAMPLES}",
                    pytrace=False)
    return values


def within(measured, predicted, low, high):
    """Whether measured lies between low and high times predicted."""
    return low * predicted <= measured <= high * predicted


# STRING

@pytest.mark.spice
@pytest.mark.slow
def test_unit_sigma_against_sizing(dc_run, figure):
    """The spread of the 15 steps at OUT within each sample estimates the unit's sigma, and 40 samples pool 560
    degrees of freedom, so the estimate lies within about 3 % of the true sigma."""
    spreads = sampled(dc_run, "unit_spread_pct")
    measured = math.sqrt(sum(spread ** 2 for spread in spreads) / len(spreads))
    predicted = dc_run["record"]["sigma_unit_pct"]
    inl, dnl = judged(dc_run, "inl"), judged(dc_run, "dnl")
    figure(f"tt {dc_run['netlist']} strdac16 dc: unit sigma {measured:.4f} % over {len(spreads)} samples, "
           f"sizing {predicted:.4f} %; worst INL {max(inl.values()):.4f} LSB, worst DNL {max(dnl.values()):.4f} LSB")
    assert len(inl) == len(dnl) == SAMPLES
    assert measured == pytest.approx(predicted, rel=0.20)


@pytest.mark.spice
def test_string_current_against_sizing(dc_run, figure):
    """The nominal string current at tt against the sizing's figure without the body's temperature
    coefficient, which ngspice drops and the sizing leaves out for that figure."""
    measured = judged(dc_run, "string_current")["tt"]
    predicted = dc_run["record"]["string_current_as_simulated_ua"]["tt"]
    figure(f"tt {dc_run['netlist']} strdac16 dc: string current {measured:.4f} uA, sizing as simulated "
           f"{predicted:.4f} uA, with the kit's coefficients {dc_run['record']['string_current_ua']['tt']:.4f} uA")
    assert measured == pytest.approx(predicted, rel=0.01)


# SWITCH TREE

@pytest.mark.spice
def test_path_resistance_against_sizing(record, tmp_path, figure):
    """The tree's path from tap 8 to OUT on the schematic, with no mismatch, against four of the sizing's
    switches at that code."""
    built(library_path("schematic", TOP))
    out = simulate(TREE_CONFIG, "resistance", 0, tmp_path, False)
    measured = printed(out / "resistance" / "tt" / "run.log", "path_ohm")
    predicted = SWITCHES * sized(record, "switch_resistance_ohm", "tt", PATH_CODE)
    figure(f"tt schematic strdac16 resistance: path from tap {PATH_CODE} to OUT {measured:.1f} ohm, "
           f"sizing {predicted:.1f} ohm")
    assert within(measured, predicted, 1 - PATH_TOLERANCE, 1 + PATH_TOLERANCE)


@pytest.mark.spice
def test_settling_against_sizing(settle_run, figure):
    """The worst settling time at tt against the sizing's estimate for the step to code 15."""
    measured = judged(settle_run, "settling")["tt"]
    estimate = sized(settle_run["record"], "settle_estimate", "tt")
    predicted = sized(estimate, "time_ns")
    figure(f"tt {settle_run['netlist']} strdac16 settle: t_settle_ns {measured:.3f} ns, sizing {predicted:.3f} ns "
           f"at code {estimate.get('code')}, {measured / predicted:.2f} times")
    assert within(measured, predicted, *SETTLE_WINDOW)


# THE COMPARISONS THEMSELVES

@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_path_comparison_fails_factor_of_two(factor):
    predicted = SWITCHES * 1102.0
    assert within(predicted * 0.95, predicted, 1 - PATH_TOLERANCE, 1 + PATH_TOLERANCE)
    assert not within(predicted * factor, predicted, 1 - PATH_TOLERANCE, 1 + PATH_TOLERANCE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_settle_comparison_fails_factor_of_two(factor):
    assert within(7.0 * 1.3, 7.0, *SETTLE_WINDOW)
    assert not within(7.0 * factor, 7.0, *SETTLE_WINDOW)


MISSING_KEYS = [(("settle_estimate", "tt", "time_ns"), "['settle_estimate']"),
                (("switch_resistance_ohm", "ss_hot", 8), "['switch_resistance_ohm']['ss_hot']"),
                (("switch_resistance_ohm", "tt", 16), "['switch_resistance_ohm']['tt'][16]")]


@pytest.mark.parametrize("keys, missing", MISSING_KEYS)
def test_missing_sizing_key_named(keys, missing):
    record = {"switch_resistance_ohm": {"tt": [1000.0] * 16}}
    with pytest.raises(pytest.fail.Exception, match=re.escape(f"has no {missing}")):
        sized(record, *keys)
