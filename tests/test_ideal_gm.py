# ============================================================================
# test_ideal_gm.py  Closed forms held against ngspice on ideal-gm decks
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

import ideal_gm
from bidpoly import measure, synth
from ideal_gm import Sweep

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "test" / "ideal_gm"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
C0       = 1e-12
LIMIT_DB = 0.5
MISMATCH = 0.1

CASES = {
    "fc50":    (50.0e6, 22.0e6),
    "wide_if": (57.3e6, 22.4e6),
    "low_if":  (35.4e6, 26.1e6),
}

SECTION_SWEEP = Sweep("sweep", 150, 1e6, 150e6)
FILTER_SWEEP  = Sweep("band", 745, 1e6, 150e6)


def lf4(case):
    fc, bw = CASES[case]
    return synth.map_filter(synth.prototype("butterworth", 4), fc, bw, C0)


def butterworth(frequency, fc, bw):
    """|H| of the shifted fourth-order Butterworth ladder, 1/2 in the passband."""
    return 0.5 / np.sqrt(1.0 + ((frequency - fc) / (bw / 2.0)) ** 8)


def section_phasors(ka, kb, gm, c, frequency, qph):
    matrix = synth.section_matrix(ka, kb, gm, c)
    drive = ideal_gm.INPUT / c * np.array([1.0, np.exp(1j * math.radians(qph))])
    yi, yq = [], []
    for f in frequency:
        state = np.linalg.solve(2j * math.pi * f * np.eye(2) - matrix, drive)
        yi.append(gm * state[0])
        yq.append(gm * state[1])
    return np.array(yi), np.array(yq)


def phase_error_deg(measured, expected):
    return float(np.max(np.abs(np.degrees(np.angle(measured / expected)))))


@pytest.fixture
def folder(request):
    return RUNS / re.sub(r"[^\w]+", "_", request.node.name).strip("_")


def simulate(network, sweeps, title, folder):
    ideal_gm.run(ideal_gm.deck(network, sweeps, title), folder, sweeps=sweeps)
    return {sweep.stem: measure.read_pair(folder, sweep.stem) for sweep in sweeps}


# ----------------------------------------------------------------------------
# One section
# ----------------------------------------------------------------------------
# Section 1 of each lf4 mapping, and a section with unequal round values.

SECTIONS = {
    "fc50":     None,
    "wide_if":  None,
    "low_if":   None,
    "explicit": (0.5, 2.5, 40e-6, 0.8e-12),
}


def section_values(case):
    if SECTIONS[case] is not None:
        return SECTIONS[case]
    mapping = lf4(case)
    return mapping.ka[0], mapping.kb[0], mapping.gm, mapping.c[0]


def section_irr_by_hand(case):
    """IRR(wc) of section 1 from the request alone: Kb / Ka = 2 g1 fc / bw."""
    if SECTIONS[case] is not None:
        ka, kb, _, _ = SECTIONS[case]
        ratio = kb / ka
    else:
        fc, bw = CASES[case]
        ratio = 2.0 * synth.prototype("butterworth", 4)[0] * fc / bw
    return 10.0 * math.log10(1.0 + 4.0 * ratio ** 2)


@pytest.mark.parametrize("case", SECTIONS)
def test_closed_form_section_matrix(case, folder):
    ka, kb, gm, c = section_values(case)
    network = ideal_gm.section_network(ka, kb, gm, c)
    pair = simulate(network, [SECTION_SWEEP], f"Ideal-gm section, {case}", folder)["sweep"]

    for qph, yi, yq in ((-90, pair.yi_a, pair.yq_a), (90, pair.yi_b, pair.yq_b)):
        expected_i, expected_q = section_phasors(ka, kb, gm, c, pair.frequency, qph)
        errors = [ideal_gm.error_db(yi, expected_i), ideal_gm.error_db(yq, expected_q)]
        phases = [phase_error_deg(yi, expected_i), phase_error_deg(yq, expected_q)]
        assert max(errors) < LIMIT_DB
        assert max(phases) < 1.0


@pytest.mark.parametrize("case", SECTIONS)
def test_closed_form_section_irr_wc(case, folder):
    ka, kb, gm, c = section_values(case)
    fc = synth.wc_of(kb, gm, c) / (2.0 * math.pi)
    if SECTIONS[case] is None:
        assert fc == pytest.approx(CASES[case][0], rel=1e-9)

    network = ideal_gm.section_network(ka, kb, gm, c)
    sweep = Sweep("wc", 1, fc, fc)
    pair = simulate(network, [sweep], f"Ideal-gm section at wc, {case}", folder)["wc"]
    irr = float(measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)[0])

    assert pair.frequency[0] == pytest.approx(fc, rel=1e-9)
    assert irr == pytest.approx(synth.irr_wc_db(ka, kb), abs=LIMIT_DB)
    assert irr == pytest.approx(section_irr_by_hand(case), abs=LIMIT_DB)


# ----------------------------------------------------------------------------
# lf4
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_closed_form_lf4(case, folder):
    fc, bw = CASES[case]
    mapping = lf4(case)
    network = ideal_gm.mapping_network(mapping)
    pair = simulate(network, [FILTER_SWEEP], f"Ideal-gm lf4, {case}", folder)["band"]
    frequency = pair.frequency

    # responses at +f and -f over the whole sweep
    wanted = measure.positive_response(pair.yi_a, pair.yq_a) / ideal_gm.INPUT
    image = np.abs(pair.yi_b) / ideal_gm.INPUT
    synth_wanted = ideal_gm.error_db(wanted, synth.response(mapping, frequency))
    synth_image = ideal_gm.error_db(image, synth.response(mapping, -frequency))
    ladder_wanted = ideal_gm.error_db(wanted, butterworth(frequency, fc, bw))
    ladder_image = ideal_gm.error_db(image, butterworth(-frequency, fc, bw))
    assert max(synth_wanted, synth_image) < LIMIT_DB
    assert max(ladder_wanted, ladder_image) < LIMIT_DB

    # passband as bidpoly.measure finds it
    band = measure.passband(frequency, measure.to_db(wanted))
    assert band.edges_found
    assert band.fc == pytest.approx(fc, rel=1e-3)
    assert band.bw == pytest.approx(bw, rel=5e-3)

    # IRR over the requested passband
    irr = measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)
    inside = (frequency >= fc - bw / 2.0) & (frequency <= fc + bw / 2.0)
    closed = synth.image_rejection_db(mapping, frequency[inside])
    irr_error = float(np.max(np.abs(irr[inside] - closed)))
    assert irr_error < LIMIT_DB

    edges = np.linspace(fc - bw / 2.0, fc + bw / 2.0, 2001)
    by_hand = 20.0 * np.log10(butterworth(edges, fc, bw) / butterworth(-edges, fc, bw))
    irr_min = measure.irr_min_db(frequency, irr, fc - bw / 2.0, fc + bw / 2.0)
    assert irr_min == pytest.approx(float(np.min(by_hand)), abs=LIMIT_DB)


# ----------------------------------------------------------------------------
# One Kb pair off by d
# ----------------------------------------------------------------------------
# The hand estimate 4 / d holds for the input section, whose error moves the
# image into the band ahead of all the selectivity.

@pytest.mark.parametrize("path, scale", [("q", 1 + MISMATCH), ("i", 1 + MISMATCH),
                                         ("q", 1 - MISMATCH)])
def test_kb_mismatch_input_section(path, scale, folder):
    fc, bw = CASES["fc50"]
    network = ideal_gm.mapping_network(lf4("fc50"), kb_scale={(path, 1): scale})
    sweeps = [FILTER_SWEEP, Sweep("fc", 1, fc, fc)]
    pairs = simulate(network, sweeps, f"Ideal-gm lf4, {path} Kb1 x {scale:g}", folder)

    for pair in pairs.values():
        for qph, yi, yq in ((-90, pair.yi_a, pair.yq_a), (90, pair.yi_b, pair.yq_b)):
            expected_i, expected_q = ideal_gm.phasors(network, pair.frequency, qph)
            errors = [ideal_gm.error_db(yi, expected_i), ideal_gm.error_db(yq, expected_q)]
            assert max(errors) < LIMIT_DB

    single = pairs["fc"]
    irr_fc = float(measure.irr_db(single.yi_a, single.yq_a, single.yi_b, single.yq_b)[0])
    estimate = 20.0 * math.log10(4.0 / MISMATCH)
    assert irr_fc == pytest.approx(estimate, abs=LIMIT_DB)

    # The band edge sits up to about 1 dB under the estimate.
    band = pairs["band"]
    irr = measure.irr_db(band.yi_a, band.yq_a, band.yi_b, band.yq_b)
    irr_min = measure.irr_min_db(band.frequency, irr, fc - bw / 2.0, fc + bw / 2.0)
    assert estimate - 1.5 < irr_min <= irr_fc


def test_kb_mismatch_inner_section_filtered(folder):
    fc, _ = CASES["fc50"]
    network = ideal_gm.mapping_network(lf4("fc50"), kb_scale={("q", 2): 1 + MISMATCH})
    pair = simulate(network, [Sweep("fc", 1, fc, fc)], "Ideal-gm lf4, q Kb2 x 1.1",
                    folder)["fc"]

    expected = [ideal_gm.phasors(network, pair.frequency, qph) for qph in (-90, 90)]
    irr_model = float(measure.irr_db(*expected[0], *expected[1])[0])
    irr_fc = float(measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)[0])
    assert irr_fc == pytest.approx(irr_model, abs=LIMIT_DB)
    assert irr_fc > 20.0 * math.log10(4.0 / MISMATCH) + 10.0


# ----------------------------------------------------------------------------
# Writer and comparison guards
# ----------------------------------------------------------------------------

LADDER = dict(capacitance=[1e-12, 2e-12], ka=[1.0, 1.0], kb=[3.0, 6.0], gm=70e-6,
              couplings=[(1, 2, -1), (2, 1, 1)])


@pytest.mark.parametrize("change", [
    {"kb_scale": {("x", 1): 1.1}},
    {"kb_scale": {("q", 0): 1.1}},
    {"kb_scale": {("q", 3): 1.1}},
    {"kb_scale": {("q", 1): 0.0}},
    {"capacitance": [1e-12, -2e-12]},
    {"gm": math.nan},
    {"ka": [1.0]},
    {"kb": [3.0, 6.0, 1.0]},
    {"couplings": [(1, 1, -1)]},
    {"couplings": [(1, 3, -1)]},
])
def test_writer_refuses_garbled_network(change):
    with pytest.raises(ValueError):
        ideal_gm.ladder_network(**dict(LADDER, **change))


@pytest.mark.parametrize("section", [1, 2])
def test_writer_takes_every_section(section):
    network = ideal_gm.ladder_network(**LADDER, kb_scale={("q", section): 1.1})
    text = ideal_gm.deck(network, [SECTION_SWEEP], "Ideal-gm guard")
    assert f"Gq{section}x" in text


@pytest.mark.parametrize("sweeps", [
    [],
    [Sweep("band", 0, 1e6, 2e6)],
    [Sweep("band", 10, 2e6, 1e6)],
    [Sweep("band", 1, 1e6, 2e6)],
    [Sweep("band", 10, 1e6, 1e6)],
    [Sweep("band", 10, 0.0, 1e6)],
    [Sweep("band", 10, 1e6, 2e6), Sweep("band", 1, 1e6, 1e6)],
    [Sweep("no name", 10, 1e6, 2e6)],
])
def test_writer_refuses_garbled_sweep(sweeps):
    network = ideal_gm.ladder_network(**LADDER)
    with pytest.raises(ValueError):
        ideal_gm.deck(network, sweeps, "Ideal-gm guard")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_error_just_past_limit(sign):
    expected = np.array([1.0, 2.0, 3.0])
    inside = expected * 10 ** (sign * 0.49 / 20.0)
    outside = expected.copy()
    outside[1] *= 10 ** (sign * 0.51 / 20.0)
    assert ideal_gm.error_db(inside, expected) < LIMIT_DB
    assert ideal_gm.error_db(outside, expected) > LIMIT_DB
    assert ideal_gm.error_db(expected, outside) > LIMIT_DB


@pytest.mark.parametrize("measured, expected", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 1.0]),
    ([1.0, 0.0], [1.0, 1.0]),
])
def test_error_refuses_garbled_input(measured, expected):
    with pytest.raises(ValueError):
        ideal_gm.error_db(np.array(measured), np.array(expected))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    network = ideal_gm.ladder_network(**LADDER)
    with pytest.raises(ideal_gm.SpiceError, match="not on PATH"):
        ideal_gm.run(ideal_gm.deck(network, [SECTION_SWEEP], "Ideal-gm guard"),
                     tmp_path / "run", sweeps=[SECTION_SWEEP])


@pytest.mark.parametrize("damage", [
    ("Gq1xp     0     q1p   i1p   i1n   ", "Gq1xp 0 q1p i1p"),
    ("ac lin 150 1000000 150000000", "ac lin 150 1000000 fast"),
    ("wrdata sweep_b.dat yi yq", "echo no data"),
])
def test_garbled_deck_fails(damage, folder):
    network = ideal_gm.ladder_network(**LADDER)
    text = ideal_gm.deck(network, [SECTION_SWEEP], "Ideal-gm guard")
    old, new = damage
    assert old in text
    text = re.sub(re.escape(old) + r".*", new, text, count=1)
    with pytest.raises(ideal_gm.SpiceError):
        ideal_gm.run(text, folder, sweeps=[SECTION_SWEEP])
