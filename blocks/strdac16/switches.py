import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.csdac9.sizing import (OXIDE_CAPACITANCE, SizingError, corner_entries, device, drawn, kit_library,
                                  ngspice, parameter, printed)
from cusplace.tech import load

# DESIGN TARGETS

LENGTH = 0.5
FINGERS = 1
SWITCH_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0)
SWITCH_RATIO = 2.0
INVERTER_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
INVERTER_RATIO = 2.0
SWITCHES_IN_PATH = 4
# The plan's bound on the four switches of a path (cusplace architecture, Next release, strdac16, Switch tree).
PATH_LIMIT = 12.5e3
# A bit or its complement drives one gate of each polarity in each of the 8 switches it turns on or off.
GATES_PER_NET = 8
# A quarter of the bench's 1 ns edge on B, so that each complement follows its bit well inside the edge.
INVERTER_EDGE_LIMIT = 0.25e-9
# The settling row's load.
LOAD = 0.2e-12
SETTLE_CODE = 15
# Switch sides on each node of a path: a tap meets one switch, an inner node the two switches below it and the
# one above, OUT the two switches of the last level.
TAP_SIDES = 1
INNER_SIDES = 3
OUTPUT_SIDES = 2
# The wiring of the path of code 15 in the present layout: the sum of the capacitors on each net (TAP15 with the
# string's route, NODE1_7, NODE2_3, NODE3_1, OUT) in the extracted netlist that signoff sim runs at tt. These are
# back-annotated, so they hold only while the layout keeps its routes.
TAP_WIRING = 35.1e-15
INNER_WIRING = (18.9e-15, 22.7e-15, 26.2e-15)
OUTPUT_WIRING = 12.9e-15
# The largest step, 0 to 15, settling to half an LSB.
SETTLE_STEP = 15
SETTLE_BAND = 0.5
# Across each switch under test, small enough to leave both its ends at the tap voltage.
DROP = 1e-3
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
# Channel, junction and overlap capacitance of each end of a device, as ngspice's BSIM4 gives them.
CAPACITANCES = ("cdd", "css", "capbd", "capbs", "cgdo", "cgso")
JOBS = 2


# CORNERS

def read_crossings(path, corners):
    """The crossings of a crossings file, which may not reuse the name of a corner of the specification."""
    crossings = {}
    for crossing in corner_entries(path, "crossing"):
        if crossing.name in corners or crossing.name in crossings:
            raise SizingError(f"{path} names {crossing.name} twice among the corners and crossings")
        crossings[crossing.name] = crossing
    return crossings


# RESISTANCE AND CAPACITANCE RUN

def diffusion(width):
    """Area and perimeter of a source or drain of a one-finger device, as the layout draws its contacted strip."""
    strip = load().sd_width() / 1000
    return f"ad={width * strip:g} as={width * strip:g} pd={2 * (width + strip):g} ps={2 * (width + strip):g}"


def deck(corner, taps, switch_widths=SWITCH_WIDTHS, inverter_widths=INVERTER_WIDTHS):
    step = taps[1] - taps[0]
    lines = [f"* strdac16 switch and inverter resistances and switch capacitances at {corner.name}",
             f".lib {kit_library()} {corner.process}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vtap tap 0 {taps[0]:g}",
             f"vsettle settle 0 {taps[SETTLE_CODE]:g}"]
    for index, width in enumerate(switch_widths):
        lines += [f"* switch candidate {index}, its far side {DROP * 1e3:g} mV below the tap",
                  f"vdrop{index} tap through{index} {DROP:g}",
                  device(f"nswitch{index}", NFET, "tap", "vdd", f"through{index}", "0", width, LENGTH, FINGERS),
                  device(f"pswitch{index}", PFET, "tap", "0", f"through{index}", "vdd", SWITCH_RATIO * width,
                         LENGTH, FINGERS)]
    for index, width in enumerate(switch_widths):
        lines += [f"* switch candidate {index} on at tap {SETTLE_CODE}, drawn with its source and drain",
                  f"vside{index} settle side{index} {DROP:g}",
                  device(f"nside{index}", NFET, "settle", "vdd", f"side{index}", "0", width, LENGTH, FINGERS)
                  + " " + diffusion(width),
                  device(f"pside{index}", PFET, "settle", "0", f"side{index}", "vdd", SWITCH_RATIO * width,
                         LENGTH, FINGERS) + " " + diffusion(SWITCH_RATIO * width)]
    for index, width in enumerate(inverter_widths):
        lines += [f"* inverter candidate {index} at half supply",
                  f"vpulldown{index} pulldown{index} 0 {corner.vdd / 2:g}",
                  device(f"ninverter{index}", NFET, f"pulldown{index}", "vdd", "0", "0", width, LENGTH, FINGERS),
                  f"vpullup{index} pullup{index} 0 {corner.vdd / 2:g}",
                  device(f"pinverter{index}", PFET, f"pullup{index}", "0", "vdd", "vdd", INVERTER_RATIO * width,
                         LENGTH, FINGERS)]
    lines += [".control", "op"]
    for index in range(len(switch_widths)):
        terms = [(f"{kind}side{index}", quantity) for kind in "np" for quantity in CAPACITANCES]
        lines += [f"let {name}_{quantity} = {parameter(name, quantity)}" for name, quantity in terms]
        lines.append("print " + " ".join(f"{name}_{quantity}" for name, quantity in terms))
    for index in range(len(inverter_widths)):
        lines += [f"let pulldown{index} = i(vpulldown{index})", f"let pullup{index} = i(vpullup{index})",
                  f"print pulldown{index} pullup{index}"]
    lines.append(f"dc vtap {taps[0]!r} {taps[-1]!r} {step!r}")
    codes = range(len(taps))
    lines += [f"let tap_code{code} = v(tap)[{code}]" for code in codes]
    lines.append("print " + " ".join(f"tap_code{code}" for code in codes))
    for index in range(len(switch_widths)):
        lines += [f"let switch{index}_code{code} = vdrop{index}#branch[{code}]" for code in codes]
        lines.append("print " + " ".join(f"switch{index}_code{code}" for code in codes))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def current(values, name, where):
    """A printed current in A, which must be there, finite and flowing."""
    if name not in values:
        raise SizingError(f"the run of {where} did not print {name}")
    value = values[name]
    if not math.isfinite(value) or value == 0:
        raise SizingError(f"the run of {where} printed {name} = {value:g}, no current")
    return abs(value)


def resistances(values, corner, taps, switch_widths=SWITCH_WIDTHS, inverter_widths=INVERTER_WIDTHS):
    """Switch resistance at each tap, and inverter resistance at half supply, in ohm, from the printed values."""
    for code, tap in enumerate(taps):
        name = f"tap_code{code}"
        if name not in values:
            raise SizingError(f"the run of {corner.name} did not print {name}")
        if not abs(values[name] - tap) < 1e-6:
            raise SizingError(f"the run of {corner.name} swept tap {code} to {values[name]:g} V, not {tap:g} V")
    table = {"switch": {width: [DROP / current(values, f"switch{index}_code{code}", corner.name)
                                for code in range(len(taps))] for index, width in enumerate(switch_widths)}}
    for name in ("pulldown", "pullup"):
        table[name] = {width: corner.vdd / 2 / current(values, f"{name}{index}", corner.name)
                       for index, width in enumerate(inverter_widths)}
    return table


def side_capacitances(values, corner, switch_widths=SWITCH_WIDTHS):
    """Capacitance in F on one side of an on switch of each width, the mean of its two sides, from the printed
    values."""
    table = {}
    for index, width in enumerate(switch_widths):
        total = 0.0
        for name in (f"{kind}side{index}_{quantity}" for kind in "np" for quantity in CAPACITANCES):
            if name not in values:
                raise SizingError(f"the run of {corner.name} did not print {name}")
            if not (math.isfinite(values[name]) and values[name] > 0):
                raise SizingError(f"the run of {corner.name} printed {name} = {values[name]:g}, no capacitance")
            total += values[name]
        # ngspice gives cdd and css of a device in reverse mode in its own orientation, which is the pfet's here,
        # so take half of both sides together rather than one side.
        table[width] = total / 2
    return table


def measure_corner(corner, taps, folder):
    values = printed(ngspice(deck(corner, taps), folder))
    return {**resistances(values, corner, taps), "side_capacitance": side_capacitances(values, corner)}


def measure(corners, taps, folder):
    """Resistances at each corner, one ngspice run per distinct process, temperature and supply."""
    # Corners that differ only in their passives share a run, since it measures transistors alone.
    runs = {}
    for name, corner in corners.items():
        runs.setdefault((corner.process, corner.temp, corner.vdd), name)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {key: pool.submit(measure_corner, corners[name], taps, Path(folder) / name)
                for key, name in runs.items()}
        done = {key: job.result() for key, job in jobs.items()}
    return {name: done[corner.process, corner.temp, corner.vdd] for name, corner in corners.items()}


# SELECTION

def worst_path(table):
    """Corner, code and resistance in ohm of the worst path, from the switch resistance by corner and code."""
    paths = [(name, code, SWITCHES_IN_PATH * value) for name, row in table.items() for code, value in enumerate(row)]
    if not paths:
        raise SizingError("no switch resistance to judge")
    return max(paths, key=lambda path: path[2])


def choose_switch(measured, judged, widths=SWITCH_WIDTHS, limit=PATH_LIMIT):
    """The smallest nfet width whose paths stay under limit at every tap and judged corner."""
    for width in sorted(widths):
        name, code, path = worst_path({name: measured[name]["switch"][width] for name in judged})
        if path < limit:
            return width
    raise SizingError(f"no switch candidate keeps {SWITCHES_IN_PATH} switches under {limit / 1e3:g} kOhm: the widest, "
                      f"nfet W {width:g} um, reaches {path / 1e3:.3f} kOhm at {name} code {code}")


def gate_load(switch):
    """Gate capacitance in F on a bit or its complement."""
    return OXIDE_CAPACITANCE * GATES_PER_NET * sum(fet["w"] * fet["l"] for fet in switch.values())


def inverter_edges(measured, judged, width, load):
    """R C in s of the weaker inverter device at each judged corner."""
    return {name: max(measured[name]["pulldown"][width], measured[name]["pullup"][width]) * load for name in judged}


def choose_inverter(measured, judged, load, widths=INVERTER_WIDTHS, limit=INVERTER_EDGE_LIMIT):
    """The smallest nfet width whose R C into load stays within limit at every judged corner."""
    for width in sorted(widths):
        edges = inverter_edges(measured, judged, width, load)
        slowest = max(edges, key=edges.get)
        if edges[slowest] <= limit:
            return width
    raise SizingError(f"no inverter candidate drives {load * 1e15:.1f} fF within {limit * 1e9:g} ns: the widest, "
                      f"nfet W {width:g} um, takes {edges[slowest] * 1e9:.3f} ns at {slowest}")


def elmore(source, switch, capacitances):
    """Elmore time constant in s of a ladder of source ohm then switches of switch ohm, with capacitances in F at
    the node after each resistor."""
    return sum((source + step * switch) * capacitance for step, capacitance in enumerate(capacitances))


def node_capacitances(side):
    """Capacitance in F at each node of the path of SETTLE_CODE, with side F on each switch side."""
    nodes = {"tap": TAP_SIDES * side + TAP_WIRING}
    for level, wiring in enumerate(INNER_WIRING, 1):
        nodes[f"node{level}"] = INNER_SIDES * side + wiring
    nodes["out"] = OUTPUT_SIDES * side + OUTPUT_WIRING + LOAD
    return nodes


def settle_estimate(r_unit, switch, side, units):
    """Settling of the largest step to half an LSB, from the Elmore time constant of the path from tap SETTLE_CODE,
    with its Thevenin resistance, through four switches of switch ohm to OUT, with side F on each switch side."""
    source = SETTLE_CODE * (units - SETTLE_CODE) / units * r_unit
    nodes = node_capacitances(side)
    tau = elmore(source, switch, nodes.values())
    return {"code": SETTLE_CODE, "source_ohm": source, "switches_ohm": SWITCHES_IN_PATH * switch,
            "capacitance_pf": sum(nodes.values()) * 1e12, "tau_ns": tau * 1e9,
            "time_ns": math.log(SETTLE_STEP / SETTLE_BAND) * tau * 1e9, "side_capacitance_pf": side * 1e12,
            "node_capacitance_pf": {name: value * 1e12 for name, value in nodes.items()}}


def pair(width, ratio):
    return {"nfet": drawn(NFET, width, LENGTH, FINGERS), "pfet": drawn(PFET, ratio * width, LENGTH, FINGERS)}


def size(measured, judged, r_unit, units):
    """Switches, inverters and their figures for the sizing record, judged at the corners named in judged."""
    if missing := [name for name in judged if name not in measured]:
        raise SizingError(f"no switch resistances at {', '.join(missing)}")
    width = choose_switch(measured, judged)
    switch = pair(width, SWITCH_RATIO)
    load = gate_load(switch)
    inverter_width = choose_inverter(measured, judged, load)
    chosen = {name: table["switch"][width] for name, table in measured.items()}
    return {
        "switch": switch,
        "inverter": pair(inverter_width, INVERTER_RATIO),
        "switch_resistance_ohm": chosen,
        "path_resistance_ohm": {name: worst_path({name: row})[2] for name, row in chosen.items()},
        "path_limit_ohm": PATH_LIMIT,
        "inverter_edge": {
            "load_ff": load * 1e15,
            "limit_ns": INVERTER_EDGE_LIMIT * 1e9,
            "pulldown_ohm": {name: table["pulldown"][inverter_width] for name, table in measured.items()},
            "pullup_ohm": {name: table["pullup"][inverter_width] for name, table in measured.items()},
            "rc_ns": {name: edge * 1e9 for name, edge in
                      inverter_edges(measured, list(measured), inverter_width, load).items()},
        },
        "settle_estimate": {name: settle_estimate(r_unit, chosen[name][SETTLE_CODE],
                                                  measured[name]["side_capacitance"][width], units)
                            for name in judged},
    }
