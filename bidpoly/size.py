# ============================================================================
# size.py  Least-area sizing of a leapfrog block
# ============================================================================

import concurrent.futures
import functools
import itertools
import math
import os
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cs1, lf4, model, section, synth
from .common import Parser, RequestError, quantity, whole
from .section import _grid

GENERATOR = "bidpoly.size"

CORNERS = ("typ", "slow", "fast")
MINIMISE = ("area",)

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
# IBA follows IBB at one ratio at every point, so that a common scale tunes
# fc. 0.67 keeps IBA inside its 3 to 60 uA range over the whole IBB range
# (5 to 80 uA needs 0.6 to 0.75) with room at both ends.

RATIO          = 0.67
DEGENERATION_A = 0.7        # RE I / VT of the IBA pairs at the nominal point
RE_W_A         = 1e-6
RE_W_B         = 2e-6
TAIL_L         = 8e-6       # tail length at matching scale 1
TAIL_FINGER    = 4e-6       # widest tail finger
PIN_RANGE      = cs1.Bias()

# constraint bounds; the model's own margins are given where they apply
BW_TYP         = 22e6
BW_MIN         = 20e6 * 1.05
FC_LOW_MAX     = 30e6
FC_HIGH_MIN    = 70e6
TAIL_MARGIN    = 0.10
IDD_MAX        = 6e-3
VCE_MAX        = 1.5
VBC_MAX        = 0.3
IRR_3SIGMA_MIN = 30.0
LEAK_MIN       = 40.0
Z_ERROR_MAX    = 0.045

# The error bound keeps 5 mV of the 50 mV row for the model's spread against
# the op bench.
#
# Loop margins (R19). The margin rows are held on the loop model with the
# wiring that the generator draws. Its least margins over the points read
# the extracted section cells high by the amounts below, per cell
# (doc/cm_wiring.rst), so each section's bounds are the rows' 45 deg and
# 10 dB raised by its own cell's error, rounded up to 0.1. The overshoot rows
# need 50.8 deg of the model's figure without wiring against the schematic's
# tran bench (doc/overshoot.rst), which is held as it was read.
OVERSHOOT_PM   = 50.8
MODEL_PM_HIGH  = {"first": 0.01, "inner": 2.53, "last": -1.07}
MODEL_GM_HIGH  = {"first": -0.49, "inner": 0.40, "last": -0.48}


def _raised(row, error):
    return math.ceil(10 * (row + max(0.0, error)) - 1e-6) / 10


PM_MIN = {place: _raised(45.0, error) for place, error in MODEL_PM_HIGH.items()}
GM_MIN = {place: _raised(10.0, error) for place, error in MODEL_GM_HIGH.items()}

# crossings of the common-mode loop tried per section, least first
UNITIES        = (25e6, 27.5e6, 30e6, 32.5e6, 35e6, 37.5e6, 40e6, 42.5e6, 45e6, 50e6, 60e6)

# candidate grid of the lf4 request
GRID = {
    "c0":             (0.6e-12, 0.7e-12, 0.8e-12, 0.9e-12, 1.0e-12, 1.1e-12),
    "degeneration_b": (0.35, 0.5, 0.7),
    "ibb_nom":        (12e-6, 15e-6, 18e-6),
    "matching":       ((1.0, 1.0, 1.0, 1.0), (1.25, 1.0, 1.0, 1.0), (1.25, 1.25, 1.0, 1.0),
                       (1.5, 1.25, 1.0, 1.0), (1.5, 1.5, 1.0, 1.0), (2.0, 1.5, 1.0, 1.0),
                       (2.0, 2.0, 1.0, 1.0)),
}


class SizeError(RequestError):
    """A request that no candidate meets, or that cannot be sized, in one line."""


@dataclass(frozen=True)
class Candidate:
    c0:             float
    degeneration_b: float
    ibb_nom:        float
    matching:       tuple       # tail scale of each section, lengths and widths together

    def label(self):
        scales = "/".join(f"{scale:g}" for scale in self.matching)
        return (f"C0 {self.c0 * 1e12:.2f} pF, Kb RE I/VT {self.degeneration_b:g}, "
                f"IBB {self.ibb_nom * 1e6:g} uA, tails x{scales}")


# ----------------------------------------------------------------------------
# Device helpers at the typical corner
# ----------------------------------------------------------------------------

def _tables():
    from . import tables
    return tables


def npn_values(corner, current, nx=1):
    """npn13G2 values at its own Vbe as Vce, as model.from_tables takes them."""
    return model.npn_self_biased(_tables(), corner, current, nx)


def current_for(g, degeneration, corner="typ", nx=1):
    """Tail current whose split-tail pair gives G with RE I = degeneration VT."""
    vt = model.kit_corner(corner).vt
    low, high = 1e-7, 2e-3
    for _ in range(60):
        middle = math.sqrt(low * high)
        gm = npn_values(corner, middle, nx)["gm"]
        value = 1.0 / (1.0 / gm + degeneration * vt / (2.0 * middle))
        if value < g:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), degeneration * vt / math.sqrt(low * high)


def pair_for(current, re, pin, master_w, master_l, scale, re_w):
    """A Pair of tail current at the pin current, RE in two halves."""
    sheet = model.kit_corner("typ").re_sheet
    length = _grid(TAIL_L * scale)
    width = current / pin * (master_w / master_l) * length
    fingers = max(1, math.ceil(width / TAIL_FINGER - 1e-9))
    return section.Pair(re_w=re_w, re_l=_grid(re / 2.0 * re_w / sheet), tail_w=_grid(width / fingers) * fingers,
                        tail_l=length, tail_ng=fingers)


# ----------------------------------------------------------------------------
# Block of a candidate
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    """Per-section targets at typ: Z capacitance, coupling G, Kb G and Ka."""

    g:        tuple
    c_total:  tuple
    g_a:      float
    g_b:      tuple
    ka:       tuple


def _array(target):
    """cap_cmim units and side for a Z node of MIM capacitance target."""
    unit = section.unit_capacitance(section.CS1.cap_side)
    units = max(1, math.ceil(target / unit - 1e-9))
    each = target / units
    area, edge = section.CMIM_AREA, section.CMIM_EDGE
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * each)) / (2 * area)
    return units, round(side / 5e-9) * 5e-9


def node_currents(sizes, iba, ibb, bias=None):
    """IBA and IBB tail current that lands on one Z node, and the input DC."""
    roles = sizes.roles()
    current_a = model.tail_current(sizes, "loss", iba, ibb, bias) if "loss" in roles else 0.0
    if section.INCOMING[sizes.place]:
        coupling = "next" if "next" in roles else "prev"
        length = sizes.pair("cross").tail_l
        pair = sizes.pair(coupling)
        share = sizes.incoming_w or len(section.INCOMING[sizes.place]) * pair.tail_w
        bias = bias or section.Bias()
        current_a += iba * (share / length) / (bias.master_a_w / bias.master_l)
    return current_a, model.tail_current(sizes, "cross", iba, ibb, bias)


def _support(sizes, scale, iba, ibb, unity):
    """Loads, VBP copies and the error pair of a record from the DC that it carries."""
    reference = section.CS1
    cs1_a, cs1_b = node_currents(reference, section.NOMINAL_IBA, section.NOMINAL_IBB)
    own_a, own_b = node_currents(sizes, iba, ibb)
    load_w = _grid(reference.load_w * (own_a + own_b) / (cs1_a + cs1_b))
    # the error pair's tail follows the node's IBA and IBB currents as in cs1;
    # its copies sit at the tails' own length
    length = _grid(TAIL_L * scale) / TAIL_L
    vbp_a_w = _grid(reference.vbp_a_w * own_a / cs1_a * length * section.NOMINAL_IBA / iba)
    vbp_b_w = _grid(reference.vbp_b_w * own_b / cs1_b * length * section.NOMINAL_IBB / ibb)
    finger = reference.vbp_b_w / reference.vbp_b_ng
    sized = replace(sizes, load_w=load_w, load_ng=2 if load_w >= 2 * section.LOAD_FINGER_MIN else 4,
                    vbp_a_w=vbp_a_w, vbp_b_w=vbp_b_w, vbp_b_ng=max(1, round(vbp_b_w / finger)))
    return section.compensate(sized, unity=unity)


def targets(request, candidate):
    g = tuple(request["g"])
    c_total = tuple(value * candidate.c0 for value in g)
    g_a = math.pi * request["bw"] * candidate.c0
    g_b = tuple(2 * math.pi * request["fc"] * c for c in c_total)
    ka = (1.0,) + (0.0,) * (len(g) - 2) + (1.0 / getattr(request["g"], "load", 1.0),)
    return Targets(g, c_total, g_a, g_b, ka)


def design(request, candidate, ka=None, coupling_scale=1.0, parasitics=None, unity=None, dc_mid=None):
    """The Block of a candidate.

    parasitics holds the device capacitance of each section's Z node at typ,
    which the MIM leaves out, so that the whole node holds g c0. ka holds the
    end sections' predistorted Ka, and coupling_scale trims every IBA pair.
    dc_mid holds the input DC that each section's loads feed forward.
    """
    target = targets(request, candidate)
    order = len(target.g)
    ka = ka or target.ka
    parasitics = parasitics or (0.0,) * order
    unity = unity or (section.CM_UNITY,) * order
    dc_mid = dc_mid or tuple(section.CS1.dc_mid if place in section.INPUT_PLACES else 0.0
                             for place in lf4.places(order))
    bias = section.Bias()
    ibb = candidate.ibb_nom
    iba = RATIO * ibb

    current_a, re_a = current_for(target.g_a * coupling_scale, DEGENERATION_A)
    records = []
    for k, place in enumerate(lf4.places(order)):
        scale = candidate.matching[k]
        mim = target.c_total[k] - parasitics[k]
        if mim <= 0:
            raise SizeError(f"section {k + 1}: the devices alone hold {parasitics[k] * 1e15:.0f} fF, "
                            f"more than the {target.c_total[k] * 1e15:.0f} fF of the node")
        units, side = _array(mim)
        current_b, re_b = current_for(target.g_b[k], candidate.degeneration_b)
        pairs = []
        for role in section.PLACES[place]:
            if role == "cross":
                pair = pair_for(current_b, re_b, ibb, bias.master_b_w, bias.master_l, scale, RE_W_B)
            elif role == "loss":
                pair = pair_for(current_a * ka[k], re_a / ka[k], iba, bias.master_a_w, bias.master_l,
                                scale, RE_W_A)
            else:
                pair = pair_for(current_a, re_a, iba, bias.master_a_w, bias.master_l, scale, RE_W_A)
            pairs.append((role, pair))
        records.append(section.Sizes(name=f"{request['name']}_s{k + 1}", place=place, cap_units=units,
                                     cap_side=side, pairs=tuple(pairs), dc_mid=dc_mid[k]))
    records = lf4.incoming_widths(tuple(records))
    records = tuple(_support(sizes, candidate.matching[k], iba, ibb, unity[k])
                    for k, sizes in enumerate(records))
    return lf4.Block(request["name"], records, bias, iba_nom=iba, ibb_nom=ibb, vz=(1.6,) * order)


# ----------------------------------------------------------------------------
# Model of a block at one corner
# ----------------------------------------------------------------------------

def block_points(block, corner, iba, ibb):
    return tuple(model.from_tables(sizes, corner, iba, ibb, bias=block.bias) for sizes in block.sections)


def block_terms(block, corner, iba, ibb, points=None):
    points = points or block_points(block, corner, iba, ibb)
    return tuple(model.section_terms(sizes, point) for sizes, point in zip(block.sections, points))


@dataclass(frozen=True)
class Tuned:
    """The model at one corner with IBA and IBB scaled until fc is the target."""

    corner:  str
    scale:   float
    iba:     float
    ibb:     float
    terms:   tuple
    figures: model.Figures
    points:  tuple = ()


SOLVE_STEPS = 12
SOLVE_TOLERANCE = 1e-4


def tune(block, corner, fc, scale=1.0):
    """Secant search on the logarithm of the common scale of IBA and IBB."""
    def evaluate(value):
        iba, ibb = block.iba_nom * value, block.ibb_nom * value
        points = block_points(block, corner, iba, ibb)
        terms = block_terms(block, corner, iba, ibb, points)
        return Tuned(corner, value, iba, ibb, terms, model.figures(terms), points)

    first = evaluate(scale)
    error_first = math.log(first.figures.fc / fc)
    second = evaluate(scale * fc / first.figures.fc)
    for _ in range(SOLVE_STEPS):
        error = math.log(second.figures.fc / fc)
        if abs(error) < SOLVE_TOLERANCE:
            return second
        slope = (error - error_first) / (math.log(second.scale) - math.log(first.scale))
        step = -error / slope if slope > 0 else -error
        first, error_first = second, error
        second = evaluate(second.scale * math.exp(max(-0.5, min(0.5, step))))
    raise SizeError(f"{block.name} at {corner}: the model's fc does not settle on {fc / 1e6:g} MHz "
                    f"within {SOLVE_STEPS} steps")


def irr_band(terms, figures, points=201):
    """Least |H(f)| / |H(-f)| of the model over its -3 dB band, in dB."""
    import numpy as np
    frequency = np.linspace(figures.f_lo, figures.f_hi, points)
    wanted = np.abs(model.response(terms, frequency))
    image = np.abs(model.response(terms, -frequency))
    return float(np.min(20 * np.log10(wanted / image)))


def reference_voltage(bias, corner):
    """IREF pin: the NREF diode at IREF and the drop on RREF."""
    vgs = 1.0
    for _ in range(3):
        values = model.finger_values(_tables(), corner, "nmos", bias.nref_w, bias.nref_l, 1, vgs, bias.iref)
        vgs = values["vgs"]
    resistance = 2 * model.kit_corner(corner).re_sheet * bias.rref_l / bias.rref_w
    return vgs + bias.iref * resistance


def z_common_mode(block, corner, iba, ibb):
    """Z common mode of each section: the reference plus the sensed pair's Vbe."""
    reference = reference_voltage(block.bias, corner)
    result = []
    for sizes in block.sections:
        sense = next(role for role in section.SENSE if role in sizes.roles())
        current = model.tail_current(sizes, sense, iba, ibb, block.bias)
        result.append(reference + npn_values(corner, current)["vbe"])
    return tuple(result)


def stress(block, corner, iba, ibb):
    """Largest Vce and Vbc of any npn, least tail Vds - Vdsat, from the Z common modes."""
    vz = z_common_mode(block, corner, iba, ibb)
    vce_max, vbc_max, margin = 0.0, -math.inf, math.inf
    for k, sizes in enumerate(block.sections):
        for role in sizes.roles():
            pair = sizes.pair(role)
            current = model.tail_current(sizes, role, iba, ibb, block.bias)
            vbe = npn_values(corner, current)["vbe"]
            collector = {"next": k + 1, "prev": k - 1}.get(role, k)
            vc = vz[collector] if role != "output" else PIN_RANGE.vout
            vb = vz[k]
            emitter = vb - vbe
            vce_max = max(vce_max, vc - emitter)
            vbc_max = max(vbc_max, vb - vc)
            tail = model.finger_values(_tables(), corner, "nmos", pair.tail_w, pair.tail_l, pair.tail_ng,
                                       emitter, current)
            margin = min(margin, emitter - tail["vdsat"])
    return vce_max, vbc_max, margin


def supply_current(block, iba, ibb, idc=0.0):
    """Current of VDD from the written circuit, by the mirror ratio of every branch.

    Every load supplies the tails whose collectors land on its Z node and
    the input DC. Each path's load master carries its feedforward and the
    error pair's NMOS mirror, the error pair's PMOS mirror and tail come
    from VDD, and so does every quarter of the VBP master.
    """
    circuit = lf4.build(block)
    bias = block.bias
    pins = {"GA": (iba, bias.master_a_w / bias.master_l),
            "GB": (ibb, bias.master_b_w / bias.master_l),
            "GR": (bias.iref, bias.nref_w / bias.nref_l)}

    def copy(device):
        current, ratio = pins[device.pins["G"]]
        return current * (device.params["w"] / device.params["l"]) / ratio

    total = 0.0
    for instance in circuit.instances:
        if instance.cell.name == f"{block.name}_bias":
            continue
        cell = instance.cell
        devices = {device.name: device for device in cell.devices}
        outputs = {f"O{path}{side}" for path in section.PATHS for side in section.SIDES}
        vbp = sum(copy(device) for name, device in devices.items() if name.startswith("MT"))
        total += vbp
        master = sum(device.params["w"] for name, device in devices.items() if name.startswith("MPC"))
        for name, device in devices.items():
            if name.startswith("MK") or name.startswith("MNX") or name.startswith("MPV") \
                    or name.startswith("MOU"):
                # tails: from the loads, except the output pair's, whose collectors sit on the pins
                emitter_of = name[1:]
                collector = devices["Q" + emitter_of].pins["C"]
                if collector not in outputs:
                    total += copy(device)
            elif name.startswith("MF"):
                total += copy(device)
            elif name.startswith("MPT"):
                tail = vbp * device.params["w"] / master
                # the tail half feeds both drains, whose mirrors take 1.25 and 1 of each half
                total += tail * (1 + section.CS1.cm_gain / 2 + 1 / 2)
    inputs = 4 * idc
    return total + inputs


# ----------------------------------------------------------------------------
# Typical-corner trims of a candidate
# ----------------------------------------------------------------------------
# Three passes at typ: the MIM gives up what the devices hold on each Z node,
# the end sections' Ka gives up their own 1/R_Z (the predistortion), and a
# common scale of every IBA pair puts the bandwidth at the request.

TRIM_PASSES = 3


@dataclass(frozen=True)
class Trims:
    ka:         tuple
    coupling:   float
    parasitics: tuple
    scale:      float       # common scale of the pin currents for fc at typ
    unity:      tuple       # crossing of each section's common-mode loop
    dc_mid:     tuple       # input DC fed forward by each section's loads


def trims(request, candidate):
    """Trims of a candidate, taken at matching scale 1 for every candidate that
    shares its C0, degeneration and IBB, because the tails' length moves
    only their own small capacitance."""
    order = len(request["g"])
    base = replace(candidate, matching=(1.0,) * order)
    ka = list(targets(request, base).ka)
    parasitics = [0.0] * order
    coupling = 1.0
    for _ in range(TRIM_PASSES):
        block = design(request, base, tuple(ka), coupling, tuple(parasitics))
        tuned = tune(block, "typ", request["fc"])
        for k, (sizes, terms) in enumerate(zip(block.sections, tuned.terms)):
            parasitics[k] = terms.c - model.kit_corner("typ").array(sizes)
            if k in (0, order - 1):
                wanted = targets(request, base).ka[k]
                ka[k] = max(0.05, wanted - 1.0 / (terms.rz * terms.gm))
        coupling *= request["bw"] / tuned.figures.bw
    block = design(request, base, tuple(ka), coupling, tuple(parasitics))
    tuned = tune(block, "typ", request["fc"])
    fed = centred(request, base, block, tuple(ka), coupling, tuple(parasitics), tuned)
    unity = crossings(request, base, block, tuple(ka), coupling, tuple(parasitics), tuned, fed)
    return Trims(tuple(ka), coupling, tuple(parasitics), tuned.scale, unity, fed)


# The input DC fed forward is first set to the middle of the input range.
# The Z error of the first section at the slow corner then swings further
# above than below, so the feedforward is moved until the two sides match,
# which lets the loop cross lower for the same error.
CENTRING_STEP  = 1e-6
CENTRING_UNITY = 35e6


def errors(sizes, corner, bias, pins, extra):
    """Greatest and least Z error over the points, volts."""
    from . import cm_model

    found = [cm_model.z_error(sizes, corner, iba, ibb, idc, bias)
             for _, iba, ibb, idc in cm_model.points(sizes, pins) + list(extra)]
    return max(found), min(found)


def centred(request, candidate, block, ka, coupling, parasitics, tuned):
    """dc_mid of each section, the input sections' moved to centre their Z
    error at slow, rounded to 10 nA."""
    pins = replace(PIN_RANGE, iba_nom=tuned.iba, ibb_nom=tuned.ibb)
    order = block.order
    fed = [sizes.dc_mid for sizes in block.sections]
    for k, sizes in enumerate(block.sections):
        if sizes.place not in section.INPUT_PLACES:
            continue
        sums = []
        for value in (fed[k], fed[k] + CENTRING_STEP):
            trial = design(request, candidate, ka, coupling, parasitics, (CENTRING_UNITY,) * order,
                           tuple(fed[:k]) + (value,) + tuple(fed[k + 1:]))
            high, low = errors(trial.sections[k], "slow", trial.bias, pins,
                               low_end(trial.sections[k], tuned.iba, tuned.ibb))
            sums.append(high + low)
        slope = (sums[1] - sums[0]) / CENTRING_STEP
        if slope != 0:
            fed[k] = round(max(0.0, fed[k] - sums[0] / slope), 8)
    return tuple(fed)


def low_end(sizes, iba, ibb):
    """The low end of the IBB range with IBA at the block's ratio, as the op,
    range and tran benches run it, where the first section's Z error is
    largest. The top end is left to the op bench, because there the model
    reads the inner sections' Z error 18 mV above it at slow."""
    from . import cm_loop

    ratio = iba / ibb
    levels = ((("nodc", 0.0), ("fulldc", PIN_RANGE.idc_max)) if cm_loop.has_inputs(sizes)
              else (("nodc", 0.0),))
    return [(f"low_{level}", ratio * PIN_RANGE.ibb_min, PIN_RANGE.ibb_min, idc) for level, idc in levels]


def crossings(request, candidate, block, ka, coupling, parasitics, tuned, dc_mid=None):
    """The least crossing of each section's loop whose Z common-mode error at
    the slow corner, where it is largest, stays within Z_ERROR_MAX and that
    the loop model can bias; the highest tried where none does."""
    from . import cm_model

    pins = replace(PIN_RANGE, iba_nom=tuned.iba, ibb_nom=tuned.ibb)
    chosen = []
    for k in range(block.order):
        for unity in UNITIES:
            trial = design(request, candidate, ka, coupling, parasitics,
                           unity=tuple(chosen) + (unity,) * (block.order - k), dc_mid=dc_mid)
            try:
                found = cm_model.margins(trial.sections[k], "slow", trial.bias, pins,
                                         extra=low_end(trial.sections[k], tuned.iba, tuned.ibb))
            except cm_model.CmModelError:
                # a weak pair on long fingers can starve its tail; try a faster loop
                continue
            if abs(found.error_v) <= Z_ERROR_MAX:
                break
        chosen.append(unity)
    return tuple(chosen)


_TRIMS = {}


def electrical(candidate):
    return (candidate.c0, candidate.degeneration_b, candidate.ibb_nom)


def sized(request, candidate):
    """The Block of a candidate, with its trims, nominal currents and Z common modes."""
    key = electrical(candidate)
    if key not in _TRIMS:
        _TRIMS[key] = trims(request, candidate)
    found = _TRIMS[key]
    if isinstance(found, Exception):
        raise found
    block = design(request, candidate, found.ka, found.coupling, found.parasitics, found.unity, found.dc_mid)
    # IBB rounded to 1 pA, and the predicted figures to six digits, because a
    # clean clone's run differed from the committed record in the 13th digit
    # and the record must rebuild equal
    ibb = round(block.ibb_nom * found.scale, 12)
    iba = RATIO * ibb
    vz = z_common_mode(block, "typ", iba, ibb)
    return replace(block, iba_nom=iba, ibb_nom=ibb, vz=tuple(round(value, 3) for value in vz))


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# Sections are stacked on one axis, so the block is as wide as its widest
# section. The routing between sections is estimated as one crossover band
# of ROUTING_BAND per boundary, over the block's width.

ROUTING_BAND = 6.0      # um


@dataclass(frozen=True)
class BlockArea:
    width:    float
    heights:  tuple
    bias:     float
    routing:  float

    @property
    def height(self):
        return sum(self.heights) + self.bias + self.routing

    @property
    def area(self):
        return self.width * self.height


_SECTION_AREAS = {}


def section_area(sizes, bias):
    from .layout import area
    key = (replace(sizes, name="x"), bias)
    if key not in _SECTION_AREAS:
        try:
            _SECTION_AREAS[key] = area.model(sizes, bias, block=False)
        except Exception as error:      # the generator's planner refuses sizes it cannot draw
            _SECTION_AREAS[key] = error
    found = _SECTION_AREAS[key]
    if isinstance(found, Exception):
        raise SizeError(f"{sizes.name}: the section generator cannot draw it ({found})")
    return found


def block_area(block):
    from .layout import section as drawn
    areas = [section_area(sizes, block.bias) for sizes in block.sections]
    width = max(item.width for item in areas)
    bias_height = drawn.bias_plan(block.bias)["height"]
    return BlockArea(width, tuple(item.height for item in areas), bias_height,
                     ROUTING_BAND * (len(areas) - 1))


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    name:   str
    corner: str
    value:  float
    bound:  float
    sense:  str                 # "min": value must reach bound; "max": stay under it
    unit:   str = ""
    trimmed: bool = False       # met by a trim of the candidate, so never binding

    @property
    def met(self):
        return self.value >= self.bound if self.sense == "min" else self.value <= self.bound

    @property
    def slack(self):
        """Share of the bound left over, negative where missed."""
        scale = abs(self.bound) or 1.0
        gap = self.value - self.bound if self.sense == "min" else self.bound - self.value
        return gap / scale

    def line(self):
        relation = ">=" if self.sense == "min" else "<="
        state = "met" if self.met else "MISSED"
        return (f"{self.name:<16} {self.corner:<5} {self.value:10.4g} {relation} {self.bound:<8.4g} "
                f"{self.unit:<4} {state}")


@dataclass
class Evaluation:
    candidate: Candidate
    block:     lf4.Block = None
    area:      BlockArea = None
    checks:    list = field(default_factory=list)
    refused:   str = ""
    figures:   dict = field(default_factory=dict)

    @property
    def met(self):
        return not self.refused and all(check.met for check in self.checks)

    def binding(self):
        if self.refused:
            return None
        return min((check for check in self.checks if not check.trimmed), key=lambda check: check.slack)

    def failed(self):
        if self.refused:
            return self.refused
        missed = [check for check in self.checks if not check.met]
        return missed[0].name if missed else ""


def reach_share(request, block, stages):
    """Pin current that 70 MHz takes at the slow corner with the model's G
    margin, over the top of its range, the larger of IBA and IBB; infinite
    where a pair's 2/RE ceiling is below the need."""
    ratio = block.iba_nom / block.ibb_nom
    tops = {"iba": ratio * PIN_RANGE.ibb_max, "ibb": PIN_RANGE.ibb_max}
    try:
        needs = model.check_reach(FC_HIGH_MIN, request["bw"] * FC_HIGH_MIN / request["fc"], stages,
                                  model.kit_corner("slow"), iba_max=math.inf, ibb_max=math.inf,
                                  bias=block.bias)
    except model.ReachError:
        return math.inf
    return max(needs[pin] / tops[pin] for pin in tops)


def range_ends(block, corner):
    """fc and IRR of the model at both ends of the IBB range, IBA at the block's ratio."""
    ratio = block.iba_nom / block.ibb_nom
    result = {}
    for end, ibb in (("low", PIN_RANGE.ibb_min), ("high", PIN_RANGE.ibb_max)):
        terms = block_terms(block, corner, ratio * ibb, ibb)
        figures = model.figures(terms)
        result[end] = (figures, irr_band(terms, figures))
    return result


def evaluate(request, candidate, block=None, stop=True):
    """Every constraint of a candidate; with stop, the first miss ends it."""
    result = Evaluation(candidate)
    try:
        result.block = block or sized(request, candidate)
        result.area = block_area(result.block)
    except (SizeError, model.ModelError, ValueError) as error:
        result.refused = str(error)
        return result
    block = result.block
    checks = result.checks

    def add(*items):
        checks.extend(items)
        return not stop or all(item.met for item in items)

    try:
        # reach with the model's margin, and the datasheet range of IBA
        ratio = block.iba_nom / block.ibb_nom
        if not add(Check("iba_range", "all", ratio * PIN_RANGE.ibb_min * 1e6, PIN_RANGE.iba_min * 1e6,
                         "min", "uA"),
                   Check("iba_range", "all", ratio * PIN_RANGE.ibb_max * 1e6, PIN_RANGE.iba_max * 1e6,
                         "max", "uA")):
            return result
        stages = tuple((sizes, g) for sizes, g in zip(block.sections, request["g"]))
        if not add(Check("reach_margin", "slow", reach_share(request, block, stages), 1.0, "max")):
            return result

        # the common-mode loops at every corner, which most small candidates miss
        if not add(*loop_checks(block, result.figures, stop)):
            return result

        # supply current and device stress
        for corner in CORNERS:
            tuned = tune(block, corner, request["fc"])
            result.figures[f"fc50_{corner}"] = tuned
            if not add(Check("bw50", corner, tuned.figures.bw / 1e6,
                             (BW_MIN if corner != "typ" else 0.99 * request["bw"]) / 1e6, "min", "MHz",
                             trimmed=corner == "typ"),
                       Check("irr50", corner, irr_band(tuned.terms, tuned.figures), 35.0, "min", "dB"),
                       Check("idd50", corner, supply_current(block, tuned.iba, tuned.ibb) * 1e3,
                             IDD_MAX * 1e3, "max", "mA")):
                return result
            ends = range_ends(block, corner)
            result.figures[f"range_{corner}"] = ends
            if not add(Check("fc_tune_low", corner, ends["low"][0].fc / 1e6, FC_LOW_MAX / 1e6, "max", "MHz"),
                       Check("fc_tune_high", corner, ends["high"][0].fc / 1e6, FC_HIGH_MIN / 1e6, "min", "MHz"),
                       Check("irr_tune_ends", corner, min(ends["low"][1], ends["high"][1]), 35.0, "min", "dB")):
                return result
            worst = (0.0, -math.inf, math.inf)
            for iba, ibb in ((ratio * PIN_RANGE.ibb_max, PIN_RANGE.ibb_max),
                             (PIN_RANGE.iba_max, block.ibb_nom)):
                vce, vbc, margin = stress(block, corner, iba, ibb)
                worst = (max(worst[0], vce), max(worst[1], vbc), min(worst[2], margin))
            if not add(Check("hbt_vce", corner, worst[0], VCE_MAX, "max", "V"),
                       Check("hbt_vbc", corner, worst[1], VBC_MAX, "max", "V"),
                       Check("tail_margin", corner, worst[2] * 1e3, TAIL_MARGIN * 1e3, "min", "mV")):
                return result

        # mismatch at typ
        add(*mismatch_checks(request, block, result.figures["fc50_typ"]))
    except (SizeError, model.ModelError, ValueError) as error:
        # MismatchError and the loop model's errors are ValueErrors too
        result.refused = str(error)
    return result


_KIT = {}


def mismatch_checks(request, block, tuned):
    """IRR over the passband at 3 sigma of the kit's mismatch, and the leak of
    the worst single element, at typ and the fc of the request."""
    from . import mismatch

    if "kit" not in _KIT:
        _KIT["kit"] = mismatch.coefficients()
    kit = _KIT["kit"]
    corner = model.kit_corner("typ")
    pairs, nodes = {}, {}
    for k, (sizes, point, terms) in enumerate(zip(block.sections, tuned.points, tuned.terms), start=1):
        for role, value in mismatch.section_sigmas(sizes, point, kit=kit, bias=block.bias).items():
            pairs[(k, role)] = value
        nodes[k] = mismatch.node_sigma(sizes, kit, total=terms.c, corner=corner)
    # the leak of one element counts each pair's own split; the IRR takes the
    # npn offsets through the filter's DC instead, which nulls the cross pairs'
    single = mismatch.irr_3sigma(tuned.terms, mismatch.element_sigmas(block.sections, pairs, nodes),
                                 tuned.figures.f_lo, tuned.figures.f_hi)
    loads = mismatch.load_sigmas(block, tuned.points[0], kit=kit)
    network = mismatch.dc_network(tuned.terms, pairs, loads, kit)
    whole = mismatch.irr_offsets(tuned.terms, mismatch.element_sigmas(block.sections, pairs, nodes, split=False),
                                 network, tuned.figures.f_lo, tuned.figures.f_hi)
    return [Check("irr_3sigma", "typ", whole.irr_db, IRR_3SIGMA_MIN, "min", "dB"),
            Check("leak_3sigma", "typ", single.worst_db, LEAK_MIN, "min", "dB")]


_WIRING = {}


def drawn_wiring(sizes):
    """The loop nodes' wiring that the generator draws for a section, once
    per record whatever its name."""
    from .layout import wiring

    key = replace(sizes, name="")
    if key not in _WIRING:
        _WIRING[key] = wiring.estimate(sizes)
    return _WIRING[key]


def loop_checks(block, figures=None, stop=False):
    """Least phase and gain margin of every section's common-mode loop over
    the points of the loop-gain bench, per corner and kind of section, and
    the largest Z error over the same points and the low end of the IBB range.

    The margin rows are held on the loop with the wiring that the generator
    draws, and the overshoot rows on the loop as the schematic has it, which
    is how the overshoot run read them. figures, where given, takes the
    schematic loop's least margins per corner. With stop, the corners end
    at the first that misses, fast first, where the margins are least.
    """
    from . import cm_loop, cm_model

    pins = cm_loop.block_pins(block, PIN_RANGE)
    ends = [low_end(sizes, block.iba_nom, block.ibb_nom) for sizes in block.sections]
    places = [place for place in MODEL_PM_HIGH if any(sizes.place == place for sizes in block.sections)]
    checks = []
    for corner in sorted(CORNERS, key=lambda name: name != "fast"):
        # kind by kind, the first section first, where a small candidate misses
        found = []
        for place in places:
            kind = [cm_model.margins(sizes, corner, block.bias, pins, wiring=drawn_wiring(sizes))
                    for sizes in block.sections if sizes.place == place]
            found += kind
            checks += [Check(f"cm_phase_margin_{place}", corner, min(item.phase_deg for item in kind),
                             PM_MIN[place], "min", "deg"),
                       Check(f"cm_gain_margin_{place}", corner, min(item.gain_db for item in kind),
                             GM_MIN[place], "min", "dB")]
            if stop and not all(check.met for check in checks):
                return checks
        plain = [cm_model.margins(sizes, corner, block.bias, pins, extra=extra)
                 for sizes, extra in zip(block.sections, ends)]
        checks += [Check("cm_overshoot_margin", corner, min(item.phase_deg for item in plain), OVERSHOOT_PM,
                         "min", "deg"),
                   Check("z_cm_error", corner, max(abs(item.error_v) for item in plain) * 1e3,
                         Z_ERROR_MAX * 1e3, "max", "mV")]
        if figures is not None:
            figures[f"loop_{corner}"] = (min(item.phase_deg for item in plain), min(item.gain_db for item in plain))
            figures[f"drawn_{corner}"] = (min(item.phase_deg for item in found), min(item.gain_db for item in found))
        if stop and not all(check.met for check in checks):
            break
    return checks


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Candidates are taken in the order of their area, and the first two that
# meet every constraint are the winner and the runner-up. Brute force, which
# evaluates every candidate and sorts the ones that pass, must give the same
# pair.

def ordered(candidates, area):
    keyed = []
    for candidate in candidates:
        try:
            keyed.append((area(candidate), candidate))
        except SizeError:
            continue
    keyed.sort(key=lambda item: (item[0], repr(item[1])))
    return keyed


def search(candidates, area, judge, wanted=2, batch=1, pool=None):
    """(passing evaluations, least area first, at most wanted; every evaluation in order).

    With a pool, batches of candidates in area order are judged at once and
    read back in order, which gives the same result as one at a time.
    """
    passing, seen = [], []
    listed = [candidate for _, candidate in ordered(candidates, area)]
    for start in range(0, len(listed), batch):
        chunk = listed[start:start + batch]
        results = list(pool.map(judge, chunk)) if pool else [judge(candidate) for candidate in chunk]
        for result in results:
            seen.append(result)
            if result.met:
                passing.append(result)
                if len(passing) == wanted:
                    return passing, seen
    return passing, seen


def brute_force(candidates, area, judge, wanted=2):
    passing = [(value, candidate, judge(candidate)) for value, candidate in ordered(candidates, area)]
    passing = [item for item in passing if item[2].met]
    return [result for _, _, result in passing[:wanted]]


def grid(request, values=None):
    values = values or GRID
    order = len(request["g"])
    for c0, degeneration, ibb, matching in itertools.product(values["c0"], values["degeneration_b"],
                                                              values["ibb_nom"], values["matching"]):
        if len(matching) != order:
            raise SizeError(f"matching scales {matching} do not fit {order} sections")
        yield Candidate(c0, degeneration, ibb, tuple(matching))


def _trim_key(arguments):
    request, candidate = arguments
    try:
        return electrical(candidate), trims(request, candidate)
    except (SizeError, model.ModelError, ValueError) as error:
        return electrical(candidate), SizeError(str(error))


def prepare(request, candidates, jobs=None):
    """Trims of every electrical key, spread over the cores."""
    import concurrent.futures
    import os

    keys = {}
    for candidate in candidates:
        keys.setdefault(electrical(candidate), candidate)
    missing = [candidate for key, candidate in keys.items() if key not in _TRIMS]
    from .tables import default_jobs

    jobs = jobs or max(1, min(len(missing), default_jobs()))
    if jobs > 1 and len(missing) > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(_trim_key, [(request, candidate) for candidate in missing]))
    else:
        found = [_trim_key((request, candidate)) for candidate in missing]
    for key, value in found:
        _TRIMS[key] = value
    return len(keys)


def _area_of(arguments):
    request, candidate = arguments
    try:
        return block_area(sized(request, candidate)).area
    except SizeError as error:
        return error


def _known(value):
    if isinstance(value, Exception):
        raise value
    return value


def _judge(request, candidate):
    return evaluate(request, candidate)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def predictions(evaluation):
    """Predicted figures of the winner per corner, as sizes.toml tables."""
    tables = {}
    for corner in CORNERS:
        tuned = evaluation.figures.get(f"fc50_{corner}")
        ends = evaluation.figures.get(f"range_{corner}")
        if tuned is None or ends is None:
            continue
        row = {"fc_mhz": tuned.figures.fc / 1e6, "bw_mhz": tuned.figures.bw / 1e6,
               "irr_min_db": irr_band(tuned.terms, tuned.figures),
               "idd_ma": supply_current(evaluation.block, tuned.iba, tuned.ibb) * 1e3,
               "iba_ua": tuned.iba * 1e6, "ibb_ua": tuned.ibb * 1e6,
               "fc_low_mhz": ends["low"][0].fc / 1e6, "fc_high_mhz": ends["high"][0].fc / 1e6,
               "irr_ends_db": min(ends["low"][1], ends["high"][1])}
        for check in evaluation.checks:
            if check.corner == corner and check.name == "z_cm_error":
                row["z_cm_error_mv"] = check.value
        if f"loop_{corner}" in evaluation.figures:
            row["pm_drawn_deg"], row["gm_drawn_db"] = evaluation.figures[f"drawn_{corner}"]
            row["pm_deg"], row["gm_db"] = evaluation.figures[f"loop_{corner}"]
        tables[f"predicted_{corner}"] = {key: float(f"{value:.6g}") for key, value in row.items()}
    return tables


def report(request, winner, runner_up, nearest, count, total):
    """Markdown text of the sizing report."""
    area = winner.area
    lines = [f"<!-- Generated by {GENERATOR} (bidpoly size). Do not edit. -->",
             f"# Sizing report of {request['name']}", "",
             f"Request: order {len(request['g'])} {request['proto']}, fc {request['fc'] / 1e6:g} MHz, "
             f"bw {request['bw'] / 1e6:g} MHz, prototype image rejection at the lower band edge "
             f"{request['irr_edge']:.1f} dB (at least {request['irr_db']:g} dB), least area.", "",
             f"{count} of {total} candidates were evaluated in order of area.", "",
             "## Winner", "", winner.candidate.label(), "",
              f"Nominal IBA {winner.block.iba_nom * 1e6:.3f} uA and IBB {winner.block.ibb_nom * 1e6:.3f} uA "
              f"put the model's fc at {request['fc'] / 1e6:g} MHz at typ.", "",
              "The block area is the widest section times the stacked heights, with the bias cell and "
              f"an estimate of {ROUTING_BAND:g} um of routing band between adjacent sections.", "",
              "| Part | Height (um) | Area (um2) |", "|---|---|---|"]
    for sizes, height in zip(winner.block.sections, area.heights):
        lines.append(f"| {sizes.name} | {height:.2f} | {height * area.width:.0f} |")
    lines += [f"| bias cell | {area.bias:.2f} | {area.bias * area.width:.0f} |",
              f"| routing (estimate) | {area.routing:.2f} | {area.routing * area.width:.0f} |",
              f"| block, {area.width:.2f} um wide | {area.height:.2f} | {area.area:.0f} |", ""]
    binding = winner.binding()
    lines += [f"Binding constraint: {binding.name} at {binding.corner}, {binding.value:.4g} {binding.unit} "
              f"against {binding.bound:.4g} ({binding.slack:+.1%} of the bound).", ""]
    if nearest:
        lines += ["The candidates of less area failed on: " + ", ".join(
            f"{item.candidate.label()} ({item.area.area:.0f} um2, {item.failed()})" for item in nearest) + ".", ""]
    if runner_up:
        binding = runner_up.binding()
        lines += ["## Runner-up", "", f"{runner_up.candidate.label()}: {runner_up.area.area:.0f} um2, "
                  f"binding {binding.name} at {binding.corner} ({binding.slack:+.1%}).", ""]
    lines += ["## Constraints of the winner", "", "```"]
    lines += [check.line() for check in winner.checks]
    lines += ["```", ""]
    lines += ["## Sections", "", "| Section | MIM per Z node | Units | Pair | Tail W/L, fingers | RE |",
              "|---|---|---|---|---|---|"]
    typ = model.kit_corner("typ")
    for sizes in winner.block.sections:
        for role, pair in sizes.pairs:
            lines.append(f"| {sizes.name} | {typ.array(sizes) * 1e15:.0f} fF | {sizes.cap_units} x "
                         f"{sizes.cap_side * 1e6:.3f} um | {role} | {pair.tail_w * 1e6:.2f} / "
                         f"{pair.tail_l * 1e6:.2f} um, {pair.tail_ng} | {typ.resistance(pair) / 1e3:.2f} kOhm |")
    lines += ["", "Each section's error pair is sized for the crossing below, taken on the MIM alone at IBA 10 uA and "
              "IBB 22 uA (section.compensate); the loop model's margins are in the constraints above.",
              "", "| Section | Sized crossing | Error pair W/L, fingers | Loads W/L, fingers | Input DC fed forward |",
              "|---|---|---|---|---|"]
    for sizes in winner.block.sections:
        lines.append(f"| {sizes.name} | {section.loop_unity(sizes, winner.block.bias) / 1e6:.1f} MHz | "
                     f"{sizes.cm_pair_w * 1e6:.2f} / {sizes.cm_pair_l * 1e6:.2f} um, {sizes.cm_pair_ng} | "
                     f"{sizes.load_w * 1e6:.2f} / {sizes.load_l * 1e6:.2f} um, {sizes.load_ng} | "
                     f"{sizes.dc_mid * 1e6:g} uA |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line: bidpoly size
# ----------------------------------------------------------------------------

def size_parser():
    parser = Parser(prog="bidpoly size", allow_abbrev=False,
                    description="Size a complex leapfrog filter for least area on the non-ideal model "
                                "and write its sizes record, schematics, netlist and testbenches.")
    parser.add_argument("--order", required=True, help="prototype order, 2 to 8")
    parser.add_argument("--proto", required=True, help="butterworth or chebyshev")
    parser.add_argument("--fc", required=True, help="centre frequency, e.g. 50MHz")
    parser.add_argument("--bw", required=True,
                        help="passband width, e.g. 22MHz (-3 dB for Butterworth, ripple band for Chebyshev)")
    parser.add_argument("--irr", required=True,
                        help="least prototype image rejection at the lower band edge, e.g. 35dB")
    parser.add_argument("--ripple", help="Chebyshev passband ripple, e.g. 0.5dB (at most 3dB)")
    parser.add_argument("--minimise", default="area", help="objective of the search (area)")
    parser.add_argument("--out", help="output folder (default build/lfORDER)")
    parser.add_argument("--jobs", help="worker processes of the search (default: every core)")
    return parser


def size_request(argv):
    arguments = size_parser().parse_args(argv)
    if arguments.minimise not in MINIMISE:
        raise RequestError(f"--minimise: '{arguments.minimise}' is not an objective "
                           f"(use {' or '.join(MINIMISE)})")
    order = whole(arguments.order, "--order")
    ripple = None if arguments.ripple is None else quantity(arguments.ripple, "ratio", "--ripple")
    g = synth.prototype(arguments.proto, order, ripple)
    fc = quantity(arguments.fc, "frequency", "--fc")
    bw = quantity(arguments.bw, "frequency", "--bw")
    irr = quantity(arguments.irr, "ratio", "--irr")
    jobs = None if arguments.jobs is None else whole(arguments.jobs, "--jobs")
    if jobs is not None and jobs < 1:
        raise RequestError(f"--jobs: {jobs} is below 1")
    out = Path(arguments.out if arguments.out is not None else f"build/lf{order}")
    if out.exists() and not out.is_dir():
        raise RequestError(f"--out: {out} exists and is not a folder")
    irr_edge = synth.check_request(arguments.proto, order, ripple, fc, bw, irr)
    return {"name": f"lf{order}", "order": order, "proto": arguments.proto, "ripple_db": ripple,
            "g": g, "fc": fc, "bw": bw, "irr_db": irr, "irr_edge": irr_edge, "out": out, "jobs": jobs}


def check_reach(request):
    """R6: refuse a request that G(I) cannot reach at the slow corner on the
    draft records, before any candidate is built."""
    stages = model.ladder_stages(request["g"], lf4.DRAFT_C0)
    model.check_reach(request["fc"], request["bw"], stages, model.kit_corner("slow"))


def run(request, values=None, progress=print):
    """The search of a request: (winner, runner-up, less-area failures, count, total, stages)."""
    stages = []
    start = time.perf_counter()

    def stage(name, text):
        stages.append((name, time.perf_counter() - start))
        progress(f"size: {name:<8} {text} ({stages[-1][1]:.1f} s)")

    from . import tables
    # the tables' lines go with the progress, so that stderr holds a refusal alone
    tables.load(list(CORNERS), progress=sys.stdout)
    stage("tables", f"device tables at {', '.join(CORNERS)}")

    candidates = list(grid(request, values))
    keys = prepare(request, candidates, request.get("jobs"))
    stage("trims", f"{keys} electrical candidates trimmed at typ (Ka, C_Z, bandwidth)")

    jobs = request.get("jobs") or tables.default_jobs()
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        areas = dict(zip(candidates, pool.map(_area_of, [(request, item) for item in candidates],
                                              chunksize=8)))
        area = lambda candidate: _known(areas[candidate])
        listed = ordered(candidates, area)
        stage("area", f"{len(listed)} of {len(candidates)} candidates drawn by the area model, "
                      f"{listed[0][0]:.0f} to {listed[-1][0]:.0f} um2" if listed
              else "no candidate can be drawn")
        if not listed:
            raise SizeError("no candidate can be drawn by the section generator")
        judge = functools.partial(_judge, request)
        passing, seen = search(candidates, area, judge, batch=jobs, pool=pool)
    count = len(seen)
    failures = [item for item in seen if not item.met]
    if not passing:
        counts = {}
        for item in failures:
            reason = item.failed().split(":")[0]
            counts[reason] = counts.get(reason, 0) + 1
        common = max(counts, key=counts.get)
        raise SizeError(f"no candidate meets every constraint; {counts[common]} of {len(failures)} "
                        f"fail on {common} (least area: {failures[0].candidate.label()}, {failures[0].failed()})")
    winner = passing[0]
    # the winner's own figures at every corner, without stopping at a miss
    winner = evaluate(request, winner.candidate, winner.block, stop=False)
    stage("search", f"{count} candidates evaluated, winner {winner.area.area:.0f} um2")
    runner_up = passing[1] if len(passing) > 1 else None
    nearest = [item for item in failures if item.area and item.area.area < winner.area.area][-3:]
    return winner, runner_up, nearest, count, len(candidates), stages


def write(request, winner, text):
    from . import benches, record, views

    out = request["out"]
    out.mkdir(parents=True, exist_ok=True)
    (out / record.FILE_NAME).unlink(missing_ok=True)
    tables = {"request": {"order": request["order"], "proto": request["proto"], "fc_hz": request["fc"],
                          "bw_hz": request["bw"], "irr_db": request["irr_db"], "minimise": "area"},
              "candidate": {"c0_f": winner.candidate.c0, "degeneration_b": winner.candidate.degeneration_b,
                            "ibb_nom_a": winner.candidate.ibb_nom, "matching": list(winner.candidate.matching)}}
    tables.update(predictions(winner))
    mapping = synth.map_filter(request["g"], request["fc"], request["bw"], winner.candidate.c0)
    (out / "synthesis.toml").write_text(synth.synthesis_toml(
        {"order": request["order"], "proto": request["proto"], "ripple_db": request["ripple_db"],
         "fc": request["fc"], "bw": request["bw"], "irr_db": request["irr_db"], "c0": winner.candidate.c0},
        request["g"], mapping, request["irr_edge"]))
    views.write_block(out, winner.block)
    benches.render_lf4(out / "benches", winner.block)
    # the sizes record last, so that a folder whose views failed reads as unsized
    record.write(winner.block, out / record.FILE_NAME, tables)
    (out / "report.md").write_text(text)
    return out


def size_main(argv=None):
    from . import record, tables
    try:
        request = size_request(argv)
        check_reach(request)
        winner, runner_up, nearest, count, total, stages = run(request)
        text = report(request, winner, runner_up, nearest, count, total)
    except (RequestError, model.ModelError) as error:
        print(f"bidpoly size: {error}", file=sys.stderr)
        return 2
    except tables.TablesError as error:
        print(f"bidpoly size: {error}", file=sys.stderr)
        return 1
    try:
        out = write(request, winner, text)
    except (OSError, RuntimeError, record.RecordError) as error:
        print(f"bidpoly size: {error}", file=sys.stderr)
        return 1
    binding = winner.binding()
    print(f"size: wrote {out}: {winner.area.area:.0f} um2, binding {binding.name} at {binding.corner}")
    return 0
