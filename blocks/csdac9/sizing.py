import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.csdac9.sizing"


class SizingError(RuntimeError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


LIMITS = ROOT / "signoff" / "csdac9.limits.toml"
SIZED_AT = ("tt", "ss_hot", "ff_cold")


def read_limits(path, part, what):
    """One kind of entry of a locked specification, a list of tables."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text()).get(part, [])
    except FileNotFoundError:
        raise SizingError(f"{path} does not exist, so the {what} can't be read") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} can't be read: {error}") from None


def spec_row(name, path):
    """A row of the locked specification by name."""
    for row in read_limits(path, "spec", "limits"):
        if row.get("name") == name:
            return row
    raise SizingError(f"{path} has no row {name}")


def corner_entries(path, kind="corner"):
    """The [[corner]] tables of a file as Corners in their order, kind naming them in errors."""
    found = []
    for entry in read_limits(path, "corner", f"{kind}s"):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"a {kind} of {path} lacks or garbles {error}") from None
    return found


def read_corners(path=LIMITS):
    """The corners of the locked specification, so that they are given once."""
    path = Path(path)
    corners = {corner.name: corner for corner in corner_entries(path)}
    missing = [name for name in SIZED_AT if name not in corners]
    if missing:
        raise SizingError(f"{path} has no corner {', '.join(missing)}, which the sizing needs")
    return corners


CORNERS = read_corners()

# DESIGN TARGETS

UNIT_CURRENT = 10e-6
REFERENCE_CURRENT = 40e-6
UNITS = 8
SEGMENTS_PER_UNIT = 4
REFERENCE_COPIES = 4
SIGMA_BUDGET = 0.0065
OUTPUT_HIGH = 2.5
SWITCH_DROP = 0.02
SOURCE_ASPECT = 20.0
CASCODE_ASPECT = 40.0
CASCODE_LENGTH = 1.0
SWITCH_LENGTH = 0.5
MIRROR_LENGTH = 4.0
MIRROR_OVERDRIVE = 0.25
DRIVER_EDGE_BUDGET = 10e-9
DRIVER_SKEW = 4.0
# The plan's test device, and a drain at the plan's VSD(M1), before the sizing fixes either.
TEST_SOURCE = (112.0, 5.6, 8)
TEST_CASCODE = (40.0, 1.0, 4)
TEST_VSD = 0.25
TEST_SWITCH_WIDTH = 4.0
TEST_MIRROR = (4.0, 4.0)
TEST_TRIODE_WIDTHS = (14.0, 20.0, 28.0, 40.0, 56.0)
TEST_DRIVER_N = (1.0, 0.5)
TEST_DRIVER_P = (1.0, 1.0)
DRIVER_N = (1.0, 0.5)
DRIVER_P_WIDTH = 0.42
DRIVER_P_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
# Contacted source or drain strip between two gates, estimated for drawing segments about square.
STRIP_PITCH = 0.6
# Gate oxide of the g5v0d10v5 devices (toxe = 11.75 nm in the kit's models).
OXIDE_CAPACITANCE = 3.9 * 8.854e-12 / 11.75e-9 * 1e-12
MODEL_PREFIX = "sky130_fd_pr__"


# KIT

def kit_library(folder="combined", what="model library"):
    """The kit's sky130.lib.spice in one of its folders under libs.tech."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError(f"PDK_ROOT is not set, so the kit's {what} can't be found")
    path = Path(root, f"sky130A/libs.tech/{folder}/sky130.lib.spice")
    if not path.is_file():
        raise SizingError(f"the kit's {what} {path} is missing")
    return path


def kit_mismatch(model):
    """The kit's threshold mismatch coefficient in V um, after checking the formula it goes into."""
    folder = kit_library().parent / "continuous"
    name = MODEL_PREFIX + model
    value = re.search(rf"sw_mm_vth0_{name}\s*=\s*(\S+)", (folder / "models_global.spice").read_text())
    if not value:
        raise SizingError(f"the kit's global parameters have no sw_mm_vth0 for {model}")
    text = (folder / "models_fet.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not body:
        raise SizingError(f"the kit's models have no subcircuit {name}")
    term = rf"sw_mm_vth0_{name}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
    if not re.search(term, re.sub(r"[ \t]", "", body[0])):
        raise SizingError(f"the kit's delvto of {name} does not divide sw_mm_vth0 by sqrt(l*w*mult)")
    return float(value[1])


def ngspice(deck, folder, timeout=300):
    """Run one deck in batch mode with one thread in folder. Returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SizingError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran out of time in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|could not find a valid modelname|"
        r"Unable to open|no such vector|is not a valid", line)]
    if done.returncode != 0 or bad:
        raise SizingError(f"ngspice failed in {folder}: {bad[:2] or ['exit code ' + str(done.returncode)]}")
    return log


def printed(log):
    """The 'name = number' lines of an ngspice log."""
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


# OPERATING-POINT RUN

def device(name, model, d, g, s, b, w, l, fingers=1):
    return f"x{name} {d} {g} {s} {b} {MODEL_PREFIX}{model} W={w:g} L={l:g} nf={fingers}"


def parameter(name, what):
    return f"@m.x{name}.m{MODEL_PREFIX}{'pfet' if name[0] != 'n' else 'nfet'}_g5v0d10v5[{what}]"


SWEPT = (("source", "id"), ("source", "gm"), ("source", "gds"), ("source", "vdsat"), ("source", "vth"),
         ("cascode", "id"), ("cascode", "gm"), ("cascode", "vdsat"), ("cascode", "vth"),
         ("flat", "id"), ("flat", "vth"), ("copy", "id"))


def operating_deck(corner):
    width, length, fingers = TEST_SOURCE
    cascode_width, cascode_length, cascode_fingers = TEST_CASCODE
    lines = [f"* csdac9 sizing operating points at {corner.name}",
             f".lib {kit_library()} {corner.process}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             "vsweep sweep 0 1",
             "* source M1 with its drain at the test VSD",
             f"vsource_drain vdd source_drain {TEST_VSD:g}",
             "esource_gate vdd source_gate sweep 0 1",
             device("source", "pfet_g5v0d10v5", "source_drain", "source_gate", "vdd", "vdd", width, length, fingers),
             "* copy of M1 with its drain near the NMOS diode",
             "vcopy_drain copy_drain 0 1.2",
             device("copy", "pfet_g5v0d10v5", "copy_drain", "source_gate", "vdd", "vdd", width, length, fingers),
             "* cascode M2 above the test VSD, with and without body effect",
             f"vcascode_source vdd cascode_source {TEST_VSD:g}",
             f"vcascode_drain cascode_source cascode_drain {TEST_VSD:g}",
             "ecascode_gate cascode_source cascode_gate sweep 0 1",
             device("cascode", "pfet_g5v0d10v5", "cascode_drain", "cascode_gate", "cascode_source", "vdd",
                    cascode_width, cascode_length, cascode_fingers),
             device("flat", "pfet_g5v0d10v5", "cascode_drain", "cascode_gate", "cascode_source", "cascode_source",
                    cascode_width, cascode_length, cascode_fingers),
             "* switch in triode at the top of the output range",
             f"vswitch_source switch_source 0 {OUTPUT_HIGH + SWITCH_DROP:g}",
             f"vswitch_drain switch_drain 0 {OUTPUT_HIGH:g}",
             device("switch", "pfet_g5v0d10v5", "switch_drain", "0", "switch_source", "vdd",
                    TEST_SWITCH_WIDTH, SWITCH_LENGTH),
             "* driver devices at half supply",
             f"vhalf half 0 {corner.vdd / 2:g}",
             device("ndriver", "nfet_g5v0d10v5", "half", "vdd", "0", "0", *TEST_DRIVER_N),
             device("pdriver", "pfet_g5v0d10v5", "half", "0", "vdd", "vdd", *TEST_DRIVER_P),
             "* NMOS mirror diode",
             f"imirror vdd mirror {UNIT_CURRENT:g}",
             device("nmirror", "nfet_g5v0d10v5", "mirror", "mirror", "0", "0", *TEST_MIRROR)]
    for index, triode_width in enumerate(TEST_TRIODE_WIDTHS):
        lines += [f"* triode replica candidate {index}",
                  f"itriode{index} bias{index} 0 {UNIT_CURRENT:g}",
                  device(f"triode{index}", "pfet_g5v0d10v5", f"triode{index}", f"bias{index}", "vdd", "vdd",
                         triode_width, length, 2),
                  device(f"diode{index}", "pfet_g5v0d10v5", f"bias{index}", f"bias{index}", f"triode{index}", "vdd",
                         cascode_width, cascode_length, cascode_fingers)]
    lets = ["let switch_current = abs(i(vswitch_drain))",
            "let ndriver_current = abs(i(vhalf))",
            "let mirror_vgs = v(mirror)",
            f"let mirror_vdsat = {parameter('nmirror', 'vdsat')}",
            f"let mirror_gm = {parameter('nmirror', 'gm')}"]
    lets += [f"let triode{index}_vsd = v(vdd) - v(triode{index})" for index in range(len(TEST_TRIODE_WIDTHS))]
    lets += [f"let diode{index}_vsg = v(triode{index}) - v(bias{index})" for index in range(len(TEST_TRIODE_WIDTHS))]
    names = [line.split()[1] for line in lets]
    swept = [parameter(name, what) for name, what in SWEPT]
    lines += [".control", "op", *lets, f"let pdriver_current = abs({parameter('pdriver', 'id')})", "print " + " ".join(names),
              "print pdriver_current",
              "save " + " ".join(swept), "dc vsweep 0.6 2.0 0.001",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(swept), ".endc", ".end", ""]
    return "\n".join(lines)


def at_current(table, column, current=UNIT_CURRENT):
    """Every swept column at the gate voltage where column carries the current."""
    gate, flowing = table[:, 0], numpy.abs(table[:, column])
    if not (flowing[0] < current < flowing[-1]) or numpy.any(numpy.diff(flowing) <= 0):
        raise SizingError(f"the sweep does not bracket {current * 1e6:g} uA monotonically in column {column}")
    vsg = float(numpy.interp(current, flowing, gate))
    return vsg, [float(numpy.interp(vsg, gate, numpy.abs(table[:, index]))) for index in range(1, table.shape[1])]


def operating_point(corner, folder):
    folder = Path(folder)
    log = ngspice(operating_deck(corner), folder)
    values = printed(log)
    try:
        table = numpy.loadtxt(folder / "sweep.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise SizingError(f"the sweep of {corner.name} could not be read: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(SWEPT) + 1 or len(table) < 100:
        raise SizingError(f"the sweep of {corner.name} has the wrong shape {table.shape}")
    column = {key: index + 1 for index, key in enumerate(SWEPT)}
    source_vsg, source = at_current(table, column["source", "id"])
    cascode_vsg, cascode = at_current(table, column["cascode", "id"])
    flat_vsg, _ = at_current(table, column["flat", "id"])
    pick = lambda row, key: row[column[key] - 1]
    needed = ["switch_current", "ndriver_current", "pdriver_current", "mirror_vgs", "mirror_vdsat", "mirror_gm"]
    needed += [f"triode{index}_vsd" for index in range(len(TEST_TRIODE_WIDTHS))]
    needed += [f"diode{index}_vsg" for index in range(len(TEST_TRIODE_WIDTHS))]
    if missing := [name for name in needed if name not in values]:
        raise SizingError(f"the operating point of {corner.name} did not print {', '.join(missing)}")
    return {
        "vsg": source_vsg,
        "gm_id": pick(source, ("source", "gm")) / UNIT_CURRENT,
        "vdsat": pick(source, ("source", "vdsat")),
        "vt": pick(source, ("source", "vth")),
        "gds": pick(source, ("source", "gds")),
        "copy_current": pick(source, ("copy", "id")),
        "cascode_vsg": cascode_vsg,
        "cascode_gm_id": pick(cascode, ("cascode", "gm")) / UNIT_CURRENT,
        "cascode_vdsat": pick(cascode, ("cascode", "vdsat")),
        "cascode_vt": pick(cascode, ("cascode", "vth")),
        "cascode_vsg_flat": flat_vsg,
        "switch_resistance": SWITCH_DROP / values["switch_current"],
        "ndriver_current": values["ndriver_current"],
        "pdriver_current": values["pdriver_current"],
        "mirror_vgs": values["mirror_vgs"],
        "mirror_vdsat": values["mirror_vdsat"],
        "mirror_gm_id": values["mirror_gm"] / UNIT_CURRENT,
        "triode_vsd": [values[f"triode{index}_vsd"] for index in range(len(TEST_TRIODE_WIDTHS))],
        "diode_vsg": [values[f"diode{index}_vsg"] for index in range(len(TEST_TRIODE_WIDTHS))],
    }


def operating_points(folder):
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        jobs = {name: pool.submit(operating_point, corner, Path(folder) / name) for name, corner in CORNERS.items()}
        return {name: job.result() for name, job in jobs.items()}


# DRAWN SIZES

def ceil_to(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 6)


def round_to(value, step):
    return round(round(value / step) * step, 6)


def squarest_fingers(width, length, most=16):
    """Finger count that draws the device closest to a square."""
    def skew(fingers):
        across = fingers * length + (fingers + 1) * STRIP_PITCH
        return abs(math.log(across / (width / fingers)))
    return min(range(1, most + 1), key=skew)


def drawn(model, width, length, fingers=None):
    """Sizes on the 0.01 um grid, W a whole number of fingers, never below the width asked for."""
    length = round_to(length, 0.01)
    fingers = fingers or squarest_fingers(width, length)
    finger = ceil_to(width / fingers, 0.01)
    return {"model": model, "w": round(finger * fingers, 6), "l": length, "fingers": fingers}


# SIZING

def size_source(points, avt):
    """M1 at ff_cold so that the unit with its share of the reference stays inside the budget."""
    gm_id = points["ff_cold"]["gm_id"]
    reference_share = math.sqrt(1 + 1 / REFERENCE_COPIES)
    sigma_vt = SIGMA_BUDGET / (gm_id * reference_share)
    area = (avt / sigma_vt) ** 2
    length = ceil_to(math.sqrt(area / SOURCE_ASPECT), 0.05)
    segment = drawn("pfet_g5v0d10v5", area / length / SEGMENTS_PER_UNIT, length)
    return segment, area


def sigma_budget(points, segment, avt):
    area = segment["w"] * segment["l"] * SEGMENTS_PER_UNIT
    rows = {}
    for name, point in points.items():
        sigma_unit = avt / math.sqrt(area)
        sigma_reference = avt / math.sqrt(area * REFERENCE_COPIES)
        rows[name] = {"gm_id": point["gm_id"], "sigma_vt_unit": sigma_unit, "sigma_vt_reference": sigma_reference,
                      "sigma_over_mean": point["gm_id"] * math.hypot(sigma_unit, sigma_reference)}
    return rows


def headroom(points):
    """Equal margin over VDSAT for M1 and M2 in what ss_hot leaves at the top of the output range."""
    point = points["ss_hot"]
    room = CORNERS["ss_hot"].vdd - OUTPUT_HIGH - SWITCH_DROP
    margin = (room - point["vdsat"] - point["cascode_vdsat"]) / 2
    if margin <= 0:
        raise SizingError(f"M1 and M2 need {point['vdsat'] + point['cascode_vdsat']:.3f} V but ss_hot leaves {room:.3f} V")
    vsd = round_to(point["vdsat"] + margin, 0.005)
    return {"room": room, "margin": margin, "vsd_source": vsd, "vsd_cascode": room - vsd,
            "vdsat_source": point["vdsat"], "vdsat_cascode": point["cascode_vdsat"]}


def size_switch(points):
    worst = max(point["switch_resistance"] for point in points.values())
    width = ceil_to(TEST_SWITCH_WIDTH * worst * UNIT_CURRENT / SWITCH_DROP, 0.01)
    return drawn("pfet_g5v0d10v5", width, SWITCH_LENGTH, 1), worst


def size_drivers(points, switch):
    """Weak pull-up, strong pull-down: the slowest pull-up that keeps the rising edge in budget at ss_hot."""
    point = points["ss_hot"]
    vdd = CORNERS["ss_hot"].vdd
    nmos = drawn("nfet_g5v0d10v5", *DRIVER_N, 1)
    per_square_p = point["pdriver_current"] / (TEST_DRIVER_P[0] / TEST_DRIVER_P[1])
    per_square_n = point["ndriver_current"] / (TEST_DRIVER_N[0] / TEST_DRIVER_N[1])
    pull_down = per_square_n * nmos["w"] / nmos["l"]
    chosen = None
    for length in DRIVER_P_LENGTHS:
        # Each inverter drives a switch gate and the next inverter's two gates.
        load = OXIDE_CAPACITANCE * (switch["w"] * switch["l"] + nmos["w"] * nmos["l"] + DRIVER_P_WIDTH * length)
        pull_up = per_square_p * DRIVER_P_WIDTH / length
        rise = load * vdd / 2 / pull_up
        if rise <= DRIVER_EDGE_BUDGET and pull_down / pull_up >= DRIVER_SKEW:
            chosen = (length, pull_up, rise, load)
    if chosen is None:
        raise SizingError("no pull-up length keeps the driver edge in budget with the skew asked for")
    length, pull_up, rise, load = chosen
    pmos = drawn("pfet_g5v0d10v5", DRIVER_P_WIDTH, length, 1)
    return nmos, pmos, {"load": load, "rise": rise, "fall": load * vdd / 2 / pull_down, "skew": pull_down / pull_up}


def triode_vsd(point, aspect):
    """VSD of the triode replica at a W/L, interpolated in log W/L over the candidates."""
    aspects = numpy.log(numpy.array(TEST_TRIODE_WIDTHS) / TEST_SOURCE[1])
    return float(numpy.interp(math.log(aspect), aspects, point["triode_vsd"]))


def size_triode(points, vsd):
    """W/L of M6 that gives the design VSD at ss_hot."""
    point = points["ss_hot"]
    aspects = numpy.array(TEST_TRIODE_WIDTHS) / TEST_SOURCE[1]
    falling = numpy.array(point["triode_vsd"])
    if not (falling[-1] < vsd < falling[0]):
        raise SizingError(f"no triode candidate brackets VSD = {vsd:.3f} V at ss_hot: {falling.round(3)}")
    return float(numpy.exp(numpy.interp(vsd, falling[::-1], numpy.log(aspects[::-1]))))


def resistor_factor(corner):
    """res_xhigh_po body resistance at a corner over its value at tt and 27 C, from the kit's model."""
    sheet = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}[corner.res]
    delta = corner.temp - 25.0
    tc1 = -1.47e-3 - 5e-7 * sheet
    nominal = 2000.0 * (1 + (-1.47e-3 - 5e-7 * 2000.0) * 2.0 + 2.7e-6 * 4.0)
    return sheet * (1 + tc1 * delta + 2.7e-6 * delta ** 2) / nominal


def bias_options(points, design, triode_aspect):
    """VSD(M1) of the three bias schemes at each corner, each set to the design VSD at ss_hot."""
    options = {}
    ss_hot = points["ss_hot"]
    # Series resistor: VSD(M1) = IREF R + VSG(M1) - VSG(M2).
    resistance = (design - ss_hot["vsg"] + ss_hot["cascode_vsg"]) / REFERENCE_CURRENT / resistor_factor(CORNERS["ss_hot"])
    crossing = Corner("ss_hot_res_low", "ss", 3.0, 125.0, "low")
    options["resistor"] = {
        "vsd": {name: REFERENCE_CURRENT * resistance * resistor_factor(CORNERS[name]) + point["vsg"] - point["cascode_vsg"]
                for name, point in points.items()},
        "crossing": REFERENCE_CURRENT * resistance * resistor_factor(crossing) + ss_hot["vsg"] - ss_hot["cascode_vsg"],
        "per_percent": 0.01 * REFERENCE_CURRENT * resistance,
        "resistance": resistance,
    }
    # M5 on a replica of M1: the replica's VSD sits where two current sources meet.
    options["replica"] = {
        "vsd": {name: None for name in points},
        "per_percent": {name: 0.01 * UNIT_CURRENT / point["gds"] for name, point in points.items()},
        "systematic": {name: point["copy_current"] / UNIT_CURRENT - 1 for name, point in points.items()},
    }
    options["triode"] = {
        "vsd": {name: triode_vsd(point, triode_aspect) for name, point in points.items()},
        "per_percent": {name: triode_vsd(point, triode_aspect / 1.01) - triode_vsd(point, triode_aspect)
                        for name, point in points.items()},
    }
    return options


def size(folder):
    """The whole sizing from three operating-point runs under folder. Returns the record for sizing.json."""
    avt = kit_mismatch("pfet_g5v0d10v5")
    avt_n = kit_mismatch("nfet_g5v0d10v5")
    points = operating_points(folder)
    segment, area_needed = size_source(points, avt)
    sigma = sigma_budget(points, segment, avt)
    room = headroom(points)
    cascode = drawn("pfet_g5v0d10v5", CASCODE_ASPECT * CASCODE_LENGTH, CASCODE_LENGTH)
    switch, switch_resistance = size_switch(points)
    driver_n, driver_p, edges = size_drivers(points, switch)
    triode_aspect = size_triode(points, room["vsd_source"])
    triode = drawn("pfet_g5v0d10v5", triode_aspect * segment["l"], segment["l"])
    unit_width = segment["w"] * SEGMENTS_PER_UNIT
    copy = drawn("pfet_g5v0d10v5", unit_width, segment["l"], segment["fingers"] * SEGMENTS_PER_UNIT)
    ss_mirror = points["ss_hot"]
    mirror_aspect = (TEST_MIRROR[0] / TEST_MIRROR[1]) * (ss_mirror["mirror_vdsat"] / MIRROR_OVERDRIVE) ** 2
    mirror = drawn("nfet_g5v0d10v5", mirror_aspect * MIRROR_LENGTH, MIRROR_LENGTH)
    options = bias_options(points, room["vsd_source"], triode["w"] / triode["l"])
    devices = {
        "source_segment": {**segment, "count": SEGMENTS_PER_UNIT * (UNITS + REFERENCE_COPIES), "cell": "csdac9_seg",
                           "role": "M1 and M1R segment"},
        "cascode": {**cascode, "count": UNITS, "cell": "csdac9_slice", "role": "M2"},
        "switch": {**switch, "count": 2 * UNITS, "cell": "csdac9_slice", "role": "M3 and M4"},
        "driver_n": {**driver_n, "count": 2 * UNITS, "cell": "csdac9_slice", "role": "inverter pull-down"},
        "driver_p": {**driver_p, "count": 2 * UNITS, "cell": "csdac9_slice", "role": "inverter pull-up"},
        "reference_cascode": {**cascode, "count": REFERENCE_COPIES, "cell": "csdac9_bias", "role": "M2R"},
        "bias_diode": {**cascode, "count": 1, "cell": "csdac9_bias", "role": "M5"},
        "bias_triode": {**triode, "count": 1, "cell": "csdac9_bias", "role": "M6"},
        "bias_source": {**copy, "count": 1, "cell": "csdac9_bias", "role": "M7"},
        "bias_mirror": {**mirror, "count": 2, "cell": "csdac9_bias", "role": "M8 and M9"},
    }
    return {
        "generated_by": COMMAND,
        "design": {"unit_current": UNIT_CURRENT, "reference_current": REFERENCE_CURRENT, "units": UNITS,
                   "segments_per_unit": SEGMENTS_PER_UNIT, "reference_copies": REFERENCE_COPIES,
                   "vsd_source": room["vsd_source"], "sigma_budget": SIGMA_BUDGET,
                   "avt_pfet": avt, "avt_nfet": avt_n, "unit_area_needed": area_needed},
        "devices": devices,
        "corners": {name: {"process": CORNERS[name].process, "vdd": CORNERS[name].vdd, "temp": CORNERS[name].temp,
                           **point} for name, point in points.items()},
        "sigma": sigma,
        "headroom": room,
        "switch_resistance": switch_resistance,
        "driver_edges": edges,
        "triode_aspect": triode_aspect,
        "bias_options": options,
    }


# TABLES

def tables(record):
    design, devices, corners = record["design"], record["devices"], record["corners"]
    segment = devices["source_segment"]
    out = []
    out.append(f"Operating points of the test devices at {UNIT_CURRENT * 1e6:g} uA (M1 W/L {TEST_SOURCE[0]:g}/{TEST_SOURCE[1]:g}, "
               f"M2 W/L {TEST_CASCODE[0]:g}/{TEST_CASCODE[1]:g}, VSD {TEST_VSD:g} V each)\n")
    out.append("| Corner | VSG(M1) V | gm/ID(M1) 1/V | VDSAT(M1) V | VT(M1) V | VSG(M2) V | VDSAT(M2) V | VT(M2) V | body effect on VSG(M2) mV |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for name, point in corners.items():
        out.append(f"| {name} | {point['vsg']:.3f} | {point['gm_id']:.2f} | {point['vdsat']:.3f} | {point['vt']:.3f} | "
                   f"{point['cascode_vsg']:.3f} | {point['cascode_vdsat']:.3f} | {point['cascode_vt']:.3f} | "
                   f"{1e3 * (point['cascode_vsg'] - point['cascode_vsg_flat']):.0f} |")
    out.append("")
    out.append(f"Unit sigma with the reference term (M1 as {SEGMENTS_PER_UNIT} segments of W {segment['w']:g} um, "
               f"L {segment['l']:g} um, {segment['fingers']} fingers, W L = {segment['w'] * segment['l'] * SEGMENTS_PER_UNIT:.0f} um^2 "
               f"per unit, needed {design['unit_area_needed']:.0f} um^2; A_VT = {1e3 * design['avt_pfet']:g} mV um)\n")
    out.append("| Corner | gm/ID 1/V | sigma VT(M1) mV | sigma VT(M1R) mV | sigma(Iunit)/Iunit % | budget % |")
    out.append("|---|---|---|---|---|---|")
    for name, row in record["sigma"].items():
        out.append(f"| {name} | {row['gm_id']:.2f} | {1e3 * row['sigma_vt_unit']:.3f} | {1e3 * row['sigma_vt_reference']:.3f} | "
                   f"{100 * row['sigma_over_mean']:.3f} | {100 * design['sigma_budget']:g} |")
    out.append("")
    room = record["headroom"]
    switch = devices["switch"]
    out.append(f"Headroom at ss_hot (VDD {CORNERS['ss_hot'].vdd:g} V, OUTP {OUTPUT_HIGH:g} V)\n")
    out.append("| Device | VDSAT V | VSD V | margin V |")
    out.append("|---|---|---|---|")
    drop = record["switch_resistance"] * TEST_SWITCH_WIDTH / switch["w"] * UNIT_CURRENT
    out.append(f"| switch M3, W {switch['w']:g} um, L {switch['l']:g} um | | {drop:.3f} | |")
    out.append(f"| cascode M2 (with body effect) | {room['vdsat_cascode']:.3f} | {room['vsd_cascode']:.3f} | "
               f"{room['vsd_cascode'] - room['vdsat_cascode']:.3f} |")
    out.append(f"| source M1 | {room['vdsat_source']:.3f} | {room['vsd_source']:.3f} | {room['vsd_source'] - room['vdsat_source']:.3f} |")
    out.append(f"| total | | {drop + room['vsd_cascode'] + room['vsd_source']:.3f} | |")
    out.append("")
    options = record["bias_options"]
    resistor, replica, triode = options["resistor"], options["replica"], options["triode"]
    out.append(f"Cascode bias options, each set to VSD(M1) = {room['vsd_source']:.3f} V at ss_hot\n")
    out.append("| Option | VSD(M1) tt V | VSD(M1) ss_hot V | VSD(M1) ff_cold V | VSD(M1) - VDSAT(M1), worst corner V | shift for 1 % current error mV |")
    out.append("|---|---|---|---|---|---|")
    for label, option in (("series res_xhigh_po", resistor), ("triode replica M6 (chosen)", triode)):
        worst = min(option["vsd"][name] - corners[name]["vdsat"] for name in corners)
        shift = option["per_percent"] if isinstance(option["per_percent"], float) else max(
            abs(value) for value in option["per_percent"].values())
        out.append(f"| {label} | {option['vsd']['tt']:.3f} | {option['vsd']['ss_hot']:.3f} | {option['vsd']['ff_cold']:.3f} | "
                   f"{worst:.3f} | {1e3 * shift:.1f} |")
    out.append(f"| M5 on an M1 replica (plan) | set by mismatch | set by mismatch | set by mismatch | | "
               f"{1e3 * min(replica['per_percent'].values()):.0f} to {1e3 * max(replica['per_percent'].values()):.0f} |")
    out.append("")
    out.append(f"- The resistor is {resistor['resistance'] / 1e3:.2f} kOhm at ss_hot. At ss_hot transistors with low resistors, "
               f"a crossing outside the sign-off corners, it gives VSD(M1) = {resistor['crossing']:.3f} V against "
               f"VDSAT(M1) = {corners['ss_hot']['vdsat']:.3f} V.")
    out.append(f"- The M1 copy M7 at VSD near {CORNERS['tt'].vdd - 1.2:.1f} V carries "
               f"{100 * min(replica['systematic'].values()):.1f} % to {100 * max(replica['systematic'].values()):.1f} % more than M1 at "
               f"{TEST_VSD:g} V, which the plan's replica, fed through the mirror, would have to absorb.")
    out.append(f"- M6 is W {devices['bias_triode']['w']:g} um, L {devices['bias_triode']['l']:g} um "
               f"(W/L {record['triode_aspect']:.2f} asked for).")
    out.append("")
    edges = record["driver_edges"]
    out.append(f"Drivers at ss_hot: gate load {1e15 * edges['load']:.1f} fF, time to VDD/2 at constant current "
               f"{1e9 * edges['rise']:.2f} ns rising and {1e9 * edges['fall']:.2f} ns falling, "
               f"pull-down over pull-up {edges['skew']:.1f}.")
    out.append("")
    out.append("Drawn devices\n")
    out.append("| Device | Role | Model | W um | L um | fingers | count |")
    out.append("|---|---|---|---|---|---|---|")
    for name, item in devices.items():
        out.append(f"| {name} | {item['role']} | {item['model']} | {item['w']:g} | {item['l']:g} | {item['fingers']} | {item['count']} |")
    return "\n".join(out)


def run(build, sizer, printer):
    """sizer's record written to build/sizing.json and printed by printer, or the reason it failed."""
    try:
        record = sizer(build / "sizing")
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    (build / "sizing.json").write_text(json.dumps(record, indent=1) + "\n")
    print(printer(record))
    print(f"\nwrote {build / 'sizing.json'}")
    return 0


def main(argv=None):
    return run(ROOT / "build", size, tables)


if __name__ == "__main__":
    sys.exit(main())
