import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("gradients", ROOT / "doc" / "gradients.py")
gradients = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gradients)

NOTE = ROOT / "doc" / "gradients.md"
BEGIN = "<!-- printed by python3 doc/gradients.py, begin -->"
END = "<!-- printed by python3 doc/gradients.py, end -->"


@pytest.fixture(scope="module")
def arrays():
    return {design.name: gradients.read_array(design, ROOT / path)
            for design, path in ((gradients.CSDAC9, gradients.GDS9), (gradients.CSDAC6S, gradients.GDS6))}


# CANCELLATION

@pytest.mark.parametrize("name", ["csdac9", "csdac6s"])
def test_linear_gradient_cancels_in_every_even_unit(arrays, name):
    array = arrays[name]
    even = [unit for unit, points in array.units.items() if len(points) % 2 == 0]
    assert len(even) == len(array.units) - (name == "csdac6s")
    for angle in (*gradients.ANGLES, 30, 200):
        for sign in gradients.SIGNS:
            currents = gradients.case(array, array.units, "linear", angle, sign).currents
            for unit in even:
                assert currents[unit] == pytest.approx(len(array.units[unit]), rel=1e-12, abs=0)


# HAND CALCULATIONS

def test_plain_rows_of_csdac9_along_y_by_hand(arrays):
    """Rows 0 to 3 of the six hold units 1 and 2, 3 and 4, 5 and 6, 7 and 8, rows 4 and 5 the reference."""
    array = arrays["csdac9"]
    g = 0.01
    errors = [-0.5 * g, -0.5 * g, -0.3 * g, -0.3 * g, -0.1 * g, -0.1 * g, 0.1 * g, 0.1 * g]
    lsb = (8 + sum(errors)) / 8
    inl = (4 + sum(errors[:4])) / lsb - 4
    dnl = (1 + errors[0]) / lsb - 1
    gain = (1 - 0.2 * g) / (1 + 0.4 * g) - 1
    assert inl == pytest.approx(-0.008016, rel=1e-3)
    assert dnl == pytest.approx(-0.003006, rel=1e-3)
    assert gain == pytest.approx(-0.005976, rel=1e-3)

    found = gradients.case(array, gradients.plain_rows(array), "linear", 90, 1)
    assert found.inl[4] == pytest.approx(inl, rel=0.01)
    assert max(range(9), key=lambda code: abs(found.inl[code])) == 4
    assert found.dnl[0] == pytest.approx(dnl, rel=0.01)
    assert found.gain == pytest.approx(gain, rel=0.01)
    rows = gradients.study(array)
    assert (rows[2].placement, rows[2].kind) == ("plain rows", "linear")
    assert rows[2].inl == pytest.approx((inl, 90, 1, 4), rel=0.01)


def test_quadratic_plain_rows_of_csdac9_by_hand(arrays):
    """(2u)^2 is 1, 0.36, 0.04 and 0.04 on rows 0 to 3, and q = -0.5 % gives the larger INL."""
    q = -0.005
    errors = [q, q, 0.36 * q, 0.36 * q, 0.04 * q, 0.04 * q, 0.04 * q, 0.04 * q]
    inl = (4 + sum(errors[:4])) / ((8 + sum(errors)) / 8) - 4
    assert inl == pytest.approx(-0.006412, rel=1e-3)
    found = gradients.case(arrays["csdac9"], gradients.plain_rows(arrays["csdac9"]), "quadratic", 90, -1)
    assert found.inl[4] == pytest.approx(inl, rel=0.01)


def test_off_centre_l0_by_hand(arrays):
    """L0 stands 2.5 column pitches of 13.6 um right of the centre, and the core spans 9 pitches."""
    array = arrays["csdac6s"]
    assert array.offsets["CASCODE_SOURCE_L0"][0] == pytest.approx(2.5 * 13.6, abs=1e-3)
    columns = [x for x, _ in array.positions]
    assert max(columns) - min(columns) == pytest.approx(9 * 13.6, abs=1e-3)
    assert gradients.unit_errors(array)["CASCODE_SOURCE_L0"] == pytest.approx((0.01 * 2.5 / 9, 0, 1), rel=0.01)


# WORST VALUES

@pytest.mark.parametrize("values, expected", [
    ([(0.3, 0, 1, 2), (-0.5, 90, -1, 4)], (-0.5, 90, -1, 4)),
    ([(-0.5, 90, -1, 4), (0.3, 0, 1, 2)], (-0.5, 90, -1, 4)),
    ([(0.5, 45, 1, 3), (-0.3, 135, -1, 7)], (0.5, 45, 1, 3)),
    ([(-0.3, 135, -1, 7), (0.5, 45, 1, 3)], (0.5, 45, 1, 3)),
    ([(0.3, 0, 1, 2), (-0.3 - 0.5e-12, 90, -1, 4)], (0.3, 0, 1, 2)),
    ([(0.3, 0, 1, 2), (-0.3 - 2e-12, 90, -1, 4)], (-0.3 - 2e-12, 90, -1, 4)),
])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert gradients.worst(values) == expected


def test_rounding_prints_as_zero():
    assert gradients.figure(0.9e-12, 6, (90, 4)) == ["0", "any", "any"]
    assert gradients.figure(-1.1e-12, 6, (90, 4)) == ["0.000000", "90", "4"]
    assert gradients.figure(-0.0055, 4, (45,), 100) == ["0.5500", "45"]


# FAILING INPUTS

@pytest.mark.parametrize("option", ["--gds9", "--gds6"])
@pytest.mark.parametrize("content, reason", [(None, "does not exist"), (b"\x17junk\x00bytes" * 40, "can't be read")])
def test_missing_or_garbled_gds_fails(tmp_path, capsys, option, content, reason):
    path = tmp_path / "array.gds"
    if content is not None:
        path.write_bytes(content)
    defaults = ["--gds9", str(ROOT / gradients.GDS9), "--gds6", str(ROOT / gradients.GDS6)]
    assert gradients.main(defaults + [option, str(path)]) != 0
    printed = capsys.readouterr()
    assert reason in printed.err
    assert printed.out == ""


def test_another_array_fails(capsys):
    assert gradients.main(["--gds9", str(ROOT / gradients.GDS9), "--gds6", str(ROOT / gradients.GDS9)]) != 0
    printed = capsys.readouterr()
    assert "csdac6s has" in printed.err
    assert printed.out == ""


def test_script_exits_with_the_reason(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "doc" / "gradients.py"), "--gds9", str(tmp_path / "none.gds")],
                         capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert run.returncode != 0
    assert "does not exist" in run.stderr
    assert run.stdout == ""


# THE NOTE

def test_note_holds_the_printed_tables(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert gradients.main([]) == 0
    text = NOTE.read_text()
    assert text.count(BEGIN) == 1 and text.count(END) == 1
    kept = text.split(BEGIN)[1].split(END)[0]
    assert kept.strip("\n") == capsys.readouterr().out.strip("\n")
