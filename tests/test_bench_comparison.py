import csv
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases" / "bench_comparison"))

import record  # noqa: E402

pytestmark = pytest.mark.spice

# A unit current is held to 0.01 %, so that a step of the code that moved by 1 nA shows. Every other
# figure is held to 2 % of its own value, and not to a share of its row's margin, which would let an
# INL of 0.023 LSB come out twice as large unnoticed.
UNIT_TOLERANCE = 1e-4
FIGURE_TOLERANCE = 0.02
# Without mismatch the INL, DNL and spread are the systematic error of the layout, about 5e-5 LSB
# (0.5 nA). The dc bench before read each code 0.45 us after its edge, while the bias still moved
# by up to 0.5 nA, so these three figures are held to an operating point at each code instead.
NOISE_FIGURES = {("dc", "ss_hot", "inl_lsb"), ("dc", "ss_hot", "dnl_lsb"), ("dc", "ss_hot", "unit_spread_pct")}
REFERENCE = "tests/cases/bench_comparison/reference.toml"
CALLS = dict(record.CALLS, nominal=(REFERENCE, ("dc", "operating_points", "compliance", "settle", "startup"), "0"))


def before():
    """The figures of the benches before, from the committed record."""
    with open(record.FIGURES, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    assert rows and list(rows[0]) == record.COLUMNS, f"{record.FIGURES} does not hold {record.COLUMNS}"
    return {(row["bench"], row["run"], row["figure"]): float(row["value"]) for row in rows}


BEFORE = before()


@pytest.fixture(scope="module")
def after(tmp_path_factory):
    """The same figures from today's benches, on the extracted csdac9 of this build."""
    outputs = record.simulate(ROOT, tmp_path_factory.mktemp("benches"), CALLS)
    return {(bench, run, name): value for bench, run, name, value in record.collect(outputs, CALLS)}


def tolerance(figure):
    return UNIT_TOLERANCE if figure.startswith("unit") and figure.endswith("_ua") else FIGURE_TOLERANCE


def case(key):
    marks = [pytest.mark.xfail(reason="a figure at the noise of the old bench's settling, listed as a miss",
                               strict=False)] if key in NOISE_FIGURES else []
    return pytest.param(key, id="-".join(key), marks=marks)


@pytest.mark.parametrize("key", [case(key) for key in sorted(BEFORE)])
def test_cheaper_bench_gives_the_same_figure(key, after, figure):
    old = BEFORE[key]
    assert key in after, f"today's {key[0]} bench printed no {key[2]} at {key[1]}"
    new = after[key]
    figure(f"{' '.join(key)}: before {old:.6g}, now {new:.6g}, {100 * (new / old - 1):+.3f} %")
    assert new == pytest.approx(old, rel=tolerance(key[2]))


@pytest.mark.parametrize("figure_name", sorted({name for bench, run, name in BEFORE if bench == "dc"}))
def test_dc_bench_against_operating_points(figure_name, after, figure):
    # The second simulation solves an operating point at each code afresh, at ss_hot without mismatch.
    new, reference = after[("dc", "ss_hot", figure_name)], after[("operating_points", "ss_hot", figure_name)]
    figure(f"dc ss_hot {figure_name}: bench {new:.6g}, operating points {reference:.6g}, "
           f"{100 * (new / reference - 1):+.3f} %")
    assert new == pytest.approx(reference, rel=tolerance(figure_name))


def test_record_covers_every_bench_and_both_runs():
    runs = {(bench, run) for bench, run, _ in BEFORE}
    assert runs == {("dc", "ss_hot"), ("dc", "ss_hot_sample_1"), ("compliance", "ss_hot"),
                    ("compliance", "ss_hot_sample_1"), ("settle", "ss_hot"), ("startup", "ss_hot"),
                    ("dem", "ss_hot_sample_1")}
    assert sum(1 for bench, run, name in BEFORE if bench == "dc" and name.startswith("unit") and
               name.endswith("_ua")) == 16


# TOLERANCES

@pytest.mark.parametrize("old, new, passes", [(10.0, 10.0009, True), (10.0, 10.0011, False),
                                              (10.0011, 10.0, False)])
def test_unit_current_tolerance_either_side(old, new, passes):
    assert (new == pytest.approx(old, rel=tolerance("unit3_ua"))) is passes


@pytest.mark.parametrize("old, new, passes", [(0.023, 0.02345, True), (0.023, 0.02347, False),
                                              (0.023, 0.046, False), (0.046, 0.023, False)])
def test_figure_tolerance_either_side(old, new, passes):
    assert (new == pytest.approx(old, rel=tolerance("inl_lsb"))) is passes


# READING A RUN

def test_printed_figures_are_read(tmp_path):
    (tmp_path / "post.log").write_text("t_settle_ns = 33.8343\nunit_shift_pct = 0.20236\n")
    assert record.printed(tmp_path / "post.log") == {"t_settle_ns": 33.8343, "unit_shift_pct": 0.20236}


@pytest.mark.parametrize("text", ["", "t_settle_ns 33.8\n", "t_settle_ns = 33.8x\n", "t_settle_ns = nan\n",
                                  "settle: failed\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(record.RecordError):
        record.printed(tmp_path / "post.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(record.RecordError, match="missing"):
        record.printed(tmp_path / "post.log")


def test_missing_run_folder_fails(tmp_path):
    outputs = {call: tmp_path / call for call in record.CALLS}
    (outputs["nominal"] / "spec" / "dc").mkdir(parents=True)
    with pytest.raises(record.RecordError, match="missing"):
        record.collect(outputs)
