import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
BUILD_PARTS = ("blocks", "cusplace", "benches", "signoff", "Makefile", "pyproject.toml")


def copy_project(folder):
    """What a build of the project reads, copied into folder, as a place to plant a fault."""
    for part in BUILD_PARTS:
        if (ROOT / part).is_dir():
            shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(ROOT / part, folder / part)
    return folder


FIGURES = []


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice on the kit's models (one thread per run)")
    config.addinivalue_line("markers", "slow: 40 mismatch samples under signoff sim")
    config.addinivalue_line("markers", "strdac16_bench: the strdac16 benches on the extracted block against the "
                                       "sizing, which make signoff-strdac16 runs after its sign-off in place of "
                                       "make test")


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("measured figures")
        for line in FIGURES:
            terminalreporter.write_line(line)


@pytest.fixture
def figure():
    """Records a measured line for the run's summary, so that CI prints it."""
    return FIGURES.append


@pytest.fixture(scope="session")
def design(tmp_path_factory):
    """Sizing and schematic made afresh in a folder of this session."""
    from blocks.csdac9 import schematic, sizing

    folder = tmp_path_factory.mktemp("design")
    record = sizing.size(folder / "sizing")
    (folder / "sizing.json").write_text(json.dumps(record))
    schematic.write_all(folder / "sizing.json", folder / "spice")
    return {"record": record, "netlist": folder / "spice" / "csdac9.spice", "folder": folder}


SCHEMATIC_POINT = """* csdac9 operating point on the schematic at {corner}
.lib {library} {process}
.temp {temp:g}
.include {netlist}
vdd vdd 0 {vdd:g}
vss vss 0 0
iref iref vss 40u
voutp outp 0 2.5
voutn outn 0 2.5
vd d 0 {vdd:g}
xdut vdd vss iref d d d d d d d d outp outn csdac9
.control
op
let vsd_unit1 = v(vdd) - v(xdut.cascode_source1)
let vsd_unit8 = v(vdd) - v(xdut.cascode_source8)
let vsd_reference = v(vdd) - v(xdut.cascode_source_reference)
let vsg_source = v(vdd) - v(iref)
let vdsat_source = @m.xdut.xarray.xu1_1.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let gm_source = @m.xdut.xarray.xu1_1.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id_source = @m.xdut.xarray.xu1_1.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
let output_current = i(voutp)
print vsd_unit1 vsd_unit8 vsd_reference vsg_source vdsat_source gm_source id_source output_current
.endc
.end
"""


@pytest.fixture(scope="session")
def schematic_points(design):
    """The schematic's operating point at each corner, code 8, both outputs at 2.5 V."""
    from concurrent.futures import ThreadPoolExecutor

    from blocks.csdac9.sizing import CORNERS, SizingError, kit_library, ngspice, printed

    names = SCHEMATIC_POINT.split("\nprint ")[1].split("\n")[0].split()

    def point(corner):
        deck = SCHEMATIC_POINT.format(corner=corner.name, library=kit_library(), process=corner.process,
                                      temp=corner.temp, netlist=design["netlist"], vdd=corner.vdd)
        values = printed(ngspice(deck, design["folder"] / "point" / corner.name))
        if missing := [name for name in names if name not in values]:
            raise SizingError(f"the operating point at {corner.name} did not print {', '.join(missing)}")
        return values

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(point, corner) for name, corner in CORNERS.items()}
        return {name: job.result() for name, job in jobs.items()}
