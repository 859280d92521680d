# ============================================================================
# test_measure.py  Tests of the IRR and band-edge measurement
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from bidpoly import measure
from bidpoly.measure import MeasureError, Pair

CASES = Path(__file__).parent / "cases" / "measure"
SWEEP = np.linspace(20e6, 80e6, 121)


def section(frequency, fc=50e6, bw=22e6, kb_q=1.0, q_gain=1.0):
    """Runs A and B of one first-order complex section, C normalised to 1."""
    wc = 2 * np.pi * fc
    wm0 = np.pi * bw
    a = 2j * np.pi * frequency + wm0
    det = a * a + kb_q * wc * wc

    def run(u_q):
        x_i = (a - wc * u_q) / det
        x_q = (kb_q * wc + a * u_q) / det
        return x_i, q_gain * x_q

    yi_a, yq_a = run(-1j)
    yi_b, yq_b = run(1j)
    return Pair(np.asarray(frequency, dtype=float), yi_a, yq_a, yi_b, yq_b)


def closed_db(fc, bw):
    return 10 * math.log10(1 + 4 * (fc / (bw / 2)) ** 2)


# ----------------------------------------------------------------------------
# IRR sense and worst output
# ----------------------------------------------------------------------------

def test_positive_passband_gives_positive_irr():
    pair = section(SWEEP)
    figures = measure.section_figures(pair)

    assert figures["edges"] == 1
    assert figures["fc"] == pytest.approx(50.0, rel=1e-3)
    assert figures["irr_fc"] == pytest.approx(closed_db(50e6, 22e6), abs=0.01)
    assert figures["irr_min"] > 10.0


def test_mirrored_passband_gives_negative_irr():
    pair = section(SWEEP, fc=-50e6)
    irr = measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)
    figures = measure.section_figures(pair, requested=(50e6, 22e6))

    assert irr[60] == pytest.approx(-closed_db(50e6, 22e6), abs=1e-9)
    assert figures["edges"] == 0
    assert figures["irr_min"] < -10.0


@pytest.mark.parametrize("ratio_i, ratio_q", [(10.0, 2.0), (2.0, 10.0)])
def test_worse_output_counts(ratio_i, ratio_q):
    ones = np.ones(3, dtype=complex)
    irr = measure.irr_db(ratio_i * ones, 1j * ratio_q * ones, ones, -1j * ones)
    assert irr == pytest.approx(20 * math.log10(2.0))


@pytest.mark.parametrize("irr, least", [([30.0, 20.0, 10.0], 15.0), ([10.0, 20.0, 30.0], 15.0)])
def test_irr_min_takes_either_window_end(irr, least):
    frequency = np.array([1.0, 2.0, 3.0])
    assert measure.irr_min_db(frequency, np.array(irr), 1.5, 2.5) == pytest.approx(least)


def test_irr_min_takes_inner_point():
    frequency = np.array([1.0, 2.0, 3.0])
    assert measure.irr_min_db(frequency, np.array([30.0, 5.0, 30.0]), 1.5, 2.5) == 5.0


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_kb_mismatch_lowers_irr_and_leak():
    at_fc = np.array([50e6])
    matched = section(at_fc)
    skewed = section(at_fc, kb_q=1.1)

    irr_matched = measure.irr_db(matched.yi_a, matched.yq_a, matched.yi_b, matched.yq_b)[0]
    irr_skewed = measure.irr_db(skewed.yi_a, skewed.yq_a, skewed.yi_b, skewed.yq_b)[0]
    leak_matched = measure.leak_db(matched.yi_a, matched.yq_a, matched.yi_b, matched.yq_b)[0]
    leak_skewed = measure.leak_db(skewed.yi_a, skewed.yq_a, skewed.yi_b, skewed.yq_b)[0]

    assert irr_skewed < irr_matched - 0.3
    assert leak_matched > 200.0
    assert leak_skewed == pytest.approx(32.3, abs=0.1)


def test_q_output_gain_is_seen_by_leak_only():
    # A gain error after the section scales both runs of one output alike, so
    # each output's A/B ratio and with it IRR stay put. Only leak sees it.
    at_fc = np.array([50e6])
    matched = section(at_fc)
    skewed = section(at_fc, q_gain=1.1)

    irr_matched = measure.irr_db(matched.yi_a, matched.yq_a, matched.yi_b, matched.yq_b)[0]
    irr_skewed = measure.irr_db(skewed.yi_a, skewed.yq_a, skewed.yi_b, skewed.yq_b)[0]
    leak_skewed = measure.leak_db(skewed.yi_a, skewed.yq_a, skewed.yi_b, skewed.yq_b)[0]

    assert irr_skewed == pytest.approx(irr_matched, abs=1e-9)
    assert leak_skewed == pytest.approx(irr_matched + 20 * math.log10(2.1 / 0.1), abs=1e-9)


# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

def test_lorentzian_edges():
    fc, fm0 = 50.3e6, 11e6
    frequency = np.linspace(20e6, 80e6, 121)
    response = -10 * np.log10(1 + ((frequency - fc) / fm0) ** 2)
    half = fm0 * math.sqrt(10 ** 0.3 - 1)

    f_lo, f_hi = measure.band_edges(frequency, response)
    assert f_lo == pytest.approx(fc - half, rel=1e-3)
    assert f_hi == pytest.approx(fc + half, rel=1e-3)


def test_ideal_section_closed_form_error():
    # The -3.0 dB edges sit 0.24 % inside the half-power points, which alone
    # gives about 0.02 dB.
    figures = measure.section_figures(section(SWEEP))
    assert figures["irr_form_error"] < 0.03


@pytest.mark.parametrize("end", [0, -1])
def test_edge_exactly_at_sweep_end(end):
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    response = np.array([-5.0, -1.0, 0.0, -1.0, -5.0])
    response[end] = -3.0

    edges = measure.band_edges(frequency, response)
    assert edges is not None
    assert edges[0 if end == 0 else 1] == frequency[end]


@pytest.mark.parametrize("end", [0, -1])
def test_edge_just_past_sweep_end(end):
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    response = np.array([-5.0, -1.0, 0.0, -1.0, -5.0])
    response[end] = -3.0 + 1e-9

    assert measure.band_edges(frequency, response) is None


@pytest.mark.parametrize("peak", [0, -1])
def test_peak_at_sweep_end_has_no_edges(peak):
    response = np.array([-10.0, -8.0, -6.0, -4.0, -2.0])
    if peak == 0:
        response = response[::-1].copy()
    assert measure.band_edges(np.arange(1.0, 6.0), response) is None


# ----------------------------------------------------------------------------
# Fallback window
# ----------------------------------------------------------------------------

def test_fallback_window_when_no_edges():
    narrow = np.linspace(45e6, 55e6, 41)
    figures = measure.section_figures(section(narrow), requested=(50e6, 8e6))

    assert figures["edges"] == 0
    assert figures["fc"] == pytest.approx(50.0)
    assert math.isnan(figures["bw"])
    assert math.isnan(figures["irr_closed"])
    assert math.isfinite(figures["irr_min"])
    assert figures["irr_fc"] == pytest.approx(closed_db(50e6, 22e6), abs=1e-9)
    assert set(figures) == {name for name, _ in measure.FIGURES}


def test_fallback_without_request_fails():
    with pytest.raises(MeasureError, match="no -3 dB edges"):
        measure.section_figures(section(np.linspace(45e6, 55e6, 41)))


def test_fallback_window_at_sweep_ends():
    narrow = np.linspace(45e6, 55e6, 41)
    irr = np.linspace(20.0, 10.0, 41)
    assert measure.irr_min_db(narrow, irr, 45e6, 55e6) == pytest.approx(10.0)


@pytest.mark.parametrize("window", [(45e6 - 1, 55e6), (45e6, 55e6 + 1)])
def test_fallback_window_past_sweep_reads_nan(window):
    narrow = np.linspace(45e6, 55e6, 41)
    assert math.isnan(measure.irr_min_db(narrow, np.zeros(41), *window))


# ----------------------------------------------------------------------------
# Single-frequency runs
# ----------------------------------------------------------------------------

def single_at(frequency):
    return section(np.array([frequency]), kb_q=1.1)


def test_single_run_is_used_at_fc():
    pair = section(SWEEP, kb_q=1.1)
    fc = measure.section_figures(pair)["fc"] * 1e6
    single = single_at(fc * (1 + 0.99e-4))
    figures = measure.section_figures(pair, single)

    expected = measure.leak_db(single.yi_a, single.yq_a, single.yi_b, single.yq_b)[0]
    assert figures["leak"] == expected


def test_single_run_off_fc_fails():
    pair = section(SWEEP, kb_q=1.1)
    fc = measure.section_figures(pair)["fc"] * 1e6
    with pytest.raises(MeasureError, match="single-frequency"):
        measure.section_figures(pair, single_at(fc * (1 + 1.01e-4)))


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_good_pair_reads():
    pair = measure.read_pair(CASES, "good")
    assert pair.frequency.size == 13
    assert pair.yq_b[0] == pytest.approx(2.2188500331e-07 + 3.4867643379e-08j)


@pytest.mark.parametrize("name, message", [
    ("absent_a.dat",     "cannot read"),
    ("empty_a.dat",      "empty file"),
    ("headeronly_a.dat", "no data rows"),
    ("header_a.dat",     "header"),
    ("garbled_a.dat",    "header"),
    ("short_a.dat",      "3 columns"),
    ("text_a.dat",       "not a number"),
    ("nan_a.dat",        "not a finite number"),
    ("order_a.dat",      "not increasing"),
    ("zero_a.dat",       "positive"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name)


@pytest.mark.parametrize("stem", ["grid", "length"])
def test_mismatched_grids_fail(stem):
    with pytest.raises(MeasureError, match="different frequency grids"):
        measure.read_pair(CASES, stem)


def test_single_run_with_one_file_fails(tmp_path):
    for run in ("a", "b", "fa"):
        (tmp_path / f"good_{run}.dat").write_text((CASES / "good_a.dat").read_text())
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_single(tmp_path, "good")


def test_single_run_with_two_rows_fails(tmp_path):
    rows = (CASES / "grid_a.dat").read_text().splitlines()[:3]
    for run in ("fa", "fb"):
        (tmp_path / f"good_{run}.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="2 rows"):
        measure.read_single(tmp_path, "good")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_every_figure(capsys):
    assert measure.main([str(CASES), "=good", "_low=good"]) == 0

    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:8] == ["fc_mhz", "bw_mhz", "irr_min_db", "irr_fc_db", "irr_closed_db",
                         "irr_form_error_db", "leak_db", "edges_found"]
    assert names[8] == "fc_low_mhz" and names[-1] == "edges_low_found"
    assert dict(line.split(" = ") for line in lines)["edges_found"] == "1"


def test_cli_failing_pair_prints_nothing(capsys):
    assert measure.main([str(CASES), "=good", "_bad=grid"]) == 1

    output = capsys.readouterr()
    assert len(output.out.splitlines()) == 8
    assert "_bad" not in output.out
    assert len(output.err.splitlines()) == 1


@pytest.mark.parametrize("arguments", [
    ["--fc", "50", "=good"],
    ["--fc", "0", "--bw", "22", "=good"],
    ["--fc", "50", "--bw", "-1", "=good"],
    ["--fc", "50", "--bw", "wide", "=good"],
    ["low=good"],
    ["=good", "=good"],
    ["_low="],
    [],
])
def test_cli_bad_arguments_fail(capsys, arguments):
    assert measure.main([str(CASES), *arguments]) == 1

    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


def test_cli_smallest_positive_request_runs(capsys):
    assert measure.main([str(CASES), "--fc", "1e-9", "--bw", "1e-9", "=good"]) == 0
