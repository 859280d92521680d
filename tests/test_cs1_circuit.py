# ============================================================================
# test_cs1_circuit.py  cs1 netlist structure and coupling signs
# ============================================================================

from collections import Counter
from dataclasses import fields

import pytest

from bidpoly import cs1, section
from bidpoly.netlist import Circuit, Device, spice_number

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# path and side sign of each Z node
Z_NODES = {"IIP": ("I", 1), "IIN": ("I", -1), "IQP": ("Q", 1), "IQN": ("Q", -1)}

POSITIVE_PASSBAND = {("I", "Q"): -1.0, ("Q", "I"): 1.0}


def parse(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def tail(circuit, emitter):
    ends = [net for device in circuit.devices if device.model == "rppd"
            and emitter in device.pins.values() for net in device.pins.values() if net != emitter]
    assert len(ends) == 1, f"{emitter}: {len(ends)} degeneration resistors"
    return ends[0]


def coupling(circuit):
    """Differential current into each path per g and per volt of the other path.

    The differential voltage of a path is its P node minus its N node, and
    the differential current into a path is the current into P minus the
    current into N. An npn collector pulls current out of its node when its
    base rises. Each Kb pair has a common emitter tail, so in the half
    circuit a base on a P node sits at +v/2, a base on an N node at -v/2, and
    the collector pulls g times that out of its own node.

    The I path's Kb pair with bases straight (QKBIP base IQP, collector IIP)
    gives -g vQ into I; the Q path's with bases crossed (QKBQP base IIN,
    collector IQP) gives +g vI into Q.
    """
    into = Counter()
    tails = {}
    for device in circuit.devices:
        if device.model != "npn13G2":
            continue
        collector, base = device.pins["C"], device.pins["B"]
        if collector not in Z_NODES or base not in Z_NODES:
            continue
        (path, collector_sign), (source, base_sign) = Z_NODES[collector], Z_NODES[base]
        if path == source:
            continue
        tails.setdefault(path, set()).add(tail(circuit, device.pins["E"]))
        into[(path, source)] += collector_sign * -(base_sign / 2)
    assert all(len(nets) == 1 for nets in tails.values()), f"Kb pairs without one tail: {tails}"
    return dict(into)


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def test_every_port_is_a_device_net():
    circuit = cs1.build()
    assert set(circuit.ports) <= set(circuit.nets())


def test_every_internal_net_has_two_pins():
    circuit = cs1.build()
    pins = Counter(net for device in circuit.devices for net in device.pins.values())
    lonely = [net for net in circuit.nets() if net not in circuit.ports and pins[net] < 2]
    assert lonely == []


def test_device_names_are_unique():
    circuit = cs1.build()
    names = Counter(device.name for device in circuit.devices)
    assert [name for name, count in names.items() if count > 1] == []


def test_add_refuses_a_repeated_name():
    circuit = Circuit("pair", ["A", "B"])
    circuit.add("RA", "rppd", {"P": "A", "M": "B"}, w=1e-6, l=2e-6, body="B")
    with pytest.raises(ValueError, match="RA"):
        circuit.add("RA", "rppd", {"P": "B", "M": "A"}, w=1e-6, l=2e-6, body="B")
    assert len(circuit.devices) == 1


# ----------------------------------------------------------------------------
# Device checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, model, pins", [
    ("Q1", "npn13G2_5t", {"C": "c", "B": "b", "E": "e", "S": "s"}),
    ("Q1", "npn13G2", {"C": "c", "B": "b", "E": "e"}),
    ("Q1", "npn13G2", {"C": "c", "B": "b", "E": "e", "S": "s", "T": "t"}),
    ("M1", "npn13G2", {"C": "c", "B": "b", "E": "e", "S": "s"}),
    ("Q1", "sg13_hv_nmos", {"D": "d", "G": "g", "S": "s", "B": "b"}),
    ("C1", "rppd", {"P": "p", "M": "m"}),
])
def test_device_refuses(name, model, pins):
    with pytest.raises(ValueError) as caught:
        Device(name, model, pins)
    assert str(caught.value).startswith(f"{name}:")


def test_device_accepts_a_good_one():
    device = Device("Q1", "npn13G2", {"C": "c", "B": "b", "E": "e", "S": "s"}, {"Nx": 1})
    assert device.spice() == "XQ1 c b e s npn13G2 Nx=1"


# ----------------------------------------------------------------------------
# Engineering numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (1e-6,    "1u"),
    (12.9e-6, "12.9u"),
    (500e-9,  "500n"),
    (1650.0,  "1.65k"),
    (1e-12,   "1p"),
    (-2e-6,   "-2u"),
])
def test_spice_number(value, text):
    assert spice_number(value) == text


def test_spice_number_round_trips_cs1_sizes():
    sizes = section.CS1
    values = [getattr(sizes, field.name) for field in fields(sizes)]
    values += [getattr(pair, field.name) for _, pair in sizes.pairs for field in fields(pair)]
    values += [value for device in cs1.build().devices for value in device.params.values()]
    floats = [value for value in values if isinstance(value, float)]
    assert floats
    for value in floats:
        assert parse(spice_number(value)) == pytest.approx(value, rel=1e-9, abs=0), value


def test_spice_number_keeps_sub_femto_values():
    assert parse(spice_number(0.5e-15)) == pytest.approx(0.5e-15, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Cross-coupling signs
# ----------------------------------------------------------------------------

def test_cs1_coupling_places_passband_at_positive_frequencies():
    assert coupling(cs1.build()) == POSITIVE_PASSBAND


def test_sign_check_rejects_straight_q_bases():
    circuit = cs1.build()
    circuit.device("QKBQP").pins["B"] = "IIP"
    circuit.device("QKBQN").pins["B"] = "IIN"
    signs = coupling(circuit)
    assert signs != POSITIVE_PASSBAND
    assert signs == {("I", "Q"): -1.0, ("Q", "I"): -1.0}
