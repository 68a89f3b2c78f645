import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

import dc_post  # noqa: E402

HERE = Path(__file__).resolve().parent
FIGURES = HERE / "before.csv"
# The benches as they stood before they were made cheaper, at this commit.
BEFORE = "edca7ee"
REPLACED = ("benches/dc.sp", "benches/compliance.sp", "benches/compliance_post.py", "benches/settle.sp",
            "benches/startup.sp", "benches/dem.py", "signoff/csdac9.toml")
COPIED = ("benches", "blocks", "cusplace", "signoff", "build/gds", "build/spice", "pyproject.toml", "Makefile")
# Each call of signoff sim extracts csdac9 once, so the two calls run side by side. A call is its
# configuration, its benches and its number of samples.
CALLS = {"nominal": ("signoff/csdac9.toml", ("dc", "compliance", "settle", "startup"), "0"),
         "samples": ("signoff/csdac9.toml", ("dc", "compliance", "dem"), "2")}
RUNS = {"ss_hot": "nominal", "ss_hot_sample_1": "samples"}
COLUMNS = ["bench", "run", "figure", "value"]


class RecordError(Exception):
    pass


# FIGURES OF A RUN

def printed(path):
    """The name = value lines of a post script's log."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            if not (equals and name.isidentifier() and math.isfinite(float(value))):
                raise ValueError(line)
        except ValueError:
            raise RecordError(f"{path} line {number} is not 'name = number'") from None
        values[name] = float(value)
    if not values:
        raise RecordError(f"{path} prints no figure")
    return values


def run_figures(folder, bench):
    """A bench's figures in one run folder; the dc figures at full precision from its data file."""
    # The dem bench before was a command of its own, whose log is command.log.
    log = folder / "post.log"
    values = printed(log if log.exists() or not (folder / "command.log").exists() else folder / "command.log")
    if bench == "dc":
        values.update(dc_post.figures(dc_post.read_currents(folder / dc_post.FILE_NAME)))
    return values


def collect(outputs, calls=CALLS):
    """(bench, run, figure, value) of every bench at ss_hot and its first sample, from signoff sim folders."""
    rows = []
    for run, call in RUNS.items():
        for bench in calls[call][1]:
            folder = outputs[call] / "spec" / bench / run
            if not folder.is_dir():
                raise RecordError(f"{folder} is missing")
            for name, value in run_figures(folder, bench).items():
                rows.append((bench, run, name, value))
    return rows


def simulate(project, out, calls=CALLS):
    """Runs the calls of signoff sim in project and returns their output folders."""
    outputs = {call: out / call for call in calls}

    def call(name):
        config, benches, samples = calls[name]
        return subprocess.run(["signoff", "sim", config, *benches, "--corner", "ss_hot", "--samples", samples,
                               "-j", "1", "--out", str(outputs[name])], cwd=project, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        done = dict(zip(calls, pool.map(call, calls)))
    for name, result in done.items():
        if result.returncode != 0:
            raise RecordError(f"signoff sim ({name}) failed:\n{result.stdout}{result.stderr}")
    return outputs


# OLD BENCHES IN A COPY

def old_project(folder):
    """A copy of the project and its built views, with the benches of BEFORE in place of today's."""
    for part in COPIED:
        source = ROOT / part
        if not source.exists():
            raise RecordError(f"{source} is missing: run make first")
        if source.is_dir():
            shutil.copytree(source, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / part)
    for path in REPLACED:
        done = subprocess.run(["git", "show", f"{BEFORE}:{path}"], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"git has no {path} at {BEFORE}: {done.stderr.strip()}")
        (folder / path).write_text(done.stdout)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the benches of before they were made cheaper.")
    parser.add_argument("--output", default=str(FIGURES))
    arguments = parser.parse_args(argv)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            rows = collect(simulate(old_project(scratch / "project"), scratch / "runs"))
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# Written by python3 tests/cases/bench_comparison/record.py: the benches of {BEFORE} "
                     f"on the csdac9 built at {head.stdout.strip() or 'an unknown commit'}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for bench, run, name, value in rows:
            writer.writerow([bench, run, name, f"{value:.10g}"])
    print(f"wrote {arguments.output}, {len(rows)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
