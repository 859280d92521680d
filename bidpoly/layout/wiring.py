# ============================================================================
# wiring.py  Drawn capacitance on the common-mode loop's nodes
# ============================================================================

import math
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from .. import cm_model
from .. import section as sec
from . import routing
from . import section as gen
from .tech import DBU, METALS, RULES

# loop node: net of the I path in the section circuit; Z, the sense line
# and each pair's emitter (EKA, ENX) are added per cell
NETS = {"CS": "CSI", "NE": "NEI", "ND": "NDI", "PD": "PDI", "PG": "PGI"}


class WiringError(ValueError):
    """A netlist or record that gives no wiring, with a one-line message."""


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------
# From $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, style
# ngspice, nominal variant: the rules by which Magic extracts the cells.
# Area in aF/um2, edges in aF/um, sidewall in aF/um at 1 um over
# (spacing + offset). TopMetal1 is Magic's metal6.

AREA = {
    # layer        substrate  perimeter
    "Metal1":     (35.015,    39.585),
    "Metal2":     (18.180,    34.798),
    "Metal3":     (11.994,    31.352),
    "Metal4":     (8.948,     29.083),
    "Metal5":     (7.136,     27.527),
    "TopMetal1":  (5.649,     37.383),
}

SIDEWALL = {
    # layer        cap       offset
    "Metal1":     (28.735,   -0.057),
    "Metal2":     (40.981,   -0.033),
    "Metal3":     (37.679,   -0.045),
    "Metal4":     (49.526,    0.004),
    "Metal5":     (53.129,    0.021),
    "TopMetal1":  (162.172,   0.343),
}

# upper over lower, aF/um2
OVERLAP = {
    ("Metal2", "Metal1"): 67.225,
    ("Metal3", "Metal1"): 23.122, ("Metal3", "Metal2"): 67.225,
    ("Metal4", "Metal1"): 13.962, ("Metal4", "Metal2"): 23.122, ("Metal4", "Metal3"): 67.225,
    ("Metal5", "Metal1"): 10.000, ("Metal5", "Metal2"): 13.962, ("Metal5", "Metal3"): 23.122,
    ("Metal5", "Metal4"): 67.225,
    ("TopMetal1", "Metal1"): 7.304, ("TopMetal1", "Metal2"): 9.214, ("TopMetal1", "Metal3"): 12.475,
    ("TopMetal1", "Metal4"): 19.309, ("TopMetal1", "Metal5"): 42.708,
}

# edge of the first layer onto the second beyond it, aF/um
SIDE_OVERLAP = {
    ("Metal2", "Metal1"): 49.543, ("Metal1", "Metal2"): 31.073,
    ("Metal3", "Metal1"): 37.009, ("Metal1", "Metal3"): 17.349,
    ("Metal3", "Metal2"): 49.537, ("Metal2", "Metal3"): 36.907,
    ("Metal4", "Metal1"): 32.162, ("Metal1", "Metal4"): 12.398,
    ("Metal4", "Metal2"): 36.335, ("Metal2", "Metal4"): 22.327,
    ("Metal4", "Metal3"): 49.537, ("Metal3", "Metal4"): 40.019,
    ("Metal5", "Metal1"): 29.935, ("Metal1", "Metal5"): 9.725,
    ("Metal5", "Metal2"): 32.116, ("Metal2", "Metal5"): 16.534,
    ("Metal5", "Metal3"): 36.971, ("Metal3", "Metal5"): 24.785,
    ("Metal5", "Metal4"): 49.517, ("Metal4", "Metal5"): 41.956,
    ("TopMetal1", "Metal1"): 39.678, ("Metal1", "TopMetal1"): 7.669,
    ("TopMetal1", "Metal2"): 42.268, ("Metal2", "TopMetal1"): 12.649,
    ("TopMetal1", "Metal3"): 46.611, ("Metal3", "TopMetal1"): 17.848,
    ("TopMetal1", "Metal4"): 52.657, ("Metal4", "TopMetal1"): 24.526,
    ("TopMetal1", "Metal5"): 65.859, ("Metal5", "TopMetal1"): 36.377,
}

SIDE_HALO = 8.0       # um, Magic's sidehalo
FRINGE = 0.1          # um, strip past an edge that finds what the fringe lands on

# Magic's fringe halo: the substrate sees 2/pi atan(k x) of an edge's fringe
# out to x um, k being the layer's area capacitance (aF/um2) times this
# factor, so a shape x um away keeps the rest. The factor was not read from
# Magic's source. Of 0.02, 0.2 and 2, 0.02 follows the extracted cells best,
# which the per-net table of doc/cm_wiring.rst holds.
FRINGE_FALL = 0.02
SUBSTRATE = "substrate"


def loop_nets(sizes, block=None):
    """{loop node: net name} of the I path, as the cell's netlist names them."""
    block = sizes.place == "single" if block is None else block
    roles = sizes.roles()
    sense = next(role for role in sec.SENSE if role in roles)
    nets = dict(NETS, Z=sec.z_node("I", "P"), M=f"M{sec.ROLES[sense][0]}I")
    nets.update({cm_model.emitter(role): f"{cm_model.emitter(role)}IP" for role in roles})
    if block:
        nets = {node: sec.BLOCK_NETS.get(net, net) for node, net in nets.items()}
    return nets


# ----------------------------------------------------------------------------
# Extracted netlist: the second method
# ----------------------------------------------------------------------------

def read_capacitors(path):
    """{(net, net): farads} of the wiring capacitors of a Magic netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: cannot read ({error.strerror})") from None
    found = defaultdict(float)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not re.match(r"C", words[0], re.IGNORECASE):
            continue
        try:
            one, other, value = words[1], words[2], float(words[3])
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number}: cannot read capacitor {line.strip()!r}") from None
        if not value >= 0:
            raise WiringError(f"{path}:{number}: negative capacitor {line.strip()!r}")
        if one.lower() != other.lower():
            found[tuple(sorted((one.lower(), other.lower())))] += value
    if not found:
        raise WiringError(f"{path}: no wiring capacitor")
    return dict(found)


def net_totals(capacitors):
    """{net: farads} of every net, all its capacitors summed."""
    totals = defaultdict(float)
    for (one, other), value in capacitors.items():
        totals[one] += value
        totals[other] += value
    return dict(totals)


def loaded(sizes, capacitors, block=None):
    """The Wiring that the loop sees from capacitors of a netlist.

    The Z node's twin moves with it and is left out; every other net but
    the amplifier's counts as ground.
    """
    block = sizes.place == "single" if block is None else block
    nets = loop_nets(sizes, block)
    node_of = {net.lower(): node for node, net in nets.items()}
    twin = sec.z_node("I", "N")
    twin = (sec.BLOCK_NETS.get(twin, twin) if block else twin).lower()
    missing = [net for net in nets.values() if not any(net.lower() in pair for pair in capacitors)]
    if missing:
        raise WiringError(f"{sizes.name}: no capacitor on {', '.join(missing)}")
    ground, coupling = defaultdict(float), defaultdict(float)
    for (one, other), value in capacitors.items():
        a, b = node_of.get(one), node_of.get(other)
        if a is None and b is None:
            continue
        if {a, b} == {"Z", None} and twin in (one, other):
            continue
        if a in cm_model.AMPLIFIER and b in cm_model.AMPLIFIER:
            coupling[(a, b)] += value
            continue
        for node in (a, b):
            if node is not None:
                ground[node] += value
    return cm_model.Wiring(dict(ground), {tuple(sorted(pair)): value for pair, value in coupling.items()})


def from_netlist(sizes, path, block=None):
    return loaded(sizes, read_capacitors(path), block)


# ----------------------------------------------------------------------------
# Drawn wiring: the estimate
# ----------------------------------------------------------------------------
# The half of path I is drawn from the plan without its npn pairs, whose
# PCell only KLayout's own kit library can place, so the npn's own metal
# and the short stubs to its pins are left out. Every shape that carries a
# net is kept: tracks, columns, Z lines, MIM bottom plates, the devices'
# straps and buses, shield, ring and rails.

def _um2(region):
    return region.area() * DBU * DBU


def _um(length):
    return length * DBU


def shapes(sizes, bias=None):
    """{layer: {net: merged region}} of one half, nets as the half names them."""
    plan = routing.plan(sizes, bias)
    layout = db.Layout()
    layout.dbu = DBU
    half = gen.Half(layout, plan, f"{sizes.name}_wiring")
    half.capacitors()
    half.mos_rows()
    half.routes()
    found = defaultdict(lambda: defaultdict(db.Region))
    for layer, shape, net in half.canvas.tagged:
        if layer in METALS:
            found[layer][net].insert(shape)
    return {layer: {net: region.merged() for net, region in nets.items()} for layer, nets in found.items()}


def _mim(plate):
    """MIM dielectric inside a cap_cmim bottom plate, where the plate is the device."""
    return plate.sized(-round(RULES["MIM.c"] / DBU))


def _seen(layer, gap):
    """Share of an edge's fringe that reaches the substrate past a shape gap um away."""
    return 2 / math.pi * math.atan(AREA[layer][0] * FRINGE_FALL * gap)


def couplings(drawn, net):
    """{other net or substrate: farads} of one net of a drawn half."""
    found = defaultdict(float)
    everything = {layer: sum(nets.values(), db.Region()).merged() for layer, nets in drawn.items()}
    plates = _mim(drawn.get("Metal5", {}).get(net, db.Region()))
    for index, layer in enumerate(METALS):
        own = drawn.get(layer, {}).get(net)
        if own is None or own.is_empty():
            continue

        # area down to the nearest layer below, else to the substrate
        rest = own.dup()
        for lower in reversed(METALS[:index]):
            for other, region in drawn.get(lower, {}).items():
                if other != net:
                    found[other] += OVERLAP[(layer, lower)] * _um2(rest & region)
            rest -= everything.get(lower, db.Region())
        found[SUBSTRATE] += AREA[layer][0] * _um2(rest)

        # area up to the nearest layer above; a bottom plate's MIM is the device
        rest = own - plates if layer == "Metal5" else own.dup()
        for upper in METALS[index + 1:]:
            for other, region in drawn.get(upper, {}).items():
                if other != net:
                    found[other] += OVERLAP[(upper, layer)] * _um2(rest & region)
            rest -= everything.get(upper, db.Region())

        # sidewall to the facing shapes of other nets on the layer, and
        # the substrate's share of the fringe that those shapes leave
        cap, offset = SIDEWALL[layer]
        halo = round(SIDE_HALO / DBU)
        faced, blocked = 0.0, 0.0
        others = everything[layer] - own
        for pair in own.separation_check(others, halo, False, db.Metrics.Projection).each():
            gap, length = _um(pair.distance()), _um(pair.first.length())
            faced += length
            blocked += length * (1 - _seen(layer, gap))
            for other, region in drawn[layer].items():
                if other != net and region.interacting(db.Edges(pair.second)).count():
                    found[other] += cap / (gap + offset) * length
                    break

        # fringe: onto a layer below past the edge, else the substrate, and up onto a layer above
        strip = own.sized(round(FRINGE / DBU)) - own
        rest = strip.dup()
        below = 0.0
        for lower in reversed(METALS[:index]):
            for other, region in drawn.get(lower, {}).items():
                length = _um2(rest & region) / FRINGE
                below += length
                if other != net:
                    found[other] += SIDE_OVERLAP[(layer, lower)] * length
            rest -= everything.get(lower, db.Region())
        open_edge = max(_um(own.perimeter()) - below - faced, 0.0) * _seen(layer, SIDE_HALO)
        found[SUBSTRATE] += AREA[layer][1] * max(open_edge + faced - blocked - below, 0.0)
        rest = strip.dup()
        for upper in METALS[index + 1:]:
            for other, region in drawn.get(upper, {}).items():
                if other != net:
                    found[other] += SIDE_OVERLAP[(layer, upper)] * _um2(rest & region) / FRINGE
            rest -= everything.get(upper, db.Region())
    return {other: value * 1e-18 for other, value in found.items() if value > 0}


def half_nets(sizes):
    """{loop node: net as the half names it} of the I path."""
    roles = sizes.roles()
    sense = next(role for role in sec.SENSE if role in roles)
    nets = {"Z": "ZP", "M": f"M{sec.ROLES[sense][0]}", "CS": "CS", "NE": "NE", "ND": "ND",
            "PD": "PD", "PG": "PG"}
    nets.update({cm_model.emitter(role): f"{cm_model.emitter(role)}P" for role in roles})
    return nets


def estimate_nets(sizes, bias=None):
    """{loop node: {other net: farads}} of the I path's loop nets, drawn from the plan."""
    drawn = shapes(sizes, bias)
    return {node: couplings(drawn, net) for node, net in half_nets(sizes).items()}


def estimate(sizes, bias=None):
    """The Wiring of one path's loop from the plan's geometry, for cm_model."""
    nets = half_nets(sizes)
    node_of = {net: node for node, net in nets.items()}
    ground, coupling = defaultdict(float), defaultdict(float)
    for node, found in estimate_nets(sizes, bias).items():
        for other, value in found.items():
            if node == "Z" and other == "ZN":
                continue
            partner = node_of.get(other)
            # each pair between loop nodes is found from both ends; half from each
            if node in cm_model.AMPLIFIER and partner in cm_model.AMPLIFIER:
                coupling[tuple(sorted((node, partner)))] += value / 2
            else:
                ground[node] += value
    return cm_model.Wiring(dict(ground), dict(coupling))
