import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from blocks.csdac9.sizing import (MODEL_PREFIX, STRIP_PITCH, SizingError, ceil_to, kit_library, kit_mismatch,
                                  ngspice, read_corners, run, spec_row)

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m blocks.primitives.sizing"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CORNERS = read_corners(LIMITS)

# DESIGN TARGETS

MIRROR_RATIO = 4
MIRROR_COPIES = (1, 2)
MIRROR_CURRENT = 10e-6
# About 0.7 V of overdrive at ff_cold: a 1 mV difference on the source lines moves the ratio by 0.3 %.
MIRROR_GM_ID = 3.0
PAIR_SEGMENTS = 4
PAIR_CURRENT = 10e-6
# The offset is the VT difference at any inversion level, so the pair takes moderate inversion for its gm.
PAIR_GM_ID = 15.0
# Each sigma row is aimed at this share of its limit at its worst corner.
SIGMA_SHARE = 0.6
SIZED_AT = "ff_cold"
FINGERS = (2, 4)
FINGER_WIDTH = (1.0, 10.0)
LENGTH_MIN = 1.0
LENGTH_STEP = 0.05
# Test devices of the gm/ID curves, W, L and fingers, near the sizes that come out.
TEST_MIRROR = (6.0, 6.0, 2)
TEST_PAIR = (16.0, 5.0, 2)
SWEEP = (0.3, 2.6, 0.002)
VT_STEP = 0.005
ROUNDS = 4


# LIMITS

def limit(name, path=LIMITS):
    """The max of a row of the locked specification."""
    row = spec_row(name, path)
    if not isinstance(row.get("max"), (int, float)):
        raise SizingError(f"row {name} of {path} has no numeric max")
    return float(row["max"])


# HAND EQUATIONS
# The kit draws a threshold shift per device. Its current moves by gm/ID times the shift, and by
# a little more in strong inversion, where the model's mobility also falls with the threshold: the
# threshold gain is the change of VGS at fixed current over the change of VT, measured on the kit.

def mirror_sigma(gm_id, avt, w, l, copies, gain=1.0, ratio=MIRROR_RATIO):
    """Sigma of Iout / Iin over its mean, from the VT difference of the input and output groups."""
    if min(gm_id, avt, w, l, gain) <= 0 or copies < 1 or ratio < 1:
        raise SizingError(f"no mirror sigma for gm/ID {gm_id}, A_VT {avt}, W {w}, L {l}, copies {copies}, "
                          f"threshold gain {gain}, ratio {ratio}")
    return gain * gm_id * avt * math.sqrt((1 + 1 / ratio) / (copies * w * l))


def mirror_area(gm_id, avt, sigma, copies, gain=1.0, ratio=MIRROR_RATIO):
    """W L of a segment that gives the mirror this sigma."""
    if min(gm_id, avt, sigma, gain) <= 0 or copies < 1:
        raise SizingError(f"no mirror area for gm/ID {gm_id}, A_VT {avt}, sigma {sigma}, copies {copies}")
    return (1 + 1 / ratio) * (gain * gm_id * avt / sigma) ** 2 / copies


def offset_sigma(avt, w, l, segments=PAIR_SEGMENTS, gain=1.0):
    """Sigma of the pair's input offset in V: the mean VT of one side against the other's."""
    if min(avt, w, l, gain) <= 0 or segments < 1:
        raise SizingError(f"no offset sigma for A_VT {avt}, W {w}, L {l}, {segments} segments, threshold gain {gain}")
    return gain * avt * math.sqrt(2 / (segments * w * l))


def offset_area(avt, sigma, segments=PAIR_SEGMENTS, gain=1.0):
    if min(avt, sigma, gain) <= 0 or segments < 1:
        raise SizingError(f"no offset area for A_VT {avt}, sigma {sigma}, {segments} segments")
    return 2 * (gain * avt / sigma) ** 2 / segments


# DRAWN SIZES

def segment(model, aspect, area):
    """A segment of this W/L and at least this W L: L up to the grid, an even finger count of legal width."""
    if aspect <= 0 or area <= 0:
        raise SizingError(f"{model}: no segment of W/L {aspect} and W L {area} um^2")
    length = max(ceil_to(math.sqrt(area / aspect), LENGTH_STEP), LENGTH_MIN)
    width = max(aspect * length, area / length)

    def skew(fingers):
        across = fingers * length + (fingers + 1) * STRIP_PITCH
        return abs(math.log(across / (width / fingers)))

    legal = [fingers for fingers in FINGERS if FINGER_WIDTH[0] <= width / fingers <= FINGER_WIDTH[1]]
    if not legal:
        raise SizingError(f"{model}: W {width:.2f} um at L {length:g} um fits no finger count of {FINGERS} "
                          f"with {FINGER_WIDTH[0]:g} to {FINGER_WIDTH[1]:g} um a finger")
    fingers = min(legal, key=skew)
    finger = ceil_to(width / fingers, 0.01)
    return {"model": model, "w": round(finger * fingers, 6), "l": length, "fingers": fingers}


# OPERATING POINTS

def instance(name, model, d, g, s, b, w, l, fingers):
    return f"x{name} {d} {g} {s} {b} {MODEL_PREFIX}{model} W={w:g} L={l:g} nf={fingers}"


def probe(name, model, what):
    return f"@m.x{name}.m{MODEL_PREFIX}{model}[{what}]"


def curve_deck(corner):
    """Both test devices diode-connected, swept in VGS."""
    start, stop, step = SWEEP
    return "\n".join([
        f"* primitives sizing gm/ID curves at {corner.name}",
        f".lib {kit_library()} {corner.process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vsweep sweep 0 1",
        "epgate vdd pgate sweep 0 1",
        instance("mirror", "pfet_g5v0d10v5", "pgate", "pgate", "vdd", "vdd", *TEST_MIRROR),
        "engate ngate 0 sweep 0 1",
        instance("pair", "nfet_g5v0d10v5", "ngate", "ngate", "0", "0", *TEST_PAIR),
        ".control",
        "save " + " ".join(probe(name, model, what) for name, model in (("mirror", "pfet_g5v0d10v5"),
                                                                         ("pair", "nfet_g5v0d10v5"))
                           for what in ("id", "gm")),
        f"dc vsweep {start:g} {stop:g} {step:g}",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata curves.txt " + " ".join(probe(name, model, what) for name, model in (("mirror", "pfet_g5v0d10v5"),
                                                                                      ("pair", "nfet_g5v0d10v5"))
                                        for what in ("id", "gm")),
        ".endc", ".end", ""])


def drawn_deck(corner, mirror, copies, pair):
    """One diode-connected segment of each primitive at its own current, then again with its VT moved."""
    names = ("mirror_gm_id", "mirror_vsg", "mirror_vt", "pair_gm_id", "pair_vgs", "pair_vt")
    lets = [f"let mirror_gm_id = {probe('mirror', mirror['model'], 'gm')} / abs({probe('mirror', mirror['model'], 'id')})",
            "let mirror_vsg = v(vdd) - v(mirror)",
            f"let mirror_vt = abs({probe('mirror', mirror['model'], 'vth')})",
            f"let pair_gm_id = {probe('pair', pair['model'], 'gm')} / abs({probe('pair', pair['model'], 'id')})",
            "let pair_vgs = v(pair)",
            f"let pair_vt = abs({probe('pair', pair['model'], 'vth')})",
            "let point = 1", "setscale point"]
    return "\n".join([
        f"* primitives sizing drawn segments at {corner.name}",
        f".lib {kit_library()} {corner.process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"imirror mirror 0 {MIRROR_CURRENT / copies:g}",
        instance("mirror", mirror["model"], "mirror", "mirror", "vdd", "vdd", mirror["w"], mirror["l"], mirror["fingers"]),
        f"ipair vdd pair {PAIR_CURRENT / PAIR_SEGMENTS:g}",
        instance("pair", pair["model"], "pair", "pair", "0", "0", pair["w"], pair["l"], pair["fingers"]),
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op", *lets, "wrdata drawn.txt " + " ".join(names),
        # The kit's process VT parameter moves delvto as the mismatch term does.
        *(f"alterparam sw_vth0_{MODEL_PREFIX}{model}_mc = {VT_STEP:g}" for model in ("pfet_g5v0d10v5", "nfet_g5v0d10v5")),
        "reset",
        "op", *lets, "wrdata shifted.txt " + " ".join(names),
        ".endc", ".end", ""])


def read_table(path, columns, rows_least=1):
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizingError(f"{path} could not be read: {error}") from None
    if table.shape[1] != columns or len(table) < rows_least or not numpy.all(numpy.isfinite(table)):
        raise SizingError(f"{path} has the wrong shape {table.shape} or a value that is not finite")
    return table


def curves(corner, folder):
    """Per test device: current per square against gm/ID, from strong inversion down."""
    folder = Path(folder)
    ngspice(curve_deck(corner), folder)
    table = read_table(folder / "curves.txt", 5, 100)
    found = {}
    for name, (w, l, _), column in (("mirror", TEST_MIRROR, 1), ("pair", TEST_PAIR, 3)):
        current = numpy.abs(table[:, column])
        found[name] = {"per_square": current / (w / l), "gm_id": table[:, column + 1] / current}
    return found


def per_square_at(curve, gm_id):
    """Current per square where gm/ID falls to gm_id, searched from the strong-inversion end."""
    order = numpy.argsort(curve["per_square"])[::-1]
    per_square, ratio = curve["per_square"][order], curve["gm_id"][order]
    below = numpy.nonzero(ratio >= gm_id)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError(f"the test sweep does not bracket gm/ID = {gm_id:g} /V")
    index = below[0]
    return float(numpy.exp(numpy.interp(gm_id, [ratio[index - 1], ratio[index]],
                                        numpy.log([per_square[index - 1], per_square[index]]))))


def drawn_points(mirror, copies, pair, folder):
    def run(corner):
        path = Path(folder) / corner.name
        ngspice(drawn_deck(corner, mirror, copies, pair), path)
        names = ("mirror_gm_id", "mirror_vsg", "mirror_vt", "pair_gm_id", "pair_vgs", "pair_vt")
        nominal = dict(zip(names, map(float, read_table(path / "drawn.txt", 7)[0][1:])))
        shifted = dict(zip(names, map(float, read_table(path / "shifted.txt", 7)[0][1:])))
        point = dict(nominal)
        for device, gate in (("mirror", "mirror_vsg"), ("pair", "pair_vgs")):
            step = shifted[f"{device}_vt"] - nominal[f"{device}_vt"]
            if abs(step) < VT_STEP / 2:
                raise SizingError(f"the {device} segment's VT moved {1e3 * step:.3f} mV at {corner.name}, "
                                  f"not about {1e3 * VT_STEP:g} mV")
            point[f"{device}_gain"] = (shifted[gate] - nominal[gate]) / step
            if not point[f"{device}_gain"] > 0:
                raise SizingError(f"the {device} segment's VGS moved against its VT at {corner.name}")
        return point

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, corner) for name, corner in CORNERS.items()}
        return {name: job.result() for name, job in jobs.items()}


# SIZING

def size_mirror(curve, avt, aim):
    """Aspect for MIRROR_GM_ID at SIZED_AT, area for the sigma aim, fewest copies that draw legally."""
    aspect_per_copy = MIRROR_CURRENT / per_square_at(curve, MIRROR_GM_ID)
    refused = []
    for copies in MIRROR_COPIES:
        try:
            return segment("pfet_g5v0d10v5", aspect_per_copy / copies, mirror_area(MIRROR_GM_ID, avt, aim, copies)), copies
        except SizingError as error:
            refused.append(str(error))
    raise SizingError("no copy count draws the mirror: " + "; ".join(refused))


def size_pair(curve, avt, aim):
    aspect = PAIR_CURRENT / PAIR_SEGMENTS / per_square_at(curve, PAIR_GM_ID)
    return segment("nfet_g5v0d10v5", aspect, offset_area(avt, aim))


def size(folder):
    """The sizing from the curve runs and the drawn-segment runs under folder. Returns the record."""
    folder = Path(folder)
    avt_p, avt_n = kit_mismatch("pfet_g5v0d10v5"), kit_mismatch("nfet_g5v0d10v5")
    mirror_aim = SIGMA_SHARE * limit("mirror_sigma")
    pair_aim = SIGMA_SHARE * limit("diffpair_sigma") * 1e-3
    curve = curves(CORNERS[SIZED_AT], folder / "curves" / SIZED_AT)
    mirror, copies = size_mirror(curve["mirror"], avt_p, mirror_aim)
    pair = size_pair(curve["pair"], avt_n, pair_aim)
    # The first areas take gm/ID at its target and a threshold gain of 1. Each round grows the
    # segments, keeping W/L, until the drawn segments meet the aims at their worst corner.
    for round_number in range(ROUNDS):
        points = drawn_points(mirror, copies, pair, folder / "drawn" / str(round_number))
        ratio = {name: mirror_sigma(point["mirror_gm_id"], avt_p, mirror["w"], mirror["l"], copies, point["mirror_gain"])
                 for name, point in points.items()}
        offset = {name: offset_sigma(avt_n, pair["w"], pair["l"], PAIR_SEGMENTS, point["pair_gain"])
                  for name, point in points.items()}
        worst = max(ratio.values()) / mirror_aim, max(offset.values()) / pair_aim
        if max(worst) <= 1.02:
            break
        if worst[0] > 1.02:
            mirror = segment(mirror["model"], mirror["w"] / mirror["l"], mirror["w"] * mirror["l"] * worst[0] ** 2)
        if worst[1] > 1.02:
            pair = segment(pair["model"], pair["w"] / pair["l"], pair["w"] * pair["l"] * worst[1] ** 2)
    else:
        raise SizingError(f"the sigmas stay at {worst[0]:.3f} and {worst[1]:.3f} of their aims after {ROUNDS} rounds")
    return {
        "generated_by": COMMAND,
        "mirror_p4": {
            **mirror, "ratio": [1, MIRROR_RATIO], "copies": copies, "input_current_ua": MIRROR_CURRENT * 1e6,
            "avt_mv_um": round(avt_p * 1e3, 6), "gm_id_target": MIRROR_GM_ID, "sized_at": SIZED_AT,
            "sigma_aim_pct": 100 * mirror_aim,
            "gm_id": {name: point["mirror_gm_id"] for name, point in points.items()},
            "threshold_gain": {name: point["mirror_gain"] for name, point in points.items()},
            "vsg_v": {name: point["mirror_vsg"] for name, point in points.items()},
            "sigma_ratio_pct": {name: 100 * value for name, value in ratio.items()},
        },
        "diffpair_n": {
            **pair, "segments_per_side": PAIR_SEGMENTS, "side_current_ua": PAIR_CURRENT * 1e6,
            "avt_mv_um": round(avt_n * 1e3, 6), "gm_id_target": PAIR_GM_ID, "sized_at": SIZED_AT,
            "sigma_aim_mv": 1e3 * pair_aim,
            "gm_id": {name: point["pair_gm_id"] for name, point in points.items()},
            "threshold_gain": {name: point["pair_gain"] for name, point in points.items()},
            "vgs_v": {name: point["pair_vgs"] for name, point in points.items()},
            "sigma_offset_mv": {name: 1e3 * value for name, value in offset.items()},
        },
    }


# TABLE

def table(record):
    mirror, pair = record["mirror_p4"], record["diffpair_n"]
    out = ["| Cell | Model | W um | L um | fingers | segments | A_VT mV um |", "|---|---|---|---|---|---|---|",
           f"| mirror_p4 | {mirror['model']} | {mirror['w']:g} | {mirror['l']:g} | {mirror['fingers']} | "
           f"{mirror['copies']} + {mirror['copies'] * MIRROR_RATIO} | {mirror['avt_mv_um']:g} |",
           f"| diffpair_n | {pair['model']} | {pair['w']:g} | {pair['l']:g} | {pair['fingers']} | "
           f"{pair['segments_per_side']} + {pair['segments_per_side']} | {pair['avt_mv_um']:g} |", "",
           "| Corner | mirror gm/ID 1/V | mirror VT gain | mirror VSG V | sigma(Iout/Iin) % "
           "| pair gm/ID 1/V | pair VT gain | pair VGS V | sigma offset mV |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name in mirror["gm_id"]:
        out.append(f"| {name} | {mirror['gm_id'][name]:.2f} | {mirror['threshold_gain'][name]:.3f} | "
                   f"{mirror['vsg_v'][name]:.3f} | {mirror['sigma_ratio_pct'][name]:.3f} | {pair['gm_id'][name]:.2f} | "
                   f"{pair['threshold_gain'][name]:.3f} | {pair['vgs_v'][name]:.3f} | {pair['sigma_offset_mv'][name]:.3f} |")
    out.append(f"\nAims: {mirror['sigma_aim_pct']:.2f} % and {pair['sigma_aim_mv']:.2f} mV, "
               f"{SIGMA_SHARE:g} of each limit. gm/ID targets at {SIZED_AT}: mirror {MIRROR_GM_ID:g} /V, "
               f"pair {PAIR_GM_ID:g} /V.")
    return "\n".join(out)


def main(argv=None):
    return run(ROOT / "build" / "primitives", size, table)


if __name__ == "__main__":
    sys.exit(main())
