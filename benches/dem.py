import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import dc_post  # noqa: E402
from cusplace.dem.loop import LoopError, inband_gain_db  # noqa: E402
from wrdata import BenchError  # noqa: E402

# The eight unit currents of the sample, from the dc bench's own deck on signoff's header and netlist.
DC_DECK = ROOT / "benches" / "dc.sp"


def unit_deck(header, netlist):
    """benches/dc.sp with the sample's models, parameters and extracted csdac9 in place of its own."""
    lines = []
    for line in DC_DECK.read_text().splitlines():
        if line.startswith(".lib "):
            line = f".include {header}"
        elif line.startswith(".include "):
            line = f".include {netlist}"
        elif line.startswith(".param vdd"):
            continue
        lines.append(line)
    if not any(line.startswith("wrdata") for line in lines):
        raise BenchError(f"{DC_DECK} writes no currents")
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this through signoff, or give --currents")
    return value


def simulate(folder):
    """Runs the unit-current deck in folder and returns the path of its wrdata file."""
    deck = unit_deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    (folder / "units.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError("the unit-current deck ran out of time") from None
    (folder / "units.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on the unit-current deck with exit code {done.returncode}")
    return folder / dc_post.FILE_NAME


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band gain of the tree encoder over thermometer selection.")
    parser.add_argument("--currents", help="a dc wrdata file of I(OUTP) at codes 0 to 8, in place of a simulation")
    arguments = parser.parse_args(argv)
    try:
        if arguments.currents:
            path = Path(arguments.currents)
        else:
            path = simulate(Path(os.environ.get("SIGNOFF_DIR", ".")))
        values = dc_post.figures(dc_post.read_currents(path))
        units = [values[f"unit{unit}_ua"] for unit in range(1, 9)]
        gain = inband_gain_db(units)
    except (BenchError, LoopError) as error:
        print(f"dem: {error}", file=sys.stderr)
        return 1
    print(f"inband_gain_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
