# ============================================================================
# section.py  Sizes record of a complex section and its circuit
# ============================================================================

import math
from dataclasses import dataclass, fields, replace

from .netlist import Circuit

PATHS = ("I", "Q")
SIDES = ("P", "N")

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# ----------------------------------------------------------------------------
# Pairs by place in the ladder
# ----------------------------------------------------------------------------
# loss reads its own Z and drives it, output drives the output pins, next and
# prev drive the neighbouring sections' Z nodes, cross reads the other path.
# Every pair but cross runs on IBA.

ROLES = {
    # role     name  bias
    "loss":   ("KA", "GA"),
    "output": ("OU", "GA"),
    "next":   ("NX", "GA"),
    "prev":   ("PV", "GA"),
    "cross":  ("KB", "GB"),
}

PLACES = {
    "single": ("loss", "output", "cross"),
    "first":  ("loss", "next", "cross"),
    "inner":  ("prev", "next", "cross"),
    "last":   ("prev", "loss", "output", "cross"),
}

# pairs of the neighbours whose collectors land on this section's Z nodes
INCOMING = {
    "single": (),
    "first":  ("prev",),
    "inner":  ("next", "prev"),
    "last":   ("next",),
}

# the common-mode loop senses the RE midpoint of the first of these present
SENSE = ("loss", "next", "prev")


@dataclass(frozen=True)
class Pair:
    """One split-tail npn pair. Lengths in metres, re_* one half of RE."""

    re_w:    float
    re_l:    float
    tail_w:  float
    tail_l:  float = 8e-6
    tail_ng: int   = 1


@dataclass(frozen=True)
class Sizes:
    """Everything that the circuit and the layout of one section are built from.

    MOS widths are the total over ng fingers. Load and mirror ratios are
    widths over widths of the same length.
    """

    name:        str   = "cs1"
    place:       str   = "single"
    nx:          int   = 1
    cap_units:   int   = 4
    cap_side:    float = 12.9e-6
    pairs:       tuple = ()

    # PMOS loads and their master, load_ratio = one load over the whole master
    load_w:      float = 8e-6
    load_l:      float = 1e-6
    load_ng:     int   = 2
    load_ratio:  float = 1.0

    # common-mode error pair, its tail halves and the NMOS and PMOS mirrors
    cm_pair_w:   float = 30e-6
    cm_pair_l:   float = 0.5e-6
    cm_pair_ng:  int   = 6
    cm_tail_w:   float = 32e-6
    cm_tail_l:   float = 2e-6
    cm_tail_ng:  int   = 4
    cm_mirror_w: float = 2e-6
    cm_mirror_l: float = 1e-6
    cm_mirror_ng: int  = 2
    cm_gain:     float = 1.25
    cm_pmos_w:   float = 4e-6

    # input DC at the middle of its range, fed forward to the loads
    dc_mid:      float = 5e-6

    # IBA tail width of the neighbours' coupling pairs that land on one Z
    # node, at the tails' length; 0 takes this section's own coupling pair
    incoming_w:  float = 0.0

    # VBP master of the error pair's tail and its NMOS copies
    vbp_w:       float = 8e-6
    vbp_l:       float = 2e-6
    vbp_a_w:     float = 2e-6
    vbp_b_w:     float = 8e-6
    vbp_b_ng:    int   = 2
    vbp_r_w:     float = 4e-6

    def pair(self, role):
        for name, pair in self.pairs:
            if name == role:
                return pair
        raise KeyError(role)

    def roles(self):
        return tuple(name for name, _ in self.pairs)


@dataclass(frozen=True)
class Bias:
    """Masters of the block, placed once: IBA, IBB, the NREF diode and RREF."""

    master_a_w:  float = 16e-6
    master_b_w:  float = 32e-6
    master_b_ng: int   = 8
    master_l:    float = 8e-6
    nref_w:      float = 8e-6
    nref_l:      float = 2e-6
    rref_w:      float = 1e-6
    rref_l:      float = 2e-6
    iref:        float = 10e-6


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a number, not {value!r}")
    if value <= 0.0:
        raise ValueError(f"{what} = {value:g} must be above 0")


def _whole(value, what, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{what} = {value} is below {minimum}")


def check(sizes):
    """Refuse a record that no section can be built from, with a one-line error."""
    if not isinstance(sizes, Sizes):
        raise ValueError(f"a section is built from a Sizes record, not {type(sizes).__name__}")
    if sizes.place not in PLACES:
        raise ValueError(f"{sizes.name}: no ladder place {sizes.place!r}; "
                         f"places are {', '.join(PLACES)}")
    roles = sizes.roles()
    if len(set(roles)) != len(roles):
        raise ValueError(f"{sizes.name}: a pair role is given twice in {roles}")
    if set(roles) != set(PLACES[sizes.place]):
        wanted = ", ".join(PLACES[sizes.place])
        raise ValueError(f"{sizes.name}: pairs {', '.join(roles) or 'none'} fit no ladder place; "
                         f"a {sizes.place} section has {wanted}")
    _whole(sizes.nx, f"{sizes.name}: nx")
    _whole(sizes.cap_units, f"{sizes.name}: cap_units")
    for item in fields(sizes):
        value = getattr(sizes, item.name)
        if item.type is float and item.name in ("dc_mid", "incoming_w"):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise ValueError(f"{sizes.name}: {item.name} = {value!r} must be a number of at least 0")
        elif item.type is float:
            _positive(value, f"{sizes.name}: {item.name}")
        elif item.type is int:
            _whole(value, f"{sizes.name}: {item.name}")
    for role, pair in sizes.pairs:
        if not isinstance(pair, Pair):
            raise ValueError(f"{sizes.name}: pair {role} is not a Pair record")
        for name in ("re_w", "re_l", "tail_w", "tail_l"):
            _positive(getattr(pair, name), f"{sizes.name}: {role}.{name}")
        _whole(pair.tail_ng, f"{sizes.name}: {role}.tail_ng")
    for name in ("load_ng", "cm_tail_ng"):
        if getattr(sizes, name) % 2:
            raise ValueError(f"{sizes.name}: {name} = {getattr(sizes, name)} must be even, "
                             "because each side holds half")
    return sizes


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def z_node(path, side):
    return f"Z{path}{side}"


def other(path):
    return "Q" if path == "I" else "I"


def flip(side):
    return "N" if side == "P" else "P"


def ports(sizes):
    """Pins of one section, in order."""
    check(sizes)
    names = [z_node(path, side) for path in PATHS for side in SIDES]
    for role, prefix in (("next", "N"), ("prev", "P"), ("output", "O")):
        if role in sizes.roles():
            names += [f"{prefix}{path}{side}" for path in PATHS for side in SIDES]
    return names + ["GA", "GB", "GR", "VREF", "VDD", "VSS"]


def feedforward_widths(sizes):
    """Widths per side of the NMOS that feed each load's DC to the master.

    Each Z node's load supplies the tails of the pairs whose collectors land
    on it: its own loss and cross pairs and the neighbours' coupling pairs,
    taken from incoming_w or else at the size of this section's own. The
    master carries 1 / ratio of that, half from each side.
    """
    roles = sizes.roles()
    iba_w = sizes.pair("loss").tail_w if "loss" in roles else 0.0
    if INCOMING[sizes.place]:
        coupling = sizes.pair("next" if "next" in roles else "prev")
        iba_w += sizes.incoming_w or len(INCOMING[sizes.place]) * coupling.tail_w
    ibb_w = sizes.pair("cross").tail_w
    scale = 1.0 / (2 * sizes.load_ratio)
    return iba_w * scale, ibb_w * scale


def build(sizes, bias=None):
    """Flat circuit of one section, with the pins of ports()."""
    check(sizes)
    bias = bias or Bias()
    circuit = Circuit(sizes.name, ports(sizes))
    add = circuit.add
    roles = sizes.roles()
    sense = next(role for role in SENSE if role in roles)
    ff_a_w, ff_b_w = (_grid(width) for width in feedforward_widths(sizes))
    ff_r_w = _grid(sizes.dc_mid / sizes.load_ratio / 2 / (bias.iref / bias.nref_w)) if sizes.dc_mid else 0.0

    for path in PATHS:
        for side in SIDES:
            z = z_node(path, side)

            # pairs, each transistor with its RE half and its tail
            for role in roles:
                pair = sizes.pair(role)
                tag, gate = ROLES[role]
                if role == "cross":
                    # the Q path's bases cross, which places the passband at +f
                    base = z_node(other(path), side if path == "I" else flip(side))
                else:
                    base = z
                collector = {"loss": z, "cross": z, "output": f"O{path}{side}",
                             "next": f"N{path}{side}", "prev": f"P{path}{side}"}[role]
                emitter = f"E{tag}{path}{side}"
                add(f"Q{tag}{path}{side}", "npn13G2",
                    {"C": collector, "B": base, "E": emitter, "S": "VSS"}, Nx=sizes.nx)
                add(f"R{tag}{path}{side}", "rppd", {"P": emitter, "M": f"M{tag}{path}"},
                    w=pair.re_w, l=pair.re_l, body="VSS")
                add(f"M{tag}{path}{side}", NMOS, {"D": emitter, "G": gate, "S": "VSS", "B": "VSS"},
                    w=pair.tail_w, l=pair.tail_l, ng=pair.tail_ng)

            # load and the integrating capacitor units, Z on the Metal5 bottom plate
            add(f"MPL{path}{side}", PMOS, {"D": z, "G": f"PG{path}", "S": "VDD", "B": "VDD"},
                w=sizes.load_w, l=sizes.load_l, ng=sizes.load_ng)
            for unit in range(1, sizes.cap_units + 1):
                add(f"C{path}{side}{unit}", "cap_cmim", {"c0": "VSS", "c1": z},
                    w=sizes.cap_side, l=sizes.cap_side)

            # load master half and its feedforward from the tail mirrors
            add(f"MP0{path}{side}", PMOS, {"D": f"PG{path}", "G": f"PG{path}", "S": "VDD", "B": "VDD"},
                w=_grid(sizes.load_w / sizes.load_ratio / 2), l=sizes.load_l, ng=1)
            loss_l = sizes.pair("cross").tail_l
            add(f"MFA{path}{side}", NMOS, {"D": f"PG{path}", "G": "GA", "S": "VSS", "B": "VSS"},
                w=ff_a_w, l=loss_l, ng=1)
            add(f"MFB{path}{side}", NMOS, {"D": f"PG{path}", "G": "GB", "S": "VSS", "B": "VSS"},
                w=ff_b_w, l=loss_l, ng=1)
            if ff_r_w > 0:
                add(f"MFR{path}{side}", NMOS, {"D": f"PG{path}", "G": "GR", "S": "VSS", "B": "VSS"},
                    w=ff_r_w, l=bias.nref_l, ng=1)

            # error pair tail half and the VBP master quarter with its copies
            add(f"MPT{path}{side}", PMOS, {"D": f"CS{path}", "G": "VBP", "S": "VDD", "B": "VDD"},
                w=sizes.cm_tail_w / 2, l=sizes.cm_tail_l, ng=sizes.cm_tail_ng // 2)
            quarter = f"{path}{side}"
            add(f"MPC{quarter}", PMOS, {"D": "VBP", "G": "VBP", "S": "VDD", "B": "VDD"},
                w=sizes.vbp_w, l=sizes.vbp_l, ng=1)
            add(f"MTA{quarter}", NMOS, {"D": "VBP", "G": "GA", "S": "VSS", "B": "VSS"},
                w=sizes.vbp_a_w, l=sizes.pair(sense).tail_l, ng=1)
            add(f"MTB{quarter}", NMOS, {"D": "VBP", "G": "GB", "S": "VSS", "B": "VSS"},
                w=sizes.vbp_b_w, l=sizes.pair("cross").tail_l, ng=sizes.vbp_b_ng)
            add(f"MTR{quarter}", NMOS, {"D": "VBP", "G": "GR", "S": "VSS", "B": "VSS"},
                w=sizes.vbp_r_w, l=bias.nref_l, ng=1)

        # common-mode error amplifier on the path axis: sense at an RE midpoint
        sense_tag = ROLES[sense][0]
        fingers = sizes.cm_mirror_ng
        mirror = {"w": sizes.cm_mirror_w, "l": sizes.cm_mirror_l, "ng": fingers}
        gained = {"w": _grid(sizes.cm_mirror_w * sizes.cm_gain), "l": sizes.cm_mirror_l, "ng": fingers}
        add(f"MPE{path}1", PMOS, {"D": f"NE{path}", "G": f"M{sense_tag}{path}", "S": f"CS{path}", "B": "VDD"},
            w=sizes.cm_pair_w, l=sizes.cm_pair_l, ng=sizes.cm_pair_ng)
        add(f"MPE{path}2", PMOS, {"D": f"ND{path}", "G": "VREF", "S": f"CS{path}", "B": "VDD"},
            w=sizes.cm_pair_w, l=sizes.cm_pair_l, ng=sizes.cm_pair_ng)
        add(f"MNE{path}1", NMOS, {"D": f"NE{path}", "G": f"NE{path}", "S": "VSS", "B": "VSS"}, **mirror)
        add(f"MNE{path}2", NMOS, {"D": f"PG{path}", "G": f"NE{path}", "S": "VSS", "B": "VSS"}, **gained)
        add(f"MNE{path}3", NMOS, {"D": f"ND{path}", "G": f"ND{path}", "S": "VSS", "B": "VSS"}, **mirror)
        add(f"MNE{path}4", NMOS, {"D": f"PD{path}", "G": f"ND{path}", "S": "VSS", "B": "VSS"}, **mirror)
        add(f"MPD{path}1", PMOS, {"D": f"PD{path}", "G": f"PD{path}", "S": "VDD", "B": "VDD"},
            w=sizes.cm_pmos_w, l=sizes.cm_mirror_l, ng=fingers)
        add(f"MPD{path}2", PMOS, {"D": f"PG{path}", "G": f"PD{path}", "S": "VDD", "B": "VDD"},
            w=_grid(sizes.cm_pmos_w * sizes.cm_gain), l=sizes.cm_mirror_l, ng=fingers)
    return circuit


def build_bias(bias=None, circuit=None):
    """Masters of IBA and IBB, the NREF diode and the IREF resistor, in halves."""
    bias = bias or Bias()
    circuit = circuit or Circuit("bias", ["IBA", "IBB", "IREF", "NREF", "VSS"])
    add = circuit.add
    for half in ("L", "R"):
        add(f"MNA{half}", NMOS, {"D": "IBA", "G": "IBA", "S": "VSS", "B": "VSS"},
            w=bias.master_a_w / 2, l=bias.master_l, ng=1)
        add(f"MNB{half}", NMOS, {"D": "IBB", "G": "IBB", "S": "VSS", "B": "VSS"},
            w=bias.master_b_w / 2, l=bias.master_l, ng=bias.master_b_ng // 2)
        add(f"MNR{half}", NMOS, {"D": "NREF", "G": "NREF", "S": "VSS", "B": "VSS"},
            w=bias.nref_w / 2, l=bias.nref_l, ng=1)
    add("RREFA", "rppd", {"P": "IREF", "M": "RMID"}, w=bias.rref_w, l=bias.rref_l, body="VSS")
    add("RREFB", "rppd", {"P": "RMID", "M": "NREF"}, w=bias.rref_w, l=bias.rref_l, body="VSS")
    return circuit


BLOCK_NETS = {"ZIP": "IIP", "ZIN": "IIN", "ZQP": "IQP", "ZQN": "IQN",
              "GA": "IBA", "GB": "IBB", "GR": "NREF", "VREF": "IREF"}

BLOCK_PORTS = ["IIP", "IIN", "IQP", "IQN", "OIP", "OIN", "OQP", "OQN",
               "IBA", "IBB", "IREF", "VDD", "VSS"]


def build_block(sizes, bias=None):
    """A single section with the bias masters, as the flat cell of a block."""
    check(sizes)
    if sizes.place != "single":
        raise ValueError(f"{sizes.name}: a block is built from a single section, not a {sizes.place} one")
    section = build(sizes, bias)
    block = Circuit(sizes.name, list(BLOCK_PORTS))
    for device in section.devices:
        pins = {pin: BLOCK_NETS.get(net, net) for pin, net in device.pins.items()}
        block.add(device.name, device.model, pins, **device.params)
    build_bias(bias, block)
    return block


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# cs1 starts from RE I0 = 0.7 VT at fc = 50 MHz for the IBA pairs and from the
# slow-corner 70 MHz point for the Kb pair.

KA_PAIR = Pair(re_w=1e-6, re_l=14e-6, tail_w=4e-6)
KB_PAIR = Pair(re_w=2e-6, re_l=5e-6, tail_w=16e-6, tail_ng=4)

CS1_DRAFT = Sizes(name="cs1", place="single",
                  pairs=(("loss", KA_PAIR), ("output", KA_PAIR), ("cross", KB_PAIR)))


def unit_capacitance(side, area=None, edge=None):
    """cap_cmim of one square unit, from the kit's typical area and edge values
    or from those of another corner."""
    area = CMIM_AREA if area is None else area
    edge = CMIM_EDGE if edge is None else edge
    return area * side * side + edge * 4 * side


CMIM_AREA = 1.5e-3      # F/m2, cap_carea of the kit's cap_typ
CMIM_EDGE = 4e-11       # F/m, CJSW of the kit's cmim_core


# least load finger before a load takes four fingers
LOAD_FINGER_MIN = 2e-6


def lf4_section(place, g, c0=0.7e-12, name=None):
    """A section of lf4 for prototype value g at unit capacitance c0.

    A Z node holds g c0 in the fewest units no larger than cs1's, each unit
    made square to the capacitance. The loss and coupling G is w0 c0 in every
    section and the cross-coupling G is wc g c0, so against cs1 (1 pF per Z
    node) the IBA tails scale by c0 and the Kb tails by g c0, and RE shortens
    by the same factors. Loads and the error pair's tail copies follow the
    DC that each Z node carries.
    """
    _positive(g, "prototype value g")
    _positive(c0, "c0")
    target = g * c0
    units = max(1, math.ceil(target / unit_capacitance(CS1.cap_side) - 1e-9))
    each = target / units
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * each)) / (2 * CMIM_AREA)
    side = round(side / 5e-9) * 5e-9
    reference = CS1.cap_units * unit_capacitance(CS1.cap_side)
    scale_a, scale_b = c0 / reference, target / reference
    pair_a = Pair(re_w=KA_PAIR.re_w, re_l=_grid(KA_PAIR.re_l / scale_a),
                  tail_w=_grid(KA_PAIR.tail_w * scale_a))
    ng = max(1, round(KB_PAIR.tail_ng * scale_b))
    pair_b = Pair(re_w=KB_PAIR.re_w, re_l=_grid(KB_PAIR.re_l / scale_b),
                  tail_w=_grid(KB_PAIR.tail_w * scale_b), tail_ng=ng)
    pairs = tuple((role, pair_b if role == "cross" else pair_a) for role in PLACES[place])
    draft = Sizes(name=name or f"lf4_{place}", place=place, cap_units=units, cap_side=side, pairs=pairs)
    ff_a, ff_b = feedforward_widths(draft)
    cs1_a, cs1_b = feedforward_widths(CS1)
    load = (ff_a + ff_b) / (cs1_a + cs1_b)
    # only the first section carries the input pins' DC; a narrow load gets
    # four fingers, so that its drain bus is long enough to take its column
    load_w = _grid(CS1.load_w * load)
    sized = replace(draft, load_w=load_w, load_ng=2 if load_w >= 2 * LOAD_FINGER_MIN else 4,
                    vbp_a_w=_grid(CS1.vbp_a_w * ff_a / cs1_a), vbp_b_w=_grid(CS1.vbp_b_w * ff_b / cs1_b),
                    vbp_b_ng=max(1, round(CS1.vbp_b_ng * ff_b / cs1_b)),
                    dc_mid=CS1.dc_mid if place in INPUT_PLACES else 0.0)
    return compensate(sized)


def _grid(value):
    """Round a length in metres onto the 10 nm grid, never to zero."""
    return max(10e-9, round(value / 10e-9) * 10e-9)


# ----------------------------------------------------------------------------
# Common-mode loop compensation
# ----------------------------------------------------------------------------
# The loop integrates on the Z capacitance. An error-pair device of
# transconductance gm moves each Z node's load current by
# cm_gain load_ratio gm per volt at the sense, so the loop crosses unity at
# cm_gain load_ratio gm / (2 pi C_Z). Every section is sized for its crossing
# at the nominal IBA and IBB at typ, from its own MIM capacitance per Z node,
# so the layout's wiring only lowers it. CM_UNITY leaves the loads' gate pole
# and the sense node's pole at the lowest IBA above the crossing.
#
# The same gm sets the loop's DC error: a residual current I at a Z node
# needs I / (cm_gain load_ratio gm) at the sense, which is I / (2 pi f C_Z)
# for a crossing at f. The margin rows leave no room to raise f for that, so
# a section with a small C_Z that takes the input pins' DC shows the larger
# error.
#
# gm comes from an EKV fit of one sg13_hv_pmos at L = 0.5 um, typ, 2 to 50 uA
# and W = 1.5 to 48 um, within 5 % of ngspice: gm = I / (n VT) 2 / (1 + sqrt(1 + 4 IC))
# with IC = I L / (I_spec W).

CM_UNITY      = 30e6
NOMINAL_IBA   = 10e-6
NOMINAL_IBB   = 22e-6
VT_TYP        = 0.02585
PMOS_SLOPE    = 1.24
PMOS_SPEC     = 69e-9
CM_PAIR_L     = 0.5e-6
CM_FINGER     = 2e-6
CM_FINGER_MIN = 0.5e-6

INPUT_PLACES = ("single", "first")


def z_capacitance(sizes):
    """MIM capacitance of one Z node in the sizes record."""
    return sizes.cap_units * unit_capacitance(sizes.cap_side)


def error_current(sizes, bias=None, iba=NOMINAL_IBA, ibb=NOMINAL_IBB):
    """Drain current of one error-pair device at the given pin currents.

    The tail of each path copies VBP, which the four quarters' NMOS draw
    from IBA, IBB and the NREF diode at the masters' lengths.
    """
    bias = bias or Bias()
    vbp = 4 * (iba * sizes.vbp_a_w / bias.master_a_w + ibb * sizes.vbp_b_w / bias.master_b_w
               + bias.iref * sizes.vbp_r_w / bias.nref_w)
    return vbp * sizes.cm_tail_w / (4 * sizes.vbp_w) / 2


def pmos_gm(current, width, length=CM_PAIR_L):
    """Transconductance of an sg13_hv_pmos at typ from the EKV fit."""
    inversion = current * length / (PMOS_SPEC * width)
    return current / (PMOS_SLOPE * VT_TYP) * 2 / (1 + math.sqrt(1 + 4 * inversion))


def loop_unity(sizes, bias=None):
    """Unity-gain frequency of the loop at the nominal point, from the MIM alone."""
    gm = pmos_gm(error_current(sizes, bias), sizes.cm_pair_w, sizes.cm_pair_l)
    return sizes.cm_gain * sizes.load_ratio * gm / (2 * math.pi * z_capacitance(sizes))


def compensate(sizes, bias=None, unity=CM_UNITY):
    """The record with its error pair sized for a loop crossing at unity."""
    check(sizes)
    current = error_current(sizes, bias)
    needed = 2 * math.pi * unity * z_capacitance(sizes) / (sizes.cm_gain * sizes.load_ratio)
    strength = needed * PMOS_SLOPE * VT_TYP / current
    if strength >= 1:
        raise ValueError(f"{sizes.name}: the error pair needs {needed * 1e6:.1f} uS, more than "
                         f"{current * 1e6:.1f} uA gives in weak inversion")
    inversion = ((2 / strength - 1) ** 2 - 1) / 4
    width = current * CM_PAIR_L / (PMOS_SPEC * inversion)
    # an even count of at least six leaves sources at both ends for the tail
    # and two inner source regions where the short fingers' gate via can land
    fingers = max(6, 2 * round(width / (2 * CM_FINGER)))
    length = CM_PAIR_L
    if width < fingers * CM_FINGER_MIN:
        # a weak pair keeps its W / L on longer fingers of the least width
        length = _grid(CM_PAIR_L * fingers * CM_FINGER_MIN / width)
        width = fingers * CM_FINGER_MIN
    return replace(sizes, cm_pair_w=_grid(width / fingers) * fingers, cm_pair_l=length,
                   cm_pair_ng=fingers)


CS1 = compensate(CS1_DRAFT)
