# ============================================================================
# test_overshoot.py  Tests of the overshoot study's own logic
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from bidpoly import overshoot
from bidpoly.overshoot import Job, OvershootError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "overshoot"
LIMITS = {"low": 0.2, "high": 0.2}
UNJUDGED = ("row start_settled_low, not measured: start_drift_low_mv is 0.029 against at most 1 mV, so it "
            "seems not to be printed in mV")


def unpack(name, tmp_path):
    """A run folder copied into tmp_path, its logs renamed from .txt to .log (git ignores *.log)."""
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    for path in target.rglob("*.txt"):
        path.rename(path.with_suffix(".log"))
    return target


def job_in(folder, corner="typ"):
    return Job(1.0, corner, "signoff/lf4.toml", Path("build/overshoot/x1.00"), folder)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def test_run_figures_read(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = unpack("run", tmp_path)
    assert overshoot.read_run(job_in(folder), 0, "") == ((0.133552, 0.0478547), [])


def test_run_with_a_missed_row_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = unpack("run", tmp_path)
    said = "row cm_overshoot_low, missed on the schematic: 0.24 (at most 0.2) at typ\n"
    assert overshoot.read_run(job_in(folder), 1, said) == ((0.133552, 0.0478547), [])


def test_other_row_unjudged_is_noted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = unpack("run", tmp_path)
    said = f"{UNJUDGED}\nrow cm_overshoot_low, met on the schematic: 0.13 (at most 0.2) at typ\n"
    values, unjudged = overshoot.read_run(job_in(folder), 1, said)
    assert values == (0.133552, 0.0478547)
    assert unjudged == [("start_settled_low", UNJUDGED.split(": ", 1)[1])]


@pytest.mark.parametrize("returncode, said, message", [
    (1, "row cm_overshoot_high, not measured: no value\n", "cm_overshoot_high, not measured"),
    (2, "row cm_overshoot_low, met on the schematic: 0.13 (at most 0.2) at typ\n", "exit 2"),
    (1, "tran typ: ngspice stopped: timestep too small\n", "timestep too small"),
    (-9, "", "exit -9"),
])
def test_failed_verdict_refused(tmp_path, monkeypatch, returncode, said, message):
    monkeypatch.chdir(ROOT)
    folder = unpack("run", tmp_path)
    with pytest.raises(OvershootError, match=message):
        overshoot.read_run(job_in(folder), returncode, said)


@pytest.mark.parametrize("name, message", [
    ("garbled", "printed cm_overshoot_low without a finite value"),
    ("missing", "printed no cm_overshoot_high"),
    ("twice",   "not one plain run at typ"),
])
def test_bad_run_refused(tmp_path, monkeypatch, name, message):
    monkeypatch.chdir(ROOT)
    folder = unpack(name, tmp_path)
    with pytest.raises(OvershootError, match=message):
        overshoot.read_run(job_in(folder), 0, "")


def test_folder_of_another_configuration_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = unpack("twice", tmp_path)
    with pytest.raises(OvershootError, match="names none of the corners"):
        overshoot.read_run(Job(1.0, "typ", "signoff/lf4_crossings.toml", Path("x"), folder), 0, "")


def test_failed_call_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = unpack("run", tmp_path)
    with pytest.raises(OvershootError, match="failed"):
        overshoot.read_run(job_in(folder), 2, "tran typ: ngspice stopped: timestep too small\n")


def test_empty_run_folder_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(OvershootError, match="left no runs"):
        overshoot.read_run(job_in(tmp_path / "none"), 0, "")


def test_finished_call_reused(tmp_path):
    variant = tmp_path / "x1.00"
    (variant / "benches").mkdir(parents=True)
    (variant / "lf4.spice").write_text("* netlist\n")
    (variant / "benches" / "tran.sp").write_text("* deck\n")
    job = Job(1.0, "typ", "signoff/lf4.toml", variant, tmp_path / "runs" / "x1.00_typ")
    job.out.mkdir(parents=True)
    (job.out / "call.log").write_text(overshoot.call_text(job, 1, "row a, missed\n"))
    assert overshoot.reused(job) == (1, "row a, missed\n")

    # another deck, another command or no exit status is a new run
    (variant / "benches" / "tran.sp").write_text("* deck, changed\n")
    assert overshoot.reused(job) is None
    (variant / "benches" / "tran.sp").write_text("* deck\n")
    assert overshoot.reused(Job(1.0, "slow", "signoff/lf4.toml", variant, job.out)) is None
    text = (job.out / "call.log").read_text().replace("# exit 1", "# exit one")
    (job.out / "call.log").write_text(text)
    assert overshoot.reused(job) is None


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def test_table_read():
    rows = overshoot.read_csv(CASES / "good.csv")
    assert len(rows) == 9
    assert rows[0].corner == "typ" and rows[0].pm_low == 50.9 and rows[0].overshoot_high == 0.05
    assert math.isnan(rows[-1].pm_sizing) and rows[-1].overshoot_low == 0.35


@pytest.mark.parametrize("name, message", [
    ("bad_header",        "the header is not"),
    ("bad_number",        "overshoot_low = '0.17a' is not a number"),
    ("short_row",         "13 fields where 14 are expected"),
    ("bad_count",         "unbiased = 1.5 is not a count"),
    ("nan",               "is not a finite number"),
    ("empty_model",       "pm_low = '' is not a number"),
    ("model_at_crossing", "pm_low given at fast_hot_low, which has no model"),
    ("twice",             "typ at x1 twice"),
    ("unknown_corner",    "unknown corner 'slow_cold'"),
    ("no_rows",           "no rows"),
    ("absent",            "no such file"),
])
def test_bad_table_refused(name, message):
    with pytest.raises(OvershootError, match=message):
        overshoot.read_csv(CASES / f"{name}.csv")


def test_table_written_reads_back(tmp_path):
    rows = overshoot.read_csv(CASES / "good.csv")
    heading, notes = ["Generated by bidpoly.overshoot in a test."], ["lf4_s2 at slow, high end: a reason (x1.00)"]
    overshoot.write_csv(rows, tmp_path / "back.csv", heading, notes)
    assert overshoot.read_comments(tmp_path / "back.csv") == (heading, notes)
    again = overshoot.read_csv(tmp_path / "back.csv")
    assert [row.corner for row in again] == [row.corner for row in rows]
    for row, back in zip(rows, again):
        for column in overshoot.COLUMNS[1:]:
            left, right = getattr(row, column), getattr(back, column)
            assert (math.isnan(left) and math.isnan(right)) or left == right


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

def test_limit_itself_is_met():
    found = overshoot.crossing("typ", "low", [(40.0, 0.2), (45.0, 0.15)], 0.2)
    assert math.isnan(found.margin)


def test_just_past_the_limit_misses():
    found = overshoot.crossing("typ", "low", [(40.0, 0.2001), (45.0, 0.15)], 0.2)
    assert found.below == (40.0, 0.2001) and found.above == (45.0, 0.15)
    assert found.margin == pytest.approx(40.0 + 5.0 * 0.0001 / 0.0501)


def test_crossing_above_every_miss():
    # a miss above a met variant moves the crossing up past it
    points = [(38.0, 0.3), (41.0, 0.18), (43.0, 0.21), (47.0, 0.12)]
    found = overshoot.crossing("fast", "low", points, 0.2)
    assert found.below == (43.0, 0.21)
    assert found.margin == pytest.approx(43.0 + 4.0 * 0.01 / 0.09)


@pytest.mark.parametrize("order", [1, -1])
def test_bound_takes_the_worst_series(order):
    series = [("typ", "low", 40.0, 0.3), ("typ", "low", 44.0, 0.1),
              ("fast", "low", 43.0, 0.3), ("fast", "low", 47.0, 0.1),
              ("fast", "high", 52.0, 0.05), ("fast", "high", 60.0, 0.02)]
    found = overshoot.bound(series[::order], LIMITS)
    assert (found.corner, found.end) == ("fast", "low")
    assert found.margin == pytest.approx(45.0)
    assert found.spread == pytest.approx(3.0)
    assert found.least == 40.0


@pytest.mark.parametrize("values", [[50.9, 62.8], [62.8, 50.9]])
def test_least_of_both_levels(values):
    assert overshoot.least(values) == 50.9


def test_bound_of_the_case_table():
    rows = overshoot.read_csv(CASES / "good.csv")
    on_bench = overshoot.bound(overshoot.bench_points(rows), LIMITS)
    assert (on_bench.corner, on_bench.end) == ("fast", "low")
    assert on_bench.margin == pytest.approx(40.6 + 7.0 * 0.06 / 0.09)
    assert on_bench.spread == pytest.approx(on_bench.margin - (40.6 + 3.6 * 0.04 / 0.06))
    on_sizing = overshoot.bound(overshoot.sizing_points(rows), LIMITS)
    assert on_sizing.margin == pytest.approx(44.5 + 7.5 * 0.06 / 0.09)


def test_bound_without_a_miss_holds_from_the_least_margin():
    found = overshoot.bound([("typ", "low", 48.0, 0.1), ("typ", "low", 52.0, 0.05)], LIMITS)
    assert found.corner == "" and found.margin == 48.0


@pytest.mark.parametrize("points, message", [
    ([("typ", "low", 40.0, 0.1), ("typ", "low", 45.0, 0.25)], "at the highest margin of the table"),
    ([("typ", "low", 40.0, math.nan), ("typ", "low", 45.0, 0.1)], "margin 40.0 with overshoot nan"),
    ([("typ", "mid", 40.0, 0.1)], "no limit for the mid end"),
    ([], "no points to bound"),
])
def test_bound_refused(points, message):
    with pytest.raises(OvershootError, match=message):
        overshoot.bound(points, LIMITS)


@pytest.mark.parametrize("values", [[], [50.0, math.nan], [50.0, None]])
def test_least_refuses(values):
    with pytest.raises(OvershootError):
        overshoot.least(values)


def test_table_rendered(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    table = tmp_path / "overshoot.rst"
    assert overshoot.main(["--from-csv", str(CASES / "good.csv"), "--table", str(table)]) == 0
    text = table.read_text()
    assert text.startswith(".. Generated by bidpoly.overshoot")
    assert "45.3 deg, set at fast (low end). The crossings spread over 2.3 deg (low end 43.0 to 45.3 deg " \
           "over 2 of 2 corners)." in text
    assert "49.5 deg, set at fast (low end)" in text


def test_limits_read_from_the_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert overshoot.read_limits() == {"low": 0.2, "high": 0.2}


def test_limits_missing_refused(tmp_path):
    config = tmp_path / "lf4.toml"
    config.write_text('[[spec]]\nname = "cm_overshoot_low"\nmax = 0.2\n')
    with pytest.raises(OvershootError, match="no cm_overshoot_high row"):
        overshoot.read_limits(config)


def test_wiring_needs_the_model_argument(monkeypatch):
    from bidpoly import cm_model

    def loop(sizes, corner, iba, ibb, idc=0.0, bias=None, c_extra=0.0):
        raise AssertionError("not called")

    def margins(sizes, corner, bias=None, pins=None, c_extra=0.0, wiring=False):
        raise AssertionError("not called")

    monkeypatch.setattr(cm_model, "loop", loop)
    monkeypatch.setattr(cm_model, "margins", margins)
    assert overshoot.model_options(False) == {}
    with pytest.raises(OvershootError, match="cm_model.loop has no wiring argument"):
        overshoot.model_options(True)

    def loop(sizes, corner, iba, ibb, idc=0.0, bias=None, c_extra=0.0, wiring=False):
        raise AssertionError("not called")

    monkeypatch.setattr(cm_model, "loop", loop)
    assert overshoot.model_options(True) == {"wiring": True}


def test_wiring_option_takes_each_section_its_own_estimate():
    from bidpoly import record
    from bidpoly.layout import section as drawn
    from bidpoly.layout import wiring

    block = record.read(drawn.COMMITTED_SIZES)[0]
    first, inner = block.sections[0], block.sections[1]
    assert overshoot.section_options({}, first) == {}
    own = overshoot.section_options({"wiring": True}, first)["wiring"]
    assert own.ground == pytest.approx(wiring.estimate(first).ground, rel=1e-9)
    other = overshoot.section_options({"wiring": True}, inner)["wiring"]
    assert other.ground != pytest.approx(own.ground, rel=1e-3)
