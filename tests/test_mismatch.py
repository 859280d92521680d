# ============================================================================
# test_mismatch.py  Mismatch coefficients, pair sigma and the I/Q model
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import time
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


def run_kit(folder, seed, vgs):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder)
    (folder / "draw.sp").write_text(kit_deck(seed, vgs))
    result = subprocess.run(["ngspice", "-b", "draw.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    values = dict(re.findall(r"^(tail|resistor|pair) = (\S+)", log, re.MULTILINE))
    if result.returncode != 0 or len(values) != 3:
        raise RuntimeError(f"{folder}: ngspice returned {result.returncode} with {sorted(values)}")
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


def test_evaluation_is_fast():
    _, terms = ideal_terms()
    start = time.perf_counter()
    for _ in range(10):
        mismatch.irr_3sigma(terms, 0.005, *BAND)
    assert (time.perf_counter() - start) / 10 < 0.1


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
