import argparse
import csv
import importlib.util
import io
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import compliance_post
import dc_post
import settle_post
import startup_post
from blocks.csdac6s import sizing as csdac6s_sizing
from wrdata import BenchError, read_run


def bench_module(name, path):
    specification = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# The post scripts of strdac16 and csdac6s have the same module names as csdac9's, so they are loaded by path.
strdac16_dc = bench_module("strdac16_dc_post", "benches/strdac16/dc_post.py")
strdac16_settle = bench_module("strdac16_settle_post", "benches/strdac16/settle_post.py")
csdac6s_dc = bench_module("csdac6s_dc_post", "benches/csdac6s/dc_post.py")
csdac6s_settle = bench_module("csdac6s_settle_post", "benches/csdac6s/settle_post.py")

CONFIG = Path("signoff/csdac9.toml")
SIGNOFF = Path("build/signoff/csdac9")
STRDAC16_CONFIG = Path("signoff/strdac16.toml")
STRDAC16_SIGNOFF = Path("build/signoff/strdac16")
CSDAC6S_CONFIG = Path("signoff/csdac6s.toml")
CSDAC6S_SIGNOFF = Path("build/signoff/csdac6s")
PARTS = ("csdac9", "strdac16", "csdac6s")
SIMS = Path("build/datasheet")
CROSSINGS = Path("doc/crossings_values.csv")
CSDAC6S_CROSSINGS = Path("doc/csdac6s_crossings_values.csv")
CSDAC6S_CROSSING_CONFIG = Path("signoff/csdac6s_crossings.toml")
CROSSING_PICTURES = {"csdac9": "crossings.png", "csdac6s": "csdac6s_crossings.png"}
GDS = Path("build/gds")
SIZING = Path("build/sizing.json")
OUTPUT = Path("doc/datasheet.md")
IMAGES = Path("doc/img")
CORNERS = ("tt", "ss_hot", "ff_cold")
WORST_CORNER = "ss_hot"
# Longest step of the compliance curves in s, as the Makefile's datasheet target asks for it
CURVE_STEP = "0.05"
UNITS = ("", "uA", "LSB", "%", "ns", "dB")
VALUE_COLUMNS = ["row", "where", "value", "unit"]
CROSSING_COLUMNS = ["crossing", "row", "value", "unit"]
LARGEST_IMAGE = 150_000
LSB_VOLTS = settle_post.LSB
CELLS = ("csdac9_seg", "csdac9_slice", "csdac9_bias", "csdac9_array", "csdac9")
STRDAC16_CELLS = ("strdac16_string", "strdac16_tree", "strdac16")
STRDAC16_LSB_VOLTS = strdac16_settle.LSB
CSDAC6S_CELLS = ("csdac6s_array", "csdac6s")
# Render csdac6s's array at 640 pixels, since at csdac9's 720 its hatching makes a picture just over LARGEST_IMAGE.
CSDAC6S_ARRAY_WIDTH = 640
SIM_ARGUMENTS = {
    "dc": "--corner tt,ss_hot,ff_cold",
    "compliance": f"--corner ss_hot --samples 0 --at step={CURVE_STEP}",
    "settle": "--corner tt,ss_hot,ff_cold --samples 0",
    "startup": "--corner tt,ss_hot,ff_cold --samples 0",
}
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def sample(self):
        rest = self.where[len(self.corner):].strip(" ,")
        return rest.removeprefix("sample ") if rest.startswith("sample ") else rest


@dataclass
class Result:
    row: Row
    worst: Value | None
    margin: float | None
    status: str


@dataclass
class StepBench:
    """A settle bench that steps through a schedule of codes, as plot_steps draws it.

    outputs gives the column of each output drawn, window the time drawn before and after each judged edge in s,
    and target(rows, step, column) the level that an output settles to after step.
    """
    post: object
    outputs: dict
    window: tuple
    edge: str
    target: Callable
    towards: str


STRDAC16_STEPS = StepBench(strdac16_settle, {"OUT": 1}, (-5e-9, 40e-9), "B",
                           lambda rows, step, column: strdac16_settle.level(step[1]), "the new level")
CSDAC6S_STEPS = StepBench(csdac6s_settle, {"OUTP": 1, "OUTN": 2}, (-10e-9, 250e-9), "T and L",
                          lambda rows, step, column: hold_end(csdac6s_settle, rows, step, column), "the final value")


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the configuration {path} can't be read: {error}") from None


def load_config(path):
    """The configuration with its included files, lists of the included files first."""
    settings = read_toml(path)
    included = settings.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in settings.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def spec_rows(config):
    rows = []
    for entry in config.get("spec", []):
        unit = entry.get("unit", "")
        if unit not in UNITS:
            raise DatasheetError(f"row {entry['name']} is in '{unit}', which the datasheet can't read")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"row {entry['name']} has no limit")
        for key in ("min", "max"):
            if key in entry and not is_number(entry[key]):
                raise DatasheetError(f"row {entry['name']} has {key} = {entry[key]!r}, not a finite number")
        if "min" in entry and "max" in entry and not entry["min"] < entry["max"]:
            raise DatasheetError(f"row {entry['name']} has min {entry['min']:g} not below max {entry['max']:g}")
        rows.append(Row(entry["name"], entry.get("about", entry["name"]), unit, entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch", False)), int(entry.get("samples", 0))))
    if not rows:
        raise DatasheetError("the configuration holds no [[spec]] row")
    return rows


# SIGN-OFF RESULTS

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def read_table(path, columns):
    """The lines of a CSV file with the given first columns, as dicts."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [word.strip() for word in lines[0]]
    if header[:len(columns)] != columns:
        raise DatasheetError(f"{path} starts with '{','.join(header)}', not '{','.join(columns)}'")
    entries = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(header):
            raise DatasheetError(f"{path} line {line_number} has {len(line)} columns, not {len(header)}")
        entries.append(dict(zip(header, (word.strip() for word in line))) | {"line": line_number})
    if not entries:
        raise DatasheetError(f"{path} holds no values")
    return entries


def configured_row(entry, known, place):
    """The configuration's row of a table line, which must name it and give its unit."""
    row = known.get(entry["row"])
    if row is None:
        raise DatasheetError(f"{place}: row '{entry['row']}' is not in the configuration")
    if entry["unit"] != row.unit:
        raise DatasheetError(f"{place}: row {row.name} is given in '{entry['unit']}', "
                             f"the configuration's unit is '{row.unit}'")
    return row


def read_values(path, rows):
    """Each row's values from values.csv, in the row's unit."""
    known = {row.name: row for row in rows}
    values = {row.name: [] for row in rows}
    for entry in read_table(path, VALUE_COLUMNS):
        place = f"{path} line {entry['line']}"
        row = configured_row(entry, known, place)
        if not entry["where"]:
            raise DatasheetError(f"{place}: row {row.name} has no corner")
        values[row.name].append(Value(row.name, entry["where"], number(entry["value"], place), entry["unit"]))
    return values


def read_status(path):
    """Worst, where and status of each row of signoff's table.md, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: the line '{line}' has {len(cells)} columns, not 8")
        about, _, worst, _, where, _, _, status = cells
        found[about] = {"worst": worst, "where": where, "status": status}
    if not found:
        raise DatasheetError(f"{path} holds no rows")
    return found


def margin(value, minimum=None, maximum=None):
    """Percent by which value lies inside its limits, of the half band with two limits or of the limit with one."""
    if not is_number(value):
        raise DatasheetError(f"a margin needs a finite value, not {value!r}")
    for name, limit in (("lower limit", minimum), ("upper limit", maximum)):
        if limit is not None and not is_number(limit):
            raise DatasheetError(f"a margin needs a finite {name}, not {limit!r}")
    if minimum is not None and maximum is not None:
        half = (maximum - minimum) / 2
        if not half > 0:
            raise DatasheetError(f"the limits {minimum:g} to {maximum:g} hold no band to take a margin in")
        return min(value - minimum, maximum - value) / half * 100
    if minimum is None and maximum is None:
        raise DatasheetError("a row without a limit has no margin")
    limit, sign = (maximum, 1) if minimum is None else (minimum, -1)
    if limit == 0:
        raise DatasheetError("a margin in percent of a limit of zero has no value")
    return sign * (limit - value) / abs(limit) * 100


def worst(values, minimum=None, maximum=None):
    """The value with the least margin, the first of equals."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    return min(values, key=lambda value: margin(value.value, minimum, maximum))


def results(rows, values, table):
    found = []
    for row in rows:
        signoff = table.get(row.about)
        if signoff is None:
            raise DatasheetError(f"table.md has no line for row {row.name} ('{row.about}')")
        if not values[row.name]:
            if not row.stretch:
                raise DatasheetError(f"values.csv holds no value of row {row.name}")
            found.append(Result(row, None, None, "not measured"))
            continue
        pick = worst(values[row.name], row.minimum, row.maximum)
        printed = number(signoff["worst"], f"table.md, row {row.name}") if signoff["worst"] else None
        if printed is None or abs(printed - pick.value) > 1e-4 * abs(pick.value) or signoff["where"] != pick.where:
            raise DatasheetError(f"row {row.name}: values.csv gives the worst as {pick.value:g} at {pick.where}, "
                                 f"table.md as {signoff['worst'] or 'nothing'} at {signoff['where'] or 'nowhere'}")
        found.append(Result(row, pick, margin(pick.value, row.minimum, row.maximum), signoff["status"]))
    return found


def read_report(path, cells=CELLS):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    figures = report.get("figures", {})
    areas = {}
    for cell in cells:
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{path} holds no area of {cell}")
        areas[cell] = number(str(figures[f"{cell}.area_um2"]), f"{path}, area of {cell}")
    return {"version": report.get("version", "?"), "verdict": report.get("verdict", "?"), "areas": areas}


def read_crossings(path, rows):
    """The worst value of each row at each crossing, or None where the crossings have not been run."""
    path = Path(path)
    if not path.exists():
        return None
    known = {row.name: row for row in rows}
    found = {}
    for entry in read_table(path, CROSSING_COLUMNS):
        place = f"{path} line {entry['line']}"
        row = configured_row(entry, known, place)
        if not entry["crossing"]:
            raise DatasheetError(f"{place}: no crossing named")
        value = Value(row.name, entry["crossing"], number(entry["value"], place), entry["unit"])
        found.setdefault(row.name, []).append(value)
    return {name: {crossing: worst([value for value in values if value.where == crossing], known[name].minimum,
                                   known[name].maximum)
                   for crossing in dict.fromkeys(value.where for value in values)}
            for name, values in found.items()}


# SIMULATIONS

def bench_runs(folder, corner, samples):
    """The run folders of one corner: the nominal run, or samples 1 to N."""
    folder = Path(folder)
    if samples == 0:
        runs = [folder / corner]
    else:
        runs = [folder / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
    missing = [run.name for run in runs if not run.is_dir()]
    if missing:
        raise DatasheetError(f"{folder} holds no run {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    return runs


def measured(function, *arguments):
    try:
        return function(*arguments)
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def static_curves(folder, samples, corners=CORNERS, read=dc_post.read_currents, file_name=dc_post.FILE_NAME):
    """The transfer of every sample at each corner, one list of codes a sample, by default csdac9's I(OUTP) in A."""
    return {corner: [measured(read, run / file_name) for run in bench_runs(folder, corner, samples)]
            for corner in corners}


def transient_runs(folder, file_name, columns, corners=CORNERS):
    """The rows of the nominal run of a transient bench at each corner."""
    return {run.name: measured(read_run, run / file_name, columns)
            for corner in corners for run in bench_runs(folder, corner, 0)}


def linearity(currents):
    """Signed endpoint INL per code and DNL per step, in LSB."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise DatasheetError(f"a transfer does not rise from code 0 to code {len(currents) - 1}")
    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    dnl = [(after - before) / lsb - 1 for before, after in zip(currents, currents[1:])]
    return inl, dnl


# PLOTS

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: pip install -e '.[plot]'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "figure.dpi": 100})
    return plt


def save(figure, path, source):
    """The figure as a PNG of at most 128 colours, with the run that made it in its corner."""
    from PIL import Image

    figure.suptitle(source, x=0.995, ha="right", fontsize=6, color="0.4")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    # Quantise the layout pictures, whose hatching runs to 600 kB in full colour.
    Image.open(buffer).convert("RGB").quantize(128).save(path, optimize=True)


def plot_static(curves, path, source, quantity=("I(OUTP)", "uA", 1e6)):
    """Transfer, INL and DNL against code at each corner, band over the samples; returns what it drew.

    quantity is the transfer's name, unit and scale from the bench's unit, csdac9's I(OUTP) by default.
    """
    plt = pyplot()
    name_of, unit, scale = quantity
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), layout="constrained")
    drawn = {}
    for corner, samples in curves.items():
        transfer = [[point * scale for point in sample] for sample in samples]
        inl, dnl = zip(*(linearity(sample) for sample in samples))
        codes, steps = list(range(len(transfer[0]))), list(range(1, len(transfer[0])))
        drawn[corner] = {}
        for axis, name, x, data in ((axes[0], f"transfer_{unit.lower()}", codes, transfer),
                                    (axes[1], "inl_lsb", codes, inl), (axes[2], "dnl_lsb", steps, dnl)):
            low = [min(column) for column in zip(*data)]
            high = [max(column) for column in zip(*data)]
            middle = [statistics.median(column) for column in zip(*data)]
            axis.fill_between(x, low, high, color=COLOURS.get(corner), alpha=0.25, linewidth=0)
            axis.plot(x, middle, marker=".", color=COLOURS.get(corner), label=corner)
            drawn[corner][name] = {"x": x, "low": low, "high": high, "median": middle}
    axes[0].set(xlabel="code", ylabel=f"{name_of} {unit}", title="transfer")
    axes[1].set(xlabel="code", ylabel="LSB", title="INL, endpoint fit")
    axes[2].set(xlabel="step to code", ylabel="LSB", title="DNL")
    count = len(next(iter(curves.values())))
    axes[0].legend(title=f"median, band of {count} samples" if count > 1 else "no mismatch")
    save(figure, path, source)
    return drawn


def plot_compliance(path_in, path, source):
    """Each unit's current against the output it is steered into; returns what it drew."""
    plt = pyplot()
    blocks = measured(compliance_post.segments, measured(read_run, path_in, compliance_post.COLUMNS))
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6), layout="constrained", sharey=True)
    drawn = {}
    for axis, output in zip(axes, ("outp", "outn")):
        shifts = measured(compliance_post.unit_shifts, blocks[output], output)
        drawn[output] = []
        for unit, (rows, shift) in enumerate(zip(blocks[output], shifts), start=1):
            volts = [voltage for voltage, _ in rows]
            micro = [current * 1e6 for _, current in rows]
            axis.plot(volts, micro, linewidth=1, label=f"unit {unit}, {shift:.3f} %")
            drawn[output].append({"volts": volts, "current_ua": micro, "shift_pct": shift})
        axis.set(xlabel=f"V({output.upper()}) V", title=f"unit alone into {output.upper()}")
        axis.ticklabel_format(axis="y", useOffset=False)
        axis.legend(fontsize=7, ncols=2, title="change over the sweep")
    axes[0].set_ylabel("unit current uA")
    save(figure, path, source)
    return drawn


def plot_settling(runs, path, source):
    """Both outputs around the rising and the falling code edge with the 0.5 LSB band; returns what it drew."""
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(10, 6), layout="constrained", sharex=True)
    drawn = {}
    for corner, rows in runs.items():
        times = [row[0] for row in rows]
        found = measured(settle_post.edges, times, [row[3] for row in rows])
        if len(found) < 2:
            raise DatasheetError(f"the settle run at {corner} has {len(found)} code edges, not 2")
        worst_ns = 1e9 * measured(settle_post.settle_time, rows)
        ends = [left for _, left in found[1:]] + [times[-1]]
        drawn[corner] = {"worst_ns": worst_ns}
        for column, name, (start, _), end in zip((0, 1), ("rise", "fall"), found, ends):
            window = [index for index, time in enumerate(times) if start - 20e-9 <= time <= min(end, start + 250e-9)]
            last = max(index for index, time in enumerate(times) if time <= end)
            drawn[corner][name] = {}
            for output, style, index in (("outp", "-", 1), ("outn", "--", 2)):
                final = rows[last][index]
                x = [(times[point] - start) * 1e9 for point in window]
                volts = [rows[point][index] for point in window]
                error = [(value - final) / LSB_VOLTS for value in volts]
                took = 1e9 * measured(settle_post.settling, times, [row[index] for row in rows], start, end)
                label = f"{corner} {output.upper()}, {took:.1f} ns"
                axes[0][column].plot(x, volts, style, color=COLOURS.get(corner), linewidth=1, label=label)
                axes[1][column].plot(x, error, style, color=COLOURS.get(corner), linewidth=1)
                drawn[corner][name][output] = {"time_ns": x, "volts": volts, "error_lsb": error, "settle_ns": took}
    for column, name in enumerate(("D rises, code 0 to 8", "D falls, code 8 to 0")):
        axes[0][column].set(title=name, ylabel="V")
        axes[1][column].axhspan(-0.5, 0.5, color="0.85", zorder=0, label="0.5 LSB band")
        axes[1][column].set(xlabel="time from the code edge ns", ylabel="from final value, LSB", ylim=(-3, 3))
        axes[0][column].legend(fontsize=7, title="settling time")
    axes[1][0].legend(fontsize=7, loc="upper right")
    save(figure, path, source)
    return drawn


def step_times(runs, post=strdac16_settle):
    """The settling time in s of every step of a settle bench at each corner, by default strdac16's."""
    return {corner: measured(post.settle_times, rows) for corner, rows in runs.items()}


def hold_end(post, rows, step, column):
    """An output at the end of the hold after step, which the post script takes as its final value."""
    end = post.step_start(step) + post.HOLD + post.TIME_TOLERANCE
    return [row for row in rows if row[0] <= end][-1][column]


def plot_steps(runs, times, path, source, limit_ns, bench=STRDAC16_STEPS):
    """Each output around each judged step at each corner, and its distance from the level it settles to, with
    the settling times of step_times; returns what it drew."""
    plt = pyplot()
    judged = bench.post.JUDGED
    styles = dict(zip(bench.outputs, ("solid", "dashed")))
    figure, axes = plt.subplots(2, len(judged), figsize=(10, 5.4), layout="constrained", sharex=True)
    drawn = {}
    for corner, rows in runs.items():
        drawn[corner] = {}
        for column, step in enumerate(judged):
            start = bench.post.step_start(step)
            window = [row for row in rows if start + bench.window[0] <= row[0] <= start + bench.window[1]]
            x = [(row[0] - start) * 1e9 for row in window]
            took = 1e9 * times[corner][step]
            drawn[corner][step] = {"time_ns": x, "settle_ns": took}
            for index, (output, place) in enumerate(bench.outputs.items()):
                volts = [row[place] for row in window]
                target = bench.target(rows, step, place)
                error = [(volt - target) / bench.post.LSB for volt in volts]
                label = f"{corner}, {took:.1f} ns" if index == 0 else None
                axes[0][column].plot(x, volts, linestyle=styles[output], color=COLOURS.get(corner), linewidth=1,
                                     label=label)
                axes[1][column].plot(x, error, linestyle=styles[output], color=COLOURS.get(corner), linewidth=1)
                drawn[corner][step][output] = {"volts": volts, "error_lsb": error}
    title = "settling time"
    if len(bench.outputs) > 1:
        title += "\n" + ", ".join(f"{output} {style}" for output, style in styles.items())
    for column, (origin, destination) in enumerate(judged):
        axes[0][column].set(title=f"code {origin} to {destination}")
        axes[0][column].legend(fontsize=7, title=title, title_fontsize=7 if len(bench.outputs) > 1 else None)
        axes[1][column].axhspan(-0.5, 0.5, color="0.85", zorder=0)
        axes[1][column].axvline(limit_ns, color="black", linestyle=":", linewidth=0.8)
        axes[1][column].set(xlabel=f"time from the edge of {bench.edge} ns", ylim=(-3, 3))
    axes[0][0].set_ylabel(" and ".join(f"V({output})" for output in bench.outputs) + " V")
    axes[1][0].set_ylabel(f"from {bench.towards}, LSB")
    save(figure, path, source)
    return drawn


def slowest(times, steps):
    """Corner, step and time of the slowest of steps over the corners of times, the first of equals."""
    found = [(corner, step, steps_at[step]) for corner, steps_at in times.items() for step in steps]
    if not found:
        raise DatasheetError("no settling times to take the slowest of")
    return max(found, key=lambda entry: entry[2])


def plot_startup(runs, path, source):
    """I(OUTP) and IREF from VDD on, and I(OUTP) near its final value after IREF arrives; returns what it drew."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6), layout="constrained")
    drawn = {}
    for corner, rows in runs.items():
        took_ns = 1e9 * measured(startup_post.start_time, rows)
        times = [row[0] for row in rows]
        output = [row[1] * 1e6 for row in rows]
        reference = [abs(row[2]) * 1e6 for row in rows]
        peak = max(reference)
        edge = next(time for time, value in zip(times, reference) if value > 0.01 * peak)
        final = output[-1]
        lsb = final / startup_post.CODE
        colour = COLOURS.get(corner)
        axes[0].plot([time * 1e6 for time in times], output, color=colour, linewidth=1, label=f"{corner} I(OUTP)")
        axes[0].plot([time * 1e6 for time in times], reference, ":", color=colour, linewidth=1, label=f"{corner} IREF")
        near = [(time - edge) * 1e9 for time in times]
        error = [(value - final) / lsb for value in output]
        axes[1].plot(near, error, color=colour, linewidth=1, label=f"{corner}, {took_ns:.0f} ns")
        least = min(range(len(output)), key=output.__getitem__)
        drawn[corner] = {"time_from_edge_ns": near, "error_lsb": error, "start_ns": took_ns, "final_ua": final,
                         "least_ua": output[least], "least_at_ns": times[least] * 1e9,
                         "peak_after_edge_ua": max(value for time, value in zip(times, output) if time >= edge)}
    # Clip the current that I(OUTP) carries while VDD rises, since it reaches milliamperes.
    axes[0].set(xlabel="time from VDD on us", ylabel="uA", title="VDD at 0, IREF edge at 2 us, code 8",
                ylim=(-20, 120))
    axes[0].legend(fontsize=7, ncols=2)
    axes[1].axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axes[1].set(xlabel="time from the IREF edge ns", ylabel="I(OUTP) from final value, LSB",
                title="into the 0.5 LSB band", xlim=(-100, 1200), ylim=(-3, 1))
    axes[1].legend(fontsize=7, title="start-up time")
    save(figure, path, source)
    return drawn


def plot_crossings(crossings, rows, path, source):
    """Margin of each row at each crossing; returns what it drew."""
    plt = pyplot()
    known = {row.name: row for row in rows}
    names = [row.name for row in rows if row.name in crossings]
    every = list(dict.fromkeys(crossing for name in names for crossing in crossings[name]))
    figure, axis = plt.subplots(figsize=(10, 3.8), layout="constrained")
    drawn = {}
    for offset, crossing in enumerate(every):
        x, y = [], []
        for place, name in enumerate(names):
            if crossing in crossings[name]:
                value = crossings[name][crossing].value
                x.append(place + (offset - (len(every) - 1) / 2) * 0.1)
                y.append(margin(value, known[name].minimum, known[name].maximum))
                drawn.setdefault(name, {})[crossing] = y[-1]
        axis.plot(x, y, "o", markersize=4, label=crossing)
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xticks(range(len(names)), names, rotation=30, ha="right")
    axis.set(ylabel="margin %, of the half band\nor of a single limit", title="rows at the crossings")
    axis.legend(fontsize=7, ncols=3)
    save(figure, path, source)
    return drawn


# LAYOUT PICTURES

def layout_view(gds):
    try:
        import klayout.lay as lay
    except ImportError:
        raise DatasheetError("klayout.lay is missing: pip install -e .") from None
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise DatasheetError(f"the kit's layer colours {properties} are missing")
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def render(gds, path, width):
    """The layout as KLayout draws it with the kit's colours; returns the box drawn, in um."""
    import klayout.db as db

    view = layout_view(gds)
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(path), width, height, 0, 1, 0, db.DBox(box), False)
    return box


def picture_top(gds, path, source):
    plt = pyplot()
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "top.png"
        box = render(gds, raw, 560)
        image = plt.imread(raw)
    figure, axis = plt.subplots(figsize=(6.2, 6.2 * box.height() / box.width() + 0.5), layout="constrained")
    axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axis.set(xlabel="um", ylabel="um", title=f"{Path(gds).name}")
    axis.grid(False)
    save(figure, path, source)
    return {"box": (box.left, box.bottom, box.right, box.top)}


def unit_label(name):
    """1 to 8 for csdac9's drains CASCODE_SOURCE1 to 8, T1 to T7 and L0 to L2 for csdac6s's CASCODE_SOURCE_T1
    to CASCODE_SOURCE_L2, R for the reference's."""
    found = re.search(r"_([TL]\d)$", name) or re.search(r"(\d+)$", name)
    if found:
        return found.group(1)
    if "REFERENCE" in name.upper():
        return "R"
    raise DatasheetError(f"the array's drain net {name} names no unit")


def array_units(gds):
    from cusplace import check

    try:
        layout, cell = check.read(gds)
        array = check.find_array(check.extract(layout, cell))
    except check.LayoutCheckError as error:
        raise DatasheetError(str(error)) from None
    groups = {unit_label(name): members for name, members in check.units(array).items()}
    dummies = [segment for segment in array.segments if check.is_dummy(segment, array.supply)]
    return groups, dummies + check.core_dummies(array)


def picture_array(gds, path, source, width=720):
    """The array as drawn at width pixels, each segment boxed in its unit's colour; returns the boxes drawn."""
    plt = pyplot()
    groups, dummies = array_units(gds)
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "array.png"
        box = render(gds, raw, width)
        image = plt.imread(raw)[:, :, :3]
    faded = 0.45 * image + 0.55
    figure, axis = plt.subplots(figsize=(9.5, 6.6 * box.height() / box.width() + 0.4), layout="constrained")
    axis.imshow(faded, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    # Leave out the greys, which the reference takes. An array of more units than tab10 has colours takes tab20's,
    # its dark shades first.
    palette = [colour for index, colour in enumerate(plt.get_cmap("tab10").colors) if index != 7]
    if len(groups) - 1 > len(palette):
        shades = plt.get_cmap("tab20").colors
        palette = [shades[index] for index in [*range(0, 20, 2), *range(1, 20, 2)] if index not in (14, 15)]
    order = sorted(groups, key=lambda label: (label == "R", label.zfill(3)))
    drawn = {}
    for index, label in enumerate(order):
        colour = "0.25" if label == "R" else palette[index % len(palette)]
        drawn[label] = []
        for segment in groups[label]:
            rectangle = plt.Rectangle((segment.box.left, segment.box.bottom), segment.box.width(),
                                      segment.box.height(), facecolor=colour, alpha=0.45, edgecolor=colour)
            axis.add_patch(rectangle)
            axis.text(segment.x, segment.y, label, ha="center", va="center", fontsize=11, weight="bold",
                      color="white" if label == "R" else "black")
            drawn[label].append((segment.x, segment.y))
        name = "reference" if label == "R" else f"unit {label}"
        count = len(groups[label])
        axis.plot([], [], "s", color=colour, alpha=0.6, label=f"{name}, {count} segment{'s' if count > 1 else ''}")
    for segment in dummies:
        axis.add_patch(plt.Rectangle((segment.box.left, segment.box.bottom), segment.box.width(),
                                     segment.box.height(), fill=False, edgecolor="0.5", linestyle=":"))
    axis.plot([], [], "s", markerfacecolor="none", markeredgecolor="0.5", label=f"dummy, {len(dummies)}")
    axis.set(xlabel="um", ylabel="um", title=f"{Path(gds).name}, segments by drain net")
    axis.grid(False)
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    save(figure, path, source)
    return drawn


def area_figures(sizing):
    from blocks.csdac9 import layout

    path = Path(sizing)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make first")
    return layout.array_figures(layout.array_cell(json.loads(path.read_text())))


# DATASHEET TEXT

def stamp(output=OUTPUT, images=IMAGES):
    """Short commit and the files in which the tree differs from it, leaving out the datasheet's own outputs."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit: {error}") from None
    own = (str(output), str(images).rstrip("/") + "/")
    changed = [line[3:] for line in changes if not line[3:].startswith(own)]
    return commit, changed


def figure_text(value):
    if value is None:
        return ""
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3g}"


def limit_text(row):
    # Print a limit to six digits, since four would put csdac6s's full scale of 149.625 to 165.375 as 149.6 to 165.4.
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return " and ".join(parts)


def spec_table(found):
    lines = ["| Row | Limit | Unit | Worst value | Corner | Sample | Margin % | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for result in found:
        row = result.row
        name = f"{row.name} (stretch)" if row.stretch else row.name
        # signoff's own status of a stretch row says so already, as in "missed (stretch)".
        status = result.status if "stretch" in result.status or not row.stretch else f"{result.status}, stretch"
        if result.worst is None:
            cells = [name, limit_text(row), row.unit, "", "", "", "", status]
        else:
            sample = result.worst.sample or "no mismatch"
            cells = [name, limit_text(row), row.unit, figure_text(result.worst.value), result.worst.corner, sample,
                     f"{result.margin:.1f}", status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_table(config):
    lines = ["| Corner | Process | VDD V | Temperature C | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        passives = corner.get("res", "nominal")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def area_table(areas, figures):
    gate = figures["gate_um2"]
    rows = [("the 48 segments of the units and the reference, active core alone", figures["active_um2"]),
            ("the array with its dummy ring", figures["ringed_um2"]),
            ("csdac9_array, with its rings, straps and drain channel", areas["csdac9_array"]),
            ("csdac9, the whole block", areas["csdac9"])]
    lines = ["| Part | Area um^2 | Gate area over the part's area % |", "|---|---|---|"]
    lines += [f"| {name} | {area:.0f} | {100 * gate / area:.1f} |" for name, area in rows]
    lines += [f"| {cell} | {areas[cell]:.1f} | |" for cell in ("csdac9_seg", "csdac9_slice", "csdac9_bias")]
    return gate, "\n".join(lines)


def crossing_table(crossings, rows):
    lines = ["| Row | Limit | Unit | Worst crossing | Value | Margin % |", "|---|---|---|---|---|---|"]
    for row in rows:
        if row.name not in crossings:
            continue
        pick = worst(list(crossings[row.name].values()), row.minimum, row.maximum)
        lines.append(f"| {row.name} | {limit_text(row)} | {row.unit} | {pick.where} | {figure_text(pick.value)} | "
                     f"{margin(pick.value, row.minimum, row.maximum):.1f} |")
    return "\n".join(lines)


def at_corner(values, corner):
    chosen = [value.value for value in values if value.corner == corner]
    return max(chosen) if chosen else None


def largest(curve):
    """The largest magnitude that a band plot drew."""
    return max(abs(point) for point in curve["low"] + curve["high"])


def startup_text(runs):
    corner = min(runs, key=lambda name: runs[name]["least_ua"])
    least = runs[corner]
    peak = max(runs, key=lambda name: runs[name]["peak_after_edge_ua"])
    return (f"The left plot is cut off at -20 uA and 120 uA. At {least['least_at_ns']:.0f} ns, with VDD still at 0 V and "
            f"OUTP held at 1.5 V by the bench, I(OUTP) is {least['least_ua'] / 1e3:.2f} mA at {corner}, that is, "
            f"current flows from the output into the block. After IREF arrives, I(OUTP) overshoots to "
            f"{runs[peak]['peak_after_edge_ua']:.0f} uA at {peak} before it settles.")


def sim_folder(sims, bench, prefix=""):
    return Path(sims) / f"{prefix}{bench}"


def sim_command(bench, sims, config=CONFIG, prefix=""):
    return f"signoff sim {config} {bench} {SIM_ARGUMENTS[bench]} --out {sim_folder(sims, bench, prefix)}"


def tree_text(changed):
    if not changed:
        return "The tree was clean."
    return (f"The tree differed from that commit in {len(changed)} files "
            f"({', '.join(changed[:6])}{' and more' if len(changed) > 6 else ''}).")


def csdac9_text(context):
    c = context
    command = lambda bench: sim_command(bench, c["sims"])
    image = lambda name: os.path.relpath(c["images"] / name, c["output"].parent)
    dirty = tree_text(c["changed"])
    supply = {corner["name"]: corner["vdd"] for corner in c["config"].get("corner", [])}
    inl, dnl = c["values"]["inl"], c["values"]["dnl"]
    static = c["static"]
    sim_inl = {corner: largest(static[corner]["inl_lsb"]) for corner in static}
    samples = len(next(iter(c["curves"].values())))
    text = f"""# csdac9 datasheet

This file is generated by `make datasheet`. It was written by `{c['command']}` at commit {c['commit']}. {dirty} Edit doc/datasheet.py, not this file.

The specification values come from the sign-off run in {c['signoff']} (its spec/values.csv and spec/table.md, and its report.json for the areas, signoff {c['report']['version']}, verdict {c['report']['verdict']}). The curves come from the `signoff sim` runs in {c['sims']}, on the netlists that signoff extracts from build/gds, and the pictures from {c['gds']}.

## The block

csdac9 is a 9-level current-steering DAC in the SKY130 thick-oxide devices. Eight PMOS unit cells of 10 uA each steer their current to OUTP or to OUTN, so the output takes nine levels from 0 to 80 uA. Each unit is a source M1, drawn as four segments in a common-centroid array with the reference, under a cascode M2 and two switches. The reference mirrors IREF at a ratio of 4 to 1, and a bias cell sets the cascode gate.

The code is the number of D inputs that are high. A high D sends its unit to OUTP and a low one to OUTN, so OUTP and OUTN always add up to the full scale. The block takes the eight unit bits as they are, and the DEM encoder in rtl/ (doc/encoder.md) is made to choose them.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | {supply.get('tt', 3.3):g} V, from {min(supply.values()):g} V to {max(supply.values()):g} V |
| VSS | ground | 0 V, the substrate |
| IREF | reference | 40 uA sunk from this pin to VSS. The pin is VBP, the gate of every source M1, one VSG below VDD. |
| D1 to D8 | logic inputs | 0 V or VDD. D k high steers unit k to OUTP. |
| OUTP | current output | the units whose D is high, into a node between 0.5 V and 2.5 V |
| OUTN | current output | the units whose D is low, into a node between 0.5 V and 2.5 V |

## Supply and reference

The supply is 3.3 V +/- 10 %. The reference current is 40 uA, sunk from IREF, which makes an LSB of 10 uA and a full scale of 80 uA. signoff judges every row at these corners on the extracted csdac9 with wire resistance. A row with samples must hold for every mismatch sample, or for the statistic that it names.

{corner_table(c['config'])}

## Specification

Each row gives its worst value over the corners and samples that signoff ran, where that value was found, and its margin. The worst value is the one with the least margin, and a value past a limit has a negative margin. A stretch row gates nothing.

- A row with one limit takes its margin in percent of that limit.
- A row with a lower and an upper limit takes its margin against its half band, the distance from the centre of the band to either limit. The margin is the distance from the value to the nearer limit in percent of the half band, so a value at the centre has 100 % and a value at either limit has 0 %. We don't take it in percent of the limit, since that makes a value well inside a narrow band read as nearly failing.

{spec_table(c['results'])}

## Static transfer

![Transfer, INL and DNL]({image('static.png')})

The band spans the {samples} mismatch samples at each corner and the line is their median (`{command('dc')}`). The largest INL in these runs is {', '.join(f'{sim_inl[corner]:.4g} LSB at {corner}' for corner in static)}. The sign-off run gives {', '.join(f'{figure_text(at_corner(inl, corner))} LSB' for corner in static)} at the same corners, and its worst DNL is {figure_text(worst(dnl, None, c['rows_by_name']['dnl'].maximum).value)} LSB.

## Output compliance

![Unit currents against the output]({image('compliance.png')})

Each unit is steered alone into one output while that output sweeps from 0.5 V to 2.5 V, at {WORST_CORNER} without mismatch (`{command('compliance')}`). The legend gives each unit's change over the sweep in percent of its mean, the figure that the compliance row judges. The curves take steps of {CURVE_STEP} s where the bench takes 1 s, and they read the end at 2.5 V up to 0.2 nA higher, so their figures come a few thousandths of a percent under the bench's.

## Settling

![Settling of both full-scale edges]({image('settle.png')})

All eight D inputs switch together, so both outputs step by the full scale into 10 kOhm and 1 pF each (`{command('settle')}`). The grey band is 0.5 LSB, {0.5 * LSB_VOLTS * 1e3:.0f} mV, about each output's final value. The legend gives the time from the edge of D until the output stays in the band.

## Start-up

![Start-up with IREF after VDD]({image('startup.png')})

VDD rises in 100 ns at 0 with IREF off, IREF arrives 2 us later with a 100 ns edge, and the code is 8 (`{command('startup')}`). The start-up time runs from the start of the IREF edge until I(OUTP) stays within 0.5 LSB of its final value. {startup_text(c['startup'])}

## Crossings

{c['crossing_text']}

## Layout

![csdac9]({image('layout.png')})

The unit array sits on top, the eight slices stand below it in two rows of four, and the bias cell sits at the bottom (doc/layout.md).

![The array by unit]({image('array.png')})

Each segment of {c['gds']}/csdac9_array.gds is boxed in the colour of its drain net, as cusplace/check.py extracts it from the GDS. The dotted boxes are the dummies.

## Area

{c['area_table']}

The gate area of the 48 segments is {c['gate']:.1f} um^2, from blocks/csdac9/layout.py on {c['sizing']}. The cell areas come from the sign-off report.
"""
    return text


def crossing_section(crossings, rows, path, picture, link, source):
    """The datasheet's text on the crossings and what its plot drew, None where they have not been run."""
    if crossings is None:
        return f"The crossings have not been run: {path} does not exist, so this datasheet has no crossing values.", None
    drawn = plot_crossings(crossings, rows, picture, source)
    text = (f"The values come from {path}. Each row is shown at each crossing by its worst value there, "
            "with its margin taken as in the specification table.\n\n"
            f"![Margins at the crossings]({link})\n\n{crossing_table(crossings, rows)}")
    return text, drawn


def strdac16_area_table(areas):
    rows = [("strdac16_string", "the sixteen units in their resistor array and p-tap ring"),
            ("strdac16_tree", "the thirty switches and four bit inverters"),
            ("strdac16", "the whole block")]
    lines = ["| Cell | Holds | Area um^2 |", "|---|---|---|"]
    lines += [f"| {cell} | {about} | {areas[cell]:.0f} |" for cell, about in rows]
    return "\n".join(lines)


def listed(parts):
    return ", ".join(parts[:-1]) + f" and {parts[-1]}" if len(parts) > 1 else "".join(parts)


def strdac16_text(context):
    c = context
    image = lambda name: os.path.relpath(c["images"] / name, c["output"].parent)
    supply = {corner["name"]: corner["vdd"] for corner in c["config"].get("corner", [])}
    low, high, codes = strdac16_dc.VREFL, strdac16_dc.VREFH, strdac16_dc.CODES
    lsb_mv = STRDAC16_LSB_VOLTS * 1e3
    transfer = c["transfer"]
    inl = {corner: largest(transfer[corner]["inl_lsb"]) for corner in transfer}
    dnl = {corner: largest(transfer[corner]["dnl_lsb"]) for corner in transfer}
    corner, (origin, destination), took = slowest(c["times"], strdac16_settle.JUDGED)
    unjudged = unjudged_text(c["times"], strdac16_settle, "sets up the carry")
    held = [strdac16_settle.STEPS[0][0]] + [step[1] for step in strdac16_settle.STEPS]
    judged = [f"{step[0]} to {step[1]}" for step in strdac16_settle.JUDGED]
    settling = c["rows_by_name"]["settling"]
    text = f"""# strdac16 datasheet

This part is generated by `make datasheet` with the csdac9 part. It was written by `{c['command']}` at commit {c['commit']}. {tree_text(c['changed'])}

The specification values, the transfer and the areas come from the sign-off run in {c['signoff']} (its spec/values.csv and spec/table.md, its nominal dc runs in spec/dc, and its report.json, signoff {c['report']['version']}, verdict {c['report']['verdict']}). The settling curves come from the `signoff sim` runs in {sim_folder(c['sims'], 'settle', 'strdac16_')}, on the netlists that signoff extracts from {c['gds']}, and the picture from {c['gds']}/strdac16.gds.

## The block

strdac16 is a {codes}-level resistor-string DAC in the SKY130 thick-oxide devices. Sixteen equal units of res_xhigh_po in series between VREFL and VREFH make the string, and a binary switch tree puts one of its sixteen lower taps on OUT. The segments of every unit are placed point-symmetric about the centre of one resistor array, so that a linear gradient leaves the units equal (strdac16 design note, section "Layout").

The code is 8 B3 + 4 B2 + 2 B1 + B0, and OUT sits at VREFL + code x (VREFH - VREFL) / {codes}. The tree has four levels of transmission gates. B0 switches the sixteen at the taps, B1 the next eight, B2 four and B3 the last two, so every path to OUT crosses four switches. One inverter per bit makes the complement for the gates. OUT has no buffer and drives its load of 0.2 pF through the string and the tree.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | {supply.get('tt', 3.3):g} V, from {min(supply.values()):g} V to {max(supply.values()):g} V, for the switch gates and the bit inverters |
| VSS | ground | 0 V, the substrate |
| VREFH | reference | {high:g} V, the top of the string |
| VREFL | reference | {low:g} V, the bottom of the string and the level of code 0 |
| B0 to B3 | logic inputs | 0 V or VDD, the code with B0 as its LSB |
| OUT | voltage output | VREFL + code x (VREFH - VREFL) / {codes}, from {strdac16_settle.level(0):g} V to {strdac16_settle.level(codes - 1):g} V, into 0.2 pF |

## Supply and references

The supply is 3.3 V +/- 10 %. VREFH at {high:g} V and VREFL at {low:g} V set the ends of the string, which makes an LSB of {lsb_mv:g} mV. The string draws its current from VREFH, and the tree draws none at dc. signoff judges every row at these corners on the extracted strdac16 with wire resistance. A row with samples must hold for every mismatch sample.

ngspice leaves out the temperature coefficient of the res_xhigh_po body, so the string current in the specification has no temperature term. The strdac16 design note gives the current with the kit's coefficients (section "String current and temperature").

{corner_table(c['config'])}

## Specification

Each row gives its worst value over the corners and samples that signoff ran, where that value was found, and its margin, taken as in the csdac9 specification.

{spec_table(c['results'])}

## Transfer, INL and DNL

![Transfer, INL and DNL]({image('strdac16_transfer.png')})

The curves are the nominal dc runs of the sign-off run at each corner, without mismatch. The INL is taken against the line through codes 0 and {codes - 1}, and the DNL is each step over the mean step, less 1. The largest INL in these runs is {', '.join(f'{figure_text(inl[corner])} LSB at {corner}' for corner in transfer)}, and the largest DNL is {', '.join(f'{figure_text(dnl[corner])} LSB at {corner}' for corner in transfer)}. The rows inl and dnl judge the mismatch samples, whose worst the specification gives.

## Settling

![Settling of the judged steps]({image('strdac16_settle.png')})

The bits step through the codes {listed([str(code) for code in held])}, each held for {strdac16_settle.HOLD * 1e9:g} ns after an edge of 1 ns, and OUT drives 0.2 pF (`{sim_command('settle', c['sims'], STRDAC16_CONFIG, 'strdac16_')}`). The settling row judges the steps {listed(judged)}, each from the start of its edge until OUT stays within 0.5 LSB, {0.5 * lsb_mv:g} mV, of the new code's ideal level. The steps 7 to 8 and 8 to 7 are the mid-scale carry, in which every bit changes and the tree's inner nodes share the charge of the last code with OUT.

The grey band is 0.5 LSB and the dotted line the limit of {figure_text(settling.maximum)} ns. The legend gives each step's settling time. The slowest judged step in these runs is {origin} to {destination} at {corner}, {took * 1e9:.1f} ns.{unjudged}

## Layout

![strdac16]({image('strdac16_layout.png')})

The string stands over the switch tree. VREFH, VDD and VSS have their pads on the left, VREFL and the bits on the right, and OUT below the middle of the tree (strdac16 design note, section "Layout").

## Area

{strdac16_area_table(c['report']['areas'])}

The cell areas come from the sign-off report.
"""
    return text


def csdac6s_area_table(areas, counts):
    segments = sum(counts.values())
    rows = [("csdac6s_array", f"the {segments} segments of the units and the reference, the core dummy and the "
                              "ring of dummies"),
            ("csdac6s", "the array, the ten slices and the bias cell")]
    lines = ["| Cell | Holds | Area um^2 |", "|---|---|---|"]
    lines += [f"| {cell} | {about} | {areas[cell]:.0f} |" for cell, about in rows]
    return "\n".join(lines)


def unjudged_text(times, post, role):
    """A sentence on each step of a settle bench that no row judges, with what it does and its slowest time."""
    text = ""
    for step in post.STEPS:
        if step not in post.JUDGED:
            corner, (origin, destination), took = slowest(times, [step])
            text += (f" The step from {origin} to {destination} only {role}, and no row judges it. "
                     f"It takes up to {took * 1e9:.1f} ns, at {corner}.")
    return text


def csdac6s_text(context):
    c = context
    image = lambda name: os.path.relpath(c["images"] / name, c["output"].parent)
    supply = {corner["name"]: corner["vdd"] for corner in c["config"].get("corner", [])}
    counts = csdac6s_sizing.units()
    lsb_ua = csdac6s_sizing.LSB_CURRENT * 1e6
    weight, unary, binary = csdac6s_dc.UNARY_WEIGHT, csdac6s_dc.UNARY, csdac6s_dc.BINARY
    codes = csdac6s_dc.CODES
    transfer = c["transfer"]
    inl = {corner: largest(transfer[corner]["inl_lsb"]) for corner in transfer}
    dnl = {corner: largest(transfer[corner]["dnl_lsb"]) for corner in transfer}
    post = csdac6s_settle
    corner, (origin, destination), took = slowest(c["times"], post.JUDGED)
    held = [post.STEPS[0][0]] + [step[1] for step in post.STEPS]
    judged = [f"{step[0]} to {step[1]}" for step in post.JUDGED]
    carry = [step for step in post.JUDGED if abs(step[1] - step[0]) == 1]
    below = min(carry[0])
    settling = c["rows_by_name"]["settling"]
    if c["crossings"] is None:
        not_run = (f"\n\nThe crossings of {CSDAC6S_CROSSING_CONFIG} were not run for this datasheet, since "
                   f"{c['crossing_path']} does not exist.")
        crossings = ""
    else:
        not_run = ""
        crossings = (f"\n\n## Crossings\n\nThe dc bench runs once without mismatch at each crossing of "
                     f"{CSDAC6S_CROSSING_CONFIG} (`make crossings-csdac6s`). {c['crossing_text']}")
    text = f"""# csdac6s datasheet

This part is generated by `make datasheet` with the csdac9 and strdac16 parts. It was written by `{c['command']}` at commit {c['commit']}. {tree_text(c['changed'])}

The specification values, the transfer, the settling curves and the areas come from the sign-off run in {c['signoff']} (its spec/values.csv and spec/table.md, its dc runs of the mismatch samples in spec/dc, its nominal settle runs in spec/settle, and its report.json, signoff {c['report']['version']}, verdict {c['report']['verdict']}). The layout pictures come from {c['gds']}/csdac6s.gds and {c['gds']}/csdac6s_array.gds.

## The block

csdac6s is a 6-bit segmented current-steering DAC in the SKY130 thick-oxide devices. Seven unary units of {weight} LSB and three binary units of 1, 2 and 4 LSB steer their current to OUTP or to OUTN. The LSB is {lsb_ua:g} uA, so the output takes {codes} levels from 0 to {(codes - 1) * lsb_ua:g} uA. Every unit is built from source segments of {lsb_ua:g} uA in one common-centroid array with the reference, and each unit has a slice with its cascode, its two switches and their drivers. The reference of {counts['reference']} segments mirrors IREF, and a bias cell sets the cascode gate.

The code is {weight} m + b. The unary inputs go high in thermometer order, T1 to Tm high and the others low, and L0 to L{binary - 1} carry the bits of b. A high input sends its unit to OUTP and a low one to OUTN, so OUTP and OUTN always add up to the full scale. The decoder in rtl/seg_decoder.v turns a 6-bit binary code into T1 to T{unary} and L0 to L{binary - 1}.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | {supply.get('tt', 3.3):g} V, from {min(supply.values()):g} V to {max(supply.values()):g} V |
| VSS | ground | 0 V, the substrate |
| IREF | reference input | {csdac6s_sizing.REFERENCE_CURRENT * 1e6:g} uA sunk from this pin to VSS. The pin is the gate line of every source segment, one VSG below VDD. |
| T1 to T{unary} | logic inputs | 3.3 V CMOS levels. T k high steers unary unit k, {weight} LSB, to OUTP. |
| L0 to L{binary - 1} | logic inputs | 3.3 V CMOS levels. L k high steers the binary unit of 2^k LSB to OUTP. |
| OUTP | current output | the units whose input is high, into a node between 0.5 V and 2.5 V |
| OUTN | current output | the units whose input is low, into a node between 0.5 V and 2.5 V |

## Supply and reference

The supply is 3.3 V +/- 10 %. The reference current is {csdac6s_sizing.REFERENCE_CURRENT * 1e6:g} uA, sunk from IREF, which makes an LSB of {lsb_ua:g} uA and a full scale of {(codes - 1) * lsb_ua:g} uA. signoff judges every row at these corners on the extracted csdac6s with wire resistance. A row with samples must hold for every mismatch sample.

{corner_table(c['config'])}

## Specification

Each row gives its worst value over the corners and samples that signoff ran, where that value was found, and its margin, taken as in the csdac9 specification.

{spec_table(c['results'])}{not_run}

## Transfer, INL and DNL

![Transfer, INL and DNL]({image('csdac6s_transfer.png')})

The band spans the {c['samples']} mismatch samples of the sign-off run at each corner and the line is their median. The dc bench holds both outputs at 1.5 V and reads I(OUTP) in {csdac6s_dc.STATES} states, with every unit off, with L0, L1 and L2 alone, and with T1 to Tm on for m = 1 to {unary}. A unit's current does not depend on the others while both outputs are held, so the {codes} codes are built from these states. The INL is taken against the line through codes 0 and {codes - 1}, and the DNL is each step over the mean step, less 1. The largest INL in these runs is {', '.join(f'{figure_text(inl[corner])} LSB at {corner}' for corner in transfer)}, and the largest DNL is {', '.join(f'{figure_text(dnl[corner])} LSB at {corner}' for corner in transfer)}. The specification gives the worst of each over the three corners.

## Settling

![Settling of the judged steps]({image('csdac6s_settle.png')})

The inputs step through the codes {listed([str(code) for code in held])}, each held for {post.HOLD * 1e9:g} ns after an edge of 1 ns, and each output drives {post.LOAD / 1e3:g} kOhm and 1 pF. The curves are the nominal settle runs of the sign-off run. The settling row judges the steps {listed(judged)}, each from the start of its edge until OUTP and OUTN both stay within 0.5 LSB, {post.BAND * 1e3:g} mV, of their values at the end of the hold. The steps {below} to {below + 1} and {below + 1} to {below} are the carry, in which T{(below + 1) // weight} and every binary unit switch.

The solid lines are OUTP and the dashed lines OUTN. The grey band is 0.5 LSB and the dotted line the limit of {figure_text(settling.maximum)} ns. The legend gives each step's settling time, the later of the two outputs. The slowest judged step in these runs is {origin} to {destination} at {corner}, {took * 1e9:.1f} ns.{unjudged_text(c['times'], post, 'links the carry steps to the full-scale steps')}{crossings}

## Layout

![csdac6s]({image('csdac6s_layout.png')})

The unit array sits on top, the ten slices stand below it in two rows, T1 to T5 above and T6, T7, L2, L1 and L0 below, and the bias cell sits at the bottom. The inputs, IREF, VSS and VDD have their pads on the left, and OUTP and OUTN on the right (csdac6s design note, section "Layout").

![The array by unit]({image('csdac6s_array.png')})

Each segment of {c['gds']}/csdac6s_array.gds is boxed in the colour of its drain net, CASCODE_SOURCE_T1 to CASCODE_SOURCE_L2 or CASCODE_SOURCE_REFERENCE, as cusplace/check.py extracts it from the GDS. The dotted boxes are the dummies of the ring and the core dummy, which shares its pair of positions with L0 (csdac6s design note, section "The unit array").

## Area

{csdac6s_area_table(c['report']['areas'], counts)}

The cell areas come from the sign-off report.
"""
    return text


# PARTS

def split_parts(text, path):
    """The parts of a written datasheet by block, each from its title on."""
    chunks = re.split(r"(?m)^(?=# \S+ datasheet$)", text)
    if chunks[0].strip():
        raise DatasheetError(f"{path} does not start with the title of a part, so its parts can't be told apart")
    found = {}
    for chunk in chunks[1:]:
        name = chunk.split()[1]
        if name not in PARTS or name in found:
            raise DatasheetError(f"{path} holds a part {name} that the datasheet does not write once")
        found[name] = chunk.rstrip("\n") + "\n"
    return found


def kept_parts(output, written):
    """The parts of output that this run does not write, as they stand."""
    output = Path(output)
    if set(written) == set(PARTS) or not output.exists():
        return {}
    return {name: text for name, text in split_parts(output.read_text(), output).items() if name not in written}


# MAIN

def csdac9_part(arguments, scratch, stamped):
    config = load_config(arguments.config)
    rows = spec_rows(config)
    values = read_values(Path(arguments.signoff) / "spec/values.csv", rows)
    table = read_status(Path(arguments.signoff) / "spec/table.md")
    found = results(rows, values, table)
    report = read_report(Path(arguments.signoff) / "report.json")
    crossings = read_crossings(arguments.crossings, rows)
    sims = Path(arguments.sims)
    by_name = {row.name: row for row in rows}
    curves = static_curves(sims / "dc/spec/dc", by_name["inl"].samples)
    transients = {
        "settle": transient_runs(sims / "settle/spec/settle", settle_post.FILE_NAME,
                                 ["time", "v(outp)", "v(outn)", "v(d)"]),
        "startup": transient_runs(sims / "startup/spec/startup", startup_post.FILE_NAME,
                                  ["time", "i(voutp)", "i(viref)"]),
    }
    compliance_run = bench_runs(sims / "compliance/spec/compliance", f"{WORST_CORNER}_step_{CURVE_STEP}", 0)[0]
    compliance = compliance_run / compliance_post.FILE_NAME
    figures = area_figures(arguments.sizing)
    gate, areas = area_table(report["areas"], figures)
    output, images = Path(arguments.output), Path(arguments.images)
    where = stamped["where"]
    static = plot_static(curves, scratch / "static.png", f"{sim_command('dc', sims)}, commit {where}")
    plot_compliance(compliance, scratch / "compliance.png", f"{sim_command('compliance', sims)}, commit {where}")
    plot_settling(transients["settle"], scratch / "settle.png", f"{sim_command('settle', sims)}, commit {where}")
    startup = plot_startup(transients["startup"], scratch / "startup.png",
                           f"{sim_command('startup', sims)}, commit {where}")
    crossing_text, _ = crossing_section(crossings, rows, arguments.crossings, scratch / "crossings.png",
                                        os.path.relpath(images / "crossings.png", output.parent),
                                        f"{arguments.crossings}, commit {where}")
    gds = Path(arguments.gds)
    picture_top(gds / "csdac9.gds", scratch / "layout.png", f"{gds}/csdac9.gds, commit {where}")
    picture_array(gds / "csdac9_array.gds", scratch / "array.png", f"{gds}/csdac9_array.gds, commit {where}")
    context = {"config": config, "results": found, "values": values, "rows_by_name": by_name, "report": report,
               "commit": stamped["commit"], "changed": stamped["changed"], "signoff": arguments.signoff,
               "sims": arguments.sims, "gds": arguments.gds, "sizing": arguments.sizing, "static": static,
               "curves": curves, "crossing_text": crossing_text, "startup": startup, "area_table": areas,
               "gate": gate, "images": images, "output": output, "command": stamped["command"]}
    return csdac9_text(context)


def signoff_results(config_path, signoff, cells):
    """A block's configuration, rows, results and report from its sign-off run, whose settling row needs a maximum."""
    config = load_config(config_path)
    rows = spec_rows(config)
    values = read_values(signoff / "spec/values.csv", rows)
    found = results(rows, values, read_status(signoff / "spec/table.md"))
    report = read_report(signoff / "report.json", cells)
    by_name = {row.name: row for row in rows}
    if "settling" not in by_name or by_name["settling"].maximum is None:
        raise DatasheetError(f"{config_path} has no settling row with a maximum")
    return {"config": config, "rows": rows, "results": found, "report": report, "rows_by_name": by_name}


def strdac16_part(arguments, scratch, stamped):
    signoff = Path(arguments.strdac16_signoff)
    read = signoff_results(arguments.strdac16_config, signoff, STRDAC16_CELLS)
    curves = static_curves(signoff / "spec/dc", 0, CORNERS, strdac16_dc.read_outputs, strdac16_dc.OUT_FILE)
    sims = Path(arguments.sims)
    runs = transient_runs(sim_folder(sims, "settle", "strdac16_") / "spec/settle", strdac16_settle.FILE_NAME,
                          strdac16_settle.COLUMNS)
    where = stamped["where"]
    transfer = plot_static(curves, scratch / "strdac16_transfer.png",
                           f"nominal dc runs of {signoff}, commit {where}", ("V(OUT)", "V", 1))
    times = step_times(runs)
    plot_steps(runs, times, scratch / "strdac16_settle.png",
               f"{sim_command('settle', sims, STRDAC16_CONFIG, 'strdac16_')}, commit {where}",
               read["rows_by_name"]["settling"].maximum)
    gds = Path(arguments.gds)
    picture_top(gds / "strdac16.gds", scratch / "strdac16_layout.png", f"{gds}/strdac16.gds, commit {where}")
    context = read | {"commit": stamped["commit"], "changed": stamped["changed"], "signoff": signoff, "sims": sims,
                      "gds": gds, "transfer": transfer, "times": times, "images": Path(arguments.images),
                      "output": Path(arguments.output), "command": stamped["command"]}
    return strdac16_text(context)


def csdac6s_transfer(path):
    """I(OUTP) in A at codes 0 to 63, built from the states of csdac6s's dc bench."""
    return csdac6s_dc.transfer(csdac6s_dc.read_states(path))


def csdac6s_part(arguments, scratch, stamped):
    signoff = Path(arguments.csdac6s_signoff)
    read = signoff_results(arguments.csdac6s_config, signoff, CSDAC6S_CELLS)
    if "inl" not in read["rows_by_name"]:
        raise DatasheetError(f"{arguments.csdac6s_config} has no inl row to give the samples of the dc runs")
    samples = read["rows_by_name"]["inl"].samples
    curves = static_curves(signoff / "spec/dc", samples, CORNERS, csdac6s_transfer, csdac6s_dc.STATES_FILE)
    runs = transient_runs(signoff / "spec/settle", csdac6s_settle.FILE_NAME, csdac6s_settle.COLUMNS)
    crossings = read_crossings(arguments.csdac6s_crossings, read["rows"])
    output, images = Path(arguments.output), Path(arguments.images)
    where = stamped["where"]
    transfer = plot_static(curves, scratch / "csdac6s_transfer.png", f"dc runs of {signoff}, commit {where}")
    times = step_times(runs, csdac6s_settle)
    plot_steps(runs, times, scratch / "csdac6s_settle.png", f"nominal settle runs of {signoff}, commit {where}",
               read["rows_by_name"]["settling"].maximum, CSDAC6S_STEPS)
    picture = CROSSING_PICTURES["csdac6s"]
    crossing_text, _ = crossing_section(crossings, read["rows"], arguments.csdac6s_crossings, scratch / picture,
                                        os.path.relpath(images / picture, output.parent),
                                        f"{arguments.csdac6s_crossings}, commit {where}")
    gds = Path(arguments.gds)
    picture_top(gds / "csdac6s.gds", scratch / "csdac6s_layout.png", f"{gds}/csdac6s.gds, commit {where}")
    picture_array(gds / "csdac6s_array.gds", scratch / "csdac6s_array.png", f"{gds}/csdac6s_array.gds, commit {where}",
                  CSDAC6S_ARRAY_WIDTH)
    context = read | {"commit": stamped["commit"], "changed": stamped["changed"], "signoff": signoff, "gds": gds,
                      "samples": samples, "transfer": transfer, "times": times, "crossings": crossings,
                      "crossing_text": crossing_text, "crossing_path": arguments.csdac6s_crossings, "images": images,
                      "output": output, "command": stamped["command"]}
    return csdac6s_text(context)


def generate(arguments):
    output, images = Path(arguments.output), Path(arguments.images)
    chosen = arguments.only or list(PARTS)
    kept = kept_parts(output, chosen)
    commit, changed = stamp(output, images)
    stamped = {"commit": commit, "changed": changed, "where": f"{commit}{' with changes' if changed else ''}",
               "command": " ".join(["python3 doc/datasheet.py", *arguments.given]).strip()}
    makers = {"csdac9": csdac9_part, "strdac16": strdac16_part, "csdac6s": csdac6s_part}
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        written = {name: makers[name](arguments, scratch, stamped) for name in PARTS if name in chosen}
        large = [f"{path.name} ({path.stat().st_size} bytes)" for path in scratch.glob("*.png")
                 if path.stat().st_size > LARGEST_IMAGE]
        if large:
            raise DatasheetError(f"pictures over {LARGEST_IMAGE} bytes: {', '.join(large)}")
        images.mkdir(parents=True, exist_ok=True)
        for name, picture in CROSSING_PICTURES.items():
            stale = images / picture
            if name in written and not (scratch / picture).exists() and stale.exists():
                stale.unlink()
        for picture in sorted(scratch.glob("*.png")):
            shutil.copyfile(picture, images / picture.name)
    parts = kept | written
    output.write_text("\n".join(parts[name] for name in PARTS if name in parts))
    return output, sorted(images.glob("*.png"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--signoff", default=str(SIGNOFF), help="folder of the last signoff run")
    parser.add_argument("--strdac16-config", default=str(STRDAC16_CONFIG))
    parser.add_argument("--strdac16-signoff", default=str(STRDAC16_SIGNOFF),
                        help="folder of strdac16's last signoff run")
    parser.add_argument("--csdac6s-config", default=str(CSDAC6S_CONFIG))
    parser.add_argument("--csdac6s-signoff", default=str(CSDAC6S_SIGNOFF), help="folder of csdac6s's last signoff run")
    parser.add_argument("--csdac6s-crossings", default=str(CSDAC6S_CROSSINGS))
    parser.add_argument("--only", action="append", choices=PARTS,
                        help="write this block's part alone and keep the others as they stand in the output")
    parser.add_argument("--sims", default=str(SIMS), help="folder of the datasheet's signoff sim runs")
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--images", default=str(IMAGES))
    arguments = parser.parse_args(argv)
    arguments.given = argv
    try:
        output, pictures = generate(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    print(f"wrote {output} and {len(pictures)} pictures in {arguments.images}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
