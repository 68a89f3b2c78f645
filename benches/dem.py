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

# The eight unit currents of the sample, measured as the dc bench measures them.
DECK = """* csdac9 unit currents for the DEM loop
.include {header}
.include {netlist}
.option klu

vdd vdd 0 {{vdd}}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* CODE
vcode code 0 0
{inputs}

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
dc vcode 0 8 1
set wr_singlescale
set wr_vecnames
wrdata {currents} i(voutp)
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this through signoff, or give --currents")
    return value


def simulate(folder):
    """Runs the unit-current deck in folder and returns the path of its wrdata file."""
    inputs = "\n".join(f"bd{unit} d{unit} 0 v = v(code) > {unit - 0.5} ? {{vdd}} : 0" for unit in range(1, 9))
    deck = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       inputs=inputs, currents=dc_post.FILE_NAME)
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
