# ============================================================================
# test_section.py  Sizes record of a section and its circuit
# ============================================================================

from dataclasses import replace

import pytest

from bidpoly import section
from bidpoly.section import CS1, KA_PAIR, KB_PAIR, Pair, Sizes

# ----------------------------------------------------------------------------
# Records that no ladder place has
# ----------------------------------------------------------------------------


def refused(sizes):
    with pytest.raises(ValueError) as caught:
        section.check(sizes)
    message = str(caught.value)
    assert message and "\n" not in message
    return message


def test_cs1_record_is_accepted():
    assert section.check(CS1) is CS1


@pytest.mark.parametrize("pairs, words", [
    ((), "none"),
    ((("loss", KA_PAIR), ("cross", KB_PAIR)), "fit no ladder place"),
    ((("loss", KA_PAIR), ("output", KA_PAIR), ("cross", KB_PAIR), ("next", KA_PAIR)), "fit no ladder place"),
    ((("loss", KA_PAIR), ("loss", KA_PAIR), ("cross", KB_PAIR)), "twice"),
])
def test_pair_set_of_no_place(pairs, words):
    assert words in refused(replace(CS1, pairs=pairs))


def test_unknown_place():
    assert "no ladder place" in refused(replace(CS1, place="middle"))


@pytest.mark.parametrize("field, value", [
    ("cap_units", 0),
    ("cap_units", 2.0),
    ("cap_side", -12.9e-6),
    ("cap_side", 0.0),
    ("load_w", float("nan")),
    ("nx", 0),
    ("load_ng", 3),
    ("dc_mid", -1e-6),
])
def test_impossible_size(field, value):
    refused(replace(CS1, **{field: value}))


def test_negative_pair_size():
    bad = Pair(re_w=1e-6, re_l=-14e-6, tail_w=4e-6)
    assert "loss.re_l" in refused(replace(CS1, pairs=(("loss", bad), ("output", KA_PAIR), ("cross", KB_PAIR))))


def test_not_a_record():
    with pytest.raises(ValueError):
        section.check({"place": "single"})


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------


def test_every_place_builds_its_pairs():
    for place, roles in section.PLACES.items():
        sizes = section.lf4_section(place, 1.0) if place != "single" else CS1
        circuit = section.build(sizes)
        tags = {device.name[1:3] for device in circuit.devices if device.model == "npn13G2"}
        assert tags == {section.ROLES[role][0] for role in roles}
        assert set(circuit.ports) >= {"ZIP", "ZIN", "ZQP", "ZQN", "GA", "GB", "GR", "VREF", "VDD", "VSS"}
        nets = set(circuit.nets())
        for port in circuit.ports:
            assert port in nets, f"{place}: port {port} has no device"


def test_cross_pair_signs():
    """The I path's Kb bases read the Q path straight, the Q path's crossed."""
    circuit = section.build(CS1)
    bases = {device.name: device.pins["B"] for device in circuit.devices if device.name.startswith("QKB")}
    assert bases == {"QKBIP": "ZQP", "QKBIN": "ZQN", "QKBQP": "ZIN", "QKBQN": "ZIP"}


def test_block_ports_and_bias():
    block = section.build_block(CS1)
    assert block.ports == section.BLOCK_PORTS
    names = {device.name for device in block.devices}
    assert {"MNAL", "MNAR", "MNBL", "MNBR", "MNRL", "MNRR", "RREFA", "RREFB"} <= names
    sense = block.device("MPEI1")
    assert sense.pins["G"] == "MKAI" and block.device("MPEI2").pins["G"] == "IREF"


def test_block_of_an_inner_section_is_refused():
    with pytest.raises(ValueError):
        section.build_block(section.lf4_section("inner", 1.8478))


def test_feedforward_matches_the_load_dc():
    """Each side feeds half of 1 / ratio of the tail widths landing on a Z node."""
    ff_a, ff_b = section.feedforward_widths(CS1)
    assert ff_a == pytest.approx(KA_PAIR.tail_w / (2 * CS1.load_ratio))
    assert ff_b == pytest.approx(KB_PAIR.tail_w / (2 * CS1.load_ratio))
    inner = section.lf4_section("inner", 1.8478)
    coupling = inner.pair("next").tail_w
    assert section.feedforward_widths(inner)[0] == pytest.approx(2 * coupling / (2 * inner.load_ratio))


def test_lf4_sections_scale_with_capacitance():
    """Coupling G is w0 c0 everywhere, cross-coupling G scales with g c0."""
    end = section.lf4_section("first", 0.7654)
    inner = section.lf4_section("inner", 1.8478)
    assert end.pair("next").tail_w == pytest.approx(inner.pair("next").tail_w)
    ratio = inner.pair("cross").tail_w / end.pair("cross").tail_w
    assert ratio == pytest.approx(1.8478 / 0.7654, rel=0.01)
    for sizes, g in ((end, 0.7654), (inner, 1.8478)):
        total = sizes.cap_units * section.unit_capacitance(sizes.cap_side)
        assert total == pytest.approx(g * 0.7e-12, rel=0.002)
        assert sizes.cap_side <= CS1.cap_side


@pytest.mark.parametrize("g, c0", [(0.0, 0.7e-12), (1.0, -0.7e-12), (float("inf"), 0.7e-12)])
def test_lf4_section_refuses_bad_values(g, c0):
    with pytest.raises(ValueError):
        section.lf4_section("inner", g, c0)


def test_unit_capacitance_agrees_with_the_kit():
    """The record's cap_cmim constants against the kit's model, as balance reads it."""
    from bidpoly import balance
    kit = balance.read_kit()
    side = CS1.cap_side
    assert section.unit_capacitance(side) == pytest.approx(kit.capacitance(side, side), rel=1e-6)


# ----------------------------------------------------------------------------
# Common-mode loop compensation
# ----------------------------------------------------------------------------

def test_error_current_matches_the_vbp_copies():
    # cs1 at 10 and 22 uA: VBP = 4 (10 x 2 / 16 + 22 x 8 / 32 + 10 x 4 / 8) uA, half per device
    assert section.error_current(CS1) == pytest.approx(23.5e-6, rel=1e-9)


@pytest.mark.parametrize("place, g, c0", [("single", 1.0, None), ("first", 0.7654, 0.7e-12),
                                          ("inner", 1.8478, 0.7e-12), ("last", 0.7654, 0.4e-12)])
def test_every_section_is_sized_for_its_crossing(place, g, c0):
    sizes = CS1 if place == "single" else section.lf4_section(place, g, c0)
    assert section.loop_unity(sizes) == pytest.approx(section.CM_UNITY, rel=0.01)
    assert sizes.cm_pair_ng >= 6 and sizes.cm_pair_ng % 2 == 0
    assert sizes.cm_pair_w / sizes.cm_pair_ng >= section.CM_FINGER_MIN - 1e-12


def test_gm_doubles_with_the_z_capacitance():
    small = section.lf4_section("inner", 1.0, 0.5e-12)
    large = section.lf4_section("inner", 2.0, 0.5e-12)
    gm = [section.pmos_gm(section.error_current(sizes), sizes.cm_pair_w, sizes.cm_pair_l)
          for sizes in (small, large)]
    capacitance = [section.z_capacitance(sizes) for sizes in (small, large)]
    assert gm[1] / gm[0] == pytest.approx(capacitance[1] / capacitance[0], rel=0.02)


def test_weak_pair_keeps_w_over_l_on_longer_fingers():
    sizes = section.lf4_section("last", 0.7654, 0.4e-12)
    assert sizes.cm_pair_l > section.CM_PAIR_L
    assert sizes.cm_pair_w == pytest.approx(sizes.cm_pair_ng * section.CM_FINGER_MIN)


def test_crossing_past_weak_inversion_is_refused():
    with pytest.raises(ValueError) as caught:
        section.compensate(CS1, unity=1e9)
    assert "weak inversion" in str(caught.value) and "\n" not in str(caught.value)

