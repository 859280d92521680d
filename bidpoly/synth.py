# ============================================================================
# synth.py  LC prototype, leapfrog diagram and complex mapping
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
import sympy

from .common import RequestError, s

GENERATOR = "bidpoly.synth"

KINDS     = ("butterworth", "chebyshev")
ORDER_MIN = 2
ORDER_MAX = 8

# Ripple is capped at the usual table range. Far above it coth() rounds to 1
# in double precision and the recurrence divides by zero.
RIPPLE_MAX_DB = 3.0

class SynthError(RequestError):
    """A bad request, with a one-line message."""


# ----------------------------------------------------------------------------
# Prototypes
# ----------------------------------------------------------------------------

class Prototype(tuple):
    """g1 to gn of a low-pass prototype with g0 = 1 at the source.

    load is g(n+1) in the usual convention: the load resistance when gn is a
    shunt capacitor (odd n), the load conductance when gn is a series inductor
    (even n). Either way the last integrator of the leapfrog diagram loses
    1 / load of its own state.
    """

    def __new__(cls, values, load=1.0, kind=None, ripple_db=None):
        prototype = super().__new__(cls, values)
        prototype.load = load
        prototype.kind = kind
        prototype.ripple_db = ripple_db
        return prototype


def check_prototype(kind, order, ripple_db=None):
    if kind not in KINDS:
        raise SynthError(f"unknown prototype '{kind}' (use {' or '.join(KINDS)})")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)):
        raise SynthError(f"order '{order}' is not a whole number")
    if not ORDER_MIN <= order <= ORDER_MAX:
        raise SynthError(f"order {order} is out of range ({ORDER_MIN} to {ORDER_MAX})")
    if kind == "butterworth":
        if ripple_db is not None:
            raise SynthError("a Butterworth prototype takes no ripple")
        return
    if ripple_db is None:
        raise SynthError("a Chebyshev prototype needs a ripple in dB")
    if not _finite(ripple_db) or ripple_db <= 0.0:
        raise SynthError(f"ripple {ripple_db} dB is not a positive number")
    if ripple_db > RIPPLE_MAX_DB:
        raise SynthError(f"ripple {ripple_db:g} dB is above {RIPPLE_MAX_DB:g} dB")


def prototype(kind, order, ripple_db=None):
    """Element values g1 to gn of the doubly terminated low-pass ladder.

    Butterworth is g_k = 2 sin((2k - 1) pi / 2n) between equal terminations.
    Chebyshev uses the usual recurrence on a_k = sin((2k - 1) pi / 2n) and
    b_k = gamma^2 + sin^2(k pi / n). Its odd orders have equal terminations.
    Its even orders have none, so the load comes back as coth^2(beta / 4),
    a conductance (the ladder ends in a series inductor), and the mapping
    turns it into the last section's Ka.
    """
    check_prototype(kind, order, ripple_db)
    n = int(order)
    a = [math.sin((2 * k - 1) * math.pi / (2 * n)) for k in range(1, n + 1)]

    if kind == "butterworth":
        return Prototype([2.0 * value for value in a], 1.0, kind, None)

    beta = math.log(1.0 / math.tanh(ripple_db * math.log(10.0) / 40.0))
    gamma = math.sinh(beta / (2 * n))
    b = [gamma ** 2 + math.sin(k * math.pi / n) ** 2 for k in range(1, n + 1)]
    g = [2.0 * a[0] / gamma]
    for k in range(1, n):
        g.append(4.0 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    load = 1.0 if n % 2 else 1.0 / math.tanh(beta / 4.0) ** 2
    return Prototype(g, load, kind, ripple_db)


def _load(g, load):
    return getattr(g, "load", 1.0) if load is None else load


def _finite(value):
    try:
        return math.isfinite(value)
    except TypeError:
        return False


# ----------------------------------------------------------------------------
# Ladder and leapfrog transfer functions
# ----------------------------------------------------------------------------
# Both give the last state per unit source current, with a 1 ohm source: the
# load voltage for odd n and the load current for even n.

def _exact(value):
    """Floats enter sympy as exact binary fractions, so that cancel() is exact."""
    if isinstance(value, sympy.Basic):
        return value
    return sympy.Rational(value)


def _symbolic(g, load):
    values = [_exact(value) for value in g]
    if not values:
        raise SynthError("empty prototype")
    return values, _exact(_load(g, load))


def ladder_transfer(g, load=None):
    """Shunt g1 first, series g2, and so on, from the chain matrix of the ladder."""
    values, last = _symbolic(g, load)
    n = len(values)
    chain = sympy.Matrix([[1, 1], [0, 1]])
    for k, value in enumerate(values):
        if k % 2 == 0:
            chain = chain * sympy.Matrix([[1, 0], [value * s, 1]])
        else:
            chain = chain * sympy.Matrix([[1, value * s], [0, 1]])

    # g(n+1) is a resistance after a shunt capacitor, a conductance after a series inductor
    r_load = last if n % 2 else 1 / last
    load_current = 1 / (chain[0, 0] * r_load + chain[0, 1])
    state = r_load * load_current if n % 2 else load_current
    return sympy.cancel(state)


def leapfrog_transfer(g, load=None):
    """The n integrators g_k s X_k = X(k-1) - X(k+1) - Ka_k X_k, X0 the input."""
    values, last = _symbolic(g, load)
    n = len(values)
    ka = [0] * n
    ka[0] += 1
    ka[-1] += 1 / last

    matrix = sympy.zeros(n, n)
    for k in range(n):
        matrix[k, k] = values[k] * s + ka[k]
        if k > 0:
            matrix[k, k - 1] = -1
        if k < n - 1:
            matrix[k, k + 1] = 1
    source = sympy.zeros(n, 1)
    source[0] = 1
    states = matrix.LUsolve(source)
    return sympy.cancel(states[n - 1])


# ----------------------------------------------------------------------------
# Complex mapping
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coupling:
    """gm from the state of section source into section target, indices from 0."""

    source: int
    target: int
    sign:   int
    gm:     float


@dataclass(frozen=True)
class Mapping:
    """Ideal-gm complex filter. Tuples hold one entry per section, index 0 first."""

    g:         tuple
    load:      float
    fc:        float
    bw:        float
    c0:        float
    w0:        float
    wc:        float
    gm:        float
    c:         tuple
    ka:        tuple
    kb:        tuple
    couplings: tuple

    @property
    def order(self):
        return len(self.g)

    def wm0(self):
        return tuple(wm0(ka, self.gm, c) for ka, c in zip(self.ka, self.c))

    def wc_sections(self):
        return tuple(wc_of(kb, self.gm, c) for kb, c in zip(self.kb, self.c))

    def irr_wc_db(self):
        return tuple(irr_wc_db(ka, kb) for ka, kb in zip(self.ka, self.kb))


def _positive(value, what):
    if not _finite(value) or value <= 0.0:
        raise SynthError(f"{what} {value} is not a positive number")


def map_filter(g, fc, bw, c0, load=None):
    """Map every integrator of the leapfrog diagram to a first-order complex section.

    w0 = pi bw is half the passband width, gm = w0 c0 is the G = 2 i_c / v_d
    of every coupling pair, and section k holds C_k = g_k c0 on each Z node
    with a cross-coupling Kb_k gm = wc C_k. Ka is the termination seen by the
    integrator: the unit source on the first, 1 / g(n+1) on the last.
    """
    values = tuple(float(value) for value in g)
    if not values:
        raise SynthError("empty prototype")
    for k, value in enumerate(values, start=1):
        _positive(value, f"g{k}")
    last = float(_load(g, load))
    _positive(last, "load")
    _positive(fc, "fc")
    _positive(bw, "bw")
    _positive(c0, "c0")

    n = len(values)
    w0 = math.pi * bw
    wc = 2.0 * math.pi * fc
    gm = w0 * c0
    c = tuple(value * c0 for value in values)
    ka = [0.0] * n
    ka[0] += 1.0
    ka[-1] += 1.0 / last
    kb = tuple(wc * capacitance / gm for capacitance in c)

    couplings = []
    for k in range(n - 1):
        couplings.append(Coupling(k, k + 1, +1, gm))
        couplings.append(Coupling(k + 1, k, -1, gm))

    return Mapping(g=values, load=last, fc=float(fc), bw=float(bw), c0=float(c0),
                   w0=w0, wc=wc, gm=gm, c=c, ka=tuple(ka), kb=kb,
                   couplings=tuple(couplings))


# ----------------------------------------------------------------------------
# Closed forms of one section
# ----------------------------------------------------------------------------

def _any_symbolic(*values):
    return any(isinstance(value, sympy.Basic) for value in values)


def section_matrix(ka, kb, gm, c):
    """d/dt of (X_I, X_Q). The I node gets -Kb gm X_Q, the Q node +Kb gm X_I."""
    rows = [[-ka * gm / c, -kb * gm / c],
            [kb * gm / c, -ka * gm / c]]
    if _any_symbolic(ka, kb, gm, c):
        return sympy.Matrix(rows)
    return np.array(rows, dtype=float)


def wm0(ka, gm, c):
    return ka * gm / c


def wc_of(kb, gm, c):
    return kb * gm / c


def irr_wc_db(ka, kb):
    """IRR of one section at its own centre, infinite for a lossless section."""
    if _any_symbolic(ka, kb):
        return 10 * sympy.log(1 + 4 * kb ** 2 / ka ** 2) / sympy.log(10)
    if ka == 0:
        return math.inf
    return 10.0 * math.log10(1.0 + 4.0 * kb ** 2 / ka ** 2)


# ----------------------------------------------------------------------------
# Response of the mapped filter
# ----------------------------------------------------------------------------
# States are interleaved (I1, Q1, I2, Q2, ...). The input current enters the
# Z nodes of section 1 and the output pair of section n has G = gm.

def state_matrix(mapping):
    n = mapping.order
    matrix = np.zeros((2 * n, 2 * n))
    for k in range(n):
        matrix[2 * k:2 * k + 2, 2 * k:2 * k + 2] = section_matrix(
            mapping.ka[k], mapping.kb[k], mapping.gm, mapping.c[k])
    for coupling in mapping.couplings:
        gain = coupling.sign * coupling.gm / mapping.c[coupling.target]
        for path in range(2):
            matrix[2 * coupling.target + path, 2 * coupling.source + path] += gain
    return matrix


def response(mapping, f):
    """Output over input current of the complex filter at f in Hz, either sign.

    The input is the complex exponential at f, I = 1 and Q = -j as phasors,
    and the output is the positive-frequency part (Y_I + j Y_Q) / 2.
    """
    frequency = np.asarray(f, dtype=float)
    n = mapping.order
    matrix = state_matrix(mapping)
    drive = np.zeros(2 * n, dtype=complex)
    drive[0] = 1.0 / mapping.c[0]
    drive[1] = -1j / mapping.c[0]

    flat = frequency.reshape(-1)
    system = 2j * np.pi * flat[:, None, None] * np.eye(2 * n) - matrix
    states = np.linalg.solve(system, np.broadcast_to(drive, (flat.size, 2 * n))[..., None])[..., 0]
    output = mapping.gm * (states[:, 2 * n - 2] + 1j * states[:, 2 * n - 1]) / 2.0
    return output.reshape(frequency.shape)


def image_rejection_db(mapping, f):
    """|H(f)| / |H(-f)| in dB, with the wanted band at +f."""
    frequency = np.asarray(f, dtype=float)
    wanted = np.abs(response(mapping, frequency))
    image = np.abs(response(mapping, -frequency))
    return 20.0 * np.log10(wanted / image)


# ----------------------------------------------------------------------------
# Request checks
# ----------------------------------------------------------------------------

def _check_band(fc, bw):
    _positive(fc, "fc")
    _positive(bw, "bw")
    if bw >= 2.0 * fc:
        raise SynthError(f"bw {_mhz(bw)} is not below 2 fc ({_mhz(2.0 * fc)})")


def _mhz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


def prototype_irr_db(kind, order, ripple_db, fc, bw):
    """Image rejection of the ideal filter at the lower band edge fc - bw/2.

    bw is the prototype's own band edge: the -3 dB width of a Butterworth, the
    ripple width of a Chebyshev.
    """
    g = prototype(kind, order, ripple_db)
    _check_band(fc, bw)
    # the ratio does not depend on c0
    mapping = map_filter(g, fc, bw, 1e-12)
    return float(image_rejection_db(mapping, [fc - bw / 2.0])[0])


def bandwidth_limit(kind, order, ripple_db, fc, irr_db, steps=60):
    """The bw at which prototype_irr_db falls to irr_db, by bisection."""
    low, high = 0.0, 2.0 * fc
    for _ in range(steps):
        middle = (low + high) / 2.0
        if middle > 0.0 and prototype_irr_db(kind, order, ripple_db, fc, middle) >= irr_db:
            low = middle
        else:
            high = middle
    return low


def check_request(kind, order, ripple_db, fc, bw, irr_db):
    """Refuse a request whose prototype alone cannot give irr_db. Returns the IRR."""
    prototype(kind, order, ripple_db)
    _check_band(fc, bw)
    _positive(irr_db, "irr")
    irr = prototype_irr_db(kind, order, ripple_db, fc, bw)
    if irr < irr_db:
        limit = bandwidth_limit(kind, order, ripple_db, fc, irr_db)
        raise SynthError(
            f"bw {_mhz(bw)} gives only {irr:.1f} dB prototype image rejection at the "
            f"lower band edge ({_mhz(fc - bw / 2.0)}), below --irr {irr_db:g} dB; "
            f"bw must stay under {_mhz(limit)}")
    return irr


# ----------------------------------------------------------------------------
# synthesis.toml
# ----------------------------------------------------------------------------

def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    value = float(value) + 0.0
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return repr(value)


def _table(lines, header, rows):
    lines.append(header)
    width = max(len(key) for key, _ in rows)
    for key, value in rows:
        lines.append(f"{key:<{width}} = {_toml(value)}")
    lines.append("")


def synthesis_toml(request, g, mapping, irr_edge):
    lines = [
        f"# Generated by {GENERATOR} (bidpoly size). Do not edit.",
        "# Prototype and complex mapping with ideal gm. The sized block is in sizes.toml.",
        "",
    ]

    rows = [("order", request["order"]), ("proto", request["proto"])]
    if request["ripple_db"] is not None:
        rows.append(("ripple_db", request["ripple_db"]))
    rows += [("fc_hz", request["fc"]), ("bw_hz", request["bw"]),
             ("irr_db", request["irr_db"]), ("c0_f", request["c0"])]
    _table(lines, "[request]", rows)

    _table(lines, "[prototype]", [
        ("g",                 list(g)),
        ("load",              mapping.load),
        ("irr_lower_edge_db", irr_edge),
        ("lower_edge_hz",     mapping.fc - mapping.bw / 2.0),
    ])

    _table(lines, "[mapping]", [
        ("w0_rad_s",    mapping.w0),
        ("wc_rad_s",    mapping.wc),
        ("gm_s",        mapping.gm),
        ("output_gm_s", mapping.gm),
    ])

    for k in range(mapping.order):
        matrix = section_matrix(mapping.ka[k], mapping.kb[k], mapping.gm, mapping.c[k])
        _table(lines, "[[section]]", [
            ("k",             k + 1),
            ("g",             mapping.g[k]),
            ("c_f",           mapping.c[k]),
            ("ka",            mapping.ka[k]),
            ("kb",            mapping.kb[k]),
            ("loss_gm_s",     mapping.ka[k] * mapping.gm),
            ("cross_gm_s",    mapping.kb[k] * mapping.gm),
            ("wm0_rad_s",     wm0(mapping.ka[k], mapping.gm, mapping.c[k])),
            ("wc_rad_s",      wc_of(mapping.kb[k], mapping.gm, mapping.c[k])),
            ("irr_wc_db",     irr_wc_db(mapping.ka[k], mapping.kb[k])),
            ("matrix_per_s",  matrix.tolist()),
        ])

    for coupling in mapping.couplings:
        _table(lines, "[[coupling]]", [
            ("source", coupling.source + 1),
            ("target", coupling.target + 1),
            ("sign",   coupling.sign),
            ("gm_s",   coupling.gm),
        ])

    return "\n".join(lines)
