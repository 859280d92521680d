# ============================================================================
# test_size.py  Tests of the sizing step and the size command
# ============================================================================

import dataclasses
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bidpoly import model, record, section, size, synth
from bidpoly.__main__ import main as bidpoly_main

ROOT = Path(__file__).resolve().parent.parent

GOOD = ["--order", "4", "--proto", "butterworth", "--fc", "50MHz", "--bw", "22MHz", "--irr", "35dB",
        "--minimise", "area"]

# the least-area candidate of the full grid at the commit of this test
ONE = {"c0": (1.0e-12,), "degeneration_b": (0.35,), "ibb_nom": (18e-6,), "matching": ((1.0, 1.0, 1.0, 1.0),)}


def request(fc=50e6, bw=22e6):
    g = synth.prototype("butterworth", 4)
    return {"name": "lf4", "order": 4, "proto": "butterworth", "ripple_db": None, "g": g, "fc": fc,
            "bw": bw, "irr_db": 35.0, "irr_edge": synth.prototype_irr_db("butterworth", 4, None, fc, bw),
            "jobs": 1}


def with_option(option, value):
    arguments = list(GOOD)
    if option in arguments:
        index = arguments.index(option)
        if value is None:
            del arguments[index:index + 2]
        else:
            arguments[index + 1] = value
    elif value is not None:
        arguments += [option, value]
    return arguments


# ----------------------------------------------------------------------------
# Refusals of the command, before anything is written
# ----------------------------------------------------------------------------

BAD = [
    ("--proto",    "elliptic"),
    ("--proto",    None),
    ("--order",    "1"),
    ("--order",    "9"),
    ("--order",    "four"),
    ("--order",    "4.5"),
    ("--ripple",   "0.5dB"),
    ("--fc",       "0MHz"),
    ("--fc",       "-50MHz"),
    ("--fc",       "50"),
    ("--fc",       "50mhz"),
    ("--fc",       "50MHzz"),
    ("--fc",       "5O MHz"),
    ("--fc",       "nanMHz"),
    ("--fc",       "1e400MHz"),
    ("--fc",       None),
    ("--bw",       "0MHz"),
    ("--bw",       "100MHz"),
    ("--bw",       "51MHz"),
    ("--bw",       "22 uHz"),
    ("--irr",      "35"),
    ("--irr",      "0dB"),
    ("--irr",      "35dBc"),
    ("--minimise", "volume"),
    ("--minimise", "Area"),
    ("--minimise", ""),
    ("--jobs",     "0"),
    ("--jobs",     "two"),
]


def assert_refused(arguments, tmp_path, capsys):
    out = tmp_path / "lf4"
    status = bidpoly_main(["size", *arguments, "--out", str(out)])
    error = capsys.readouterr().err

    assert status == 2
    assert error.startswith("bidpoly size: ")
    assert error.count("\n") == 1
    assert not out.exists()


@pytest.mark.parametrize("option, value", BAD)
def test_size_refuses(option, value, tmp_path, capsys):
    # negative numbers must be joined to their option so that argparse takes them
    arguments = with_option(option, value)
    if value is not None and value.startswith("-"):
        index = arguments.index(value)
        arguments[index - 1:index + 1] = [f"{option}={value}"]
    assert_refused(arguments, tmp_path, capsys)


@pytest.mark.parametrize("ripple", [None, "0dB", "-0.5dB", "0.5", "0.5dBm", "3.5dB", "x"])
def test_size_refuses_chebyshev_ripple(ripple, tmp_path, capsys):
    arguments = with_option("--proto", "chebyshev")
    if ripple is not None:
        arguments.append(f"--ripple={ripple}")
    assert_refused(arguments, tmp_path, capsys)


def test_size_refuses_a_file_as_folder(tmp_path, capsys):
    out = tmp_path / "lf4"
    out.write_text("keep\n")
    assert bidpoly_main(["size", *GOOD, "--out", str(out)]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert out.read_text() == "keep\n"


def test_unknown_command(capsys):
    assert bidpoly_main(["resize", "build/lf4"]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_damaged_table_fails_with_one_line(tmp_path, capsys, monkeypatch):
    from bidpoly import tables

    def damaged(*arguments, **options):
        raise tables.TablesError("build/tables/typ.json: damaged table (not whole JSON); delete it to rebuild")

    monkeypatch.setattr(tables, "load", damaged)
    out = tmp_path / "lf4"
    assert bidpoly_main(["size", *GOOD, "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "damaged table" in error
    assert not out.exists()


def test_bw_limit_of_the_prototype_through_the_module(tmp_path):
    """50.17 MHz is the widest band with 35 dB of prototype rejection at the lower edge."""
    out = tmp_path / "lf4"
    refused = subprocess.run([sys.executable, "-m", "bidpoly", "size", *with_option("--bw", "50.2MHz"),
                              "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)

    assert refused.returncode == 2
    assert len(refused.stderr.splitlines()) == 1
    assert "bw must stay under 50.173 MHz" in refused.stderr
    assert not out.exists()


@pytest.mark.parametrize("fc, reached", [("73.5MHz", True), ("74.5MHz", False)])
def test_reach_of_the_draft_records_at_the_slow_corner(fc, reached):
    """R6: the draft sections reach about 74 MHz at the slow corner with the margin."""
    arguments = size.size_request(with_option("--fc", fc) + ["--bw", "22MHz"])
    if reached:
        size.check_reach(arguments)
    else:
        with pytest.raises(model.ReachError, match="slow corner"):
            size.check_reach(arguments)


# ----------------------------------------------------------------------------
# Search against brute force
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Judged:
    candidate: object
    met: bool


def judge_by(passing):
    return lambda candidate: Judged(candidate, candidate in passing)


@pytest.mark.parametrize("areas", [{"a": 2.0, "b": 1.0}, {"a": 1.0, "b": 2.0}])
def test_search_takes_the_least_area_of_two(areas):
    area = areas.__getitem__
    found, seen = size.search(["a", "b"], area, judge_by({"a", "b"}), wanted=1)

    assert found[0].candidate == min(areas, key=areas.get)
    assert len(seen) == 1


def test_search_matches_brute_force_on_a_small_grid():
    candidates = [(x, y) for x in range(4) for y in range(3)]
    area = lambda c: (c[0] - 1.7) ** 2 + 3 * (c[1] - 0.4) ** 2 + 0.01 * c[0]
    passing = {c for c in candidates if c[0] + c[1] >= 3}
    judge = judge_by(passing)

    for batch in (1, 3, 5):
        found, _ = size.search(candidates, area, judge, wanted=2, batch=batch)
        brute = size.brute_force(candidates, area, judge, wanted=2)
        assert [item.candidate for item in found] == [item.candidate for item in brute]


def test_search_skips_what_cannot_be_drawn():
    def area(candidate):
        if candidate == "a":
            raise size.SizeError("cannot be drawn")
        return {"b": 2.0, "c": 3.0}[candidate]

    found, seen = size.search(["a", "b", "c"], area, judge_by({"a", "b", "c"}), wanted=2)
    assert [item.candidate for item in found] == ["b", "c"]


def test_search_with_none_passing():
    found, seen = size.search(["a", "b"], {"a": 1, "b": 2}.__getitem__, judge_by(set()))
    assert found == [] and len(seen) == 2


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, sense, met", [(20.0, "min", True), (19.999, "min", False),
                                               (6.0, "max", True), (6.001, "max", False)])
def test_check_just_past_its_bound(value, sense, met):
    bound = 20.0 if sense == "min" else 6.0
    assert size.Check("x", "typ", value, bound, sense).met is met


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_binding_is_the_least_slack_in_both_orders(first, second):
    checks = [size.Check("a", "typ", 1.0 + first, 1.0, "min"), size.Check("b", "typ", 1.0 - second, 1.0, "max")]
    evaluation = size.Evaluation(candidate=None, checks=checks)
    assert evaluation.binding().name == ("a" if first < second else "b")


@pytest.fixture(scope="module")
def winner():
    wanted = request()
    candidate = next(size.grid(wanted, ONE))
    result = size.evaluate(wanted, candidate, stop=False)
    assert result.met, result.refused or [check.line() for check in result.checks if not check.met]
    return wanted, candidate, result


# constraint constant, check name, sense
BOUNDS = [
    ("BW_MIN",         "bw50",         "min", 1e6),
    ("IDD_MAX",        "idd50",        "max", 1e-3),
    ("FC_LOW_MAX",     "fc_tune_low",  "max", 1e6),
    ("FC_HIGH_MIN",    "fc_tune_high", "min", 1e6),
    ("TAIL_MARGIN",    "tail_margin",  "min", 1e-3),
    ("VCE_MAX",        "hbt_vce",      "max", 1.0),
    ("IRR_3SIGMA_MIN", "irr_3sigma",   "min", 1.0),
    ("LEAK_MIN",       "leak_3sigma",  "min", 1.0),
]


@pytest.mark.parametrize("constant, name, sense, unit", BOUNDS)
def test_candidate_just_past_each_constraint_is_rejected(winner, monkeypatch, constant, name, sense, unit):
    wanted, candidate, result = winner
    checks = [check for check in result.checks if check.name == name and check.corner != "typ"
              or check.name == name and name not in ("bw50",)]
    worst = min(checks, key=lambda check: check.slack)
    past = worst.value * (1.0 + 1e-4) if sense == "max" else worst.value * (1.0 - 1e-4)
    # a max bound is moved just under the value, a min bound just over it
    bound = worst.value * (1.0 - 1e-4) if sense == "max" else worst.value * (1.0 + 1e-4)
    assert past != bound
    monkeypatch.setattr(size, constant, bound * unit)
    if constant == "FC_HIGH_MIN":
        # the reach check takes the same bound and would fail first
        monkeypatch.setattr(size, "reach_share", lambda *arguments: 0.5)
    again = size.evaluate(wanted, candidate, result.block, stop=True)

    assert not again.met
    assert again.failed() == name


@pytest.mark.parametrize("constant, place", [("PM_MIN", "first"), ("PM_MIN", "inner"), ("GM_MIN", "last")])
def test_section_just_past_its_margin_bound_is_rejected(winner, monkeypatch, constant, place):
    wanted, candidate, result = winner
    name = f"cm_{'phase' if constant == 'PM_MIN' else 'gain'}_margin_{place}"
    worst = min((check for check in result.checks if check.name == name), key=lambda check: check.value)
    bounds = dict(getattr(size, constant), **{place: worst.value * (1.0 + 1e-4)})
    monkeypatch.setattr(size, constant, bounds)
    again = size.evaluate(wanted, candidate, result.block, stop=True)

    assert not again.met
    assert again.failed() == name


def test_reach_check_refuses_re_above_the_ceiling(winner):
    """R2: an RE whose 2/RE ceiling lies below the slow 70 MHz need, with the
    model's margin, is refused; one just under it is not refused for the ceiling."""
    wanted, _, result = winner
    block = result.block
    second = block.sections[1]
    slow = model.kit_corner("slow")
    need = 2 * math.pi * size.FC_HIGH_MIN * (slow.array(second) + slow.c_wire) * (1 + model.REACH_MARGIN)
    pair = second.pair("cross")
    ceiling_re = 2.0 / need

    def with_re(factor):
        re_l = ceiling_re * factor * pair.re_w / (2 * slow.re_sheet)
        pairs = tuple((role, dataclasses.replace(p, re_l=re_l) if role == "cross" else p)
                      for role, p in second.pairs)
        sections = list(block.sections)
        sections[1] = dataclasses.replace(second, pairs=pairs)
        changed = dataclasses.replace(block, sections=tuple(sections))
        return size.reach_share(wanted, changed, tuple(zip(changed.sections, wanted["g"])))

    assert with_re(1.001) == math.inf
    assert with_re(0.999) < math.inf


def test_supply_current_against_a_hand_sum(winner):
    """The written circuit's current at the nominal point against the tails,
    feedforward and loop branches summed in the test for one section."""
    _, _, result = winner
    block = result.block
    total = size.supply_current(block, block.iba_nom, block.ibb_nom)
    # every tail of the block once (loads), the feedforward once more, plus
    # the loops: bounded below by twice the tails less the output pair's, and
    # above by six times each path's error-pair current for the loops
    tails = sum(model.tail_current(sizes, role, block.iba_nom, block.ibb_nom, block.bias) * 4
                for sizes in block.sections for role in sizes.roles() if role != "output")
    loops = sum(2 * section.error_current(sizes, block.bias, block.iba_nom, block.ibb_nom)
                for sizes in block.sections)
    assert 2 * tails < total < 2 * tails + 6 * loops


# ----------------------------------------------------------------------------
# The command on one candidate
# ----------------------------------------------------------------------------

def test_size_writes_the_block(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "GRID", ONE)
    out = tmp_path / "lf4"
    assert bidpoly_main(["size", *GOOD, "--out", str(out), "--jobs", "1"]) == 0

    block, tables = record.read(out / "sizes.toml")
    assert block.order == 4 and len(block.vz) == 4
    assert tables["request"]["fc_hz"] == 50e6
    assert tables["predicted_typ"]["fc_mhz"] == pytest.approx(50.0, abs=0.01)
    for name in ("lf4.sch", "lf4.spice", "lf4_s1.sch", "lf4_s1.sym", "report.md", "synthesis.toml",
                 "benches/fc50.sp", "benches/cm_loop.sp"):
        assert (out / name).is_file(), name
    report = (out / "report.md").read_text()
    assert "Binding constraint" in report and "Runner-up" not in report
    synthesis = tomllib.loads((out / "synthesis.toml").read_text())
    assert synthesis["request"]["c0_f"] == pytest.approx(1.0e-12)
    progress = [line for line in capsys.readouterr().out.splitlines() if line.startswith("size:")]
    assert [line.split()[1] for line in progress[:4]] == ["tables", "trims", "area", "search"]


def test_size_refuses_a_request_that_no_candidate_meets(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "GRID", ONE)
    monkeypatch.setattr(size, "IDD_MAX", 0.5e-3)
    out = tmp_path / "lf4"
    assert bidpoly_main(["size", *GOOD, "--out", str(out), "--jobs", "1"]) == 2

    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "idd50" in error[0]
    assert not out.exists()


# ----------------------------------------------------------------------------
# Loop margin bounds from the committed runs
# ----------------------------------------------------------------------------

def model_error_high(text, figure, cell):
    """The model's error of a cell's least margin, the highest over the
    corners, from the least-margin table of doc/cm_wiring.rst."""
    column = {"PM": 4, "GM": 7}[figure]
    found = [float(line.split()[column]) for line in text.splitlines()
             if line.split()[:1] == [cell] and len(line.split()) == 8]
    if len(found) != 3:
        raise ValueError(f"doc/cm_wiring.rst: {len(found)} least-margin rows of {cell}, not 3")
    return max(found)


def test_margin_bounds_come_from_the_committed_runs(monkeypatch):
    from bidpoly import overshoot

    monkeypatch.chdir(ROOT)
    rows = overshoot.read_csv(ROOT / "doc" / "overshoot.csv")
    found = overshoot.bound(overshoot.sizing_points(rows), overshoot.read_limits())
    assert round(found.margin, 1) == size.OVERSHOOT_PM

    text = (ROOT / "doc" / "cm_wiring.rst").read_text()
    for place in ("first", "inner", "last"):
        assert model_error_high(text, "PM", f"sec_lf4_{place}") == size.MODEL_PM_HIGH[place]
        assert model_error_high(text, "GM", f"sec_lf4_{place}") == size.MODEL_GM_HIGH[place]
        for bounds, row, error in ((size.PM_MIN, 45.0, size.MODEL_PM_HIGH), (size.GM_MIN, 10.0, size.MODEL_GM_HIGH)):
            assert bounds[place] >= row + max(0.0, error[place]) > bounds[place] - 0.1


def test_a_table_without_a_cell_s_least_margins_is_refused():
    line = "   sec_lf4_first    typ     49.70  50.20  -0.50  11.80  12.43  -0.63\n"
    assert model_error_high(line * 3, "PM", "sec_lf4_first") == -0.50
    with pytest.raises(ValueError, match="2 least-margin rows of sec_lf4_first"):
        model_error_high(line * 2, "GM", "sec_lf4_first")
