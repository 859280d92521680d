# ============================================================================
# test_synth.py  Tests of the prototype, leapfrog diagram and mapping
# ============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from bidpoly import synth
from bidpoly.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
KINDS = [("butterworth", None), ("chebyshev", 0.5)]


def lf4(c0=1e-12, fc=50e6, bw=22e6):
    return synth.map_filter(synth.prototype("butterworth", 4), fc, bw, c0)


def one_section(ka, kb, gm=69e-6, c=1e-12):
    return synth.Mapping(g=(1.0,), load=1.0, fc=kb * gm / c / (2 * math.pi), bw=1.0, c0=c,
                         w0=gm / c, wc=kb * gm / c, gm=gm, c=(c,), ka=(ka,), kb=(kb,),
                         couplings=())


# ----------------------------------------------------------------------------
# Prototype values
# ----------------------------------------------------------------------------
# Expected values are the usual four-decimal tabulated low-pass prototype
# values (g0 = 1). They were written here without a copy of a table at hand,
# and the test holds the closed forms and the recurrence to them.

TABLES = [
    ("butterworth", 2, None, [1.4142, 1.4142], 1.0),
    ("butterworth", 3, None, [1.0000, 2.0000, 1.0000], 1.0),
    ("butterworth", 4, None, [0.7654, 1.8478, 1.8478, 0.7654], 1.0),
    ("butterworth", 5, None, [0.6180, 1.6180, 2.0000, 1.6180, 0.6180], 1.0),
    ("chebyshev",   2, 0.5,  [1.4029, 0.7071], 1.9841),
    ("chebyshev",   3, 0.5,  [1.5963, 1.0967, 1.5963], 1.0),
    ("chebyshev",   4, 0.5,  [1.6703, 1.1926, 2.3661, 0.8419], 1.9841),
    ("chebyshev",   5, 0.5,  [1.7058, 1.2296, 2.5408, 1.2296, 1.7058], 1.0),
    ("chebyshev",   3, 0.1,  [1.0316, 1.1474, 1.0316], 1.0),
    ("chebyshev",   5, 1.0,  [2.1349, 1.0911, 3.0009, 1.0911, 2.1349], 1.0),
]


@pytest.mark.parametrize("kind, order, ripple, expected, load", TABLES)
def test_prototype_against_tables(kind, order, ripple, expected, load):
    g = synth.prototype(kind, order, ripple)

    assert len(g) == order
    assert list(g) == pytest.approx(expected, abs=1e-4)
    assert g.load == pytest.approx(load, abs=1e-4)


@pytest.mark.parametrize("order", range(2, 9))
@pytest.mark.parametrize("ripple", [0.1, 0.5, 1.0])
def test_chebyshev_ladder_is_equiripple(order, ripple):
    """Transducer gain of the ladder peaks at 0 dB and dips to -ripple up to w = 1."""
    g = synth.prototype("chebyshev", order, ripple)
    transfer = sympy.lambdify(synth.s, synth.ladder_transfer(g), "numpy")
    w = np.linspace(0.0, 1.0, 4001)
    state = transfer(1j * w)

    # the last state is the load voltage for odd n and the load current for even n
    r_load = g.load if order % 2 else 1.0 / g.load
    power = 4 * np.abs(state) ** 2 / r_load if order % 2 else 4 * np.abs(state) ** 2 * r_load
    gain_db = 10 * np.log10(power)

    assert gain_db.max() == pytest.approx(0.0, abs=1e-6)
    assert gain_db.min() == pytest.approx(-ripple, abs=1e-6)
    assert gain_db[-1] == pytest.approx(-ripple, abs=1e-6)


@pytest.mark.parametrize("order", range(2, 9))
def test_butterworth_ladder_magnitude(order):
    transfer = sympy.lambdify(synth.s, synth.ladder_transfer(synth.prototype("butterworth", order)), "numpy")
    w = np.array([0.0, 0.5, 1.0, 2.0, 5.0])

    assert np.abs(transfer(1j * w)) ** 2 == pytest.approx(0.25 / (1 + w ** (2 * order)), rel=1e-9)


@pytest.mark.parametrize("kind, order, ripple, message", [
    ("elliptic",    4,   None, "unknown prototype"),
    ("Butterworth", 4,   None, "unknown prototype"),
    ("butterworth", 1,   None, "out of range"),
    ("butterworth", 9,   None, "out of range"),
    ("butterworth", 4.0, None, "whole number"),
    ("butterworth", 4,   0.5,  "takes no ripple"),
    ("chebyshev",   4,   None, "needs a ripple"),
    ("chebyshev",   4,   0.0,  "not a positive"),
    ("chebyshev",   4,   -0.5, "not a positive"),
    ("chebyshev",   4,   math.nan, "not a positive"),
    ("chebyshev",   4,   3.01, "above 3 dB"),
])
def test_prototype_refuses(kind, order, ripple, message):
    with pytest.raises(SynthError, match=message):
        synth.prototype(kind, order, ripple)


@pytest.mark.parametrize("kind, order, ripple", [
    ("butterworth", 2, None), ("butterworth", 8, None), ("chebyshev", 8, 3.0), ("chebyshev", 2, 1e-3),
])
def test_prototype_accepts_limits(kind, order, ripple):
    assert all(value > 0 for value in synth.prototype(kind, order, ripple))


# ----------------------------------------------------------------------------
# Leapfrog diagram against the ladder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", range(2, 7))
@pytest.mark.parametrize("kind, ripple", KINDS)
def test_leapfrog_equals_ladder(kind, ripple, order):
    g = synth.prototype(kind, order, ripple)
    ladder = synth.ladder_transfer(g)
    leapfrog = synth.leapfrog_transfer(g)

    assert sympy.cancel(ladder - leapfrog) == 0
    assert ladder.free_symbols == {synth.s}


@pytest.mark.parametrize("order", range(2, 7))
def test_leapfrog_equals_ladder_for_any_values(order):
    g = sympy.symbols(f"g1:{order + 1}", positive=True)
    load = sympy.Symbol("g_load", positive=True)

    assert sympy.cancel(synth.ladder_transfer(g, load) - synth.leapfrog_transfer(g, load)) == 0


def test_leapfrog_of_the_plan():
    """The four state equations of the plan, solved directly in sympy."""
    g1, g2, g3, g4 = g = sympy.symbols("g1:5", positive=True)
    v1, i2, v3, i4 = sympy.symbols("v1 i2 v3 i4")
    s = synth.s
    solution = sympy.solve([g1 * s * v1 - (1 - i2 - v1), g2 * s * i2 - (v1 - v3),
                            g3 * s * v3 - (i2 - i4), g4 * s * i4 - (v3 - i4)],
                           [v1, i2, v3, i4], dict=True)[0]

    assert sympy.cancel(solution[i4] - synth.leapfrog_transfer(g)) == 0


def test_leapfrog_differs_from_a_wrong_ladder():
    g = synth.prototype("butterworth", 4)
    wrong = list(g)
    wrong[1] *= 1.01

    assert sympy.cancel(synth.ladder_transfer(wrong) - synth.leapfrog_transfer(g)) != 0


# ----------------------------------------------------------------------------
# Mapping of lf4
# ----------------------------------------------------------------------------
# Plan values at C0 = 1 pF, fc = 50 MHz, bw = 22 MHz: coupling G 69 uS, cross
# G 0.24 mS end and 0.58 mS inner.

def test_lf4_mapping_against_plan():
    mapping = lf4()
    cross = [kb * mapping.gm for kb in mapping.kb]

    assert mapping.w0 == pytest.approx(math.pi * 22e6)
    assert mapping.wc == pytest.approx(2 * math.pi * 50e6)
    assert mapping.gm == pytest.approx(69e-6, abs=0.5e-6)
    assert cross == pytest.approx([0.24e-3, 0.58e-3, 0.58e-3, 0.24e-3], abs=0.005e-3)
    assert mapping.c == pytest.approx([0.7654e-12, 1.8478e-12, 1.8478e-12, 0.7654e-12], abs=1e-16)
    assert mapping.ka == (1.0, 0.0, 0.0, 1.0)
    assert [c * mapping.wc for c in mapping.c] == pytest.approx(cross, rel=1e-12)


def test_lf4_couplings_follow_the_diagram():
    mapping = lf4()
    found = {(coupling.source, coupling.target): coupling.sign for coupling in mapping.couplings}

    assert found == {(0, 1): 1, (1, 0): -1, (1, 2): 1, (2, 1): -1, (2, 3): 1, (3, 2): -1}
    assert all(coupling.gm == mapping.gm for coupling in mapping.couplings)


def test_mapping_scales_with_c0():
    small, large = lf4(c0=0.7e-12), lf4(c0=1e-12)

    assert small.gm / large.gm == pytest.approx(0.7)
    assert small.kb == pytest.approx(large.kb, rel=1e-12)


def test_even_chebyshev_last_loss_is_the_load():
    g = synth.prototype("chebyshev", 4, 0.5)
    mapping = synth.map_filter(g, 50e6, 22e6, 1e-12)

    assert mapping.ka[0] == 1.0
    assert mapping.ka[1:3] == (0.0, 0.0)
    assert mapping.ka[3] == pytest.approx(1 / 1.9841, abs=1e-4)


def test_single_integrator_carries_both_terminations():
    mapping = synth.map_filter([2.0], 50e6, 22e6, 1e-12, load=1.0)

    assert mapping.ka == (2.0,)
    assert mapping.couplings == ()


@pytest.mark.parametrize("g, fc, bw, c0", [
    ([0.7654, 0.0],  50e6, 22e6, 1e-12),
    ([0.7654, -1.0], 50e6, 22e6, 1e-12),
    ([],             50e6, 22e6, 1e-12),
    ([1.0, 1.0],     0.0,  22e6, 1e-12),
    ([1.0, 1.0],     50e6, -1.0, 1e-12),
    ([1.0, 1.0],     50e6, 22e6, 0.0),
    ([1.0, 1.0],     50e6, 22e6, math.inf),
    ([1.0, 1.0],     math.nan, 22e6, 1e-12),
])
def test_mapping_refuses(g, fc, bw, c0):
    with pytest.raises(SynthError):
        synth.map_filter(g, fc, bw, c0)


# ----------------------------------------------------------------------------
# Closed forms of one section
# ----------------------------------------------------------------------------

def test_section_matrix_and_rates():
    gm, c = 69e-6, 0.7654e-12
    matrix = synth.section_matrix(1.0, 3.48, gm, c)

    assert matrix == pytest.approx(np.array([[-1.0, -3.48], [3.48, -1.0]]) * gm / c)
    assert synth.wm0(1.0, gm, c) == pytest.approx(gm / c)
    assert synth.wc_of(3.48, gm, c) == pytest.approx(3.48 * gm / c)


@pytest.mark.parametrize("ka, kb", [(1.0, 3.0), (3.0, 1.0)])
def test_positive_frequency_mode(ka, kb):
    """The mode I = 1, Q = -j has its pole at -wm0 + j wc, so the band sits at +wc."""
    gm, c = 69e-6, 1e-12
    matrix = synth.section_matrix(ka, kb, gm, c)
    mode = np.array([1.0, -1j])
    pole = (matrix @ mode)[0] / mode[0]

    assert matrix @ mode == pytest.approx(pole * mode)
    assert pole == pytest.approx(complex(-synth.wm0(ka, gm, c), synth.wc_of(kb, gm, c)))


@pytest.mark.parametrize("ka, kb", [(1.0, 3.0), (3.0, 1.0), (0.5, 8.4)])
def test_irr_closed_form_against_response(ka, kb):
    mapping = one_section(ka, kb)
    centre = mapping.wc / (2 * math.pi)

    assert synth.irr_wc_db(ka, kb) == pytest.approx(10 * math.log10(1 + 4 * kb ** 2 / ka ** 2))
    assert synth.image_rejection_db(mapping, [centre])[0] == pytest.approx(synth.irr_wc_db(ka, kb), abs=1e-9)


def test_irr_closed_form_of_lf4_sections():
    mapping = lf4()

    assert mapping.irr_wc_db()[0] == pytest.approx(10 * math.log10(1 + 4 * 3.4789 ** 2), abs=1e-3)
    assert mapping.irr_wc_db()[1] == math.inf
    assert mapping.wm0()[1] == 0.0
    assert mapping.wc_sections() == pytest.approx([mapping.wc] * 4)


def test_closed_forms_take_symbols():
    ka, kb, gm, c = sympy.symbols("K_a K_b g_m C", positive=True)
    matrix = synth.section_matrix(ka, kb, gm, c)
    eigenvalues = {sympy.expand(value) for value in matrix.eigenvals()}

    assert eigenvalues == {sympy.expand((-ka + sign * sympy.I * kb) * gm / c) for sign in (1, -1)}
    assert sympy.simplify(10 ** (synth.irr_wc_db(ka, kb) / 10) - (1 + 4 * kb ** 2 / ka ** 2)) == 0


# ----------------------------------------------------------------------------
# Response of the mapped filter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", range(2, 9))
@pytest.mark.parametrize("kind, ripple", KINDS)
def test_response_is_the_shifted_leapfrog(kind, ripple, order):
    g = synth.prototype(kind, order, ripple)
    mapping = synth.map_filter(g, 50e6, 22e6, 1e-12)
    transfer = sympy.lambdify(synth.s, synth.leapfrog_transfer(g), "numpy")
    f = np.linspace(-80e6, 80e6, 161)
    shifted = 1j * (2 * np.pi * f - mapping.wc) / mapping.w0

    assert synth.response(mapping, f) == pytest.approx(transfer(shifted), rel=1e-7, abs=1e-12)


def test_passband_is_at_positive_frequencies():
    mapping = lf4()
    band = np.array([39e6, 50e6, 61e6])
    wanted = 20 * np.log10(np.abs(synth.response(mapping, band)))
    image = 20 * np.log10(np.abs(synth.response(mapping, -band)))

    assert wanted == pytest.approx([-6.02 - 3.01, -6.02, -6.02 - 3.01], abs=0.01)
    assert np.all(image < wanted - 69)


def test_inverted_cross_coupling_moves_the_band_to_negative_frequencies():
    mapping = lf4()
    inverted = dataclasses.replace(mapping, kb=tuple(-kb for kb in mapping.kb))

    assert synth.image_rejection_db(inverted, [50e6])[0] < -60
    assert synth.image_rejection_db(mapping, [50e6])[0] > 60


def test_lf4_rejects_image_over_the_passband():
    """Plan value: more than 69 dB over the wide-IF passband of the ideal filter."""
    mapping = lf4()

    assert synth.image_rejection_db(mapping, np.linspace(39e6, 61e6, 45)).min() > 69


# ----------------------------------------------------------------------------
# Request check against the prototype image rejection
# ----------------------------------------------------------------------------
# For Butterworth the image of the lower edge sits at w = 4 fc / bw - 1 in the
# prototype, so IRR = 10 log10((1 + w^2n) / 2) and 35 dB is crossed where
# w^8 = 2 10^3.5 - 1.

CROSSING_BW = 4 * 50e6 / (1 + (2 * 10 ** 3.5 - 1) ** 0.125)


def test_crossing_bandwidth():
    assert CROSSING_BW == pytest.approx(50.17e6, rel=1e-3)
    assert synth.prototype_irr_db("butterworth", 4, None, 50e6, CROSSING_BW) == pytest.approx(35.0, abs=1e-9)
    assert synth.bandwidth_limit("butterworth", 4, None, 50e6, 35.0) == pytest.approx(CROSSING_BW, rel=1e-9)


def test_request_just_inside_irr_limit():
    irr = synth.check_request("butterworth", 4, None, 50e6, 0.99 * CROSSING_BW, 35.0)

    assert 35.0 < irr < 36.0


def test_request_just_past_irr_limit():
    with pytest.raises(SynthError, match="below --irr 35 dB") as caught:
        synth.check_request("butterworth", 4, None, 50e6, 1.01 * CROSSING_BW, 35.0)

    assert "\n" not in str(caught.value)
    assert "50.173 MHz" in str(caught.value)


def test_request_of_the_review_is_refused():
    """fc = 35.4 MHz and bw = 50 MHz leave 18 dB at the 10.4 MHz edge."""
    assert synth.prototype_irr_db("butterworth", 4, None, 35.4e6, 50e6) == pytest.approx(18.06, abs=0.01)
    with pytest.raises(SynthError, match="18.1 dB"):
        synth.check_request("butterworth", 4, None, 35.4e6, 50e6, 35.0)


def test_chebyshev_request_uses_its_own_skirt():
    butterworth = synth.prototype_irr_db("butterworth", 4, None, 50e6, 40e6)
    chebyshev = synth.prototype_irr_db("chebyshev", 4, 0.5, 50e6, 40e6)

    assert chebyshev > butterworth + 5


@pytest.mark.parametrize("fc, bw, irr, message", [
    (50e6,  100e6,         1.0,  "not below 2 fc"),
    (50e6,  22e6,          0.0,  "irr"),
    (50e6,  22e6,          -1.0, "irr"),
    (0.0,   22e6,          35.0, "fc"),
    (-50e6, 22e6,          35.0, "fc"),
    (50e6,  0.0,           35.0, "bw"),
    (50e6,  math.nan,      35.0, "bw"),
])
def test_request_refuses(fc, bw, irr, message):
    with pytest.raises(SynthError, match=message):
        synth.check_request("butterworth", 4, None, fc, bw, irr)


def test_request_just_below_twice_fc():
    """bw = 1.99 fc leaves the lower edge at 0.25 MHz with 0.18 dB of rejection."""
    assert synth.check_request("butterworth", 4, None, 50e6, 99.5e6, 0.1) == pytest.approx(0.18, abs=0.01)


def test_check_request_raises_value_error():
    with pytest.raises(ValueError):
        synth.check_request("chebyshev", 4, -1.0, 50e6, 22e6, 35.0)
