# ============================================================================
# test_bench.py  Tests of the bench command
# ============================================================================

import dataclasses
import math
import shutil
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bidpoly import bench, measure
from bidpoly.bench import Call, RunError
from bidpoly.common import RequestError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "bench"
CONFIG = Path("signoff") / "lf4.toml"
PNG = b"\x89PNG\r\n\x1a\n"
LABEL = "lf4 in tests, seed 7, 3 mismatch samples at typ, commit 0000000"


def unpack(name, tmp_path):
    """A case folder copied into tmp_path, its logs renamed from .txt to .log.

    git ignores *.log, so the cases keep signoff's run.log and post.log as
    .txt files.
    """
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    for path in target.rglob("*.txt"):
        path.rename(path.with_suffix(".log"))
    return target


def closed_db(fc, bw):
    return 10 * math.log10(1 + 4 * (fc / (bw / 2)) ** 2)


def is_png(path):
    return path.is_file() and path.stat().st_size > 5000 and path.read_bytes()[:8] == PNG


@pytest.fixture
def block(tmp_path, monkeypatch):
    """A block folder of the committed views and decks, with the project's root as working folder."""
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "lf4"
    (folder / "benches").mkdir(parents=True)
    for name in ("lf4.spice", "sizes.toml", "synthesis.toml"):
        shutil.copy(ROOT / "views" / "lf4" / name, folder / name)
    for deck in (ROOT / "benches" / "lf4").glob("*.sp"):
        shutil.copy(deck, folder / "benches" / deck.name)
    return folder


@pytest.fixture
def configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    return bench.read_configuration(CONFIG)


# ----------------------------------------------------------------------------
# Refusals, before anything runs
# ----------------------------------------------------------------------------

REFUSED = [
    (["--corners", "typ,hot"],           "unknown corner hot"),
    (["--corners", "typ,"],              "empty name"),
    (["--corners", "tt"],                "unknown corner tt"),
    (["--mc", "-1"],                     "--mc"),
    (["--mc", "1"],                      "--mc"),
    (["--mc", "2.5"],                    "not a whole number"),
    (["--mc", "forty"],                  "not a whole number"),
    (["--mc", "2", "--corners", "fast"], "leaves out"),
    (["--mc", "2", "--benches", "op"],   "samples"),
    (["--seed", "-1"],                   "--seed"),
    (["--jobs", "0"],                    "--jobs"),
    (["--benches", "fc50,nosuch"],       "no bench nosuch"),
    (["--benches", "FC50"],              "no bench FC50"),
    (["--config", "signoff/none.toml"],  "no such configuration"),
    (["--unknown"],                      "unrecognized"),
]

ACCEPTED = [
    ["--corners", "typ,fast"],
    ["--corners", "slow"],
    ["--mc", "0"],
    ["--mc", "2"],
    ["--mc", "2", "--corners", "typ"],
    ["--seed", "0"],
    ["--jobs", "1"],
    ["--benches", "fc50"],
    ["--benches", "range,fc50"],
]


@pytest.mark.parametrize("options, words", REFUSED)
def test_request_refused(block, options, words):
    with pytest.raises(RequestError, match=words):
        bench.bench_request([str(block), *options])


@pytest.mark.parametrize("options", ACCEPTED)
def test_request_accepted(block, options):
    request = bench.bench_request([str(block), *options])
    assert request.calls


def test_missing_folder_refused(block):
    with pytest.raises(RequestError, match="no such folder"):
        bench.bench_request([str(block.parent / "lf9")])


def test_unsized_folder_refused(block):
    (block / "sizes.toml").unlink()
    with pytest.raises(RequestError, match="not sized"):
        bench.bench_request([str(block)])


def test_folder_without_netlist_refused(block):
    (block / "lf4.spice").unlink()
    with pytest.raises(RequestError, match="no netlist lf4.spice"):
        bench.bench_request([str(block)])


def test_folder_without_benches_refused(block):
    for deck in (block / "benches").glob("*.sp"):
        deck.unlink()
    with pytest.raises(RequestError, match="no deck of any"):
        bench.bench_request([str(block)])
    (block / "benches").rmdir()
    with pytest.raises(RequestError, match="no deck of any"):
        bench.bench_request([str(block)])


def test_bench_without_deck_in_folder_refused(block):
    (block / "benches" / "range.sp").unlink()
    with pytest.raises(RequestError, match="range has no deck"):
        bench.bench_request([str(block), "--benches", "range"])
    assert "range" not in bench.bench_request([str(block)]).benches


def test_command_bench_needs_the_deck_it_names(block):
    assert "cm_loop" in bench.bench_request([str(block)]).benches
    (block / "benches" / "cm_loop.sp").unlink()
    assert "cm_loop" not in bench.bench_request([str(block)]).benches


def test_refusal_exits_before_anything_runs(block, capsys):
    assert bench.bench_main([str(block), "--mc", "-1"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("bidpoly bench: --mc")
    assert not (block / "bench").exists()


# ----------------------------------------------------------------------------
# Calls to signoff sim
# ----------------------------------------------------------------------------

def test_calls_of_the_request(block):
    request = bench.bench_request([str(block), "--corners", "typ,fast,slow", "--mc", "40", "--seed", "7"])
    calls = {(call.bench, call.samples): call for call in request.calls}

    sampled = calls[("fc50", 40)]
    assert sampled.corners == ("typ",)
    assert sampled.out == block / "bench" / "fc50.mc"
    command = list(sampled.command)
    assert command[:4] == ["signoff", "sim", str(CONFIG), "fc50"]
    assert f"netlist={block / 'lf4.spice'}" in command
    assert f"benches={block / 'benches'}" in command
    for option, value in (("--corner", "typ"), ("--samples", "40"), ("--seed", "7"),
                          ("--out", str(sampled.out)), ("-j", "4")):
        assert command[command.index(option) + 1] == value

    assert "--schematic" in command and not any(item.startswith("layout=") for item in command)

    # the typical corner of fc50 runs in the sampled call alone
    assert calls[("fc50", 0)].corners == ("fast", "slow")
    for (name, samples), call in calls.items():
        if name != "fc50":
            assert samples == 0 and call.corners == ("typ", "fast", "slow")
            assert call.command[call.command.index("--samples") + 1] == "0"
    assert len({call.out for call in request.calls}) == len(request.calls)


def test_calls_run_on_the_extracted_netlist_once_the_folder_holds_the_layout(block):
    (block / "lf4.gds").write_bytes(b"")
    request = bench.bench_request([str(block), "--corners", "typ", "--benches", "fc50"])
    for call in request.calls:
        assert "--schematic" not in call.command
        assert f"layout={block}" in call.command


def test_benches_in_folder(configuration, tmp_path):
    decks = tmp_path / "benches"
    decks.mkdir()
    (decks / "fc50.sp").write_text("* fc50\n.end\n")
    variables = {**configuration.variables, "benches": str(decks)}
    found = [name for name, entry in configuration.benches.items() if bench.present(entry, variables, decks)]
    assert found == ["fc50"]


def test_corners_and_samples_of_configuration(configuration):
    assert configuration.corners == ("typ", "slow", "fast")
    assert configuration.typical == "typ"
    assert "fc50" in configuration.sampled and "range" not in configuration.sampled


# ----------------------------------------------------------------------------
# Verdict of a call
# ----------------------------------------------------------------------------

MET = """fc50 typ: idd_ma=1.437, fc_mhz=50.04, irr_min_db=69.994
row irr50, met on the schematic: 69.99376 dB (at least 35) at typ
Not a sign-off. Schematic of lf4; runs in x/spec
"""
MISSED = """fc50 fast: idd_ma=1.621, fc_mhz=50.02, irr_min_db=33.1
fc50 typ mismatch: irr_min_db=30.2..41.5(sigma 2.1)
row irr50, missed on the schematic: 33.1 dB (at least 35) at fast
"""
FAULT = """fc50 typ: ngspice: Error: no such vector hp; see x/spec/fc50/typ/run.log
row irr50, not measured: 1 of 1 runs gave no value
"""
UNMEASURED = """fc50 typ: idd_ma=1.437
row irr50, not measured: 1 of 1 runs gave no value: no line 'irr_min_db = number' was printed
"""


def test_verdict_met():
    assert bench.verdict("fc50", 0, MET) == []


def test_verdict_missed_row_is_a_result():
    assert bench.verdict("fc50", 1, MISSED) == ["irr50"]


@pytest.mark.parametrize("code, output, words", [
    (1, FAULT, "ngspice: Error"),
    (1, UNMEASURED, "not measured"),
    (1, MET, "exit 1"),
    (2, "SIGNOFF ERROR: there is no corner typx; there are typ, slow, fast\n", "SIGNOFF ERROR"),
    (2, MISSED, "exit 2"),
    (-9, "", "no output"),
])
def test_verdict_failed_call(code, output, words):
    with pytest.raises(RunError, match=words):
        bench.verdict("fc50", code, output)


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, point", [
    ("typ",                         ("typ", "", None)),
    ("typ_vdd_3.3",                 ("typ", "vdd=3.3", None)),
    ("typ_sample_70001",            ("typ", "", 70001)),
    ("slow_vdd_3.3_sample_12",      ("slow", "vdd=3.3", 12)),
    ("fast_hot_low_cload_4p",       ("fast_hot_low", "cload=4p", None)),
    ("fast_hot_low_i_dc_1.5",       ("fast_hot_low", "i_dc=1.5", None)),
])
def test_parse_point(name, point):
    assert bench.parse_point(name, ("typ", "slow", "fast", "fast_hot_low")) == point


def test_parse_point_unknown_corner():
    with pytest.raises(RunError, match="names none of the corners"):
        bench.parse_point("hot_vdd_3.3", ("typ", "slow", "fast"))


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "IDD_MA = 1.4370000000e+00\nfc_mhz = 50.04\nfc_mhz = 51.5\n"
                   "delay = failed\nrise = 2.5e-09 targ= 3.1e-09 trig= 6.0e-10\n")
    figures = bench.read_figures(log)
    assert figures[:3] == [("idd_ma", 1.437), ("fc_mhz", 50.04), ("fc_mhz", 51.5)]
    assert figures[3][0] == "delay" and math.isnan(figures[3][1])
    assert figures[4] == ("rise", 2.5e-09)


def test_read_call_plain(tmp_path, configuration):
    out = unpack("out", tmp_path)
    call = Call("fc50", 0, ("typ", "fast"), out, out / "fc50.log", ())
    plain, drawn = bench.read_call(call, configuration.benches["fc50"], configuration.corners)

    assert drawn == []
    assert [run.where for run in plain] == ["fast", "typ", "typ vdd=3.3"]
    typ = plain[1]
    assert typ.value("idd_ma") == 1.437
    assert typ.value("irr_min_db") == 69.99
    assert [name for name, _ in typ.figures] == ["idd_ma", "ibb_ua", "fc_mhz", "bw_mhz", "irr_min_db",
                                                 "edges_found"]


def test_read_call_samples(tmp_path, configuration):
    out = unpack("out_mc", tmp_path)
    call = Call("fc50", 3, ("typ",), out, out / "fc50.mc.log", ())
    plain, drawn = bench.read_call(call, configuration.benches["fc50"], configuration.corners)

    assert [run.where for run in plain] == ["typ", "typ vdd=3.3"]
    assert [run.sample for run in drawn] == [1, 2, 3]
    assert [run.value("irr_min_db") for run in drawn] == [61.25, 58.5, 64.75]

    rows = bench.table_rows(plain + drawn)
    assert ("fc50", "irr_min_db", "typ", "2", 58.5) in rows
    assert ("fc50", "irr_min_db", "typ vdd=3.3", "", 69.99) in rows


@pytest.mark.parametrize("change, words", [
    ("sample count",  "3 samples at typ, not 4"),
    ("corner",        "no run at slow"),
    ("post log",      "no post.log"),
    ("folder name",   "names none of the corners"),
    ("empty log",     "printed no figure"),
    ("no runs",       "left no runs"),
])
def test_read_call_refuses_what_is_missing(tmp_path, configuration, change, words):
    out = unpack("out_mc", tmp_path)
    runs = out / "spec" / "fc50"
    call = Call("fc50", 3, ("typ",), out, out / "fc50.mc.log", ())
    if change == "sample count":
        call = dataclasses.replace(call, samples=4)
    elif change == "corner":
        call = dataclasses.replace(call, corners=("typ", "slow"))
    elif change == "post log":
        (runs / "typ_sample_70002" / "post.log").unlink()
    elif change == "folder name":
        (runs / "typ_vdd_3.3").rename(runs / "hot_vdd_3.3")
    elif change == "empty log":
        for name in ("run.log", "post.log"):
            (runs / "typ" / name).write_text("Circuit: * run at tt, 3.3 v, 27 c\n")
    else:
        shutil.rmtree(runs)
    with pytest.raises(RunError, match=words):
        bench.read_call(call, configuration.benches["fc50"], configuration.corners)


def test_read_call_refuses_unasked_samples(tmp_path, configuration):
    out = unpack("out_mc", tmp_path)
    call = Call("fc50", 0, ("typ",), out, out / "fc50.log", ())
    with pytest.raises(RunError, match="not asked for"):
        bench.read_call(call, configuration.benches["fc50"], configuration.corners)


def test_run_value_refuses_repeated_or_missing_figure(tmp_path):
    run = bench.Run("range", "typ", "", None, tmp_path, [("fc_mhz", 25.0), ("fc_mhz", 80.0), ("bw", math.nan)])
    with pytest.raises(RunError, match="2 times"):
        run.value("fc_mhz")
    with pytest.raises(RunError, match="no irr_min_db"):
        run.value("irr_min_db")
    with pytest.raises(RunError, match="finite"):
        run.value("bw")


# ----------------------------------------------------------------------------
# Table writer
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    rows = [("fc50", "fc_mhz", "typ", "", 50.04033532),
            ("fc50", "irr_min_db", "typ", "1", 61.25),
            ("tuning", "fc_p9_mhz", "slow vdd=3.3", "", 1.0e-9 / 3)]
    bench.write_table(rows, tmp_path)

    assert bench.read_table(tmp_path / "figures.csv") == rows
    lines = (tmp_path / "figures.md").read_text().splitlines()
    assert lines[0].split("|")[1:-1] == [" bench  ", " figure     ", " corner       ", " sample ", " value       "]
    assert len(lines) == 2 + len(rows)
    assert lines[2].split("|")[5].strip() == "50.0403"


def test_table_needs_rows(tmp_path):
    with pytest.raises(RunError):
        bench.write_table([], tmp_path)


def test_table_reader_refuses_garbled_header(tmp_path):
    (tmp_path / "figures.csv").write_text("bench,figure,value\nfc50,fc_mhz,50\n")
    with pytest.raises(RunError, match="header"):
        bench.read_table(tmp_path / "figures.csv")


# ----------------------------------------------------------------------------
# Plot writers
# ----------------------------------------------------------------------------

def test_response_sense_and_scale(tmp_path):
    # The cases hold an ideal first-order section at fc 50 MHz, bw 22 MHz.
    pair = bench.read_response(unpack("out", tmp_path) / "spec" / "fc50" / "typ")
    index = int(np.argmin(np.abs(pair.frequency - 50e6)))
    positive = measure.to_db(measure.positive_response(pair.yi_a, pair.yq_a))
    negative = measure.to_db(bench.negative_response(pair.yi_b, pair.yq_b))

    wm0 = math.pi * 22e6
    assert positive[index] == pytest.approx(20 * math.log10(1 / wm0), abs=0.01)
    assert positive[index] - negative[index] == pytest.approx(closed_db(50e6, 22e6), abs=0.01)
    assert np.all(positive > negative)


def test_passband_irr(tmp_path):
    pair = bench.read_response(unpack("out", tmp_path) / "spec" / "fc50" / "typ")
    frequency, irr = bench.passband_irr(pair, "typ")

    # the section's image ratio at f, in MHz from fc 50 and half-band 11
    megahertz = frequency / 1e6
    expected = 10 * np.log10((11 ** 2 + (megahertz + 50) ** 2) / (11 ** 2 + (megahertz - 50) ** 2))
    assert frequency[0] >= 39e6 - 1 and frequency[-1] <= 61e6 + 1
    assert frequency[0] < 41e6 and frequency[-1] > 59e6
    assert irr == pytest.approx(expected, abs=0.01)
    assert irr[np.argmin(np.abs(frequency - 50e6))] == pytest.approx(closed_db(50e6, 22e6), abs=0.01)


def test_response_plots_written(tmp_path):
    runs = unpack("out", tmp_path) / "spec" / "fc50"
    folders = {"typ": runs / "typ", "fast": runs / "fast"}
    assert is_png(bench.plot_response(folders, LABEL, tmp_path / "response.png"))
    assert is_png(bench.plot_irr(folders, LABEL, tmp_path / "irr.png"))


@pytest.mark.parametrize("damage, words", [
    ("garbled", "not a number"),
    ("missing", "cannot read"),
])
def test_response_plot_refuses_damaged_data(tmp_path, damage, words):
    runs = unpack("out", tmp_path) / "spec" / "fc50"
    if damage == "garbled":
        shutil.copy(CASES / "garbled_b.dat", runs / "fast" / "ac_b.dat")
    else:
        (runs / "fast" / "ac_a.dat").unlink()
    folders = {"typ": runs / "typ", "fast": runs / "fast"}
    with pytest.raises(RunError, match=words):
        bench.plot_response(folders, LABEL, tmp_path / "response.png")
    with pytest.raises(RunError, match=words):
        bench.plot_irr(folders, LABEL, tmp_path / "irr.png")


def test_irr_needs_band_edges(tmp_path):
    runs = unpack("out", tmp_path) / "spec" / "fc50"
    pair = bench.read_response(runs / "typ")
    narrow = measure.Pair(pair.frequency[10:16], pair.yi_a[10:16], pair.yq_a[10:16],
                          pair.yi_b[10:16], pair.yq_b[10:16])
    with pytest.raises(RunError, match="no -3 dB edges"):
        bench.passband_irr(narrow, "typ")


def test_mismatch_histogram(tmp_path):
    assert is_png(bench.plot_mismatch([61.25, 58.5, 64.75], "typ", LABEL, tmp_path / "irr_mc.png"))
    with pytest.raises(RunError, match="finite"):
        bench.plot_mismatch([61.25, math.nan], "typ", LABEL, tmp_path / "irr_mc.png")
    with pytest.raises(RunError, match="two or more"):
        bench.plot_mismatch([61.25], "typ", LABEL, tmp_path / "irr_mc.png")


def tuning_run(tmp_path, corner):
    folder = unpack("tuning", tmp_path) / "spec" / "tuning" / corner
    return bench.Run("tuning", corner, "", None, folder, bench.read_figures(folder / "run.log"))


def test_tuning_points_and_plot(tmp_path):
    points = tuning_run(tmp_path, "typ")
    found = bench.tuning_points(points)
    assert found == [(5.0, 15.59, True), (20.0, 53.52, True), (80.0, 136.3, False)]
    assert found[-1][1] > 2 * found[0][1]

    open_points = bench.plot_tuning({"typ": found}, LABEL, tmp_path / "fc_ibb.png")
    assert open_points == [("typ", 80.0, 136.3)]
    assert is_png(tmp_path / "fc_ibb.png")


@pytest.mark.parametrize("missing", ["fc_p2_mhz", "edges_p3", "ibb_p2_ua"])
def test_tuning_points_refuse_missing_figure(tmp_path, missing):
    run = tuning_run(tmp_path, "typ")
    run.figures = [(name, value) for name, value in run.figures if name != missing]
    if missing == "ibb_p2_ua":
        run.figures = [(name, value) for name, value in run.figures if not name.endswith("_p1_ua")]
    with pytest.raises(RunError):
        bench.tuning_points(run)


def test_draw_every_plot(tmp_path, configuration):
    out = unpack("out", tmp_path)
    mc = unpack("out_mc", tmp_path)
    corners = ("typ", "fast")
    nominal = bench.read_call(Call("fc50", 0, corners, out, out / "x.log", ()),
                              configuration.benches["fc50"], configuration.corners)[0]
    sampled = bench.read_call(Call("fc50", 3, ("typ",), mc, mc / "x.log", ()),
                              configuration.benches["fc50"], configuration.corners)[1]
    for corner in corners:
        nominal.append(tuning_run(tmp_path / corner, corner))
    request = bench.Request(tmp_path, "lf4", configuration, corners, ("fc50", "tuning"), 3, 7, 1,
                            tmp_path, (), "0000000")
    lines = []
    drawn, left = bench.draw(request, nominal, sampled, LABEL, lines.append)

    assert [path.name for path in drawn] == ["response.png", "irr.png", "irr_mc.png", "fc_ibb.png"]
    assert all(is_png(path) for path in drawn)
    assert left == ["fc_ibb.png: typ at IBB 80 uA lacks a band edge, drawn open"]
    assert lines == [f"bench: {left[0]}"]

    # a corner of the request without a tuning run fails the plot
    nominal = [run for run in nominal if not (run.bench == "tuning" and run.corner == "fast")]
    with pytest.raises(RunError, match="tuning has no plain run at fast"):
        bench.draw(request, nominal, sampled, LABEL, lines.append)


def test_draw_says_what_was_not_run(tmp_path, configuration):
    request = bench.Request(tmp_path, "lf4", configuration, ("typ",), ("range",), 0, 0, 1, tmp_path, (), "x")
    lines = []
    drawn, left = bench.draw(request, [], [], LABEL, lines.append)
    assert drawn == []
    assert left == ["response.png and irr.png not drawn: fc50 was not run",
                    "fc_ibb.png not drawn: tuning was not run"]


# ----------------------------------------------------------------------------
# Real run on the committed block
# ----------------------------------------------------------------------------

def test_signoff_failure_fails_the_command(block, capsys):
    (block / "benches" / "fc50.sp").write_text("* fc50 garbled\nthis is no spice line\n.end\n")
    code = bench.bench_main([str(block), "--corners", "typ", "--benches", "fc50", "--jobs", "2"])
    error = capsys.readouterr().err
    assert code == 1
    assert error.count("\n") == 1 and "signoff sim fc50 failed" in error
    assert not (block / "bench" / "figures.csv").exists()


def test_real_run(block, capsys):
    wanted = ["fc50", "tuning"]
    start = time.perf_counter()
    code = bench.bench_main([str(block), "--corners", "typ", "--mc", "2", "--seed", "7", "--jobs", "2",
                             "--benches", ",".join(wanted)])
    seconds = time.perf_counter() - start
    output = capsys.readouterr()
    print(f"real run of {', '.join(wanted)}: {seconds:.0f} s")
    assert code == 0, output.err
    out = block / "bench"

    # table against signoff's own values
    rows = bench.read_table(out / "figures.csv")
    table = {(name, figure, corner, sample): value for name, figure, corner, sample, value in rows}
    values = {line.split(",")[0]: float(line.split(",")[2])
              for line in (out / "fc50.mc" / "spec" / "values.csv").read_text().splitlines()[1:]
              if line.split(",")[1] == "typ"}
    assert table[("fc50", "fc_mhz", "typ", "")] == pytest.approx(values["fc50_centre"], rel=1e-9)
    assert table[("fc50", "irr_min_db", "typ", "")] == pytest.approx(values["irr50"], rel=1e-9)
    assert 49.5 <= table[("fc50", "fc_mhz", "typ", "")] <= 50.5
    samples = [value for (name, figure, corner, sample), value in table.items()
               if name == "fc50" and figure == "irr_min_db" and sample]
    assert len(samples) == 2 and samples[0] != samples[1]

    # the response, read back as the plot reads it
    pair = bench.read_response(out / "fc50.mc" / "spec" / "fc50" / "typ")
    positive = measure.to_db(measure.positive_response(pair.yi_a, pair.yq_a))
    negative = measure.to_db(bench.negative_response(pair.yi_b, pair.yq_b))
    index = int(np.argmin(np.abs(pair.frequency - 50e6)))
    assert positive[index] - negative[index] > 35.0

    record = tomllib.loads((out / "run.toml").read_text())["run"]
    assert (record["samples"], record["seed"], record["corners"]) == (2, 7, ["typ"])
    plots = ["response.png", "irr.png", "irr_mc.png", "fc_ibb.png"]
    fc = [table[("tuning", f"fc_p{index}_mhz", "typ", "")] for index in (1, 9)]
    assert table[("tuning", "ibb_p1_ua", "typ", "")] == pytest.approx(5.0)
    assert table[("tuning", "ibb_p9_ua", "typ", "")] == pytest.approx(80.0)
    assert fc[1] > 4 * fc[0]
    assert record["plots"] == plots
    assert all(is_png(out / name) for name in plots)
