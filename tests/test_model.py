# ============================================================================
# test_model.py  Tests of the non-ideal section model
# ============================================================================

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest
import sympy

from bidpoly import model, section, synth
from bidpoly.model import ModelError, ReachError, Terms

# Central differences take a relative step of 1e-6. Their truncation error is
# about 1e-12 and their rounding error about 1e-10 of the figure, so a match
# within 1e-5 relative (1e-7 absolute near zero) leaves a wide gap to any
# real slip in a derivative.
STEP = 1e-6
RELATIVE = 1e-5
ABSOLUTE = 1e-7

HAND = dict(beta=750.0, early=50.0, cje=5e-15, tau_f=0.3e-12, cbc=3e-15, ccs=6e-15,
            load_gds=0.7e-6, load_cdb=10e-15, ce=4e-15)


@pytest.fixture(scope="module")
def typ():
    return model.kit_corner("typ", c_wire=30e-15)


@pytest.fixture(scope="module")
def slow():
    return model.kit_corner("slow")


def cs1_point(corner, iba=10e-6, ibb=22e-6, **changes):
    return model.hand_point(section.CS1, corner, iba, ibb, **{**HAND, **changes})


def close(value, expected, relative=RELATIVE, absolute=ABSOLUTE):
    return abs(value - expected) <= absolute + relative * abs(expected)


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def test_g_of_i_matches_the_hand_formula_at_two_currents():
    # RE = 7.28 kOhm, VT = 25.865 mV: 1 / (10346 + 3640) and 1 / (2586.5 + 3640)
    assert model.transconductance(2.5e-6, 7280.0, 0.025865) == pytest.approx(71.50e-6, rel=2e-4)
    assert model.transconductance(10e-6, 7280.0, 0.025865) == pytest.approx(160.60e-6, rel=2e-4)


def test_g_takes_the_table_gm_in_place_of_i_over_vt():
    # gm = 90 uS: 1 / (11111 + 3640)
    assert model.transconductance(2.5e-6, 7280.0, 0.025865, gm=90e-6) == pytest.approx(67.79e-6, rel=2e-4)


def test_tail_for_inverts_g():
    g = model.transconductance(7e-6, 1300.0, 0.0309)
    assert model.tail_for(g, 1300.0, 0.0309) == pytest.approx(7e-6, rel=1e-12)


@pytest.mark.parametrize("g, refused", [(2 / 1300.0 * 1.001, True), (2 / 1300.0, True),
                                        (2 / 1300.0 * 0.999, False)])
def test_tail_for_refuses_a_g_at_or_past_the_ceiling(g, refused):
    if refused:
        with pytest.raises(ReachError, match="negative"):
            model.tail_for(g, 1300.0, 0.0309)
    else:
        assert model.tail_for(g, 1300.0, 0.0309) > 0.0


@pytest.mark.parametrize("arguments", [(0.0, 7280.0, 0.026), (-1e-6, 7280.0, 0.026),
                                       (1e-6, math.nan, 0.026), ("1u", 7280.0, 0.026),
                                       (1e-6, 7280.0, 0.0)])
def test_g_refuses_garbled_input(arguments):
    with pytest.raises(ModelError):
        model.transconductance(*arguments)


def test_tail_current_follows_the_mirror_ratios():
    # IBA master 16/8, loss tail 4/8; IBB master 32/8, cross tail 16/8
    assert model.tail_current(section.CS1, "loss", 10e-6, 22e-6) == pytest.approx(2.5e-6)
    assert model.tail_current(section.CS1, "cross", 10e-6, 22e-6) == pytest.approx(11e-6)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_slow_corner_moves_re_vt_and_c_as_the_plan_says(typ, slow):
    assert slow.resistance(section.KA_PAIR) / typ.resistance(section.KA_PAIR) == pytest.approx(1.11, abs=0.005)
    assert slow.vt / typ.vt == pytest.approx(1.19, abs=0.005)
    assert slow.array(section.CS1) / typ.array(section.CS1) == pytest.approx(1.10, abs=0.005)
    assert typ.resistance(section.KA_PAIR) == pytest.approx(7280.0)


def test_unknown_corner_is_refused():
    with pytest.raises(ModelError, match="no corner 'nokit'"):
        model.kit_corner("nokit")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.kit_corner("typ", models=tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        model.kit_corner("typ")


def test_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = typ\n")
    with pytest.raises(ModelError):
        model.kit_corner("typ", limits=limits)


def test_garbled_corner_library_fails(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerCAP.lib", "resistors_mod.lib"):
        (folder / name).write_text((model.balance.models_folder() / name).read_text())
    (folder / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = 2x6\n.ENDL res_typ\n")
    with pytest.raises(ModelError, match="rsh_rppd"):
        model.kit_corner("typ", models=folder)


# ----------------------------------------------------------------------------
# R_Z and the base current load (R7)
# ----------------------------------------------------------------------------

def base_load_only(place, beta):
    """R_Z of a place whose only conductance is the base current of its readers."""
    sizes = section.lf4_section(place, 1.0, 1e-12) if place != "single" else section.CS1
    corner = model.kit_corner("typ")
    point = model.hand_point(sizes, corner, 10e-6, 22e-6, **{**HAND, "beta": beta, "early": math.inf,
                                                            "load_gds": 0.0})
    values = model.leaf_values(sizes, point)
    sm = model.section_model(place)
    readers = sum(sm.evaluate(("pair_g", role), values) for role in sm.roles)
    return sm.evaluate(("term", "rz"), values), readers


def test_r_z_is_beta_over_the_reading_g():
    rz, readers = base_load_only("single", 300.0)
    assert rz == pytest.approx(300.0 / readers, rel=1e-12)


@pytest.mark.parametrize("low, high", [(300.0, 750.0), (750.0, 300.0)])
def test_lower_beta_lowers_r_z(low, high):
    rz_low, _ = base_load_only("single", low)
    rz_high, _ = base_load_only("single", high)
    assert (rz_low < rz_high) == (low < high)


def test_more_reading_pairs_lower_r_z():
    # an inner node of lf4 is read by three pairs, a last node by four
    assert len(model.section_model("inner").roles) == 3
    assert len(model.section_model("last").roles) == 4
    rz_inner, readers_inner = base_load_only("inner", 300.0)
    rz_last, readers_last = base_load_only("last", 300.0)
    assert rz_last < rz_inner
    assert rz_last / rz_inner == pytest.approx(readers_inner / readers_last, rel=1e-12)


def test_base_current_lowers_q_at_the_slow_corner(typ, slow):
    typical = model.section_terms(section.CS1, cs1_point(typ))
    hot = model.section_terms(section.CS1, cs1_point(slow, beta=300.0))
    assert hot.rz < typical.rz


# ----------------------------------------------------------------------------
# Ideal case against synth
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ka, kb", [(1.0, 4.6), (0.5, 2.0), (2.0, 0.5)])
def test_ideal_closed_forms_equal_synth(ka, kb):
    terms = Terms(gm=69e-6, ka=ka, kb=kb, c=1e-12)
    figures = model.section_figures(terms)
    assert figures["wm0"] == pytest.approx(synth.wm0(ka, 69e-6, 1e-12), rel=1e-14)
    assert figures["wc"] == pytest.approx(synth.wc_of(kb, 69e-6, 1e-12), rel=1e-14)
    assert figures["irr_wc_db"] == pytest.approx(synth.irr_wc_db(ka, kb), rel=1e-12)


def test_ideal_closed_forms_reduce_symbolically():
    t = model._term_symbols()
    ideal = {t["rz"]: sympy.oo, t["tau_a"]: 0, t["tau_b"]: 0}
    forms = {name: form.subs(ideal) for name, form in model.closed_forms(t).items()}
    assert sympy.simplify(forms["wm0"] - synth.wm0(t["ka"], t["gm"], t["c"])) == 0
    assert sympy.simplify(forms["wc"] - synth.wc_of(t["kb"], t["gm"], t["c"])) == 0
    assert sympy.simplify(forms["irr_wc_db"] - synth.irr_wc_db(t["ka"], t["kb"])) == 0


def test_ideal_transfer_of_one_section_is_the_closed_form():
    t = model.filter_model(1)["symbols"][0]
    ideal = {t["rz"]: sympy.oo, t["tau_a"]: 0, t["tau_b"]: 0, t["tau_c"]: 0}
    transfer = model.transfer(1).subs(ideal)
    expected = t["gm"] / (t["c"] * synth.s + t["ka"] * t["gm"] - sympy.I * t["kb"] * t["gm"])
    assert sympy.simplify(transfer - expected) == 0


@pytest.mark.parametrize("kind, order, ripple", [("butterworth", 4, None), ("chebyshev", 3, 0.5),
                                                 ("chebyshev", 4, 0.5)])
def test_ideal_response_equals_synth(kind, order, ripple):
    mapping = synth.map_filter(synth.prototype(kind, order, ripple), 50e6, 22e6, 1e-12)
    frequency = np.linspace(-120e6, 120e6, 97)
    ours = model.response(model.terms_from_mapping(mapping), frequency)
    theirs = synth.response(mapping, frequency)
    assert np.max(np.abs(ours / theirs - 1.0)) < 1e-9


def test_ideal_lf4_figures_hit_the_request():
    mapping = synth.map_filter(synth.prototype("butterworth", 4), 50e6, 22e6, 1e-12)
    figures = model.figures(model.terms_from_mapping(mapping))
    assert figures.fc == pytest.approx(50e6, rel=1e-4)
    assert figures.bw == pytest.approx(22e6, rel=1e-3)
    expected = float(synth.image_rejection_db(mapping, [figures.fc])[0])
    assert figures.irr_fc_db == pytest.approx(expected, abs=1e-6)


# ----------------------------------------------------------------------------
# Non-ideal section
# ----------------------------------------------------------------------------

def test_cs1_figures_follow_the_section_closed_forms(typ):
    terms = model.section_terms(section.CS1, cs1_point(typ))
    closed = model.section_figures(terms)
    figures = model.figures((terms,))
    assert figures.fc == pytest.approx(closed["wc"] / (2 * math.pi), rel=2e-3)
    assert figures.bw == pytest.approx(closed["wm0"] / math.pi, rel=5e-3)
    assert figures.irr_fc_db == pytest.approx(closed["irr_wc_db"], abs=0.02)


def test_kb_delay_lowers_the_damping_and_ka_delay_raises_the_centre():
    ideal = Terms(gm=69e-6, ka=1.0, kb=4.6, c=1e-12)
    late_b = model.section_figures(dataclasses.replace(ideal, tau_b=50e-12))
    late_a = model.section_figures(dataclasses.replace(ideal, tau_a=50e-12))
    base = model.section_figures(ideal)
    assert late_b["wm0"] < base["wm0"]
    assert late_a["wc"] > base["wc"]


def test_no_edges_in_the_sweep_fails(typ):
    terms = model.section_terms(section.CS1, cs1_point(typ))
    with pytest.raises(ModelError, match="no -3 dB edges"):
        model.figures((terms,), np.linspace(1e6, 20e6, 101))


@pytest.mark.parametrize("change", [{"gm": math.nan}, {"c": 0.0}, {"rz": -1.0}, {"kb": 0.0},
                                    {"ka": -0.1}, {"tau_b": "1p"}])
def test_garbled_terms_are_refused(change):
    terms = dataclasses.replace(Terms(gm=69e-6, ka=1.0, kb=4.6, c=1e-12), **change)
    with pytest.raises(ModelError):
        model.response((terms,), [50e6])


def test_missing_npn_values_are_refused(typ):
    point = cs1_point(typ)
    point = dataclasses.replace(point, npn=point.npn[:2])
    with pytest.raises(ModelError, match="no npn values for the cross pair"):
        model.section_terms(section.CS1, point)


@pytest.mark.parametrize("quantity, value", [("beta", 0.0), ("go", -1e-9), ("cbe", math.nan)])
def test_garbled_npn_values_are_refused(typ, quantity, value):
    point = cs1_point(typ)
    role, device = point.npn[0]
    npn = ((role, dataclasses.replace(device, **{quantity: value})),) + point.npn[1:]
    with pytest.raises(ModelError, match=quantity):
        model.section_terms(section.CS1, dataclasses.replace(point, npn=npn))


def test_unequal_coupling_pairs_are_refused(typ):
    sizes = dataclasses.replace(section.lf4_section("inner", 1.8478, 1e-12),
                                pairs=(("prev", section.KA_PAIR), ("next", section.KB_PAIR),
                                       ("cross", section.KB_PAIR)))
    with pytest.raises(ModelError, match="one G"):
        model.section_terms(sizes, model.hand_point(sizes, typ, 10e-6, 22e-6, **HAND))


# ----------------------------------------------------------------------------
# Sensitivities against central differences
# ----------------------------------------------------------------------------

TERM_CASES = {
    "cs1":   Terms(gm=71.5e-6, ka=1.0, kb=4.66, c=1.05e-12, rz=0.65e6, tau_a=10e-12, tau_b=11e-12),
    "inner": Terms(gm=69e-6, ka=0.0, kb=8.4, c=1.9e-12, rz=1.1e6, tau_a=0.0, tau_b=-8e-12),
    "lead":  Terms(gm=69e-6, ka=0.8, kb=2.0, c=0.8e-12, rz=2e6, tau_a=-5e-12, tau_b=40e-12),
}


def finite_difference(function, values, name):
    step = STEP * values[name] if values[name] != 0.0 else STEP
    up = dict(values, **{name: values[name] + step})
    down = dict(values, **{name: values[name] - step})
    return (function(up) - function(down)) / (2.0 * step)


@pytest.mark.parametrize("case", TERM_CASES)
def test_term_sensitivities_match_central_differences(case):
    terms = TERM_CASES[case]
    symbolic = model.term_sensitivities(terms)
    values = terms.values()
    for figure in model.FIGURE_NAMES:
        def function(changed):
            return model.section_figures(Terms(**changed))[figure]

        base = function(values)
        for name in model.SECTION_TERMS:
            slope = finite_difference(function, values, name)
            expected = values[name] * slope if figure == "irr_wc_db" else values[name] * slope / base
            assert close(symbolic[figure][name], expected), (case, figure, name)


@pytest.mark.parametrize("place", ["single", "first", "inner", "last"])
def test_device_sensitivities_match_central_differences(typ, place):
    sizes = section.CS1 if place == "single" else section.lf4_section(place, 1.8478, 0.7e-12)
    point = model.hand_point(sizes, typ, 10e-6, 22e-6, **HAND)
    symbolic = model.device_sensitivities(sizes, point)
    values = model.leaf_values(sizes, point)
    sm = model.section_model(place)
    assert set(symbolic["wm0"]) == set(sm.leaf_names())
    for figure in model.FIGURE_NAMES:
        def function(changed):
            return sm.evaluate(("figure", figure), changed)

        base = function(values)
        for name in sm.leaf_names():
            assert values[name] != 0.0, name
            slope = finite_difference(function, values, name)
            expected = values[name] * slope if figure == "irr_wc_db" else values[name] * slope / base
            assert close(symbolic[figure][name], expected), (place, figure, name)


def test_sensitivity_to_an_infinite_r_z_is_zero():
    result = model.term_sensitivities(Terms(gm=69e-6, ka=1.0, kb=4.6, c=1e-12))
    assert all(result[figure]["rz"] == 0.0 for figure in model.FIGURE_NAMES)


# ----------------------------------------------------------------------------
# Reach at the slow corner (R6)
# ----------------------------------------------------------------------------

def cs1_limits(slow, margin=model.REACH_MARGIN, ibb_max=80e-6, iba_max=60e-6):
    """fc and bw at which cs1 meets its ceiling at slow, from the closed form of G(I)."""
    capacitance = slow.array(section.CS1)
    g_b = model.transconductance(ibb_max * 0.5, slow.resistance(section.KB_PAIR), slow.vt)
    g_a = model.transconductance(iba_max * 0.25, slow.resistance(section.KA_PAIR), slow.vt)
    ceiling = 2.0 / slow.resistance(section.KB_PAIR)
    return {"fc": g_b / (1 + margin) / (2 * math.pi * capacitance),
            "bw": g_a / (1 + margin) / (math.pi * capacitance),
            "negative": ceiling / (1 + margin) / (2 * math.pi * capacitance)}


def test_cs1_slow_reach_by_hand(slow):
    # RE_b = 1446 Ohm, 40 uA tail, VT = 30.86 mV, C = 1.107 pF, 30 % margin
    assert cs1_limits(slow)["fc"] == pytest.approx(87.5e6 * 1.1 / 1.3, rel=2e-3)


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_reach_fc_high(slow, factor, refused):
    fc = cs1_limits(slow)["fc"] * factor
    if refused:
        with pytest.raises(ReachError, match=r"^fc .* IBB .* above the top of its range") as error:
            model.check_reach(fc, 5e6, model.cs1_stages(), slow)
        assert "\n" not in str(error.value)
    else:
        needs = model.check_reach(fc, 5e6, model.cs1_stages(), slow)
        assert needs["ibb"] <= 80e-6


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_reach_bw_high(slow, factor, refused):
    bw = cs1_limits(slow)["bw"] * factor
    if refused:
        with pytest.raises(ReachError, match=r"^bw .* IBA .* above the top of its range") as error:
            model.check_reach(50e6, bw, model.cs1_stages(), slow)
        assert "\n" not in str(error.value)
    else:
        assert model.check_reach(50e6, bw, model.cs1_stages(), slow)["iba"] <= 60e-6


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_reach_negative_current(slow, factor, refused):
    fc = cs1_limits(slow)["negative"] * factor
    if refused:
        with pytest.raises(ReachError, match="negative") as error:
            model.check_reach(fc, 5e6, model.cs1_stages(), slow, ibb_max=1.0)
        assert "\n" not in str(error.value)
    else:
        assert model.check_reach(fc, 5e6, model.cs1_stages(), slow, ibb_max=1.0)["ibb"] > 0.0


def test_reach_takes_the_most_demanding_section_in_either_order(slow):
    stages = model.ladder_stages(synth.prototype("butterworth", 4), 0.7e-12)
    forward = model.check_reach(50e6, 22e6, stages, slow)
    backward = model.check_reach(50e6, 22e6, stages[::-1], slow)
    singles = [model.check_reach(50e6, 22e6, (stage,), slow) for stage in stages]
    for pin in ("iba", "ibb"):
        assert forward[pin] == backward[pin] == max(single[pin] for single in singles)
    assert singles[0]["ibb"] != singles[1]["ibb"]


def test_reach_counts_the_model_capacitance_when_points_are_given(slow):
    plain = model.check_reach(50e6, 22e6, model.cs1_stages(), slow)
    loaded = model.check_reach(50e6, 22e6, model.cs1_stages(), slow,
                               points=(cs1_point(slow, beta=300.0),))
    assert loaded["ibb"] > plain["ibb"]


@pytest.mark.parametrize("fc, bw", [(-50e6, 22e6), (math.nan, 22e6), ("50MHz", 22e6), (50e6, 0.0)])
def test_reach_refuses_garbled_requests(slow, fc, bw):
    with pytest.raises(ReachError):
        model.check_reach(fc, bw, model.cs1_stages(), slow)


@pytest.mark.parametrize("margin", [-0.1, 1.0, "10%"])
def test_reach_refuses_a_garbled_margin(slow, margin):
    with pytest.raises(ModelError, match="margin"):
        model.check_reach(50e6, 22e6, model.cs1_stages(), slow, margin=margin)


# ----------------------------------------------------------------------------
# Adapter to the device tables
# ----------------------------------------------------------------------------

class FakeTables:
    """bidpoly.tables with a linear Id in Vgs and fixed small-signal values."""

    TablesError = type("TablesError", (Exception,), {})
    SWEEP = {"nmos": {"vgs": [0.5, 2.4]}, "pmos": {"vgs": [0.5, 2.4]}}

    def __init__(self, fail=False):
        self.fail = fail
        self.calls = []

    def read_corners(self):
        return {"typ": SimpleNamespace(vdd=3.3)}

    def npn(self, corner, ic, vce, nx):
        if self.fail:
            raise self.TablesError(f"npn Ic = {ic:g} is outside the table")
        self.calls.append(("npn", ic, vce))
        return {"gm": ic / 0.026 * 0.98, "go": ic / 60.0, "beta": 700.0, "cbe": 8e-15,
                "cbc": 2e-15, "ccs": 5e-15, "vbe": 0.76}

    def mos(self, corner, kind, w, l, vgs, vds):
        self.calls.append((kind, vgs, vds))
        return {"id": 1e-5 * (vgs - 0.4) * w / l, "gds": 1e-7, "cdb": 3e-15 * w / 1e-6}


def test_from_tables_fills_the_point():
    tables = FakeTables()
    point = model.from_tables(section.CS1, "typ", 10e-6, 22e-6, tables=tables)
    assert point.corner.name == "typ"
    loss = point.device("loss")
    assert loss.gm == pytest.approx(2.5e-6 / 0.026 * 0.98)
    assert loss.ce == pytest.approx(3e-15 * 4)
    assert point.load_cdb == pytest.approx(3e-15 * 16)
    # every npn looked up twice, the second time at Vce = its own Vbe
    assert [call[2] for call in tables.calls if call[0] == "npn"] == [0.75, 0.76] * 3
    # the load carries the loss and cross tails, 13.5 uA, at Vsd = 3.3 - 1.6 V
    kind, vgs, vds = tables.calls[-1]
    assert kind == "pmos"
    assert vgs == pytest.approx(0.4 + 13.5e-6 / (1e-5 * 16e-6 / 2e-6), abs=1e-6)
    assert vds == pytest.approx(1.7)


def test_from_tables_turns_a_table_error_into_a_model_error():
    with pytest.raises(ModelError, match="outside the table"):
        model.from_tables(section.CS1, "typ", 10e-6, 22e-6, tables=FakeTables(fail=True))
