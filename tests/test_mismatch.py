# ============================================================================
# test_mismatch.py  Mismatch coefficients, pair sigma and the I/Q model
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import ideal_gm
from bidpoly import lf4, measure, mismatch, model, synth
from bidpoly.mismatch import MismatchError
from bidpoly.section import Pair
from ideal_gm import Sweep

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "test" / "mismatch"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

FILES = (mismatch.MOS_FILE, mismatch.MOS_MODEL, mismatch.RES_FILE, mismatch.CAP_FILE, mismatch.HBT_FILE)

FC, BW, C0 = 50e6, 22e6, 0.7e-12
BAND = (FC - BW / 2.0, FC + BW / 2.0)

SEEDS     = range(1, 41)
MC_SPREAD = 0.25
AGREE_DB  = 1.0


def one_line(error):
    return "\n" not in str(error.value)


def ideal_terms():
    mapping = synth.map_filter(synth.prototype("butterworth", 4), FC, BW, C0)
    return mapping, model.terms_from_mapping(mapping)


def lossy_terms():
    """Terms with every delay and a finite R_Z, unequal by section."""
    _, terms = ideal_terms()
    return tuple(replace(t, rz=1.2e6 + 0.3e6 * k, tau_a=8e-12, tau_b=1.3e-11 + 1e-12 * k, tau_c=4.6e-11)
                 for k, t in enumerate(terms))


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def test_coefficients_read_from_the_kit():
    kit = mismatch.coefficients()
    assert kit.nmos == mismatch.Mos(vt=0.007, beta=0.005, dw=3e-9, dl=3e-9)
    assert kit.pmos == mismatch.Mos(vt=0.0045, beta=0.004, dw=3e-9, dl=3e-9)
    assert (kit.rsh, kit.rw, kit.rl) == pytest.approx((0.015, 0.01, 0.01))
    assert kit.rdraw == 1.0
    assert kit.contact == pytest.approx(35e-6)
    assert kit.roffset == pytest.approx(6e-9)
    assert kit.cmim == pytest.approx(0.01)
    assert kit.npn_area == pytest.approx(0.1)


@pytest.fixture
def models(tmp_path):
    for name in FILES:
        shutil.copy(MODELS / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_bytes().decode("utf-8", errors="replace")
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("name, old, new, message", [
    (mismatch.MOS_FILE, ".param sg13g2_hv_nmos_delvto_mm  = 0.007", "", "delvto_mm"),
    (mismatch.MOS_FILE, "sg13g2_hv_pmos_factuo_mm  = 0.004", "sg13g2_hv_pmos_factuo_mm  = 0.0x4", "not a number"),
    (mismatch.MOS_MODEL, "sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm/(m*l*w*1e12)",
     "draws delvto"),
    (mismatch.RES_FILE, "+sw_mman=1", "+sw_mman=0", "sw_mman"),
    (mismatch.RES_FILE, "+smm_rsh=1.5 ; relative standard deviation for rsh [%]", "", "smm_rsh"),
    (mismatch.CAP_FILE, "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'", "scale='cap_carea_mm'", "sqrt"),
    (mismatch.HBT_FILE, "Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea",
     "Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1", "qarea"),
])
def test_garbled_kit_is_refused(models, name, old, new, message):
    edit(models / name, old, new)
    with pytest.raises(MismatchError, match=message) as error:
        mismatch.coefficients(models)
    assert one_line(error)


@pytest.mark.parametrize("name", FILES)
def test_missing_kit_file_is_refused(models, name):
    (models / name).unlink()
    with pytest.raises(MismatchError, match="cannot read") as error:
        mismatch.coefficients(models)
    assert one_line(error)


# ----------------------------------------------------------------------------
# Device sigmas by hand
# ----------------------------------------------------------------------------

def test_tail_sigma_by_hand():
    # (5.6 * 7 mV)^2 / 22.24 + 0.5 %^2 / 22.24 + (3 nm / 2.78 um)^2 + (3 nm / 8 um)^2
    assert mismatch.tail_sigma(2.78e-6, 8e-6, 5.6) == pytest.approx(8.457e-3, rel=1e-3)


def test_resistor_sigma_by_hand():
    # W = 1.006 um, L = 20 um: 1.5 %^2 / 20.12 + (0.01 / 1.006)^2 / 20 + (0.01 / 20)^2 / 1.006
    assert mismatch.resistor_sigma(1e-6, 20e-6) == pytest.approx(4.0463e-3, rel=1e-3)
    # 5200 ohm of body and 2 x 35 ohm of contacts
    assert mismatch.resistor_sigma(1e-6, 20e-6, sheet=260.0) == pytest.approx(4.0463e-3 * 5200 / 5270, rel=1e-3)


def test_node_sigma_by_hand():
    sizes = lf4.draft().sections[0]
    area = sizes.cap_units * (sizes.cap_side * 1e6) ** 2
    assert mismatch.node_sigma(sizes) == pytest.approx(0.01 / math.sqrt(area))
    half = 2.0 * mismatch.section.z_capacitance(sizes)
    assert mismatch.node_sigma(sizes, total=half) == pytest.approx(0.005 / math.sqrt(area))


@pytest.mark.parametrize("call", [
    lambda: mismatch.tail_sigma(-1e-6, 8e-6, 5.0),
    lambda: mismatch.tail_sigma(1e-6, 8e-6, math.nan),
    lambda: mismatch.tail_sigma(1e-6, 8e-6, 5.0, kind="nokit"),
    lambda: mismatch.resistor_sigma(1e-6, 0.0),
])
def test_garbled_device_is_refused(call):
    with pytest.raises(MismatchError) as error:
        call()
    assert one_line(error)


# ----------------------------------------------------------------------------
# Pair sigma against a draw of G = 2 / (1/gm1 + 1/gm2 + RE)
# ----------------------------------------------------------------------------

class FakeTables:
    """Square-law Id with gm / Id = 2 / (Vgs - 0.4)."""

    TablesError = type("TablesError", (Exception,), {})
    EXTENSIVE = {"id", "gm"}
    SWEEP = {"nmos": {"vgs": [0.5, 2.4]}}

    def mos(self, corner, kind, w, l, vgs, vds):
        return {"id": 2e-5 * (vgs - 0.4) ** 2 * w / l, "gm": 4e-5 * (vgs - 0.4) * w / l}


CORNER = model.Corner(name="typ", temp=27.0, re_sheet=260.0, cap_area=1.5e-3)


def test_pair_sigma_matches_a_draw_of_g():
    pair = Pair(re_w=1e-6, re_l=20e-6, tail_w=2e-6, tail_l=8e-6)
    current = 2e-6
    sigma = mismatch.pair_sigma(pair, current, 0.85, CORNER, tables=FakeTables())
    assert sigma.gm_over_id == pytest.approx(2.0 / math.sqrt(current / (2e-5 * 0.25)), rel=1e-4)

    vt, resistance = CORNER.vt, CORNER.resistance(pair)
    assert sigma.x == pytest.approx(resistance * current / vt / 2.0)
    draws = np.random.default_rng(3).standard_normal((3, 200000))
    first = current * (1.0 + sigma.tail * draws[0])
    second = current * (1.0 + sigma.tail * draws[1])
    re = resistance * (1.0 + sigma.re * draws[2])
    g = 2.0 / (vt / first + vt / second + re)
    nominal = 2.0 / (2.0 * vt / current + resistance)
    assert np.std(g / nominal) == pytest.approx(sigma.g, rel=0.02)


def test_pair_sigma_refuses_a_current_off_the_table():
    pair = Pair(re_w=1e-6, re_l=20e-6, tail_w=2e-6, tail_l=8e-6)
    with pytest.raises(MismatchError, match="outside") as error:
        mismatch.pair_sigma(pair, 1.0, 0.85, CORNER, tables=FakeTables())
    assert one_line(error)


# ----------------------------------------------------------------------------
# Tail, RE and pair against an ngspice draw of the kit (40 seeds)
# ----------------------------------------------------------------------------
# Section 1's IBA pair of the draft at its 50 MHz current, typ.

MC_PAIR    = lf4.draft().sections[0].pair("loss")
MC_CURRENT = 1.826e-6
MC_VDS     = 0.85


def kit_deck(seed, vgs):
    end = "" if seed is None else "_mismatch"
    p = MC_PAIR
    return "\n".join([
        f"* kit mismatch draw, seed {seed}",
        f".lib {MODELS}/cornerMOShv.lib mos_tt{end}",
        f".lib {MODELS}/cornerRES.lib res_typ{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{end}",
        f".option seed={seed or 1}",
        ".temp 27",
        "",
        "* lone tail and lone RE half",
        f"vg    g   0   {vgs!r}",
        f"vd    d   0   {MC_VDS!r}",
        f"XM0   d   g   0   0   sg13_hv_nmos w={p.tail_w!r} l={p.tail_l!r} ng={p.tail_ng}",
        "vr    r   0   1",
        f"XR0   r   0   0   rppd w={p.re_w!r} l={p.re_l!r}",
        "",
        "* split-tail pair, bases and collectors at 1.6 V",
        "vb1   b1  0   dc 1.6 ac 0.5",
        "vb2   b2  0   dc 1.6 ac 0.5 180",
        "vc1   c1  0   1.6",
        "vc2   c2  0   1.6",
        "XQ1   c1  b1  e1  0   npn13G2 Nx=1",
        "XQ2   c2  b2  e2  0   npn13G2 Nx=1",
        f"XR1   e1  m   0   rppd w={p.re_w!r} l={p.re_l!r}",
        f"XR2   e2  m   0   rppd w={p.re_w!r} l={p.re_l!r}",
        f"XM1   e1  g   0   0   sg13_hv_nmos w={p.tail_w!r} l={p.tail_l!r} ng={p.tail_ng}",
        f"XM2   e2  g   0   0   sg13_hv_nmos w={p.tail_w!r} l={p.tail_l!r} ng={p.tail_ng}",
        "",
        ".control",
        "set num_threads = 1",
        "op",
        "let tail = -i(vd)",
        "let resistor = 1 / -i(vr)",
        "print tail resistor",
        "ac lin 1 1e6 1e6",
        "let pair = mag(i(vc1) - i(vc2))",
        "print pair",
        ".endc",
        ".end",
        ""])


def run_deck(folder, name, text, timeout):
    """Run one deck with ngspice in folder beside the kit's .spiceinit; (status, log)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    return result.returncode, log


def run_kit(folder, seed, vgs):
    status, log = run_deck(folder, "draw.sp", kit_deck(seed, vgs), 60)
    values = dict(re.findall(r"^(tail|resistor|pair) = (\S+)", log, re.MULTILINE))
    if status != 0 or len(values) != 3:
        raise RuntimeError(f"{folder}: ngspice returned {status} with {sorted(values)}")
    return {name: float(value) for name, value in values.items()}


@pytest.fixture(scope="module")
def kit_draws():
    from bidpoly import tables
    vgs = model.finger_values(tables, "typ", "nmos", MC_PAIR.tail_w, MC_PAIR.tail_l, MC_PAIR.tail_ng,
                              MC_VDS, MC_CURRENT)["vgs"]
    shutil.rmtree(RUNS / "kit", ignore_errors=True)
    nominal = run_kit(RUNS / "kit" / "nominal", None, vgs)
    draws = [run_kit(RUNS / "kit" / f"seed{seed}", seed, vgs) for seed in SEEDS]
    spread = {name: float(np.std([draw[name] / nominal[name] for draw in draws], ddof=1))
              for name in nominal}
    return nominal, spread


def test_tail_sigma_against_kit_draws(kit_draws):
    nominal, spread = kit_draws
    # the table's Vgs steps are 0.2 V apart, so its Id is good to a few percent
    assert nominal["tail"] == pytest.approx(MC_CURRENT, rel=0.05)
    sigma = mismatch.pair_sigma(MC_PAIR, MC_CURRENT, MC_VDS, "typ")
    assert spread["tail"] == pytest.approx(sigma.tail, rel=MC_SPREAD)


def test_resistor_sigma_against_kit_draws(kit_draws):
    _, spread = kit_draws
    corner = model.kit_corner("typ")
    sigma = mismatch.resistor_sigma(MC_PAIR.re_w, MC_PAIR.re_l, sheet=corner.re_sheet)
    assert spread["resistor"] == pytest.approx(sigma, rel=MC_SPREAD)


def test_pair_sigma_against_kit_draws(kit_draws):
    _, spread = kit_draws
    sigma = mismatch.pair_sigma(MC_PAIR, MC_CURRENT, MC_VDS, "typ")
    assert spread["pair"] == pytest.approx(sigma.total, rel=MC_SPREAD)


@pytest.mark.xfail(reason="the first-order G sigma leaves out the DC split of the emitter currents "
                          "by the npn area error, which the kit draws at 10 % for any Nx", strict=True)
def test_first_order_pair_sigma_against_kit_draws(kit_draws):
    _, spread = kit_draws
    sigma = mismatch.pair_sigma(MC_PAIR, MC_CURRENT, MC_VDS, "typ")
    assert spread["pair"] == pytest.approx(sigma.g, rel=MC_SPREAD)


# ----------------------------------------------------------------------------
# I/Q model at zero mismatch
# ----------------------------------------------------------------------------

def test_zero_mismatch_is_the_complex_model():
    terms = lossy_terms()
    frequency = np.linspace(20e6, 80e6, 61)
    runs = mismatch.runs(terms, frequency)
    wanted = model.response(terms, frequency)
    image = np.conj(model.response(terms, -frequency))
    np.testing.assert_allclose(runs.yi_a, wanted, rtol=1e-9)
    np.testing.assert_allclose(runs.yq_a, -1j * wanted, rtol=1e-9)
    np.testing.assert_allclose(runs.yi_b, image, rtol=1e-9)
    np.testing.assert_allclose(runs.yq_b, 1j * image, rtol=1e-9)


def test_elements_of_lf4():
    _, terms = ideal_terms()
    keys = mismatch.element_keys(terms)
    assert len(keys) == 2 * (4 + 4 + 4 + 5)
    assert (1, "I", "loss") in keys and (2, "Q", "loss") not in keys
    assert (4, "Q", "output") in keys and (1, "I", "prev") not in keys and (4, "I", "next") not in keys


# ----------------------------------------------------------------------------
# Sensitivities against perturbation
# ----------------------------------------------------------------------------

def test_sensitivities_match_perturbation():
    terms = lossy_terms()
    frequency = np.array([40e6, 50e6, 60e6])
    circuit = mismatch.Filter(terms, frequency)
    derivative, outputs = circuit.sensitivities()
    step = 1e-6
    for index, key in enumerate(circuit.keys):
        _, _, moved = circuit.solve(circuit.errors({key: step}))
        difference = (moved[:, :, 1] - outputs[:, :, 1]) / step
        np.testing.assert_allclose(difference, derivative[:, :, index], rtol=1e-3,
                                   atol=1e-6 * np.abs(outputs[:, :, 0]).max(), err_msg=str(key))


# The bound adds the leak to the nominal image in magnitude, so it is never
# above the error itself and is close to it where the leak dominates.

@pytest.mark.parametrize("key, dominant", [((1, "Q", "cross"), True), ((1, "I", "c"), True),
                                           ((2, "I", "next"), False)])
def test_three_sigma_bound_agrees_with_the_error_itself(key, dominant):
    _, terms = ideal_terms()
    result = mismatch.irr_3sigma(terms, {key: 0.01 / 3.0}, *BAND)
    frequency = np.linspace(*BAND, mismatch.BAND_POINTS)
    exact = min(mismatch.irr_db(terms, frequency, {key: sign * 0.01}).min() for sign in (1, -1))
    assert result.irr_db <= exact + 0.05
    if dominant:
        assert result.irr_db == pytest.approx(exact, abs=0.5)


# ----------------------------------------------------------------------------
# Worst, share and the 40 dB rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["I", "Q"])
def test_worst_element_is_the_larger_error(larger):
    _, terms = ideal_terms()
    smaller = "Q" if larger == "I" else "I"
    result = mismatch.irr_3sigma(terms, {(1, larger, "cross"): 0.01, (1, smaller, "cross"): 0.005}, *BAND)
    assert result.worst == (1, larger, "cross")
    assert result.leaks[(1, larger, "cross")] < result.leaks[(1, smaller, "cross")]


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_share_follows_the_sections(first, second):
    _, terms = ideal_terms()
    result = mismatch.irr_3sigma(terms, {(first, "cross"): 0.01, (second, "cross"): 0.001}, *BAND)
    assert result.share[first - 1] > result.share[second - 1]
    assert sum(result.share) == pytest.approx(1.0)
    assert result.share[2] == result.share[3] == 0.0


def test_section_one_counts_most():
    _, terms = ideal_terms()
    result = mismatch.irr_3sigma(terms, 0.005, *BAND)
    assert result.share[0] > 0.8 > result.share[1] > result.share[2] >= result.share[3]


def test_leak_rule_just_past_40_db():
    _, terms = ideal_terms()
    key = (1, "Q", "cross")
    probe = mismatch.irr_3sigma(terms, {key: 0.01}, *BAND)
    limit = 0.01 * 10.0 ** ((probe.worst_db - 40.0) / 20.0)
    assert mismatch.irr_3sigma(terms, {key: 1.01 * limit}, *BAND).worst_db < 40.0
    assert mismatch.irr_3sigma(terms, {key: 0.99 * limit}, *BAND).worst_db > 40.0


def test_evaluation_solves_each_band_once(monkeypatch):
    """The 3 sigma IRR takes every element's sensitivity from two batched
    solves over the band (the states and the adjoint), whatever the number
    of elements: its cost is held by that count, not by a wall time."""
    _, terms = ideal_terms()
    solves = []
    solve = np.linalg.solve

    def counted(matrix, right):
        solves.append(np.shape(matrix))
        return solve(matrix, right)

    monkeypatch.setattr(np.linalg, "solve", counted)
    for _ in range(3):
        mismatch.irr_3sigma(terms, 0.005, *BAND)
    assert len(solves) == 2 * 3
    assert all(shape[-3] == mismatch.BAND_POINTS for shape in solves)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def test_samples_repeat_and_lie_above_the_bound():
    _, terms = ideal_terms()
    first = mismatch.sample(terms, 0.005, 7, 200, *BAND)
    assert np.array_equal(first, mismatch.sample(terms, 0.005, 7, 200, *BAND))
    assert not np.array_equal(first[:40], mismatch.sample(terms, 0.005, 8, 40, *BAND))
    bound = mismatch.irr_3sigma(terms, 0.005, *BAND).irr_db
    assert np.median(first) > bound + 3.0
    assert np.mean(first < bound) < 0.05


def test_samples_default_to_the_nominal_band():
    _, terms = ideal_terms()
    figures = model.figures(terms)
    assert np.array_equal(mismatch.sample(terms, 0.005, 7, 5),
                          mismatch.sample(terms, 0.005, 7, 5, figures.f_lo, figures.f_hi))


# ----------------------------------------------------------------------------
# Garbled requests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda terms: mismatch.irr_3sigma(terms, {"kb": 0.01}, *BAND),
    lambda terms: mismatch.irr_3sigma(terms, {(5, "cross"): 0.01}, *BAND),
    lambda terms: mismatch.irr_3sigma(terms, {"cross": -0.01}, *BAND),
    lambda terms: mismatch.irr_3sigma(terms, "1 %", *BAND),
    lambda terms: mismatch.irr_3sigma(terms, 0.01, 61e6, 39e6),
    lambda terms: mismatch.irr_3sigma(terms, 0.01, *BAND, points=1),
    lambda terms: mismatch.runs(terms, [50e6], {(1, "I", "cross"): -1.0}),
    lambda terms: mismatch.runs(terms, [50e6], {(1, "I", "kb"): 0.01}),
    lambda terms: mismatch.runs(terms, [-50e6]),
    lambda terms: mismatch.sample(terms, 0.01, 7, 0, *BAND),
    lambda terms: mismatch.sample(terms, 0.01, -1, 40, *BAND),
])
def test_garbled_request_is_refused(call):
    _, terms = ideal_terms()
    with pytest.raises(MismatchError) as error:
        call(terms)
    assert one_line(error)


# ----------------------------------------------------------------------------
# Second method: ideal-gm lf4 in ngspice
# ----------------------------------------------------------------------------
# One Kb pair or one path's Z capacitance of section 1 off by 1 %. The model
# must agree within 1 dB, and the same model with twice the error or with
# the error in section 2 must not.

SWEEP = Sweep("band", 221, BAND[0], BAND[1])


def ngspice_irr(folder, kb_scale=None, capacitor=None):
    mapping, _ = ideal_terms()
    network = ideal_gm.mapping_network(mapping, kb_scale=kb_scale)
    text = ideal_gm.deck(network, [SWEEP], "Ideal-gm lf4 with one element off")
    if capacitor is not None:
        path, k, scale = capacitor
        for side in ("p", "n"):
            name = f"C{path}{k}{side}"
            line = next(line for line in text.splitlines() if line.startswith(name + " "))
            value = float(line.split()[-1])
            text = text.replace(line, line.replace(line.split()[-1], f"{value * scale:.12g}"))
    ideal_gm.run(text, folder, sweeps=[SWEEP])
    pair = measure.read_pair(folder, SWEEP.stem)
    return pair.frequency, measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b).min()


def model_irr(frequency, errors):
    _, terms = ideal_terms()
    return mismatch.irr_db(terms, frequency, errors).min()


@pytest.mark.parametrize("case, spice, key", [
    ("kb", {"kb_scale": {("i", 1): 1.01}}, (1, "I", "cross")),
    ("cap", {"capacitor": ("q", 1, 1.01)}, (1, "Q", "c")),
])
def test_one_element_against_ngspice(case, spice, key):
    frequency, measured = ngspice_irr(RUNS / f"ideal_{case}", **spice)
    assert model_irr(frequency, {key: 0.01}) == pytest.approx(measured, abs=AGREE_DB)
    assert abs(model_irr(frequency, {key: 0.02}) - measured) > AGREE_DB
    assert abs(model_irr(frequency, {(2,) + key[1:]: 0.01}) - measured) > AGREE_DB


# ----------------------------------------------------------------------------
# Draft lf4 at typ
# ----------------------------------------------------------------------------

def test_draft_lf4_at_50_mhz():
    evaluation = mismatch.evaluate(lf4.draft())
    assert evaluation.figures.fc == pytest.approx(50e6, rel=1e-4)
    result = evaluation.result
    assert result.share[0] > result.share[1] > result.share[2]
    assert result.worst[0] == 1
    assert result.irr_db < result.nominal_db
    assert len(evaluation.pairs) == 13


# ----------------------------------------------------------------------------
# Large-signal G of one pair
# ----------------------------------------------------------------------------

def test_g_ratio_by_hand():
    # x = 0.5, u = 0.1: 1.5 x 0.99 / (1 + 0.5 x 0.99)
    assert mismatch.g_ratio(0.1, 0.5) == pytest.approx(1.485 / 1.495, rel=1e-9)
    # ln(1.1 / 0.9) + 2 x 0.5 x 0.1
    assert mismatch.split_of(math.log(1.1 / 0.9) + 0.1, 0.5) == pytest.approx(0.1, rel=1e-9)
    split, ratio = mismatch.pair_dc(2e-3, 0.36, 0.0259)
    assert split == pytest.approx(2e-3 / 0.0259 / 2.72, rel=1e-3)
    assert 1.0 - ratio == pytest.approx(split ** 2 / 1.36, rel=1e-2)


# Ideal tails, so that the pair alone sets the split; bases 1.6 V +- v / 2.

DC_STEPS = (0.0, 0.02, 0.04, 0.06)


def pair_dc_deck(current):
    p = MC_PAIR
    lines = ["* split-tail pair at a differential input DC",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             ".temp 27",
             "vb1   b1  0   dc 1.6 ac 0.5",
             "vb2   b2  0   dc 1.6 ac 0.5 180",
             "vc1   c1  0   1.6",
             "vc2   c2  0   1.6",
             "XQ1   c1  b1  e1  0   npn13G2 Nx=1",
             "XQ2   c2  b2  e2  0   npn13G2 Nx=1",
             f"XR1   e1  m   0   rppd w={p.re_w!r} l={p.re_l!r}",
             f"XR2   e2  m   0   rppd w={p.re_w!r} l={p.re_l!r}",
             f"it1   e1  0   {current!r}",
             f"it2   e2  0   {current!r}",
             ".control",
             "set num_threads = 1"]
    for step, volts in enumerate(DC_STEPS):
        lines += [f"alter vb1 dc = {1.6 + volts / 2:.6f}",
                  f"alter vb2 dc = {1.6 - volts / 2:.6f}",
                  "op",
                  f"let split{step} = (i(vc1) - i(vc2)) / (i(vc1) + i(vc2))",
                  f"print split{step}",
                  "ac lin 1 1e6 1e6",
                  f"let g{step} = mag(i(vc1) - i(vc2))",
                  f"print g{step}"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def pair_sweep():
    folder = RUNS / "pair_dc"
    status, log = run_deck(folder, "pair.sp", pair_dc_deck(MC_CURRENT), 60)
    values = {name: float(value) for name, value in re.findall(r"^((?:split|g)\d) = (\S+)", log, re.MULTILINE)}
    if status != 0 or len(values) != 2 * len(DC_STEPS):
        raise RuntimeError(f"{folder}: ngspice returned {status} with {sorted(values)}")
    return values


def pair_constants():
    from bidpoly import tables
    gm = tables.npn("typ", MC_CURRENT, 0.8, 1)["gm"]
    return model.kit_corner("typ").resistance(MC_PAIR) * gm / 2.0, MC_CURRENT / gm


@pytest.mark.parametrize("step", [1, 2, 3])
def test_pair_dc_against_ngspice(pair_sweep, step):
    x, vt = pair_constants()
    split, ratio = mismatch.pair_dc(DC_STEPS[step], x, vt)
    measured_split = pair_sweep[f"split{step}"]
    measured_drop = 1.0 - pair_sweep[f"g{step}"] / pair_sweep["g0"]
    assert split == pytest.approx(measured_split, rel=0.05)
    assert 1.0 - ratio == pytest.approx(measured_drop, rel=0.05)
    # twice the drop, or the drop of an undegenerated pair, must miss
    assert abs(2.0 * (1.0 - ratio) - measured_drop) > 0.15 * measured_drop
    assert abs(split ** 2 - measured_drop) > 0.15 * measured_drop


@pytest.mark.parametrize("call", [
    lambda: mismatch.pair_dc(math.nan, 0.36, 0.0259),
    lambda: mismatch.pair_dc(0.01, -0.36, 0.0259),
    lambda: mismatch.pair_dc(0.01, 0.36, 0.0),
])
def test_garbled_pair_dc_is_refused(call):
    with pytest.raises(MismatchError) as error:
        call()
    assert one_line(error)


# ----------------------------------------------------------------------------
# Offset path on synthetic terms
# ----------------------------------------------------------------------------

def fake_pairs(terms, tail=0.005, x=0.36):
    pairs = {}
    for k, t in enumerate(terms, start=1):
        for kind in mismatch.PAIR_KINDS:
            g = mismatch.nominal(terms, (k, "I", kind))
            current = g * 0.0259 * (1.0 + x)
            pairs[(k, kind)] = mismatch.PairSigma(current=current, gm_over_id=5.6, tail=tail, re=0.003,
                                                  x=x, g=0.004, split=0.05)
    return pairs


def fake_loads(first=1e-5, rest=1e-5, sigma=0.01):
    return {k: (first if k == 1 else rest, sigma) for k in range(1, 5)}


def kit_with(area):
    return replace(mismatch.coefficients(), npn_area=area)


def test_offset_path_left_out_is_sample():
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms, tail=0.0), fake_loads(sigma=0.0), kit_with(0.0))
    assert np.allclose(network.voltage, 0.0)
    plain = mismatch.sample(terms, 0.004, 5, 20, *BAND)
    assert np.allclose(mismatch.sample_offsets(terms, 0.004, network, 5, 20, *BAND), plain)
    assert mismatch.irr_offsets(terms, 0.004, network, *BAND).irr_db == \
        pytest.approx(mismatch.irr_3sigma(terms, 0.004, *BAND).irr_db, abs=1e-9)


def test_cross_pair_offset_is_held_by_its_own_loop():
    # the cross pairs' DC loop drives the input of the pair with the offset back to its null
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms), fake_loads(), mismatch.coefficients())
    key = (1, "I", "cross")
    voltage, ratio = mismatch.offset_state(network, {key: 0.01})
    assert abs(voltage[1]) > 0.5 * 0.01
    assert abs(voltage[1] + 0.01) < 0.5 * 0.01
    assert ratio[key] > ratio[(1, "Q", "loss")]


def test_three_sigma_with_offsets_lies_below_samples():
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms), fake_loads(), mismatch.coefficients())
    bound = mismatch.irr_offsets(terms, 0.003, network, *BAND).irr_db
    worst = mismatch.sample_offsets(terms, 0.003, network, 11, 400, *BAND)
    assert np.median(worst) > bound + 3.0
    assert np.mean(worst < bound) < 0.02
    assert bound < mismatch.irr_3sigma(terms, 0.003, *BAND).irr_db


@pytest.mark.parametrize("larger", [1, 2])
def test_source_share_follows_the_loads(larger):
    terms = lossy_terms()
    loads = {k: (4e-5 if k == larger else 1e-6, 0.02) for k in range(1, 5)}
    network = mismatch.dc_network(terms, fake_pairs(terms, tail=0.0), loads, kit_with(0.0))
    result = mismatch.irr_offsets(terms, 1e-5, network, *BAND)
    smaller = 3 - larger
    assert result.source_share[larger - 1] > result.source_share[smaller - 1]
    assert result.cause_share["loads"] > 0.9
    assert sum(result.cause_share.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("area, first", [(0.1, "npn area"), (0.001, "loads")])
def test_cause_share_follows_the_sources(area, first):
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms, tail=0.0), fake_loads(sigma=0.02), kit_with(area))
    shares = mismatch.irr_offsets(terms, 1e-5, network, *BAND).cause_share
    other = "loads" if first == "npn area" else "npn area"
    assert shares[first] > shares[other]


class CountedTables:
    """The device tables with a count of the look-ups that reach them."""

    def __init__(self, tables):
        self._tables = tables
        self.calls = {}

    def __getattr__(self, name):
        answer = getattr(self._tables, name)
        if not callable(answer):
            return answer

        def counted(*arguments, **keywords):
            self.calls[name] = self.calls.get(name, 0) + 1
            return answer(*arguments, **keywords)
        return counted


def test_offset_evaluation_reuses_the_lookups():
    """The offset path is held by its count of table look-ups, not by a wall
    time (CI's machine ran the former 0.5 s bound at 0.65 s): given the
    evaluation, it reads no npn table and about a pair's worth of MOS
    points per section; made whole, it reads no more than evaluate does."""
    from bidpoly import tables
    kit = mismatch.coefficients()
    block = lf4.draft()
    counted = CountedTables(tables)
    evaluation = mismatch.evaluate(block, tables=counted, kit=kit)
    alone = dict(counted.calls)
    counted.calls.clear()
    mismatch.evaluate_offsets(block, tables=counted, kit=kit, evaluation=evaluation)
    assert "npn" not in counted.calls
    assert 0 < counted.calls["mos"] <= 30 * len(block.sections)
    counted.calls.clear()
    mismatch.evaluate_offsets(block, tables=counted, kit=kit)
    assert counted.calls["npn"] == alone["npn"]
    assert counted.calls["mos"] <= alone["mos"]


@pytest.mark.parametrize("call", [
    lambda terms, network: mismatch.offset_state(network, {(1, "I", "kb"): 0.01}),
    lambda terms, network: mismatch.offset_state(network, {(1, "I", "cross"): math.inf}),
    lambda terms, network: mismatch.irr_offsets(terms[:3], 0.01, network, *BAND),
    lambda terms, network: mismatch.sample_offsets(terms, 0.01, network, 7, 0, *BAND),
    lambda terms, network: mismatch.sample_offsets(terms, 0.01, network, -2, 40, *BAND),
    lambda terms, network: mismatch.dc_network(terms, fake_pairs(terms), {1: (1e-5, 0.01)}),
    lambda terms, network: mismatch.dc_network(terms, {}, fake_loads()),
    lambda terms, network: mismatch.dc_network(terms, fake_pairs(terms), fake_loads(first=-1e-5)),
    lambda terms, network: mismatch.load_sigmas(lf4.draft(), None, input_dc=-1e-6),
    lambda terms, network: mismatch.load_sigmas(lf4.draft(), None),
])
def test_garbled_offset_request_is_refused(call):
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms), fake_loads(), mismatch.coefficients())
    with pytest.raises(MismatchError) as error:
        call(terms, network)
    assert one_line(error)


# ----------------------------------------------------------------------------
# Offset path against the draft lf4 in ngspice
# ----------------------------------------------------------------------------
# 10 mV in series with the P base of section 1's I cross pair, with the pin
# currents that the fc50 bench finds for fc = 50 MHz at typ.

OFFSET      = 0.010
SCHEMATIC_IBA = 10.8143e-6
SCHEMATIC_IBB = 22.464e-6


def offset_deck(block, device, volts):
    top = lf4.build(block)
    cells = "\n".join(cell.spice() for cell in top.cells()) + "\n" + top.spice()
    first, rest = cells.split(".ends", 1)
    line = next(line for line in first.splitlines() if line.startswith(device + " "))
    pins = line.split()
    moved = " ".join(pins[:2] + ["BOFF"] + pins[3:]) + f"\nVOFF BOFF {pins[2]} {volts!r}"
    cells = first.replace(line, moved) + ".ends" + rest
    z = [f"i{path}" for path in "iq"] + [f"xdut.z{k}{path}" for k in range(2, 5) for path in "iq"]
    lines = ["* draft lf4 with an offset in one base",
             f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             ".temp 27",
             cells,
             "VDD   vdd   0  3.3",
             "VBIAS vbias 0  3.3",
             f"IBA   vbias iba  {SCHEMATIC_IBA!r}",
             f"IBB   vbias ibb  {SCHEMATIC_IBB!r}",
             "IREF  vbias iref 10u",
             "VOIP  oip 0 1.6",
             "VOIN  oin 0 1.6",
             "VOQP  oqp 0 1.6",
             "VOQN  oqn 0 1.6",
             ".param qph=-90",
             "IIP   iip 0 dc 0 ac 0.5 0",
             "IIN   iin 0 dc 0 ac 0.5 180",
             "IQP   iqp 0 dc 0 ac 0.5 {qph}",
             "IQN   iqn 0 dc 0 ac 0.5 {qph+180}",
             "XDUT  iip iin iqp iqn oip oin oqp oqn iba ibb iref vdd 0 lf4",
             ".nodeset " + " ".join(f"v({net}{side})=1.6" for net in z for side in "pn"),
             ".control",
             "set num_threads = 1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt = 10",
             "op"]
    for index, net in enumerate(z):
        lines += [f"let dz{index} = v({net}p) - v({net}n)", f"print dz{index}"]
    for run, phase in (("a", -90), ("b", 90)):
        lines += [f"alterparam qph = {phase}", "reset", "ac lin 600 1e6 150e6",
                  "let yi = i(voip) - i(voin)", "let yq = i(voqp) - i(voqn)", f"wrdata ac_{run}.dat yi yq"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def offset_run():
    folder = RUNS / "lf4_offset"
    status, log = run_deck(folder, "offset.sp", offset_deck(lf4.draft(), "XQKBIP", OFFSET), 300)
    values = dict(re.findall(r"^dz(\d) = (\S+)", log, re.MULTILINE))
    if status != 0 or len(values) != 8:
        raise RuntimeError(f"{folder}: ngspice returned {status} with {sorted(values)}")
    pair = measure.read_pair(folder, "ac")
    band = measure.passband(pair.frequency, measure.to_db(measure.positive_response(pair.yi_a, pair.yq_a)))
    irr = measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)
    return (np.array([float(values[str(index)]) for index in range(8)]),
            measure.irr_min_db(pair.frequency, irr, band.f_lo, band.f_hi))


@pytest.fixture(scope="module")
def draft_offsets():
    return mismatch.evaluate_offsets(lf4.draft())


def offset_irr(offsets, errors_by_key):
    evaluation = offsets.evaluation
    frequency = np.linspace(evaluation.figures.f_lo, evaluation.figures.f_hi, mismatch.BAND_POINTS)
    _, ratio = mismatch.offset_state(offsets.network, errors_by_key)
    return mismatch.irr_db(evaluation.terms, frequency, {key: value - 1.0 for key, value in ratio.items()}).min()


def test_z_node_dc_against_ngspice(offset_run, draft_offsets):
    measured, _ = offset_run
    voltage, _ = mismatch.offset_state(draft_offsets.network, {(1, "I", "cross"): OFFSET})
    large = np.abs(measured) > 1e-3
    assert large.sum() == 3
    np.testing.assert_allclose(voltage[large], measured[large], rtol=0.1)
    assert np.all(np.abs(voltage[~large] - measured[~large]) < 0.2e-3)


def test_offset_irr_against_ngspice(offset_run, draft_offsets):
    _, measured = offset_run
    key = (1, "I", "cross")
    assert offset_irr(draft_offsets, {key: OFFSET}) == pytest.approx(measured, abs=AGREE_DB)
    assert abs(offset_irr(draft_offsets, {key: 2.0 * OFFSET}) - measured) > AGREE_DB
    assert abs(offset_irr(draft_offsets, {(2, "I", "cross"): OFFSET}) - measured) > AGREE_DB


@pytest.mark.parametrize("larger, shown", [("I", "Q"), ("Q", "I")])
def test_worst_output_follows_the_larger_error(larger, shown):
    terms = lossy_terms()
    network = mismatch.dc_network(terms, fake_pairs(terms), fake_loads(), mismatch.coefficients())
    smaller = "Q" if larger == "I" else "I"
    result = mismatch.irr_offsets(terms, {(1, larger, "cross"): 0.02, (1, smaller, "cross"): 0.001},
                                  network, *BAND)
    assert result.output == shown
    assert result.irr_db < mismatch.irr_offsets(terms, 0.001, network, *BAND).irr_db - 3.0


def test_draft_lf4_offset_path():
    offsets = mismatch.evaluate_offsets(lf4.draft())
    result = offsets.result
    assert result.share[0] > 0.9
    assert result.source_share[0] > result.source_share[1] > result.source_share[2]
    assert result.cause_share["npn area"] > result.cause_share["loads"] > result.cause_share["tail split"]
    assert result.irr_db < result.rms_db < result.nominal_db
    assert all(0.003 < value < 0.006 for value in result.z_sigma.values())


def test_loads_at_a_point_match_the_evaluation():
    block = lf4.draft()
    offsets = mismatch.evaluate_offsets(block)
    evaluation = offsets.evaluation
    point = model.from_tables(block.sections[0], evaluation.corner, evaluation.iba, evaluation.ibb,
                              bias=block.bias)
    assert mismatch.load_sigmas(block, point) == offsets.loads
    # the input pins' DC sink adds to section 1's load alone
    heavier = mismatch.load_sigmas(block, point, input_dc=5e-6)
    assert heavier[1][0] == pytest.approx(offsets.loads[1][0] + 5e-6)
    assert heavier[2] == offsets.loads[2]
