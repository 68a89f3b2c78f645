import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from blocks.csdac9.sizing import SIZED_AT, SizingError, kit_library, read_corners, spec_row
from blocks.strdac16 import switches
from cusplace.netlist import KIT_RESISTORS

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.strdac16.sizing"
LIMITS = ROOT / "signoff" / "strdac16.limits.toml"
CORNERS = read_corners(LIMITS)
CROSSINGS_FILE = ROOT / "signoff" / "strdac16_crossings.toml"
FOLDER = ROOT / "build" / "strdac16" / "switches"

# DESIGN TARGETS

MODEL = "res_xhigh_po"
UNITS = 16
VREFL = 0.5
VREFH = 1.5
TOTAL = 50e3
WIDTH = 5.73
SERIES = 2
PARALLEL = 2
GRID = 0.005
# Design review N4: units of 0.62 % brought the worst INL of 40 samples to 0.0497 LSB.
SIGMA_BAR = 0.0035
# The plan lets R_T move up to about 51 kOhm to balance the temperature crossings.
CENTRING_LIMIT = 0.025
CURRENT_ROW = "string_current"
# The string carries the least current with high resistors when cold and the most with low resistors when hot.
CROSSINGS = {"ff_cold_passives_high": ("ff_cold", "high"), "ss_hot_passives_low": ("ss_hot", "low")}
RES_CORNERS = ("nom", "high", "low")


# KIT

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"


@dataclass(frozen=True)
class Kit:
    leff_offset: float
    weff_offset: float
    crowding: float
    crowding_width: float
    head_numerator: float
    head_offset: float
    sheet: dict
    head_factor: dict
    body_mismatch: float
    head_mismatch: float
    body_tc1: float
    body_tc1_per_sheet: float
    body_tc2: float
    body_tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float
    voltage: dict
    substrate: dict


def compact(text):
    """SPICE text with continuations joined, comments dropped and the spaces inside braces and around = removed."""
    text = "\n".join(line.split(";")[0] for line in text.split("\n") if not line.lstrip().startswith("*"))
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"[ \t]*=[ \t]*", "=", text)
    text = re.sub(r"\{[^{}]*\}", lambda found: re.sub(r"\s", "", found[0]), text)
    return re.sub(r"[ \t]+", " ", text)


def _find(pattern, text, what, where):
    found = re.search(pattern, text)
    if not found:
        raise SizingError(f"{where} does not give {what} in the form that the sizing reads")
    try:
        return [float(group) for group in found.groups()]
    except ValueError:
        raise SizingError(f"{where} gives {what} with a value that is not a number") from None


def _read(path):
    try:
        return compact(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"the kit's file {path} is missing") from None


def read_kit(library=None):
    """The res_xhigh_po model of the kit's combined library, after checking every formula that the sizing mirrors."""
    library = Path(library) if library else kit_library()
    folder = library.parent / "continuous"
    lib = _read(library)
    factors = re.findall(r"\.param corner_factor=(\S+)", lib)
    if not factors or any(factor != "1" for factor in factors):
        raise SizingError(f"{library} sets corner_factor to {', '.join(sorted(set(factors))) or 'nothing'}, "
                          "where the sizing reads the parameter files with corner_factor = 1")
    models = _read(folder / "models_resistors.spice")
    where = f"the subcircuit sky130_fd_pr__res_xhigh_po of {folder / 'models_resistors.spice'}"
    body = re.search(r"(?ms)^\.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\s.*?^\.ends", models)
    if not body:
        raise SizingError(f"{where} is missing or has other ports")
    body = body[0]
    leff_offset, = _find(rf"leff=\{{l-{NUMBER}\}}", body, "leff", where)
    # weff also adds 2 sw_polycd, which the fet parameter files give as 5.5e-9 at most against W in um.
    weff_offset, = _find(rf"weff=\{{w-{NUMBER}\+2\*sw_polycd\}}", body, "weff", where)
    head_numerator, crowding, crowding_width, head_offset = _find(
        rf"rhead0=\{{{NUMBER}/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\+{NUMBER}\)\}}", body, "rhead0", where)
    body_crowding = _find(rf"rbody0=\{{{SHEET}\*leff/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\)\}}", body, "rbody0", where)
    if body_crowding != [crowding, crowding_width]:
        raise SizingError(f"{where} narrows the head and the body differently")
    variation = "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
    # Both heads take the one rhead parameter, so a sample moves them together.
    for text, what in ((f"rhead={{rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head{variation}"
                        "/sqrt(w*mult))}", "rhead"),
                       (f"rbody={{rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po{variation}/sqrt(w*l*mult))}}", "rbody"),
                       ("Efac={1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}", "Efac"),
                       ("rend1 r0 t1 reshead r={rhead}", "the head at r0"),
                       ("rend2 t2 r1 reshead r={rhead}", "the head at r1"),
                       ("rbody t1 t2 resbody r={rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*"
                        "(sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5)))/(sub1+sub2*tanh(sub3*sub5))}",
                        "the body")):
        if text not in body:
            raise SizingError(f"{where} does not give {what} in the form that the sizing reads")
    voltage = {name: _find(rf"(?<![\w.]){name}={NUMBER}(?=\s)", body, name, where)[0]
               for name in ("bp2", "bq2", "bp22", "bp23")}
    substrate = {name: _find(rf"(?<![\w.]){name}={NUMBER}(?=\s)", body, name, where)[0]
                 for name in ("sub1", "sub2", "sub3", "sub4", "sub5")}
    body_tc1, body_tc1_per_sheet, body_tc2, body_tnom = _find(
        rf"\.model resbody r tc1=\{{{NUMBER}-{NUMBER}\*{SHEET}\}} tc2={NUMBER} tnom={NUMBER}", body, "resbody", where)
    head_tc1, head_tc2, head_tnom = _find(rf"\.model reshead r tc1={NUMBER} tc2={NUMBER} tnom={NUMBER}", body,
                                          "reshead", where)
    global_path = folder / "models_global.spice"
    mismatch = _read(global_path)
    body_mismatch, = _find(rf"sw_mm_sky130_fd_pr__res_xhigh_po={NUMBER}", mismatch, "the body mismatch", global_path)
    head_mismatch, = _find(rf"sw_mm_sky130_fd_pr__res_generic_po_head={NUMBER}", mismatch, "the head mismatch",
                           global_path)
    sheet, head_factor = {}, {}
    for res in RES_CORNERS:
        path = folder / f"parameters_res_{res}.spice"
        text = _read(path)
        sheet[res] = sum(_find(rf"\.param {SHEET}=\{{{NUMBER}\+corner_factor\*{NUMBER}\}}", text, SHEET, path))
        head_factor[res] = sum(_find(rf"\.param sw_poly_head_res=\{{{NUMBER}\+corner_factor\*{NUMBER}\}}", text,
                                     "sw_poly_head_res", path))
    return Kit(leff_offset, weff_offset, crowding, crowding_width, head_numerator, head_offset, sheet, head_factor,
               body_mismatch, head_mismatch, body_tc1, -body_tc1_per_sheet, body_tc2, body_tnom, head_tc1, head_tc2,
               head_tnom, voltage, substrate)


# HAND EQUATIONS
# Resistances are in ohm, sizes in um, temperatures in C and currents in A. sub sits at 0 V.

def effective_width(kit, w):
    return w - kit.weff_offset - kit.crowding * max(kit.crowding_width - w, 0.0)


def head(kit, w, res="nom"):
    """One head, at tnom."""
    return kit.head_numerator / (effective_width(kit, w) + kit.head_offset) * kit.head_factor[res]


def body(kit, w, l, res="nom"):
    """The body at tnom, without its voltage terms."""
    return kit.sheet[res] * (l - kit.leff_offset) / effective_width(kit, w)


def segment(kit, w, l, res="nom"):
    """One segment as the kit gives it at tnom with no voltage across it."""
    return body(kit, w, l, res) + 2 * head(kit, w, res)


def body_length(kit, w, resistance):
    """The drawn length of a segment of this resistance."""
    remaining = resistance - 2 * head(kit, w)
    if remaining <= 0:
        raise SizingError(f"a segment of {resistance:.1f} ohm is less than its two heads at W {w:g} um")
    return remaining * effective_width(kit, w) / kit.sheet["nom"] + kit.leff_offset


def body_tc1(kit, res):
    return kit.body_tc1 + kit.body_tc1_per_sheet * kit.sheet[res]


def body_temperature(kit, temp, res):
    step = temp - kit.body_tnom
    return 1 + body_tc1(kit, res) * step + kit.body_tc2 * step ** 2


def head_temperature(kit, temp):
    step = temp - kit.head_tnom
    return 1 + kit.head_tc1 * step + kit.head_tc2 * step ** 2


def voltage_factor(kit, w, l, across):
    """The body's own voltage coefficient, with across the voltage on the body."""
    leff = l - kit.leff_offset
    v = kit.voltage
    field = 1 / leff * (1 + v["bp22"] / w + v["bp23"] * min(0.2, leff - 0.5) * math.log(leff / w))
    return 1 - v["bp2"] + v["bp2"] * math.sqrt(1 + (v["bq2"] * abs(across) * field) ** 2)


def substrate_factor(kit, r1):
    """The body's dependence on the voltage of sub to r1, which the kit counts twice."""
    s = kit.substrate
    return ((s["sub1"] + s["sub2"] * math.tanh(s["sub3"] * (min(-2 * r1, s["sub4"]) + s["sub5"])))
            / (s["sub1"] + s["sub2"] * math.tanh(s["sub3"] * s["sub5"])))


def unit_resistance(kit, unit, res, temp, body_tc, low, high):
    """One unit between nodes at low and high volts, r0 of each segment towards low.

    The heads always take their coefficients, as ngspice applies them. body_tc False drops the body's, as
    ngspice does on the kit's voltage-dependent body (design review, N3).
    """
    w, l, series = unit["w"], unit["l"], unit["series"]
    step = (high - low) / series
    heads = 2 * head(kit, w, res) * head_temperature(kit, temp)
    branch = 0.0
    for position in range(1, series + 1):
        rest = body(kit, w, l, res) * (body_temperature(kit, temp, res) if body_tc else 1.0)
        rest *= substrate_factor(kit, low + position * step)
        rest *= voltage_factor(kit, w, l, step * rest / (rest + heads))
        branch += rest + heads
    return branch / unit["parallel"]


def string_current(kit, unit, units, res, temp, body_tc, vrefl=VREFL, vrefh=VREFH):
    """The current from VREFH, with each unit's voltage terms at the taps of the last pass."""
    taps = [vrefl + (vrefh - vrefl) * k / units for k in range(units + 1)]
    for _ in range(4):
        resistances = [unit_resistance(kit, unit, res, temp, body_tc, taps[k - 1], taps[k])
                       for k in range(1, units + 1)]
        current = (vrefh - vrefl) / sum(resistances)
        taps = [vrefl + current * sum(resistances[:k]) for k in range(units + 1)]
    return current


def segment_sigma(kit, w, l):
    """sigma(R)/R of one segment: body and both heads, the heads drawn together."""
    spread = math.hypot(body(kit, w, l) * kit.body_mismatch / math.sqrt(w * l),
                        2 * head(kit, w) * kit.head_mismatch / math.sqrt(w))
    return spread / segment(kit, w, l)


def unit_sigma(kit, w, l, series, parallel):
    return segment_sigma(kit, w, l) / math.sqrt(series * parallel)


def inl_sigma(sigma, units, code):
    """sigma of the endpoint INL at code in LSB, for independent units of relative sigma."""
    return sigma * math.sqrt(code * (units - code) / units)


def dnl_sigma(sigma, units):
    return sigma * math.sqrt((units - 1) / units)


# CASES AND LIMITS

def cases(corners=CORNERS):
    """Temperature and resistor corner of each corner that the sizing judges and of each crossing."""
    found = {name: (corners[name].temp, corners[name].res) for name in SIZED_AT}
    for name, (neighbour, res) in CROSSINGS.items():
        found[name] = (corners[neighbour].temp, res)
    for name, (_, res) in found.items():
        if res not in RES_CORNERS:
            raise SizingError(f"case {name} takes resistors {res!r}, where the kit has {', '.join(RES_CORNERS)}")
    return found


def current_limits(path=LIMITS):
    """min and max of the string current row of the locked specification, in uA."""
    row = spec_row(CURRENT_ROW, path)
    if not all(isinstance(row.get(key), (int, float)) for key in ("min", "max")) or row.get("unit") != "uA":
        raise SizingError(f"row {CURRENT_ROW} of {path} needs a numeric min and max in uA")
    return float(row["min"]), float(row["max"])


def extremes(currents):
    """Names of the lowest and the highest current."""
    if not currents:
        raise SizingError("no string current to judge")
    return min(currents, key=currents.get), max(currents, key=currents.get)


def judge_currents(currents, low, high, what):
    lowest, highest = extremes(currents)
    for name in (lowest, highest):
        if not low <= currents[name] <= high:
            raise SizingError(f"the string current {what} is {currents[name]:.3f} uA at {name}, "
                              f"outside {low:g} uA to {high:g} uA")


def judge_sigma(sigma, bar):
    if sigma > bar:
        raise SizingError(f"the unit's sigma is {100 * sigma:.4f} %, over the bar of {100 * bar:g} %")


# SIZING

def sized_unit(kit, w, series, parallel, total, units=UNITS, grid=None):
    """The unit of a string of total ohm, its length on grid when one is given."""
    length = body_length(kit, w, total / units * parallel / series)
    if grid:
        length = round(round(length / grid) * grid, 6)
    return {"model": MODEL, "w": w, "l": length, "series": series, "parallel": parallel}


def currents(kit, unit, found, body_tc, units=UNITS):
    return {name: 1e6 * string_current(kit, unit, units, res, temp, body_tc) for name, (temp, res) in found.items()}


def centre(kit, w, series, parallel, found, low, high, units=UNITS):
    """R_T at which the highest and the lowest current with the kit's coefficients keep equal shares of their limits."""
    def imbalance(total):
        flowing = currents(kit, sized_unit(kit, w, series, parallel, total, units), found, True, units)
        lowest, highest = extremes(flowing)
        return (1 - flowing[highest] / high) - (flowing[lowest] / low - 1)

    below, above = 0.8 * TOTAL, 1.25 * TOTAL
    if not imbalance(below) < 0 < imbalance(above):
        raise SizingError(f"no R_T between {below / 1e3:g} and {above / 1e3:g} kOhm balances the string current "
                          f"between {low:g} uA and {high:g} uA")
    for _ in range(60):
        middle = (below + above) / 2
        below, above = (middle, above) if imbalance(middle) < 0 else (below, middle)
    return (below + above) / 2


def taps(units=UNITS, vrefl=VREFL, vrefh=VREFH):
    """Ideal voltages of the taps that codes 0 to units - 1 select."""
    return [vrefl + (vrefh - vrefl) * k / units for k in range(units)]


def measure_switches(corners=CORNERS, crossings=CROSSINGS_FILE, folder=FOLDER):
    """Switch and inverter resistances at every corner of the specification and every crossing."""
    every = {**corners, **switches.read_crossings(crossings, corners)}
    return switches.measure(every, taps(), folder)


def size(kit=None, width=WIDTH, series=SERIES, parallel=PARALLEL, sigma_bar=SIGMA_BAR,
         centring_limit=CENTRING_LIMIT, corners=CORNERS, limits=LIMITS, measured=None):
    """The whole sizing, with ngspice runs of the switches unless measured gives their resistances. Returns the
    record for sizing.json."""
    kit = kit or read_kit()
    widths = KIT_RESISTORS[MODEL]
    if not any(abs(width - allowed) < 1e-6 for allowed in widths):
        raise SizingError(f"{MODEL} has no width {width:g} um: the kit gives {', '.join(f'{w:g}' for w in widths)}")
    if not (isinstance(series, int) and isinstance(parallel, int) and series >= 1 and parallel >= 1):
        raise SizingError(f"a unit needs whole numbers of series and parallel segments, got {series} and {parallel}")
    found = cases(corners)
    low, high = current_limits(limits)
    balanced = centre(kit, width, series, parallel, found, low, high)
    shift = balanced / TOTAL - 1
    if abs(shift) > centring_limit:
        raise SizingError(f"balancing the string current needs R_T = {balanced / 1e3:.3f} kOhm, {100 * shift:+.2f} % "
                          f"from {TOTAL / 1e3:g} kOhm, past the {100 * centring_limit:g} % allowed")
    unit = sized_unit(kit, width, series, parallel, balanced, grid=GRID)
    resistance = segment(kit, width, unit["l"]) * series / parallel
    sigma = unit_sigma(kit, width, unit["l"], series, parallel)
    judge_sigma(sigma, sigma_bar)
    tempered = currents(kit, unit, found, True)
    simulated = currents(kit, unit, found, False)
    judge_currents(tempered, low, high, "with the kit's coefficients")
    judge_currents(simulated, low, high, "as ngspice simulates it")
    if measured is None:
        measured = measure_switches(corners)
    tree = switches.size(measured, list(corners), resistance, UNITS)
    code = UNITS // 2
    return {
        "generated_by": COMMAND,
        "unit": unit,
        "units": UNITS,
        # One length a unit, which the schematic and the layout both read.
        "lengths": [unit["l"]] * UNITS,
        "vrefl": VREFL,
        "vrefh": VREFH,
        "r_unit_ohm": resistance,
        "r_total_ohm": resistance * UNITS,
        "r_unit_target_ohm": balanced / UNITS,
        "r_total_balanced_ohm": balanced,
        "r_total_planned_ohm": TOTAL,
        "r_segment_ohm": segment(kit, width, unit["l"]),
        "r_head_ohm": head(kit, width),
        "sigma_segment_pct": 100 * segment_sigma(kit, width, unit["l"]),
        "sigma_unit_pct": 100 * sigma,
        "sigma_bar_pct": round(100 * sigma_bar, 9),
        "sigma_inl_lsb": {"code": code, "value": inl_sigma(sigma, UNITS, code)},
        "sigma_dnl_lsb": dnl_sigma(sigma, UNITS),
        "string_current_ua": tempered,
        "string_current_as_simulated_ua": simulated,
        "string_current_limits_ua": [low, high],
        "cases": {name: {"temp": temp, "res": res} for name, (temp, res) in found.items()},
        **tree,
        "kit": asdict(kit),
    }


# TABLES

def tables(record):
    unit = record["unit"]
    low, high = record["string_current_limits_ua"]
    out = [f"Unit of {unit['parallel']} parallel branches of {unit['series']} series segments of {unit['model']}\n",
           "| Figure | Value |", "|---|---|",
           f"| segment W, L | {unit['w']:g} um, {unit['l']:g} um |",
           f"| segment, of which {2 * record['r_head_ohm']:.2f} ohm heads | {record['r_segment_ohm']:.2f} ohm |",
           f"| R_U (target {record['r_unit_target_ohm']:.2f} ohm) | {record['r_unit_ohm']:.2f} ohm |",
           f"| R_T (planned {record['r_total_planned_ohm'] / 1e3:g} kOhm) | {record['r_total_ohm'] / 1e3:.3f} kOhm |",
           f"| sigma(R)/R of a segment | {record['sigma_segment_pct']:.4f} % |",
           f"| sigma(R)/R of a unit (bar {record['sigma_bar_pct']:g} %) | {record['sigma_unit_pct']:.4f} % |",
           f"| sigma of INL at code {record['sigma_inl_lsb']['code']} | {record['sigma_inl_lsb']['value']:.5f} LSB |",
           f"| sigma of DNL | {record['sigma_dnl_lsb']:.5f} LSB |",
           "",
           f"String current from VREFH at {record['vrefh'] - record['vrefl']:g} V, limit {low:g} uA to {high:g} uA\n",
           "| Case | Temperature C | Resistors | with the kit's coefficients uA | as ngspice simulates uA |",
           "|---|---|---|---|---|"]
    for name, case in record["cases"].items():
        out.append(f"| {name} | {case['temp']:g} | {case['res']} | {record['string_current_ua'][name]:.3f} | "
                   f"{record['string_current_as_simulated_ua'][name]:.3f} |")
    return "\n".join(out + ["", switch_tables(record)])


def describe(pair):
    nfet, pfet = pair["nfet"], pair["pfet"]
    return f"nfet W {nfet['w']:g} um and pfet W {pfet['w']:g} um, L {nfet['l']:g} um"


def switch_tables(record):
    judged = record["settle_estimate"]
    label = lambda name: name if name in judged else f"{name} (crossing)"
    resistance = record["switch_resistance_ohm"]
    out = [f"Switch tree of {describe(record['switch'])}, {switches.SWITCHES_IN_PATH} switches a path, "
           f"limit {record['path_limit_ohm'] / 1e3:g} kOhm at the specification's corners\n",
           "| Corner | R_TG code 0 kOhm | R_TG code 8 kOhm | R_TG code 15 kOhm | worst path kOhm | at code |",
           "|---|---|---|---|---|---|"]
    for name, row in resistance.items():
        _, code, path = switches.worst_path({name: row})
        out.append(f"| {label(name)} | {row[0] / 1e3:.3f} | {row[8] / 1e3:.3f} | {row[15] / 1e3:.3f} | "
                   f"{path / 1e3:.3f} | {code} |")
    edge = record["inverter_edge"]
    out += ["", f"Bit inverters of {describe(record['inverter'])}, into {edge['load_ff']:.1f} fF of switch gates, "
            f"limit {edge['limit_ns']:g} ns on R C at the specification's corners\n",
            "| Corner | pull-down at VDD/2 kOhm | pull-up at VDD/2 kOhm | R C ns |", "|---|---|---|---|"]
    for name, rc in edge["rc_ns"].items():
        out.append(f"| {label(name)} | {edge['pulldown_ohm'][name] / 1e3:.3f} | {edge['pullup_ohm'][name] / 1e3:.3f} | "
                   f"{rc:.3f} |")
    first = next(iter(judged.values()))
    nodes = list(first["node_capacitance_pf"])
    out += ["", f"Settling estimate of the step to code {first['code']}, "
            f"ln({switches.SETTLE_STEP / switches.SETTLE_BAND:g}) times the Elmore tau of the path from the tap "
            f"through {switches.SWITCHES_IN_PATH} switches to OUT, each node with its switch sides and wiring, "
            f"OUT also with the {switches.LOAD * 1e12:g} pF load\n",
            "| Corner | tap source kOhm | switches kOhm | switch side fF | "
            + " | ".join(f"{node} fF" for node in nodes) + " | tau ns | to 0.5 LSB ns |",
            "|" + "---|" * (len(nodes) + 6)]
    for name, estimate in judged.items():
        out.append(f"| {name} | {estimate['source_ohm'] / 1e3:.3f} | {estimate['switches_ohm'] / 1e3:.3f} | "
                   f"{estimate['side_capacitance_pf'] * 1e3:.2f} | "
                   + " | ".join(f"{estimate['node_capacitance_pf'][node] * 1e3:.1f}" for node in nodes)
                   + f" | {estimate['tau_ns']:.3f} | {estimate['time_ns']:.2f} |")
    return "\n".join(out)


def main(argv=None):
    build = ROOT / "build" / "strdac16"
    try:
        record = size()
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    build.mkdir(parents=True, exist_ok=True)
    (build / "sizing.json").write_text(json.dumps(record, indent=1) + "\n")
    print(tables(record))
    print(f"\nwrote {build / 'sizing.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
