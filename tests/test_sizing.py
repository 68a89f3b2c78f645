import math

import pytest

from blocks.csdac9.sizing import CORNERS, kit_library, ngspice, printed

pytestmark = pytest.mark.spice

SAMPLES = 40
SEED = 11


def test_source_point_against_schematic(design, schematic_points, figure):
    predicted = design["record"]["corners"]["tt"]
    point = schematic_points["tt"]
    gm_id = point["gm_source"] / point["id_source"]
    figure(f"tt: VSG predicted {predicted['vsg']:.4f} V, schematic {point['vsg_source']:.4f} V; "
          f"gm/ID predicted {predicted['gm_id']:.3f} /V, schematic {gm_id:.3f} /V")
    assert point["vsg_source"] == pytest.approx(predicted["vsg"], rel=0.05)
    assert gm_id == pytest.approx(predicted["gm_id"], rel=0.05)


def sigma_deck(netlist, segments, copies):
    """Independent copies of one unit and the reference: each device instance draws its own mismatch."""
    lines = ["* csdac9 unit sigma, one unit with the reference in each copy",
             f".lib {kit_library()} tt_mm", f".option seed={SEED}", f".temp {CORNERS['tt'].temp:g}",
             f".include {netlist}", ".subckt copy VDD VSS OUT",
             "iref REF VSS 40u", "xbias VDD VSS REF VBC REFERENCE csdac9_bias"]
    lines += [f"xr{index} REFERENCE REF VDD csdac9_seg" for index in range(1, segments * 4 + 1)]
    lines += [f"xu{index} UNIT REF VDD csdac9_seg" for index in range(1, segments + 1)]
    lines += ["xslice VDD VSS VBC UNIT VDD OUT SPARE csdac9_slice", "vspare SPARE VSS 1.5", ".ends copy",
              f"vdd vdd 0 {CORNERS['tt'].vdd:g}"]
    for index in range(1, copies + 1):
        lines += [f"vout{index} out{index} 0 1.5", f"x{index} vdd 0 out{index} copy"]
    lines += [".control", "op"] + [f"let unit{index} = i(vout{index})" for index in range(1, copies + 1)]
    lines += ["print " + " ".join(f"unit{index}" for index in range(1, copies + 1)), ".endc", ".end", ""]
    return "\n".join(lines)


def test_unit_sigma_against_monte_carlo(design, tmp_path, figure):
    record = design["record"]
    predicted = record["sigma"]["tt"]["sigma_over_mean"]
    log = ngspice(sigma_deck(design["netlist"], record["design"]["segments_per_unit"], SAMPLES), tmp_path)
    values = printed(log)
    currents = [values[f"unit{index}"] for index in range(1, SAMPLES + 1)]
    mean = sum(currents) / SAMPLES
    sigma = math.sqrt(sum((current - mean) ** 2 for current in currents) / (SAMPLES - 1))
    figure(f"tt: unit {mean * 1e6:.4f} uA, sigma/mean {100 * sigma / mean:.3f} % over {SAMPLES} draws, "
          f"predicted {100 * predicted:.3f} %")
    assert len(set(currents)) == SAMPLES
    assert sigma / mean == pytest.approx(predicted, rel=0.20)
