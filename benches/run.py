import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks.csdac9.sizing import CORNERS, SizingError, kit_library, ngspice, printed  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "csdac9.spice"
POSTS = {"dc": "dc_post.py", "startup": "startup_post.py", "compliance": "compliance_post.py", "settle": "settle_post.py"}
OWN_LINE = re.compile(r"(?i)^\s*(\.lib\s.*sky130\.lib\.spice|\.include\s.*build/spice/|\.param\s+vdd\s*=|\.temp\b|\.option\s+seed)")


def corner_deck(deck_text, corner, netlist=NETLIST, seed=None):
    """The deck as signoff runs it: the corner's models, temperature, supply and seed, and the given netlist."""
    lines = deck_text.split("\n")
    section = corner.process + ("_mm" if seed else "")
    header = [lines[0], f".lib {kit_library()} {section}", f".option seed={seed or 1}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join(header + [line for line in lines[1:] if not OWN_LINE.match(line)])


def run(bench, corner_name, folder, seed=None, netlist=NETLIST, deck=None):
    """One run of a bench and its post script. Returns the printed figures."""
    corner = CORNERS[corner_name]
    deck_path = Path(deck or ROOT / "benches" / f"{bench}.sp")
    log = ngspice(corner_deck(deck_path.read_text(), corner, netlist, seed), folder)
    values = printed(log)
    if bench in POSTS:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / POSTS[bench])], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            raise SizingError(f"{POSTS[bench]} failed in {folder}: {done.stderr.strip()}")
        values |= printed(done.stdout)
    return values


def summary(results):
    names = sorted({name for values in results for name in values})
    lines = []
    for name in names:
        column = [values[name] for values in results if name in values]
        mean = sum(column) / len(column)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in column) / (len(column) - 1)) if len(column) > 1 else 0.0
        ratio = f"{sigma / abs(mean):.5f}" if mean else "n/a"
        lines.append(f"{name:16s} min {min(column):.6g} max {max(column):.6g} mean {mean:.6g} sigma/mean {ratio}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a csdac9 bench on the schematic at a corner.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples with seeds 1 to N, 0 for none")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "benches"))
    arguments = parser.parse_args(argv)
    base = Path(arguments.folder) / arguments.bench / arguments.corner
    seeds = list(range(1, arguments.samples + 1)) or [None]
    try:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            jobs = [pool.submit(run, arguments.bench, arguments.corner, base / f"sample{seed or 0}", seed) for seed in seeds]
            results = [job.result() for job in jobs]
    except SizingError as error:
        print(f"run failed: {error}", file=sys.stderr)
        return 1
    for seed, values in zip(seeds, results):
        print(f"{arguments.corner} sample {seed or 0}: " + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
    if len(results) > 1:
        print(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
