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

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import compliance_post
import dc_post
import settle_post
import startup_post
from wrdata import BenchError, read_run


def bench_module(name, path):
    specification = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# strdac16's post scripts have the same module names as csdac9's, so they are loaded by path.
strdac16_dc = bench_module("strdac16_dc_post", "benches/strdac16/dc_post.py")
strdac16_settle = bench_module("strdac16_settle_post", "benches/strdac16/settle_post.py")

CONFIG = Path("signoff/csdac9.toml")
SIGNOFF = Path("build/signoff/csdac9")
STRDAC16_CONFIG = Path("signoff/strdac16.toml")
STRDAC16_SIGNOFF = Path("build/signoff/strdac16")
PARTS = ("csdac9", "strdac16")
SIMS = Path("build/datasheet")
CROSSINGS = Path("doc/crossings_values.csv")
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
# Time shown before and after each judged edge of the strdac16 settle bench, in s
STEP_WINDOW = (-5e-9, 40e-9)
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


def step_times(runs):
    """The settling time in s of every step of the strdac16 settle bench at each corner."""
    return {corner: measured(strdac16_settle.settle_times, rows) for corner, rows in runs.items()}


def plot_steps(runs, times, path, source, limit_ns):
    """OUT of strdac16 around each judged step at each corner, and its distance from the new code's level, with
    the settling times of step_times; returns what it drew."""
    plt = pyplot()
    judged = strdac16_settle.JUDGED
    figure, axes = plt.subplots(2, len(judged), figsize=(10, 5.4), layout="constrained", sharex=True)
    drawn = {}
    for corner, rows in runs.items():
        drawn[corner] = {}
        for column, step in enumerate(judged):
            start = strdac16_settle.step_start(step)
            window = [row for row in rows if start + STEP_WINDOW[0] <= row[0] <= start + STEP_WINDOW[1]]
            x = [(row[0] - start) * 1e9 for row in window]
            volts = [row[1] for row in window]
            error = [(volt - strdac16_settle.level(step[1])) / STRDAC16_LSB_VOLTS for volt in volts]
            took = 1e9 * times[corner][step]
            axes[0][column].plot(x, volts, color=COLOURS.get(corner), linewidth=1, label=f"{corner}, {took:.1f} ns")
            axes[1][column].plot(x, error, color=COLOURS.get(corner), linewidth=1)
            drawn[corner][step] = {"time_ns": x, "volts": volts, "error_lsb": error, "settle_ns": took}
    for column, (origin, destination) in enumerate(judged):
        axes[0][column].set(title=f"code {origin} to {destination}")
        axes[0][column].legend(fontsize=7, title="settling time")
        axes[1][column].axhspan(-0.5, 0.5, color="0.85", zorder=0)
        axes[1][column].axvline(limit_ns, color="black", linestyle=":", linewidth=0.8)
        axes[1][column].set(xlabel="time from the edge of B ns", ylim=(-3, 3))
    axes[0][0].set_ylabel("V(OUT) V")
    axes[1][0].set_ylabel("from the new level, LSB")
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
    """1 to 8 for the drains CASCODE_SOURCE1 to 8, R for the reference's."""
    digits = re.search(r"(\d+)$", name)
    if digits:
        return digits.group(1)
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
    return groups, dummies


def picture_array(gds, path, source):
    """The array as drawn, each segment boxed in its unit's colour; returns the boxes drawn."""
    plt = pyplot()
    groups, dummies = array_units(gds)
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "array.png"
        box = render(gds, raw, 720)
        image = plt.imread(raw)[:, :, :3]
    faded = 0.45 * image + 0.55
    figure, axis = plt.subplots(figsize=(9.5, 6.6 * box.height() / box.width() + 0.4), layout="constrained")
    axis.imshow(faded, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    # Leave out tab10's grey, which the reference takes.
    palette = [colour for index, colour in enumerate(plt.get_cmap("tab10").colors) if index != 7]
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
        axis.plot([], [], "s", color=colour, alpha=0.6, label=f"{name}, {len(groups[label])} segments")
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
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {figure_text(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {figure_text(row.maximum)}")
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
    others = [step for step in strdac16_settle.STEPS if step not in strdac16_settle.JUDGED]
    unjudged = ""
    for step in others:
        other_corner, (other_origin, other_destination), other_took = slowest(c["times"], [step])
        unjudged += (f" The step from {other_origin} to {other_destination} only sets up the carry, and no row "
                     f"judges it. It takes up to {other_took * 1e9:.1f} ns, at {other_corner}.")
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


def strdac16_part(arguments, scratch, stamped):
    config = load_config(arguments.strdac16_config)
    rows = spec_rows(config)
    signoff = Path(arguments.strdac16_signoff)
    values = read_values(signoff / "spec/values.csv", rows)
    found = results(rows, values, read_status(signoff / "spec/table.md"))
    report = read_report(signoff / "report.json", STRDAC16_CELLS)
    by_name = {row.name: row for row in rows}
    if "settling" not in by_name or by_name["settling"].maximum is None:
        raise DatasheetError(f"{arguments.strdac16_config} has no settling row with a maximum")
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
               by_name["settling"].maximum)
    gds = Path(arguments.gds)
    picture_top(gds / "strdac16.gds", scratch / "strdac16_layout.png", f"{gds}/strdac16.gds, commit {where}")
    context = {"config": config, "results": found, "rows_by_name": by_name, "report": report,
               "commit": stamped["commit"], "changed": stamped["changed"], "signoff": signoff, "sims": sims,
               "gds": gds, "transfer": transfer, "times": times, "images": Path(arguments.images),
               "output": Path(arguments.output), "command": stamped["command"]}
    return strdac16_text(context)


def generate(arguments):
    output, images = Path(arguments.output), Path(arguments.images)
    chosen = arguments.only or list(PARTS)
    kept = kept_parts(output, chosen)
    commit, changed = stamp(output, images)
    stamped = {"commit": commit, "changed": changed, "where": f"{commit}{' with changes' if changed else ''}",
               "command": " ".join(["python3 doc/datasheet.py", *arguments.given]).strip()}
    makers = {"csdac9": csdac9_part, "strdac16": strdac16_part}
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        written = {name: makers[name](arguments, scratch, stamped) for name in PARTS if name in chosen}
        large = [f"{path.name} ({path.stat().st_size} bytes)" for path in scratch.glob("*.png")
                 if path.stat().st_size > LARGEST_IMAGE]
        if large:
            raise DatasheetError(f"pictures over {LARGEST_IMAGE} bytes: {', '.join(large)}")
        images.mkdir(parents=True, exist_ok=True)
        stale = images / "crossings.png"
        if "csdac9" in written and not (scratch / "crossings.png").exists() and stale.exists():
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
