# ============================================================================
# model.py  Non-ideal model of the complex sections
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy

from . import balance, measure, section
from .common import s
from .cs1 import Bias as PinBias

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
TNOM      = 27.0

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "cs1.limits.toml"

# A request is held against G(I) at the slow corner with 30 % of G to spare.
# The check sees the capacitor array and the hand G(I) only. At the slow
# corner it gives the extracted cs1 a reach 27 % above the 75.5 MHz that cs1
# reached at the top of IBB, 19 % of it from device and wiring capacitance,
# the Metal4 shield under the plates among it (doc/model.rst).
REACH_MARGIN = 0.30

# Default sweep of figures(): from fc / 50 to 3 fc in 20001 points, about
# 7.5 kHz apart at 50 MHz, so the linear edge interpolation of measure is
# far finer than any figure quoted.
SWEEP_POINTS = 20001

ROLE_ORDER = ("loss", "output", "next", "prev", "cross")
COUPLING_ROLES = ("next", "prev", "output")



class ModelError(ValueError):
    """A model that cannot be evaluated, with a one-line message."""


class ReachError(ModelError):
    """A request that G(I) cannot reach at the slow corner."""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    """Passive values and temperature of one corner. Lengths in metres."""

    name:     str
    temp:     float             # C
    re_sheet: float             # rppd ohm per square at temp
    cap_area: float             # cap_cmim F/m2
    cap_edge: float = section.CMIM_EDGE
    c_wire:   float = 0.0       # layout capacitance added to each Z node

    @property
    def vt(self):
        return BOLTZMANN * (self.temp + KELVIN) / CHARGE

    def resistance(self, pair):
        """RE of a pair, both halves in series, from squares alone."""
        return 2.0 * self.re_sheet * pair.re_l / pair.re_w

    def array(self, sizes):
        """cap_cmim units on one Z node."""
        return sizes.cap_units * section.unit_capacitance(sizes.cap_side, self.cap_area, self.cap_edge)


def _product(text, where):
    """A corner parameter such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= balance.number(factor.strip())
        except balance.BalanceError as error:
            raise ModelError(f"{where}: {error}") from None
    return value


def _lib_parameter(path, lib, name):
    try:
        lines = balance.logical_lines(balance.read_text(path))
    except balance.BalanceError as error:
        raise ModelError(str(error)) from None
    body = balance.block(lines, ".lib", lib, ".endl")
    if body is None:
        raise ModelError(f"{path}: no .LIB {lib}")
    for _, line in body:
        match = re.fullmatch(rf"\.param\s+{re.escape(name)}=(\S+)",
                             balance.assignments(line), re.IGNORECASE)
        if match:
            return _product(match[1], f"{path}: {name} in {lib}")
    raise ModelError(f"{path}: no .param {name} in {lib}")


def _rppd_temperature(path):
    """tc1 and tc2 of the res_rppd model card."""
    try:
        lines = balance.logical_lines(balance.read_text(path))
    except balance.BalanceError as error:
        raise ModelError(str(error)) from None
    for _, line in lines:
        text = balance.assignments(line).lower()
        if text.startswith(".model res_rppd"):
            values = dict(re.findall(r"(\w+)=(\S+)", text))
            if "tc1" not in values or "tc2" not in values:
                raise ModelError(f"{path}: res_rppd has no tc1 or tc2")
            return (_product(values["tc1"], f"{path}: res_rppd tc1"),
                    _product(values["tc2"], f"{path}: res_rppd tc2"))
    raise ModelError(f"{path}: no .model res_rppd")


def kit_corner(name, limits=LIMITS_FILE, models=None, c_wire=0.0):
    """A corner of the limits file with rppd and cap_cmim from the kit's corner libraries.

    rppd takes the sheet resistance of its corner and the model card's tc1
    and tc2 from 27 C. cap_cmim takes the area value of its corner. Its
    temperature coefficient (3.6 ppm/K) is left out.
    """
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{limits}: {getattr(error, 'strerror', None) or error}") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if not found:
        known = ", ".join(str(corner.get("name")) for corner in corners)
        raise ModelError(f"{limits}: no corner '{name}' (corners are {known or 'none'})")
    entry = found[0]
    temp = entry.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)):
        raise ModelError(f"{limits}: corner '{name}' has no numeric temp")

    try:
        folder = Path(models) if models is not None else balance.models_folder()
    except balance.BalanceError as error:
        raise ModelError(str(error)) from None
    sheet = _lib_parameter(folder / "cornerRES.lib", f"res_{entry.get('res', 'typ')}", "rsh_rppd")
    area = _lib_parameter(folder / "cornerCAP.lib", f"cap_{entry.get('cap', 'typ')}", "cap_carea")
    tc1, tc2 = _rppd_temperature(folder / "resistors_mod.lib")
    rise = float(temp) - TNOM
    sheet *= 1.0 + tc1 * rise + tc2 * rise * rise

    # kit area values are F/um2
    return Corner(name=name, temp=float(temp), re_sheet=sheet, cap_area=area * 1e12,
                  c_wire=c_wire)


# ----------------------------------------------------------------------------
# Device values at a bias point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Npn:
    """One npn13G2 of a pair at its bias, and the capacitance on its emitter."""

    gm:   float
    go:   float
    beta: float
    cbe:  float
    cbc:  float
    ccs:  float
    ce:   float = 0.0


@dataclass(frozen=True)
class Point:
    """Small-signal values of one section at one corner and one pair of pin currents.

    npn holds (role, Npn) for every pair of the section. The load values
    are those of one PMOS load, which sits on one Z node.
    """

    corner:   Corner
    iba:      float
    ibb:      float
    npn:      tuple
    load_gds: float
    load_cdb: float

    def device(self, role):
        for name, device in self.npn:
            if name == role:
                return device
        raise ModelError(f"no npn values for the {role} pair at {self.corner.name}")


def tail_current(sizes, role, iba, ibb, bias=None):
    """Tail current of one side of a pair, by the W/L ratio to its master."""
    bias = bias or section.Bias()
    pair = sizes.pair(role)
    if role == "cross":
        pin, master_w = ibb, bias.master_b_w
    else:
        pin, master_w = iba, bias.master_a_w
    return pin * (pair.tail_w / pair.tail_l) / (master_w / bias.master_l)


def hand_point(sizes, corner, iba, ibb, *, beta, early, cje, tau_f, cbc, ccs,
               load_gds, load_cdb, ce=0.0, bias=None):
    """A Point from hand values: gm = I / VT, go = I / VA, Cbe = Cje + tau_f gm."""
    devices = []
    for role in sizes.roles():
        current = tail_current(sizes, role, iba, ibb, bias)
        gm = current / corner.vt
        devices.append((role, Npn(gm=gm, go=current / early, beta=beta, cbe=cje + tau_f * gm,
                                  cbc=cbc, ccs=ccs, ce=ce)))
    return Point(corner, iba, ibb, tuple(devices), load_gds, load_cdb)


# Z nodes and output pins sit at 1.6 V (architecture 3.5 and the bench loads)
Z_VOLTAGE = 1.6

# bisection steps on the table's Vgs axis, to well under 1 uV
VGS_STEPS = 40


def _gate_voltage(tables, corner, kind, w, l, vds, current):
    """Vgs at which the table's Id equals current, by bisection."""
    low, high = tables.SWEEP[kind]["vgs"][0], tables.SWEEP[kind]["vgs"][-1]
    if tables.mos(corner, kind, w, l, low, vds)["id"] > current \
            or tables.mos(corner, kind, w, l, high, vds)["id"] < current:
        raise ModelError(f"{kind} W = {w:g}, L = {l:g}: Id = {current:g} A lies outside the "
                         f"table's Vgs range at {corner}")
    for _ in range(VGS_STEPS):
        middle = (low + high) / 2.0
        if tables.mos(corner, kind, w, l, middle, vds)["id"] < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def from_tables(sizes, corner, iba, ibb, tables=None, bias=None, vz=Z_VOLTAGE):
    """A Point of one section from the device tables of bidpoly.tables.

    Every npn runs at its tail current, with its base and collector at vz, so
    that Vce is its own Vbe (two passes settle it). Its emitter carries the
    Cdb of its tail at Vds = vz - Vbe, with the tail's Vgs found from the
    table's Id. The PMOS load carries the tails of every collector on its
    node at Vsd = VDD - vz. RE's own capacitance and the finger count of the
    load are left out.
    """
    if tables is None:
        from . import tables
    section.check(sizes)
    model = section_model(sizes.place)
    name = corner.name if isinstance(corner, Corner) else corner
    record = corner if isinstance(corner, Corner) else kit_corner(name)
    try:
        vdd = tables.read_corners()[name].vdd
        devices = []
        for role in model.roles:
            pair = sizes.pair(role)
            current = tail_current(sizes, role, iba, ibb, bias)
            values = npn_self_biased(tables, name, current, sizes.nx)
            vce = values["vbe"]
            tail = finger_values(tables, name, "nmos", pair.tail_w, pair.tail_l, pair.tail_ng,
                                 vz - vce, current)
            devices.append((role, Npn(gm=values["gm"], go=values["go"], beta=values["beta"],
                                      cbe=values["cbe"], cbc=values["cbc"], ccs=values["ccs"],
                                      ce=tail["cdb"])))
        load_current = sum(tail_current(sizes, role, iba, ibb, bias) for role in model.collectors)
        load = finger_values(tables, name, "pmos", sizes.load_w, sizes.load_l, sizes.load_ng,
                             vdd - vz, load_current)
    except tables.TablesError as error:
        raise ModelError(f"{sizes.name} at {name}: {error}") from None
    return Point(record, iba, ibb, tuple(devices), load_gds=load["gds"], load_cdb=load["cdb"])


def npn_self_biased(tables, corner, current, nx):
    """npn table values with the collector on the base, so that Vce is the
    npn's own Vbe (two passes settle it)."""
    vce = 0.75
    for _ in range(2):
        values = tables.npn(corner, current, vce, nx)
        vce = values["vbe"]
    return values


# MOS table values that add up over fingers
EXTENSIVE = ("id", "gm", "gds", "cgg", "cgd", "cdd", "cdb")


def finger_values(tables, corner, kind, w, l, fingers, vds, current):
    """Table values of a MOS of several fingers at its drain current.

    The table's W axis is a finger's, so the device is looked up per finger
    and its extensive values are summed over the fingers.
    """
    share = current / fingers
    gate = _gate_voltage(tables, corner, kind, w / fingers, l, vds, share)
    values = dict(tables.mos(corner, kind, w / fingers, l, gate, vds))
    for name in EXTENSIVE:
        if name in values:
            values[name] = values[name] * fingers
    values["vgs"] = gate
    return values


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def _check_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0.0:
        raise ModelError(f"{what} = {value!r} is not a positive number")


def transconductance(current, re, vt, gm=None):
    """G = 2 i_c / v_d of a split-tail pair, with the npn's own gm in place of I / VT if given."""
    _check_positive(current, "tail current")
    _check_positive(re, "RE")
    _check_positive(vt, "VT")
    if gm is None:
        gm = current / vt
    _check_positive(gm, "npn gm")
    return 1.0 / (1.0 / gm + re / 2.0)


def tail_for(g, re, vt):
    """The tail current that gives G, or ReachError where 1/G is not above RE / 2."""
    _check_positive(g, "G")
    _check_positive(re, "RE")
    _check_positive(vt, "VT")
    headroom = 1.0 / g - re / 2.0
    if headroom <= 0.0:
        raise ReachError(f"G = {g * 1e6:.4g} uS is at or above the 2/RE ceiling of "
                         f"{2e6 / re:.4g} uS, so I = VT / (1/G - RE/2) would be negative")
    return vt / headroom


# ----------------------------------------------------------------------------
# Section: device values to model terms
# ----------------------------------------------------------------------------
# Everything is taken in the differential half circuit of one Z node. The
# pair's emitter sees RE / 2 to the virtual ground at the RE midpoint, and a
# node voltage v moves a collector current G v.

NPN_FIELDS = tuple(item.name for item in fields(Npn))
SHARED = ("gds_load", "cdb_load", "c_array", "c_wire")
TERMS = ("gm", "ka", "kb", "c", "rz", "tau_a", "tau_b", "tau_c")
SECTION_TERMS = ("gm", "ka", "kb", "c", "rz", "tau_a", "tau_b")
FIGURE_NAMES = ("wm0", "wc", "irr_wc_db")


def _term_symbols(suffix=""):
    symbols = {}
    for name in TERMS:
        if name.startswith("tau"):
            symbols[name] = sympy.Symbol(name + suffix, real=True)
        elif name == "ka":
            symbols[name] = sympy.Symbol(name + suffix, nonnegative=True)
        else:
            symbols[name] = sympy.Symbol(name + suffix, positive=True)
    return symbols


def closed_forms(t):
    """wm0, wc and IRR(wc) of one section from its terms.

    A and B are taken at the ideal centre w = Kb gm / C. The pole of the
    section is then p = -(1/R_Z + A Ka gm) / C + j B Kb gm / C, and
    wm0 = -Re p, wc = Im p. The Kb path's delay lowers the damping and the
    Ka path's delay raises the centre.
    """
    w = t["kb"] * t["gm"] / t["c"]
    real_a = 1 / (1 + (w * t["tau_a"]) ** 2)
    real_b = 1 / (1 + (w * t["tau_b"]) ** 2)
    wm0 = ((1 / t["rz"] + t["ka"] * t["gm"] * real_a)
           - t["kb"] * t["gm"] * w * t["tau_b"] * real_b) / t["c"]
    wc = (t["ka"] * t["gm"] * w * t["tau_a"] * real_a + t["kb"] * t["gm"] * real_b) / t["c"]
    irr = 10 * sympy.log(1 + 4 * wc ** 2 / wm0 ** 2) / sympy.log(10)
    return {"wm0": wm0, "wc": wc, "irr_wc_db": irr}


class SectionModel:
    """Symbols and expressions of one ladder place.

    Each Z node carries the collectors of its own loss and cross pairs and
    of the neighbours' coupling pairs, and the bases of every pair of its
    section (its own cross pair reads the other path, whose cross pair
    reads this node). The incoming coupling pairs are taken with this
    section's own coupling values, as section.feedforward_widths does.
    """

    def __init__(self, place):
        if place not in section.PLACES:
            raise ModelError(f"no ladder place {place!r}")
        self.place = place
        self.roles = tuple(role for role in ROLE_ORDER if role in section.PLACES[place])
        self.coupling = next(role for role in COUPLING_ROLES if role in self.roles)

        leaves = {}
        for role in self.roles:
            for quantity in NPN_FIELDS + ("re",):
                name = f"{quantity}_{role}"
                if quantity in ("go", "cbc", "ccs", "ce"):
                    leaves[name] = sympy.Symbol(name, nonnegative=True)
                else:
                    leaves[name] = sympy.Symbol(name, positive=True)
        for name in SHARED:
            leaves[name] = sympy.Symbol(name, nonnegative=True)
        self.leaves = leaves

        def leaf(quantity, role):
            return leaves[f"{quantity}_{role}"]

        half = {role: leaf("re", role) / 2 for role in self.roles}
        degeneration = {role: 1 + leaf("gm", role) * half[role] for role in self.roles}
        self.pair_g = {role: 1 / (1 / leaf("gm", role) + half[role]) for role in self.roles}

        def delay(role, bridged):
            # first-order term of the pair's G(s): Cbe is bootstrapped by the
            # emitter, the emitter capacitance works against it, and a Cbc
            # bridging two signal nodes feeds the base forward
            tau = half[role] * (leaf("cbe", role) - half[role] * leaf("gm", role) * leaf("ce", role)) \
                / degeneration[role]
            if bridged:
                tau += leaf("cbc", role) / self.pair_g[role]
            return tau

        collectors = [role for role in ("loss", "cross") if role in self.roles]
        collectors += [self.coupling] * len(section.INCOMING[place])
        conductance = leaves["gds_load"]
        capacitance = leaves["c_array"] + leaves["c_wire"] + leaves["cdb_load"]
        for role in collectors:
            conductance += leaf("go", role) / degeneration[role]
            capacitance += leaf("ccs", role) + (0 if role == "loss" else leaf("cbc", role))
        for role in self.roles:
            conductance += self.pair_g[role] / leaf("beta", role)
            capacitance += leaf("cbe", role) / degeneration[role] + (0 if role == "loss" else leaf("cbc", role))
        self.collectors = tuple(collectors)
        self.conductance = conductance

        gm = self.pair_g[self.coupling]
        self.terms = {
            "gm":    gm,
            "ka":    self.pair_g["loss"] / gm if "loss" in self.roles else sympy.Integer(0),
            "kb":    self.pair_g["cross"] / gm,
            "c":     capacitance,
            "rz":    1 / conductance,
            "tau_a": delay("loss", False) if "loss" in self.roles else sympy.Integer(0),
            "tau_b": delay("cross", True),
            "tau_c": delay(self.coupling, True),
        }

        self.term_symbols = _term_symbols()
        self.term_figures = closed_forms(self.term_symbols)
        substitution = {self.term_symbols[name]: self.terms[name] for name in TERMS}
        self.figures = {name: expression.subs(substitution)
                        for name, expression in self.term_figures.items()}

    # numeric functions, built on first use
    def _function(self, key, arguments, expression):
        cache = self.__dict__.setdefault("_functions", {})
        if key not in cache:
            cache[key] = sympy.lambdify(arguments, expression, "numpy")
        return cache[key]

    def leaf_names(self):
        return tuple(self.leaves)

    def evaluate(self, expression_key, values):
        """A term, figure or derivative at leaf values (a dict by leaf name)."""
        names = self.leaf_names()
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"{self.place} section: no value for {', '.join(missing)}")
        kind, name, *rest = expression_key
        if kind == "term":
            expression = self.terms[name]
        elif kind == "figure":
            expression = self.figures[name]
        elif kind == "pair_g":
            expression = self.pair_g[name]
        elif kind == "derivative":
            expression = sympy.diff(self.figures[name], self.leaves[rest[0]])
        else:
            raise ModelError(f"unknown expression {expression_key}")
        function = self._function(expression_key, [self.leaves[n] for n in names], expression)
        return float(function(*[values[n] for n in names]))


@lru_cache(maxsize=None)
def section_model(place):
    return SectionModel(place)


def _single_coupling(sizes):
    """The model gives every coupling and output pair of a section one G."""
    pairs = {role: sizes.pair(role) for role in COUPLING_ROLES if role in sizes.roles()}
    if len(set(pairs.values())) > 1:
        raise ModelError(f"{sizes.name}: coupling and output pairs differ "
                         f"({', '.join(pairs)}), and the model gives them one G")


def leaf_values(sizes, point):
    """Leaf values of one section at one point, by leaf name."""
    section.check(sizes)
    _single_coupling(sizes)
    model = section_model(sizes.place)
    corner = point.corner
    values = {}
    for role in model.roles:
        device = point.device(role)
        for quantity in NPN_FIELDS:
            value = getattr(device, quantity)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{sizes.name}: {role} npn {quantity} = {value!r} is not a number")
            if value < 0.0 or (value == 0.0 and quantity in ("gm", "beta")):
                raise ModelError(f"{sizes.name}: {role} npn {quantity} = {value!r} is out of range")
            values[f"{quantity}_{role}"] = float(value)
        values[f"re_{role}"] = corner.resistance(sizes.pair(role))
    values["gds_load"] = point.load_gds
    values["cdb_load"] = point.load_cdb
    values["c_array"] = corner.array(sizes)
    values["c_wire"] = corner.c_wire
    for name in SHARED:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0.0:
            raise ModelError(f"{sizes.name}: {name} = {value!r} is not a number of at least 0")
    return values


# ----------------------------------------------------------------------------
# Terms and closed forms of one section
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Terms:
    """Model terms of one section. rz is infinite and the delays zero in the ideal case."""

    gm:    float
    ka:    float
    kb:    float
    c:     float
    rz:    float = math.inf
    tau_a: float = 0.0
    tau_b: float = 0.0
    tau_c: float = 0.0

    def values(self):
        return {name: getattr(self, name) for name in TERMS}


def section_terms(sizes, point):
    model = section_model(sizes.place)
    values = leaf_values(sizes, point)
    return Terms(**{name: model.evaluate(("term", name), values) for name in TERMS})


def terms_from_mapping(mapping):
    """Ideal terms of a synth mapping: R_Z infinite, A = B = 1, C_Z = 0."""
    return tuple(Terms(gm=mapping.gm, ka=ka, kb=kb, c=c)
                 for ka, kb, c in zip(mapping.ka, mapping.kb, mapping.c))


@lru_cache(maxsize=None)
def _term_functions():
    symbols = _term_symbols()
    forms = closed_forms(symbols)
    arguments = [symbols[name] for name in SECTION_TERMS]
    functions = {name: sympy.lambdify(arguments, forms[name], "numpy") for name in FIGURE_NAMES}
    derivatives = {(name, term): sympy.lambdify(arguments, sympy.diff(forms[name], symbols[term]), "numpy")
                   for name in FIGURE_NAMES for term in SECTION_TERMS}
    return functions, derivatives


def section_figures(terms):
    """wm0 and wc in rad/s and IRR(wc) in dB of one section in isolation."""
    functions, _ = _term_functions()
    arguments = [getattr(terms, name) for name in SECTION_TERMS]
    with np.errstate(divide="ignore"):
        return {name: float(functions[name](*arguments)) for name in FIGURE_NAMES}


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------
# Returned as d figure / d ln x: relative for wm0 and wc (divided by the
# figure), in dB per unit relative change for IRR(wc).

def _normalise(figure, value, derivative, at):
    if figure == "irr_wc_db":
        return at * derivative
    return at * derivative / value


def term_sensitivities(terms):
    """Sensitivities of the section figures to the model terms."""
    _, derivatives = _term_functions()
    arguments = [getattr(terms, name) for name in SECTION_TERMS]
    figures = section_figures(terms)
    result = {}
    for figure in FIGURE_NAMES:
        result[figure] = {}
        for term in SECTION_TERMS:
            at = getattr(terms, term)
            if math.isinf(at):
                # d/d ln R_Z at infinite R_Z is zero for every figure
                result[figure][term] = 0.0
                continue
            derivative = float(derivatives[(figure, term)](*arguments))
            result[figure][term] = _normalise(figure, figures[figure], derivative, at)
    return result


def device_sensitivities(sizes, point):
    """Sensitivities of the section figures to every leaf of the device-level model."""
    model = section_model(sizes.place)
    values = leaf_values(sizes, point)
    result = {}
    for figure in FIGURE_NAMES:
        value = model.evaluate(("figure", figure), values)
        result[figure] = {}
        for name in model.leaf_names():
            derivative = model.evaluate(("derivative", figure, name), values)
            result[figure][name] = _normalise(figure, value, derivative, values[name])
    return result


# ----------------------------------------------------------------------------
# Response of the whole filter
# ----------------------------------------------------------------------------
# Section k integrates C_k s z_k = -(1/R_Z + A Ka gm) z_k + j B Kb gm z_k plus
# its couplings, with z = X_I + j X_Q. Couplings carry synth's signs, +gm from
# k into k+1 and -gm from k+1 into k. A unit input current enters section 1,
# and the output pair of the last section reads it with G = gm, so that the
# ideal case is synth.response term for term.

@lru_cache(maxsize=None)
def filter_model(order):
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ModelError(f"order {order!r} is not a positive whole number")
    symbols = [_term_symbols(f"_{k}") for k in range(1, order + 1)]

    def path(k, delay):
        return 1 / (1 + s * symbols[k][delay])

    matrix = sympy.zeros(order, order)
    for k, t in enumerate(symbols):
        matrix[k, k] = (t["c"] * s + 1 / t["rz"] + path(k, "tau_a") * t["ka"] * t["gm"]
                        - sympy.I * path(k, "tau_b") * t["kb"] * t["gm"])
        if k > 0:
            matrix[k, k - 1] = -path(k - 1, "tau_c") * symbols[k - 1]["gm"]
        if k < order - 1:
            matrix[k, k + 1] = path(k + 1, "tau_c") * symbols[k + 1]["gm"]
    output = path(order - 1, "tau_c") * symbols[-1]["gm"]

    arguments = [s] + [t[name] for t in symbols for name in TERMS]
    entries = {(row, column): sympy.lambdify(arguments, matrix[row, column], "numpy")
               for row in range(order) for column in range(order) if matrix[row, column] != 0}
    return {"symbols": symbols, "matrix": matrix, "output": output,
            "entries": entries, "gain": sympy.lambdify(arguments, output, "numpy")}


def transfer(order):
    """H(s) of the whole filter as a sympy expression in the term symbols."""
    model = filter_model(order)
    source = sympy.zeros(order, 1)
    source[0] = 1
    states = model["matrix"].LUsolve(source)
    return model["output"] * states[order - 1]


def _check_terms(terms):
    terms = tuple(terms)
    if not terms:
        raise ModelError("no sections")
    for k, t in enumerate(terms, start=1):
        if not isinstance(t, Terms):
            raise ModelError(f"section {k}: not a Terms record")
        for name in TERMS:
            value = getattr(t, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"section {k}: {name} = {value!r} is not a number")
        for name in ("gm", "c", "rz"):
            if not getattr(t, name) > 0.0:
                raise ModelError(f"section {k}: {name} = {getattr(t, name)!r} is not positive")
        if t.ka < 0.0 or not math.isfinite(t.ka) or not t.kb > 0.0 or not math.isfinite(t.kb):
            raise ModelError(f"section {k}: ka {t.ka!r} or kb {t.kb!r} is out of range")
    return terms


def response(terms, f):
    """Output over input current at f in Hz, either sign, as synth.response."""
    terms = _check_terms(terms)
    model = filter_model(len(terms))
    frequency = np.asarray(f, dtype=float)
    flat = frequency.reshape(-1)
    laplace = 2j * np.pi * flat
    arguments = [getattr(t, name) for t in terms for name in TERMS]
    n = len(terms)
    system = np.zeros((flat.size, n, n), dtype=complex)
    with np.errstate(divide="ignore"):
        for (row, column), entry in model["entries"].items():
            system[:, row, column] = entry(laplace, *arguments)
        gain = np.broadcast_to(model["gain"](laplace, *arguments), flat.shape)
    source = np.zeros((flat.size, n, 1), dtype=complex)
    source[:, 0, 0] = 1.0
    states = np.linalg.solve(system, source)[..., 0]
    return (gain * states[:, n - 1]).reshape(frequency.shape)


@dataclass(frozen=True)
class Figures:
    fc:        float
    bw:        float
    f_lo:      float
    f_hi:      float
    irr_fc_db: float


def figures(terms, frequency=None):
    """fc and -3 dB bandwidth by measure's edge rule, and IRR at fc, of the whole filter."""
    terms = _check_terms(terms)
    if frequency is None:
        centre = max(t.kb * t.gm / t.c for t in terms) / (2.0 * math.pi)
        frequency = np.linspace(centre / 50.0, 3.0 * centre, SWEEP_POINTS)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or np.any(np.diff(frequency) <= 0.0) \
            or frequency[0] <= 0.0:
        raise ModelError("the sweep must be positive and increasing, with 3 points or more")

    response_db = measure.to_db(np.abs(response(terms, frequency)))
    edges = measure.band_edges(frequency, response_db)
    if edges is None:
        raise ModelError(f"no -3 dB edges between {frequency[0]:g} and {frequency[-1]:g} Hz")
    f_lo, f_hi = edges
    fc = (f_lo + f_hi) / 2.0
    wanted, image = np.abs(response(terms, np.array([fc, -fc])))
    return Figures(fc=fc, bw=f_hi - f_lo, f_lo=f_lo, f_hi=f_hi,
                   irr_fc_db=float(20.0 * np.log10(wanted / image)))


# ----------------------------------------------------------------------------
# Filters of sized sections
# ----------------------------------------------------------------------------

def cs1_stages(sizes=None):
    """cs1 as a one-section filter. A single section with Ka = 1 is the g = 1 case."""
    return ((sizes or section.CS1, 1.0),)


def ladder_stages(g, c0):
    """Sections of section.lf4_section for prototype values g at unit capacitance c0."""
    values = tuple(float(value) for value in g)
    if len(values) < 2:
        raise ModelError("a ladder has 2 sections or more")
    places = ["first"] + ["inner"] * (len(values) - 2) + ["last"]
    return tuple((section.lf4_section(place, value, c0, name=f"s{k}"), value)
                 for k, (place, value) in enumerate(zip(places, values), start=1))


def filter_terms(stages, points):
    """Terms of every section from its sizes and its Point."""
    if len(stages) != len(points):
        raise ModelError(f"{len(stages)} sections but {len(points)} points")
    return tuple(section_terms(sizes, point) for (sizes, _), point in zip(stages, points))


# ----------------------------------------------------------------------------
# Reach of a request at the slow corner
# ----------------------------------------------------------------------------

def _mhz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


def _z_capacitance(sizes, corner, point):
    if point is None:
        return corner.array(sizes) + corner.c_wire
    return section_terms(sizes, point).c


def check_reach(fc, bw, stages, corner, iba_max=None, ibb_max=None, bias=None,
                margin=REACH_MARGIN, points=None):
    """Refuse an fc or bw that G(I) cannot reach at corner with margin.

    Every section needs a cross-coupling G = 2 pi fc C_k and a coupling G =
    pi bw C_k / g_k, with C_k the Z-node capacitance at the corner (the array
    and c_wire, or the model's full C where points are given). Each need,
    raised by the margin, must lie below the 2/RE ceiling of its pair, and
    the tail current that it takes, I = VT / (1/G - RE/2), must come from a
    pin current within the top of the datasheet range. Returns the pin
    currents that the request needs, with the margin.
    """
    for value, what in ((fc, "fc"), (bw, "bw")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0.0:
            raise ReachError(f"{what} {value!r} is not a positive frequency")
    if not isinstance(margin, (int, float)) or not 0.0 <= margin < 1.0:
        raise ModelError(f"margin {margin!r} must lie from 0 up to 1")
    pins = PinBias()
    iba_max = pins.iba_max if iba_max is None else iba_max
    ibb_max = pins.ibb_max if ibb_max is None else ibb_max
    points = points or (None,) * len(stages)
    if len(points) != len(stages):
        raise ModelError(f"{len(stages)} sections but {len(points)} points")

    vt = corner.vt
    needs = {"iba": 0.0, "ibb": 0.0}
    for (sizes, g), point in zip(stages, points):
        section.check(sizes)
        _single_coupling(sizes)
        _check_positive(g, f"{sizes.name}: g")
        capacitance = _z_capacitance(sizes, corner, point)
        coupling = next(role for role in COUPLING_ROLES if role in sizes.roles())
        asks = (("fc", fc, "cross", "ibb", ibb_max, 2.0 * math.pi * fc * capacitance),
                ("bw", bw, coupling, "iba", iba_max, math.pi * bw * capacitance / g))
        for what, value, role, pin, top, need in asks:
            re = corner.resistance(sizes.pair(role))
            wanted = need * (1.0 + margin)
            try:
                tail = tail_for(wanted, re, vt)
            except ReachError as error:
                raise ReachError(
                    f"{what} {_mhz(value)} needs G = {need * 1e6:.4g} uS on the {sizes.name} "
                    f"{role} pair at the {corner.name} corner, and with the {margin:.0%} margin "
                    f"{error}") from None
            ratio = tail_current(sizes, role, 1.0, 1.0, bias)
            current = tail / ratio
            if current > top:
                # the need is proportional to the request
                reach = transconductance(top * ratio, re, vt) / (1.0 + margin) / need * value
                raise ReachError(
                    f"{what} {_mhz(value)} needs {pin.upper()} = {current * 1e6:.4g} uA at the "
                    f"{corner.name} corner with the {margin:.0%} margin, above the top of its "
                    f"range ({top * 1e6:.4g} uA); {what} reaches {_mhz(reach)} there")
            needs[pin] = max(needs[pin], current)
    return needs
