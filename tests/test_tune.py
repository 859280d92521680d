# ============================================================================
# test_tune.py  Tests of the tune command and its case files
# ============================================================================

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from bidpoly import balance, benches, synth, tune
from bidpoly.cs1 import Bias

ROOT  = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views" / "lf4"
CASES = Path(__file__).parent / "cases" / "tune"

WIDE_IF = (57.3e6, 22.4e6)
LOW_IF  = (35.4e6, 26.1e6)

# the model's fc and bw at the written currents, relative
MATCH = 1e-5

# requests either side of a limit, relative
EDGE = 1e-3

# the device tables report their cache on stderr on first use in a process
PROGRESS = re.compile(r"^tables: \S+\s+(cached|built)\b")

# irr_db of the cases unless a test sets its own
CASE_IRR_DB = 35

CASE = """\
[case]
block  = "{block}"
irr_db = {irr_db}
view   = "{view}"
"""

# Z-node wiring of the section cells in CASES, worked out by hand in their
# headers: sec_lf4_first 19 fF, sec_lf4_inner 33 fF, sec_lf4_last 23 fF
HAND_WIRING = (19e-15, 33e-15, 33e-15, 23e-15)
EXTRACTED = ("sec_lf4_first", "sec_lf4_inner", "sec_lf4_last")


def sized_block(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("sizes.toml", "synthesis.toml"):
        shutil.copy(VIEWS / name, folder / name)
    return folder


def write_case(path, block, irr_db=CASE_IRR_DB, view="schematic"):
    path.write_text(CASE.format(block=block, irr_db=irr_db, view=view))
    return path


def band(fc, bw):
    return ["--fc", f"{fc:.3f}Hz", "--bw", f"{bw:.3f}Hz"]


def tuned(case):
    return tomllib.loads(case.read_text())["tune"]


def leftovers(folder, case):
    return sorted(path.name for path in folder.iterdir() if path.name.startswith(f".{case.name}"))


def refused(capsys, arguments, case):
    """The one line of a refusal, after checking that nothing was written."""
    before = case.read_bytes() if case.exists() else None
    status = tune.tune_main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    lines = [line for line in err.splitlines() if not PROGRESS.match(line)]

    assert status == 2, err
    assert out == ""
    assert len(lines) == 1, err
    assert lines[0].startswith("bidpoly tune: ")
    assert (case.read_bytes() if case.exists() else None) == before
    if case.parent.is_dir():
        assert leftovers(case.parent, case) == []
    return lines[0]


def accepted(capsys, arguments, case):
    status = tune.tune_main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()

    assert status == 0, err
    assert out.startswith(f"tune: wrote {case}")
    return tuned(case)


@pytest.fixture
def lf4(tmp_path):
    return sized_block(tmp_path / "lf4")


@pytest.fixture(scope="module")
def lf4_model(tmp_path_factory):
    """Block and prototype of a sized copy of views/lf4, as the tune command reads them."""
    base = tmp_path_factory.mktemp("model")
    case = write_case(base / "model.toml", sized_block(base / "lf4"))
    return tune.read_block(tune.read_case(case))


def reaches(block, prototype, fc, bw):
    try:
        tune.check_reach(block, prototype, fc, bw, (0.0,) * block.order)
    except tune.TuneError:
        return False
    return True


def bisect(passes, low, high, steps=60):
    """The last value that passes, between a passing low and a failing high, on a log scale."""
    assert passes(low) and not passes(high)
    for _ in range(steps):
        middle = (low * high) ** 0.5
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


@pytest.fixture(scope="module")
def reach(lf4_model):
    """The fc at the wide-IF bw, and the bw at the wide-IF fc, where the slow-corner reach ends."""
    block, prototype = lf4_model
    fc, bw = WIDE_IF
    return {"fc": bisect(lambda value: reaches(block, prototype, value, bw), fc, 1e9),
            "bw": bisect(lambda value: reaches(block, prototype, fc, value), bw, 2.0 * fc)}


# ----------------------------------------------------------------------------
# Refusals of the frequencies
# ----------------------------------------------------------------------------

FREQUENCIES = [
    ("57.3",     "has no unit"),
    ("57.3THz",  "unknown unit 'THz'"),
    ("57.3mhz",  "unknown unit 'mhz'"),
    ("-57.3MHz", "is not positive"),
    ("0MHz",     "is not positive"),
    ("fifty",    "is not a number"),
    ("",         "is not a number"),
]


@pytest.mark.parametrize("option", ["--fc", "--bw"])
@pytest.mark.parametrize("text, words", FREQUENCIES)
def test_bad_frequency_is_refused(option, text, words, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "wide.toml", lf4)
    given = dict(zip(("--fc", "--bw"), (f"{value / 1e6:g}MHz" for value in WIDE_IF)))
    given[option] = text

    # joined to their option, so that argparse takes a leading minus as a value
    line = refused(capsys, [case] + [f"{name}={value}" for name, value in given.items()], case)
    assert option in line
    assert words in line


def test_negative_frequency_apart_from_its_option_is_refused(lf4, tmp_path, capsys):
    case = write_case(tmp_path / "wide.toml", lf4)
    line = refused(capsys, [case, "--fc", "-57.3MHz", "--bw", "22.4MHz"], case)
    assert "--fc" in line


@pytest.mark.parametrize("arguments, words", [
    (["--bw", "22.4MHz"], "--fc"),
    (["--fc", "57.3MHz"], "--bw"),
    (["--fc", "20MHz", "--bw", "40MHz"], "not below 2 fc"),
])
def test_incomplete_request_is_refused(arguments, words, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "wide.toml", lf4)
    assert words in refused(capsys, [case] + arguments, case)


# ----------------------------------------------------------------------------
# Refusals of the case file
# ----------------------------------------------------------------------------

GOOD = CASE.format(block="{block}", irr_db=CASE_IRR_DB, view="schematic")

BAD_CASES = [
    ("garbled",         GOOD.replace("[case]", "[case"),                        "garbled TOML"),
    ("no_case_table",   GOOD.replace("[case]", "[cases]"),                      "no [case] table"),
    ("top_level_only",  GOOD.replace("[case]\n", ""),                           "no [case] table"),
    ("missing_view",    GOOD.replace('view   = "schematic"\n', ""),             "key view is missing"),
    ("missing_block",   GOOD.replace('block  = "{block}"\n', ""),               "key block is missing"),
    ("unknown_key",     GOOD + 'corner = "typ"\n',                              "unknown key corner"),
    ("irr_as_text",     GOOD.replace("irr_db = 35", 'irr_db = "35"'),           "irr_db = '35' has the wrong type"),
    ("irr_as_bool",     GOOD.replace("irr_db = 35", "irr_db = true"),           "irr_db = True has the wrong type"),
    ("view_as_number",  GOOD.replace('view   = "schematic"', "view = 1"),       "view = 1 has the wrong type"),
    ("block_as_list",   GOOD.replace('"{block}"', '["{block}"]'),               "has the wrong type"),
    ("irr_zero",        GOOD.replace("irr_db = 35", "irr_db = 0"),              "irr_db = 0 must be above 0"),
    ("unknown_view",    GOOD.replace('"schematic"', '"layout"'),                "view = 'layout' is not one of"),
    ("empty_block",     GOOD.replace('"{block}"', '""'),                        "block is empty"),
    ("blank_block",     GOOD.replace('"{block}"', '"  "'),                      "block is empty"),
    ("tune_not_table",  "tune = 5\n" + GOOD,                                    "tune must be a table"),
    ("tune_dotted",     "tune.fc_hz = 57300000.0\n" + GOOD,                     "('tune',)"),
    ("tune_inline",     "tune = {{ fc_hz = 57300000.0 }}\n" + GOOD,             "('tune',)"),
    ("tune_under_case", GOOD.replace("[case]", "[case]\ntune.fc_hz = 5.73e7"),  "unknown key tune"),
]


@pytest.mark.parametrize("name, text, words", BAD_CASES, ids=[name for name, _, _ in BAD_CASES])
def test_bad_case_is_refused(name, text, words, lf4, tmp_path, capsys):
    case = tmp_path / f"{name}.toml"
    case.write_text(text.format(block=lf4))

    line = refused(capsys, [case, *band(*WIDE_IF)], case)
    assert str(case) in line
    assert words in line


def test_missing_case_is_refused(tmp_path, capsys):
    case = tmp_path / "absent.toml"
    line = refused(capsys, [case, *band(*WIDE_IF)], case)
    assert f"{case}: no such case file" in line
    assert not case.exists()


# ----------------------------------------------------------------------------
# Refusals of the block folder
# ----------------------------------------------------------------------------

def unsized(folder, keep):
    folder.mkdir()
    for name in keep:
        shutil.copy(VIEWS / name, folder / name)
    return folder


@pytest.mark.parametrize("keep, words", [
    ((),                                 "no such block folder"),
    (("synthesis.toml",),                "not sized (no sizes.toml)"),
    (("sizes.toml",),                    "not sized (no synthesis.toml)"),
])
def test_unsized_block_is_refused(keep, words, tmp_path, capsys):
    folder = tmp_path / "lf4"
    if keep:
        unsized(folder, keep)
    case = write_case(tmp_path / "wide.toml", folder)

    line = refused(capsys, [case, *band(*WIDE_IF)], case)
    assert str(folder) in line
    assert words in line


def test_empty_block_folder_is_refused(tmp_path, capsys):
    folder = unsized(tmp_path / "lf4", ())
    case = write_case(tmp_path / "wide.toml", folder)
    assert "not sized (no sizes.toml)" in refused(capsys, [case, *band(*WIDE_IF)], case)


@pytest.mark.parametrize("name, words", [("sizes.toml", "garbled TOML"), ("synthesis.toml", "cannot be read")])
def test_garbled_block_file_is_refused(name, words, lf4, tmp_path, capsys):
    (lf4 / name).write_text((VIEWS / name).read_text().replace("[block]", "[block").replace("[request]", "[request"))
    case = write_case(tmp_path / "wide.toml", lf4)

    line = refused(capsys, [case, *band(*WIDE_IF)], case)
    assert f"{lf4 / name}: {words}" in line


# ----------------------------------------------------------------------------
# Reach at the slow corner (R6)
# ----------------------------------------------------------------------------

def test_reach_limits_lie_beyond_the_sizing_request(reach):
    # the sized block was asked for 50 MHz and 22 MHz at typ
    assert 50e6 < reach["fc"] < 200e6
    assert 22e6 < reach["bw"] < 2.0 * WIDE_IF[0]


def test_fc_past_reach_is_refused(reach, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "fast.toml", lf4)
    line = refused(capsys, [case, *band(reach["fc"] * (1.0 + EDGE), WIDE_IF[1])], case)
    assert "fc" in line and "IBB" in line and "slow corner" in line


def test_fc_within_reach_is_tuned(reach, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "fast.toml", lf4)
    fc = reach["fc"] * (1.0 - EDGE)
    assert accepted(capsys, [case, *band(fc, WIDE_IF[1])], case)["fc_hz"] == pytest.approx(fc, rel=1e-9)


def test_bw_past_reach_is_refused(reach, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "broad.toml", lf4)
    line = refused(capsys, [case, *band(WIDE_IF[0], reach["bw"] * (1.0 + EDGE))], case)
    assert "bw" in line and "IBA" in line and "slow corner" in line


def test_bw_within_reach_is_tuned(reach, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "broad.toml", lf4)
    bw = reach["bw"] * (1.0 - EDGE)
    assert accepted(capsys, [case, *band(WIDE_IF[0], bw)], case)["bw_hz"] == pytest.approx(bw, rel=1e-9)


@pytest.mark.parametrize("what, asked", [("fc", (150e6, WIDE_IF[1])), ("bw", (WIDE_IF[0], 40e6))])
def test_refusal_far_past_reach_names_the_block_reach(what, asked, reach, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "far.toml", lf4)
    line = refused(capsys, [case, *band(*asked)], case)
    named = re.search(rf"{what} reaches (\S+) MHz", line)
    assert named, line
    assert float(named[1]) * 1e6 == pytest.approx(reach[what], rel=1e-4)


# ----------------------------------------------------------------------------
# Prototype image rejection
# ----------------------------------------------------------------------------
# 60 dB puts the prototype's limit below the reach at the wide-IF fc

IRR_DB = 60


@pytest.fixture(scope="module")
def irr_limit(lf4_model, reach):
    prototype = lf4_model[1]
    limit = synth.bandwidth_limit(prototype["proto"], prototype["order"], prototype["ripple_db"],
                                  WIDE_IF[0], IRR_DB)
    assert limit * (1.0 + EDGE) < reach["bw"]
    return limit


def test_bw_past_the_prototype_irr_is_refused(irr_limit, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "strict.toml", lf4, irr_db=IRR_DB)
    line = refused(capsys, [case, *band(WIDE_IF[0], irr_limit * (1.0 + EDGE))], case)
    assert "prototype image rejection" in line
    assert f"the case's irr_db {IRR_DB} dB" in line
    assert f"bw must stay under {irr_limit / 1e6:.6g} MHz" in line


def test_bw_within_the_prototype_irr_is_tuned(irr_limit, lf4, tmp_path, capsys):
    case = write_case(tmp_path / "strict.toml", lf4, irr_db=IRR_DB)
    bw = irr_limit * (1.0 - EDGE)
    assert accepted(capsys, [case, *band(WIDE_IF[0], bw)], case)["bw_hz"] == pytest.approx(bw, rel=1e-9)


# ----------------------------------------------------------------------------
# Datasheet range of the pins
# ----------------------------------------------------------------------------
# The request that the model gives at the bottom of a pin's range, IBB's at
# the block's own IBA/IBB ratio, needs just that current; 0.1 % off it in fc
# or bw the pin moves to either side.

@pytest.fixture(scope="module")
def pin_edges(lf4_model):
    block, prototype = lf4_model
    pins = Bias()
    typ = tune.corners(block, "typ", (0.0,) * block.order)
    ratio = block.iba_nom / block.ibb_nom
    edges = {"IBB": tune.evaluate(block, pins.ibb_min * ratio, pins.ibb_min, typ)[0],
             "IBA": tune.evaluate(block, pins.iba_min, 20e-6, typ)[0]}
    requests = {pin: (figures.fc, figures.bw) for pin, figures in edges.items()}

    # every request of the tests passes the reach and the prototype checks
    fc, bw = requests["IBB"]
    held = [(fc * (1.0 - EDGE), bw), (fc * (1.0 + EDGE), bw)]
    fc, bw = requests["IBA"]
    held += [(fc, bw * (1.0 - EDGE)), (fc, bw * (1.0 + EDGE))]
    for fc, bw in held:
        assert reaches(block, prototype, fc, bw)
        synth.check_request(prototype["proto"], prototype["order"], prototype["ripple_db"], fc, bw,
                            CASE_IRR_DB)
    return requests


def test_fc_at_ibb_minimum_is_the_low_end_of_the_sizing(pin_edges):
    predicted = tomllib.loads((VIEWS / "sizes.toml").read_text())["predicted_typ"]
    assert pin_edges["IBB"][0] == pytest.approx(predicted["fc_low_mhz"] * 1e6, rel=1e-5)


def test_fc_below_the_ibb_range_is_refused(pin_edges, lf4, tmp_path, capsys):
    fc, bw = pin_edges["IBB"]
    case = write_case(tmp_path / "low.toml", lf4)
    line = refused(capsys, [case, *band(fc * (1.0 - EDGE), bw)], case)
    assert "needs IBB = " in line and "outside the datasheet range of 5 to 80 uA" in line


def test_fc_within_the_ibb_range_is_tuned(pin_edges, lf4, tmp_path, capsys):
    fc, bw = pin_edges["IBB"]
    case = write_case(tmp_path / "low.toml", lf4)
    table = accepted(capsys, [case, *band(fc * (1.0 + EDGE), bw)], case)
    assert Bias().ibb_min < table["ibb_a"] < Bias().ibb_min * (1.0 + 2.0 * EDGE)


def test_bw_below_the_iba_range_is_refused(pin_edges, lf4, tmp_path, capsys):
    fc, bw = pin_edges["IBA"]
    case = write_case(tmp_path / "narrow.toml", lf4)
    line = refused(capsys, [case, *band(fc, bw * (1.0 - EDGE))], case)
    assert "needs IBA = " in line and "outside the datasheet range of 3 to 60 uA" in line


def test_bw_within_the_iba_range_is_tuned(pin_edges, lf4, tmp_path, capsys):
    fc, bw = pin_edges["IBA"]
    case = write_case(tmp_path / "narrow.toml", lf4)
    table = accepted(capsys, [case, *band(fc, bw * (1.0 + EDGE))], case)
    assert Bias().iba_min < table["iba_a"] < Bias().iba_min * (1.0 + 2.0 * EDGE)


# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

SOLVED = {
    "wide":      (WIDE_IF, "schematic"),
    "low":       (LOW_IF, "schematic"),
    "higher_fc": ((WIDE_IF[0] * 1.1, WIDE_IF[1]), "schematic"),
    "wider_bw":  ((WIDE_IF[0], WIDE_IF[1] * 1.1), "schematic"),
    "extracted": (WIDE_IF, "extracted"),
}


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    """Case files tuned once for the module: name to (path, [tune] table)."""
    base = tmp_path_factory.mktemp("solved")
    block = sized_block(base / "lf4")

    # the extracted view reads build/extracted below the working folder
    extracted = base / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in EXTRACTED:
        shutil.copy(CASES / f"{cell}.spice", extracted)

    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(base)
        for name, ((fc, bw), view) in SOLVED.items():
            case = write_case(base / f"{name}.toml", block, view=view)
            assert tune.tune_main([str(case), *band(fc, bw)]) == 0
            found[name] = (case, tuned(case))
    return found


@pytest.mark.parametrize("name", ["wide", "low", "extracted"])
def test_model_meets_the_request_at_the_written_currents(name, solved, lf4_model):
    block = lf4_model[0]
    table = solved[name][1]
    section_corners = tune.corners(block, "typ", tuple(table["c_wire_f"]))
    figures = tune.evaluate(block, table["iba_a"], table["ibb_a"], section_corners)[0]

    assert figures.fc == pytest.approx(table["fc_hz"], rel=MATCH)
    assert figures.bw == pytest.approx(table["bw_hz"], rel=MATCH)
    assert (table["fc_hz"], table["bw_hz"]) == pytest.approx(SOLVED[name][0], rel=1e-9)


def test_written_table_holds_the_request_and_the_model(solved):
    table = solved["wide"][1]
    assert list(table) == ["fc_hz", "bw_hz", "iba_a", "ibb_a", "corner", "view", "c_wire_f", "model",
                           "fc_model_hz", "bw_model_hz", "irr_model_db"]
    assert (table["corner"], table["view"], table["c_wire_f"]) == ("typ", "schematic", [0.0] * 4)
    assert table["model"] == tune.model_version()
    assert table["irr_model_db"] >= 35


def test_higher_fc_needs_more_ibb(solved):
    wide, higher = solved["wide"][1], solved["higher_fc"][1]
    assert higher["ibb_a"] > wide["ibb_a"] * 1.05


def test_wider_bw_needs_more_iba(solved):
    wide, wider = solved["wide"][1], solved["wider_bw"][1]
    assert wider["iba_a"] > wide["iba_a"] * 1.05


@pytest.mark.parametrize("name", ["wide", "low"])
def test_currents_match_the_committed_case(name, solved):
    committed = tomllib.loads((ROOT / "cases" / f"{name}_if.toml").read_text())["tune"]
    table = solved[name][1]
    assert (table["fc_hz"], table["bw_hz"]) == (committed["fc_hz"], committed["bw_hz"])
    assert (table["iba_a"], table["ibb_a"]) == (committed["iba_a"], committed["ibb_a"])


# ----------------------------------------------------------------------------
# Extracted view
# ----------------------------------------------------------------------------

def test_schematic_has_no_wiring(lf4_model):
    block = lf4_model[0]
    assert tune.wiring(block, "schematic") == (0.0,) * block.order


def test_extracted_wiring_matches_the_hand_values(lf4_model):
    block = lf4_model[0]
    assert [section.place for section in block.sections] == ["first", "inner", "inner", "last"]
    assert tune.wiring(block, "extracted", folder=CASES) == pytest.approx(HAND_WIRING, rel=1e-9)


def test_extracted_case_writes_its_wiring(solved):
    table = solved["extracted"][1]
    assert table["view"] == "extracted"
    assert table["c_wire_f"] == pytest.approx(HAND_WIRING, rel=1e-6)


def test_more_wiring_needs_more_current(solved):
    schematic, extracted = solved["wide"][1], solved["extracted"][1]
    assert extracted["iba_a"] > schematic["iba_a"]
    assert extracted["ibb_a"] > schematic["ibb_a"]


@pytest.mark.parametrize("present, missing", [((), "sec_lf4_first"), (("sec_lf4_first",), "sec_lf4_inner"),
                                              (("sec_lf4_first", "sec_lf4_inner"), "sec_lf4_last")])
def test_missing_section_netlist_is_refused(present, missing, lf4_model, tmp_path):
    for cell in present:
        shutil.copy(CASES / f"{cell}.spice", tmp_path)
    with pytest.raises(tune.TuneError) as refusal:
        tune.wiring(lf4_model[0], "extracted", folder=tmp_path)

    message = str(refusal.value)
    assert "\n" not in message
    assert f"{tmp_path / missing}.spice is missing" in message


def test_extracted_case_without_netlists_is_refused(lf4, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    case = write_case(tmp_path / "extracted.toml", lf4, view="extracted")
    line = refused(capsys, [case, *band(*WIDE_IF)], case)
    assert "view extracted: build/extracted/sec_lf4_first.spice is missing" in line


def test_garbled_section_netlist_is_refused(lf4_model, tmp_path):
    for cell in EXTRACTED[1:]:
        shutil.copy(CASES / f"{cell}.spice", tmp_path)
    text = (CASES / "sec_lf4_first.spice").read_text().replace("Cw4 ZIP ZIN 3f", "Cw4 ZIP ZIN 3x")
    (tmp_path / "sec_lf4_first.spice").write_text(text)
    with pytest.raises(tune.TuneError, match=r"sec_lf4_first\.spice:\d+: '3x' is not a number") as refusal:
        tune.wiring(lf4_model[0], "extracted", folder=tmp_path)
    assert "\n" not in str(refusal.value)


def test_section_cells_are_read_by_balance():
    kit = balance.read_kit()
    for cell in EXTRACTED:
        extraction = balance.read_netlist(CASES / f"{cell}.spice", cell, kit)
        assert balance.balance(extraction, tune.EXTRACTED_NETS).nets == tune.EXTRACTED_NETS


# ----------------------------------------------------------------------------
# Writing the case
# ----------------------------------------------------------------------------

HEAD = """\
# ============================================================================
# wide.toml  Wide-IF case of the tune tests
# ============================================================================
# bidpoly tune wide.toml --fc 57.3MHz --bw 22.4MHz

[case]
block  = "{block}"    # sized copy of views/lf4
irr_db = 35           # dB at the lower band edge
view   = "schematic"
"""

OLD_TUNE = """\
[tune]
# written by an earlier run
fc_hz = 50000000.0
bw_hz = 22000000.0
iba_a = 1e-05
ibb_a = 2e-05
"""

BENCH = """\
[bench]
deck    = "wide.sp"   # rendered by bidpoly.benches
corners = ["typ", "slow"]

[[bench.run]]
name = "st"
"""


def tune_table_only(text):
    document = tomllib.loads(text)
    assert list(document) == ["tune"]
    assert document["tune"]["fc_hz"] == WIDE_IF[0]
    return document["tune"]


@pytest.mark.parametrize("ending", ["\n", ""])
def test_table_is_placed_at_the_end(ending, lf4, tmp_path, capsys):
    text = HEAD.format(block=lf4) + "\n" + BENCH.rstrip("\n") + ending
    case = tmp_path / "wide.toml"
    case.write_text(text)
    case.chmod(0o640)

    accepted(capsys, [case, *band(*WIDE_IF)], case)
    after = case.read_text()
    head = text if ending else text + "\n"
    assert after.startswith(head)
    assert after[len(head):].startswith("\n[tune]\n")
    tune_table_only(after[len(head):])
    assert case.stat().st_mode & 0o777 == 0o640
    assert leftovers(tmp_path, case) == []


def test_table_in_the_middle_is_replaced_in_place(lf4, tmp_path, capsys):
    head = HEAD.format(block=lf4) + "\n"
    tail = "\n" + BENCH
    case = tmp_path / "wide.toml"
    case.write_text(head + OLD_TUNE + tail)

    accepted(capsys, [case, *band(*WIDE_IF)], case)
    after = case.read_text()
    assert after.startswith(head + "[tune]\n")
    assert after.endswith(tail)
    table = tune_table_only(after[len(head):-len(tail)])
    assert table["iba_a"] != 1e-05


def test_table_at_the_end_is_replaced_on_retuning(lf4, tmp_path, capsys):
    head = HEAD.format(block=lf4) + "\n" + BENCH + "\n"
    case = tmp_path / "wide.toml"
    case.write_text(head + OLD_TUNE)

    first = accepted(capsys, [case, *band(*WIDE_IF)], case)
    assert case.read_text().startswith(head + "[tune]\n")
    tune_table_only(case.read_text()[len(head):])

    # a second run over its own table leaves the file as it was
    written = case.read_bytes()
    assert accepted(capsys, [case, *band(*WIDE_IF)], case) == first
    assert case.read_bytes() == written


def test_spaced_tune_header_is_replaced(lf4, tmp_path, capsys):
    head = HEAD.format(block=lf4) + "\n"
    case = tmp_path / "wide.toml"
    case.write_text(head + OLD_TUNE.replace("[tune]", "[ tune ]  # earlier run") + "\n" + BENCH)

    accepted(capsys, [case, *band(*WIDE_IF)], case)
    after = case.read_text()
    assert after.startswith(head + "[tune]\n")
    assert after.endswith("\n" + BENCH)


def test_quoted_tune_header_is_replaced(lf4, tmp_path, capsys):
    head = HEAD.format(block=lf4) + "\n"
    case = tmp_path / "wide.toml"
    case.write_text(head + OLD_TUNE.replace("[tune]", '["tune"]'))

    accepted(capsys, [case, *band(*WIDE_IF)], case)
    assert case.read_text().startswith(head + "[tune]\n")


def test_comment_above_the_next_table_is_kept(lf4, tmp_path, capsys):
    head = HEAD.format(block=lf4) + "\n"
    tail = "\n# bench of this case, read by bidpoly.benches\n" + BENCH
    case = tmp_path / "wide.toml"
    case.write_text(head + OLD_TUNE + tail)

    accepted(capsys, [case, *band(*WIDE_IF)], case)
    after = case.read_text()
    assert after.startswith(head + "[tune]\n")
    assert after.endswith(tail)


@pytest.mark.parametrize("failure", [OSError(28, "No space left on device"), KeyboardInterrupt()],
                         ids=["disk_full", "interrupt"])
def test_failed_write_leaves_the_case_as_it_was(failure, lf4, tmp_path, capsys, monkeypatch):
    case = tmp_path / "wide.toml"
    case.write_text(HEAD.format(block=lf4) + "\n" + OLD_TUNE + "\n" + BENCH)
    before = case.read_bytes()

    def replace(source, target):
        assert Path(source).parent == case.parent and Path(source).exists()
        raise failure

    monkeypatch.setattr(tune.os, "replace", replace)
    if isinstance(failure, OSError):
        assert tune.tune_main([str(case), *band(*WIDE_IF)]) == 1
        out, err = capsys.readouterr()
        lines = [line for line in err.splitlines() if not PROGRESS.match(line)]
        assert out == ""
        assert lines == [f"bidpoly tune: {case}: No space left on device"]
    else:
        with pytest.raises(KeyboardInterrupt):
            tune.tune_main([str(case), *band(*WIDE_IF)])

    assert case.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lf4", "wide.toml"]


# ----------------------------------------------------------------------------
# Case bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def wide_deck(solved, tmp_path_factory):
    case = tune.read_case(solved["wide"][0])
    path = benches.render_case(tmp_path_factory.mktemp("benches"), case)
    return case, path


def test_case_bench_is_named_after_the_case(wide_deck):
    case, path = wide_deck
    assert path.name == "wide.sp"
    assert path.read_text().startswith("* lf4 wide: ")


def test_case_bench_holds_the_case_currents(wide_deck):
    case, path = wide_deck
    lines = [line for line in path.read_text().splitlines() if line.startswith(".param ")]
    assert len(lines) == 1
    values = dict(word.split("=", 1) for word in lines[0].split()[1:])

    # the deck writes six digits
    assert balance.number(values["iba"]) == pytest.approx(case.tuned["iba_a"], rel=1e-5)
    assert balance.number(values["ibb"]) == pytest.approx(case.tuned["ibb_a"], rel=1e-5)


def test_case_bench_searches_the_case_fc(wide_deck):
    case, path = wide_deck
    text = path.read_text()
    targets = re.findall(r"^\s*if abs\(f_new / (\S+) - 1\) <", text, re.MULTILINE)
    targets += re.findall(r"ln\((\S+)\) - ln\(f_new\)", text)
    assert len(targets) == 2
    assert [float(target) for target in targets] == [case.tuned["fc_hz"]] * len(targets)


def test_case_bench_refuses_an_untuned_case(lf4, tmp_path, capsys):
    case = tune.read_case(write_case(tmp_path / "untuned.toml", lf4))
    out = tmp_path / "benches"
    with pytest.raises(tune.TuneError) as refusal:
        benches.render_case(out, case)

    message = str(refusal.value)
    assert "\n" not in message
    assert f"{case.path}: not tuned (no [tune] table)" in message
    assert not out.exists()

    assert benches.main([str(case.path), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "not tuned" in err
    assert not out.exists()
