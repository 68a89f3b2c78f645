import csv
import re
import subprocess

import pytest

from conftest import ROOT

CONFIG = "signoff/csdac6s_codes.toml"
# signoff sim takes no single sample, so both benches run the first two, each with the seeds of its number.
SAMPLES = 2
COMPARED = ["full_scale_ua", "inl_lsb", "dnl_lsb"]
# The eleven states stand for the 64 codes where each figure agrees within this part of itself.
AGREEMENT = 0.02
# The full scale against 63 LSB of the mean unary unit, 8 LSB each, within this part, so that a factor of 2
# or a full scale read at OUTN fails.
FULL_SCALE_TOLERANCE = 0.02
# The comparison runs on the schematic, a few seconds, because on the extracted block it took 90 s of the
# 60 minutes of CI. On the extracted block at the same samples the two agreed within 0.07 % (csdac6s, "Benches").
HANG = 300


def simulate(out):
    """signoff sim of the dc and codes benches at tt on the schematic, and the folder of its spec runs."""
    command = ["signoff", "sim", CONFIG, "dc", "codes", "--corner", "tt", "--samples", str(SAMPLES),
               "--out", str(out), "-j", "2", "--schematic"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HANG)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} hung", pytrace=False)
    if done.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}", pytrace=False)
    return out / "spec"


def ran_on(out):
    """The netlist that values.csv names for every value, layout or schematic."""
    table = out / "values.csv"
    if not table.is_file():
        pytest.fail(f"{table} is missing", pytrace=False)
    with table.open() as lines:
        netlists = {line["netlist"] for line in csv.DictReader(lines)}
    if len(netlists) != 1:
        pytest.fail(f"{table} names the netlists {sorted(netlists)}, not one", pytrace=False)
    return netlists.pop()


def printed(log):
    """Every figure that a post script printed to log, each once."""
    text = log.read_text() if log.is_file() else ""
    found = re.findall(r"(?m)^(\w+) = (\S+)$", text)
    names = [name for name, _ in found]
    if not found or len(set(names)) != len(names):
        pytest.fail(f"{log} holds {len(found)} figures with {len(set(names))} names", pytrace=False)
    return {name: float(value) for name, value in found}


def agree(states, codes, tolerance=AGREEMENT):
    """Whether the eleven-state figure lies within tolerance of the 64-code figure."""
    return abs(states - codes) <= tolerance * abs(codes)


def full_scale_by_hand(values):
    """63 LSB of the mean unary unit in uA."""
    return 63 * sum(values[f"t{unit}_ua"] for unit in range(1, 8)) / (7 * 8)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The figures of each bench and sample at tt on the schematic."""
    out = simulate(tmp_path_factory.mktemp("csdac6s_n1"))
    netlist = ran_on(out)
    if netlist != "schematic":
        pytest.fail(f"signoff sim ran on the {netlist}, not the schematic", pytrace=False)
    found = {bench: [printed(out / bench / f"tt_sample_{sample}" / "post.log") for sample in range(1, SAMPLES + 1)]
             for bench in ("dc", "codes")}
    return {"netlist": netlist, **found}


@pytest.mark.spice
@pytest.mark.parametrize("name", COMPARED)
def test_eleven_states_against_all_codes(runs, figure, name):
    misses = []
    for sample, (states, codes) in enumerate(zip(runs["dc"], runs["codes"]), start=1):
        line = (f"tt sample {sample} {runs['netlist']} csdac6s {name}: eleven states {states[name]:.6g}, "
                f"64 codes {codes[name]:.6g}, {100 * (states[name] - codes[name]) / codes[name]:+.3f} %")
        print(line)
        figure(line)
        if not agree(states[name], codes[name]):
            misses.append(line)
    assert not misses, "\n".join(misses)


@pytest.mark.spice
def test_full_scale_against_unit_currents(runs, figure):
    for sample, values in enumerate(runs["dc"], start=1):
        expected = full_scale_by_hand(values)
        line = (f"tt sample {sample} {runs['netlist']} csdac6s dc: full scale {values['full_scale_ua']:.4f} uA, "
                f"63 LSB of the mean unary unit {expected:.4f} uA")
        print(line)
        figure(line)
        assert agree(values["full_scale_ua"], expected, FULL_SCALE_TOLERANCE), line


# THE COMPARISONS THEMSELVES

@pytest.mark.parametrize("states, codes, agrees", [(0.1019, 0.1, True), (0.1021, 0.1, False),
                                                   (0.0981, 0.1, True), (0.0979, 0.1, False),
                                                   (0.1, 0.1021, False), (0.1021, 0.1021, True)])
def test_agreement_either_side_of_two_percent(states, codes, agrees):
    assert agree(states, codes) is agrees


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_full_scale_check_fails_factor_of_two(factor):
    values = {f"t{unit}_ua": 20.0 for unit in range(1, 8)}
    assert agree(157.5, full_scale_by_hand(values), FULL_SCALE_TOLERANCE)
    assert not agree(157.5 * factor, full_scale_by_hand(values), FULL_SCALE_TOLERANCE)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="holds 0 figures"):
        printed(tmp_path / "post.log")


def test_repeated_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("inl_lsb = 0.1\ninl_lsb = 0.2\n")
    with pytest.raises(pytest.fail.Exception, match="2 figures with 1 names"):
        printed(tmp_path / "post.log")
