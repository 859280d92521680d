# ============================================================================
# mismatch.py  I/Q mismatch model and image rejection at 3 sigma
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balance, measure, model, section

PATHS = ("I", "Q")
KINDS = ("c", "loss", "cross", "next", "prev", "output")

# every kind but the Z capacitance is a pair of that role
PAIR_KINDS = KINDS[1:]

BAND_POINTS = 201
SIGMAS = 3.0

# the fc search on a common scale of IBA and IBB
SCALE_STEPS     = 12
SCALE_TOLERANCE = 1e-5

MOS_FILE  = "sg13g2_moshv_mismatch.lib"
MOS_MODEL = "sg13g2_moshv_mod_mismatch.lib"
RES_FILE  = "resistors_mod_mismatch.lib"
CAP_FILE  = "capacitors_mod_mismatch.lib"
HBT_FILE  = "sg13g2_hbt_mod_mismatch.lib"

MM_SWITCH = "(mm_ok!=1?0:1)"


class MismatchError(ValueError):
    """A mismatch figure that cannot be made, with a one-line message."""


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    """Local variation of one MOS kind, as the kit draws it per instance."""

    vt:   float     # V um, threshold sigma times sqrt(W L)
    beta: float     # um, relative mobility sigma times sqrt(W L)
    dw:   float     # m, width sigma
    dl:   float     # m, length sigma


@dataclass(frozen=True)
class Coefficients:
    nmos:      Mos
    pmos:      Mos
    rsh:       float    # um, relative rppd sheet sigma times sqrt(W L)
    rw:        float    # um^1.5, rppd width sigma times sqrt(L)
    rl:        float    # um^1.5, rppd length sigma times sqrt(W)
    rdraw:     float    # mean of the kit's rppd draws, in sigmas
    contact:   float    # ohm m, rppd end resistance times W
    roffset:   float    # m, width the rppd subcircuit adds before the model
    cmim:      float    # um, relative cap_cmim sigma times sqrt(area)
    npn_area:  float    # relative npn13G2 area sigma, any Nx


def _lines(path):
    # the kit's HBT library holds a Latin-1 micro sign in a comment
    try:
        text = Path(path).read_bytes().decode("utf-8", errors="replace")
    except OSError as error:
        raise MismatchError(f"{path}: cannot read ({error.strerror or error})") from None
    return balance.logical_lines(text)


def _number(text, where):
    try:
        return balance.number(text.strip())
    except balance.BalanceError as error:
        raise MismatchError(f"{where}: {error}") from None


def _compact(text):
    return re.sub(r"\s+", "", text).lower()


def _subcircuit(path, name):
    body = balance.block(_lines(path), ".subckt", name.lower(), ".ends")
    if body is None:
        raise MismatchError(f"{path}: no .subckt {name}")
    return " ".join(line for _, line in body)


def _quoted(text, name):
    """Every quoted value given to name in text, compacted."""
    return [_compact(value) for value in
            re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*'([^']*)'", text, re.IGNORECASE)]


def _plain(text, name, where):
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s']+)", text, re.IGNORECASE)
    if match is None:
        raise MismatchError(f"{where}: no {name}")
    return _number(match[1], f"{where}: {name}")


def _mos(folder, kind):
    prefix = f"sg13g2_hv_{kind}"
    device = f"sg13_hv_{kind}"
    parameters = {}
    for _, line in _lines(folder / MOS_FILE):
        match = re.fullmatch(r"\.param\s+(\w+)=(\S+)", balance.assignments(line), re.IGNORECASE)
        if match:
            parameters[match[1].lower()] = match[2]
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        key = f"{prefix}_{name}_mm"
        if key not in parameters:
            raise MismatchError(f"{folder / MOS_FILE}: no .param {key}")
        values[name] = _number(parameters[key], f"{folder / MOS_FILE}: {key}")

    # the draws must scale as this model reads them, in every branch of the subcircuit
    text = _subcircuit(folder / MOS_MODEL, device)
    wanted = {
        "delvto": f"agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),{MM_SWITCH})",
        "factuo": f"agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),{MM_SWITCH})",
        "w":      f"agauss(w,{prefix}_dw_mm,{MM_SWITCH})",
        "l":      f"agauss(l,{prefix}_dl_mm,{MM_SWITCH})",
    }
    for name, form in wanted.items():
        found = _quoted(text, name)
        if not found or any(value != form for value in found):
            shown = next((value for value in found if value != form), "nothing")
            raise MismatchError(f"{folder / MOS_MODEL}: {device} draws {name} as {shown}, "
                                f"not {form}")
    return Mos(vt=values["delvto"], beta=values["factuo"], dw=values["dw"], dl=values["dl"])


def _draw(text, name, where):
    """Mean and sigma of a gauss(nominal, relative, switch) draw."""
    found = _quoted(text, name)
    if len(found) != 1:
        raise MismatchError(f"{where}: {len(found)} draws of {name}, not one")
    match = re.fullmatch(rf"gauss\(([^,]+),([^,]+),{re.escape(MM_SWITCH)}\)", found[0])
    if match is None:
        raise MismatchError(f"{where}: {name} is drawn as {found[0]}, not gauss(nominal, relative, switch)")
    nominal = _number(match[1], f"{where}: {name}")
    return nominal, nominal * _number(match[2], f"{where}: {name}")


def _rppd(folder):
    path = folder / RES_FILE
    where = f"{path}: rppd"
    text = _subcircuit(path, "rppd")
    if not re.search(r"(?<![\w.])sw_mman\s*=\s*1(?![\w.])", text, re.IGNORECASE):
        raise MismatchError(f"{where}: mismatch is not switched on (sw_mman=1)")
    draws = [_draw(text, f"nsmm_{name}", where) for name in ("rsh", "w", "l")]
    means = {mean for mean, _ in draws}
    if len(means) != 1:
        raise MismatchError(f"{where}: the nsmm draws have different means {sorted(means)}")
    spread = [sigma for _, sigma in draws]
    offset = re.search(r"(?<![\w.])weff\s*=\s*w\s*\+\s*(\S+)", text, re.IGNORECASE)
    if offset is None:
        raise MismatchError(f"{where}: no weff = w + offset")
    card = text[text.lower().find(".model res_rppd"):] if ".model res_rppd" in text.lower() else ""
    if not card:
        raise MismatchError(f"{where}: no .model res_rppd inside the subcircuit")
    return dict(rsh=_plain(card, "smm_rsh", where) * 1e-2 * spread[0],
                rw=_plain(card, "smm_w", where) * spread[1],
                rl=_plain(card, "smm_l", where) * spread[2],
                rdraw=means.pop(),
                contact=_plain(text, "rzspec", where),
                roffset=_number(offset[1], f"{where}: weff"))


def _cmim(folder):
    path = folder / CAP_FILE
    text = _subcircuit(path, "cap_cmim")
    found = _quoted(text, "cap_carea_mm")
    match = re.fullmatch(rf"agauss\(1,([^,]+),{re.escape(MM_SWITCH)}\)", found[0]) if len(found) == 1 else None
    if match is None:
        raise MismatchError(f"{path}: cap_cmim has no single cap_carea_mm = agauss(1, sigma, switch)")
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in _compact(text):
        raise MismatchError(f"{path}: cap_cmim does not scale its draw by 1 / sqrt(area in um2)")
    return _number(match[1], f"{path}: cap_carea_mm")


def _npn(folder):
    path = folder / HBT_FILE
    text = _subcircuit(path, "npn13G2")
    found = _quoted(text, "qarea")
    match = re.fullmatch(rf"agauss\(1,([^,]+),{re.escape(MM_SWITCH)}\)", found[0]) if len(found) == 1 else None
    if match is None or "area=qarea" not in _compact(text):
        raise MismatchError(f"{path}: npn13G2 has no single area = qarea = agauss(1, sigma, switch)")
    return _number(match[1], f"{path}: qarea")


def coefficients(models=None):
    """The kit's local variation of hv MOS, rppd, cap_cmim and npn13G2, from its model files."""
    if models is None:
        try:
            models = balance.models_folder()
        except balance.BalanceError as error:
            raise MismatchError(str(error)) from None
    folder = Path(models)
    return Coefficients(nmos=_mos(folder, "nmos"), pmos=_mos(folder, "pmos"), **_rppd(folder),
                        cmim=_cmim(folder), npn_area=_npn(folder))


# ----------------------------------------------------------------------------
# Device and pair sigmas
# ----------------------------------------------------------------------------

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0.0:
        raise MismatchError(f"{what} = {value!r} is not a positive number")
    return float(value)


def tail_sigma(w, l, gm_over_id, kind="nmos", kit=None):
    """Relative sigma of the drain current of one MOS at a fixed gate voltage."""
    kit = kit or coefficients()
    if kind not in ("nmos", "pmos"):
        raise MismatchError(f"no MOS kind {kind!r}; kinds are nmos, pmos")
    device = getattr(kit, kind)
    w, l = _positive(w, "W"), _positive(l, "L")
    ratio = _positive(gm_over_id, "gm / Id")
    area = w * l * 1e12
    return math.sqrt((ratio * device.vt) ** 2 / area + device.beta ** 2 / area
                     + (device.dw / w) ** 2 + (device.dl / l) ** 2)


def resistor_sigma(w, l, kit=None, sheet=None):
    """Relative sigma of one rppd. Its end contacts do not vary, so a sheet
    resistance, where given, dilutes the sigma by their share."""
    kit = kit or coefficients()
    w, l = _positive(w, "rppd W"), _positive(l, "rppd L")
    width = (w + kit.roffset) * 1e6
    length = l * 1e6
    sigma = math.sqrt(kit.rsh ** 2 / (width * length) + (kit.rw / width) ** 2 / length
                      + (kit.rl / length) ** 2 / width)
    if sheet is not None:
        body = _positive(sheet, "rppd sheet") * l / w
        sigma *= body / (body + 2.0 * kit.contact / w)
    return sigma


def node_sigma(sizes, kit=None, total=None, corner=None):
    """Relative sigma of one Z node's capacitance, the MIM array diluted by
    whatever else the node carries where its total is given."""
    kit = kit or coefficients()
    section.check(sizes)
    area = sizes.cap_units * (sizes.cap_side * 1e6) ** 2
    sigma = kit.cmim / math.sqrt(area)
    if total is not None:
        array = corner.array(sizes) if corner is not None else section.z_capacitance(sizes)
        sigma *= array / _positive(total, "Z capacitance")
    return sigma


@dataclass(frozen=True)
class PairSigma:
    current:    float   # A, tail current of one side
    gm_over_id: float   # 1/V, of the tail
    tail:       float   # relative sigma of one tail's current
    re:         float   # relative sigma of RE, both halves
    x:          float   # RE gm / 2 of the npn
    g:          float   # relative sigma of the pair's G
    split:      float   # relative sigma of the DC split of its emitter currents

    @property
    def total(self):
        """Sigma of G with the split's own spread, 2^0.5 split^2 / (1 + x), added."""
        return math.hypot(self.g, math.sqrt(2.0) * self.split ** 2 / (1.0 + self.x))


def _corner(corner):
    if isinstance(corner, model.Corner):
        return corner
    try:
        return model.kit_corner(corner)
    except model.ModelError as error:
        raise MismatchError(str(error)) from None


def pair_sigma(pair, current, vds, corner, tables=None, kit=None, npn_gm=None):
    """Relative sigma of G = 2 / (1/gm1 + 1/gm2 + RE) of one split-tail pair.

    Each tail's error enters G as their mean over (1 + x), and RE's error
    times x over the same, with x = RE gm / 2 (gm = I / VT unless the npn's
    own is given).
    """
    if tables is None:
        from . import tables
    kit = kit or coefficients()
    record = _corner(corner)
    current = _positive(current, "tail current")
    vds = _positive(vds, "tail Vds")
    try:
        values = model.finger_values(tables, record.name, "nmos", pair.tail_w, pair.tail_l,
                                     pair.tail_ng, vds, current)
    except (tables.TablesError, model.ModelError) as error:
        raise MismatchError(f"tail W = {pair.tail_w:g}, L = {pair.tail_l:g} at {record.name}: "
                            f"{error}") from None
    ratio = values["gm"] / values["id"]
    tail = tail_sigma(pair.tail_w, pair.tail_l, ratio, "nmos", kit)
    resistance = record.resistance(pair)
    re_sigma = resistor_sigma(pair.re_w, pair.re_l, kit, record.re_sheet) / math.sqrt(2.0)
    gm = current / record.vt if npn_gm is None else _positive(npn_gm, "npn gm")
    x = resistance * gm / 2.0
    g = math.sqrt(tail ** 2 / 2.0 + (x * re_sigma) ** 2) / (1.0 + x)
    # the npn area error moves no G to first order but splits the emitter
    # currents at DC, which lowers G by split^2 / (1 + x)
    split = kit.npn_area / (math.sqrt(2.0) * (1.0 + x))
    return PairSigma(current=current, gm_over_id=ratio, tail=tail, re=re_sigma, x=x, g=g, split=split)


def section_sigmas(sizes, point, tables=None, kit=None, bias=None, vz=model.Z_VOLTAGE):
    """PairSigma of every pair of a section at a model Point, with each tail
    at Vds = vz - Vbe as model.from_tables places it."""
    if tables is None:
        from . import tables
    kit = kit or coefficients()
    section.check(sizes)
    result = {}
    for role in sizes.roles():
        current = model.tail_current(sizes, role, point.iba, point.ibb, bias)
        vbe = 0.75
        try:
            for _ in range(2):
                vbe = tables.npn(point.corner.name, current, vbe, sizes.nx)["vbe"]
        except tables.TablesError as error:
            raise MismatchError(f"{sizes.name} {role} npn at {point.corner.name}: {error}") from None
        result[role] = pair_sigma(sizes.pair(role), current, vz - vbe, point.corner, tables, kit,
                                  npn_gm=point.device(role).gm)
    return result


# ----------------------------------------------------------------------------
# I/Q model of the filter
# ----------------------------------------------------------------------------
# Every path of every section has its own Z capacitance and pairs. The states
# are interleaved (I1, Q1, I2, ...), each the differential voltage of one
# path's Z nodes, and each row is that path's current balance:
#
#   C s X_I = -(1/R_Z + A loss) X_I - B cross_I X_Q + C next X_I(k-1) - C prev X_I(k+1)
#   C s X_Q = -(1/R_Z + A loss) X_Q + B cross_Q X_I + C next X_Q(k-1) - C prev X_Q(k+1)
#
# A path's cross pair reads the other path and drives its own Z nodes. Run A
# feeds I = 1 and Q = -j into section 1, run B I = 1 and Q = +j, so that at
# zero mismatch Y_I,A is model.response(f) and Y_I,B its conjugate at -f.

def element_keys(terms):
    """(section from 1, path, kind) of every element of the filter."""
    terms = model._check_terms(terms)
    n = len(terms)
    keys = []
    for k, t in enumerate(terms, start=1):
        kinds = ["c"] + (["loss"] if t.ka > 0.0 else []) + ["cross"]
        kinds += (["next"] if k < n else []) + (["prev"] if k > 1 else []) + (["output"] if k == n else [])
        keys += [(k, path, kind) for path in PATHS for kind in kinds]
    return tuple(keys)


def nominal(terms, key):
    k, _, kind = key
    t = terms[k - 1]
    return {"c": t.c, "loss": t.ka * t.gm, "cross": t.kb * t.gm}.get(kind, t.gm)


def _index(k, path):
    return 2 * (k - 1) + PATHS.index(path)


class Filter:
    """The I/Q filter of a set of Terms on one frequency grid."""

    def __init__(self, terms, frequency):
        self.terms = model._check_terms(terms)
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)) \
                or np.any(frequency <= 0.0):
            raise MismatchError("frequencies must be positive and finite")
        self.frequency = frequency
        self.size = 2 * len(self.terms)
        self.keys = element_keys(self.terms)
        laplace = 2j * np.pi * frequency

        def delay(tau):
            return 1.0 / (1.0 + laplace * tau)

        n = len(self.terms)
        rows, columns, factors, signs = [], [], [], []
        for k, path, kind in self.keys:
            t = self.terms[k - 1]
            here = _index(k, path)
            if kind == "c":
                place, sign, factor = (here, here), 0.0, laplace
            elif kind == "loss":
                place, sign, factor = (here, here), 1.0, delay(t.tau_a)
            elif kind == "cross":
                sign = 1.0 if path == "I" else -1.0
                place, factor = (here, _index(k, "Q" if path == "I" else "I")), delay(t.tau_b)
            elif kind == "next":
                place, sign, factor = (_index(k + 1, path), here), -1.0, delay(t.tau_c)
            elif kind == "prev":
                place, sign, factor = (_index(k - 1, path), here), 1.0, delay(t.tau_c)
            else:
                # the output pair feeds no row, so its row holds the output index
                place, sign, factor = (-1 - PATHS.index(path), here), 1.0, delay(t.tau_c)
            rows.append(place[0])
            columns.append(place[1])
            factors.append(factor * (sign or 1.0))
            signs.append(sign)
        self.rows = np.array(rows)
        self.columns = np.array(columns)
        self.factors = np.array(factors).T
        self.signs = np.array(signs)
        self.values = np.array([nominal(self.terms, key) for key in self.keys])

        base = np.zeros((frequency.size, self.size, self.size), dtype=complex)
        for k, t in enumerate(self.terms, start=1):
            for path in PATHS:
                base[:, _index(k, path), _index(k, path)] += 1.0 / t.rz
        self.base = base
        self.output = np.array([self.keys.index((n, path, "output")) for path in PATHS])

        # runs A and B into section 1
        self.drive = np.zeros((self.size, 2), dtype=complex)
        self.drive[0, :] = 1.0
        self.drive[1, :] = (-1j, 1j)

    def errors(self, errors):
        """Relative error of every element from a dict by key, 0 where not given."""
        vector = np.zeros(len(self.keys))
        for key, value in (errors or {}).items():
            if key not in self.keys:
                raise MismatchError(f"no element {key!r} in this filter")
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value) or value <= -1.0:
                raise MismatchError(f"error of {key} = {value!r} is not a number above -1")
            vector[self.keys.index(key)] = value
        return vector

    def solve(self, relative=None):
        """States (frequency, state, run) and outputs (frequency, path, run)
        for relative errors of shape (elements,) or (samples, elements)."""
        relative = np.zeros(len(self.keys)) if relative is None else np.asarray(relative, dtype=float)
        batch = relative.reshape(-1, len(self.keys))
        contribution = self.factors[None, :, :] * (self.values * (1.0 + batch))[:, None, :]
        matrix = np.broadcast_to(self.base, (batch.shape[0],) + self.base.shape).copy()
        inside = self.rows >= 0
        for index in np.nonzero(inside)[0]:
            matrix[:, :, self.rows[index], self.columns[index]] += contribution[:, :, index]
        states = np.linalg.solve(matrix, np.broadcast_to(self.drive, matrix.shape[:2] + self.drive.shape))
        outputs = np.stack([contribution[:, :, self.output[p], None] * states[:, :, self.columns[self.output[p]], :]
                            for p in range(2)], axis=2)
        if relative.ndim == 1:
            return matrix[0], states[0], outputs[0]
        return matrix, states, outputs

    def dc_matrix(self):
        """Real matrix of the filter at DC, each pair at its nominal G."""
        matrix = np.diag([1.0 / self.terms[k].rz for k in range(len(self.terms)) for _ in PATHS])
        for index in np.nonzero((self.rows >= 0) & (self.signs != 0.0))[0]:
            matrix[self.rows[index], self.columns[index]] += self.signs[index] * self.values[index]
        return matrix

    def sensitivities(self):
        """d Y_B / d ln(element) at zero mismatch, shape (frequency, path, element)."""
        matrix, states, outputs = self.solve()
        contribution = self.factors * self.values
        adjoint = np.zeros((self.frequency.size, self.size, 2), dtype=complex)
        for p in range(2):
            index = self.output[p]
            adjoint[:, self.columns[index], p] = contribution[:, index]
        adjoint = np.linalg.solve(np.transpose(matrix, (0, 2, 1)), adjoint)
        run_b = states[:, :, 1]
        inside = self.rows >= 0
        derivative = np.zeros((self.frequency.size, 2, len(self.keys)), dtype=complex)
        rows, columns = self.rows[inside], self.columns[inside]
        derivative[:, :, inside] = -(adjoint[:, rows, :].transpose(0, 2, 1)
                                     * (contribution[:, inside] * run_b[:, columns])[:, None, :])
        for p in range(2):
            derivative[:, p, self.output[p]] = outputs[:, p, 1]
        return derivative, outputs


@dataclass(frozen=True)
class Runs:
    yi_a: np.ndarray
    yq_a: np.ndarray
    yi_b: np.ndarray
    yq_b: np.ndarray


def runs(terms, f, errors=None):
    """Output phasors of runs A and B, each element off by its relative error."""
    circuit = Filter(terms, f)
    _, _, outputs = circuit.solve(circuit.errors(errors))
    return Runs(outputs[:, 0, 0], outputs[:, 1, 0], outputs[:, 0, 1], outputs[:, 1, 1])


def irr_db(terms, f, errors=None):
    """IRR(f) = min(|Y_I,A| / |Y_I,B|, |Y_Q,A| / |Y_Q,B|) in dB."""
    result = runs(terms, f, errors)
    return measure.irr_db(result.yi_a, result.yq_a, result.yi_b, result.yq_b)


# ----------------------------------------------------------------------------
# Image rejection at 3 sigma
# ----------------------------------------------------------------------------

def _band(f_lo, f_hi, points):
    _positive(f_lo, "f_lo")
    _positive(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise MismatchError(f"the band {f_lo:g} to {f_hi:g} Hz is empty")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise MismatchError(f"points {points!r} is not a whole number of 2 or more")
    return np.linspace(f_lo, f_hi, points)


def sigma_vector(keys, sigmas):
    """Relative sigma of every element. sigmas is one number for all, or a
    dict by (k, path, kind), (k, kind) or kind, the closest key winning and
    any element left out taking 0."""
    if isinstance(sigmas, (int, float, np.floating)) and not isinstance(sigmas, bool):
        table = {kind: float(sigmas) for kind in KINDS}
    elif isinstance(sigmas, dict):
        table = dict(sigmas)
    else:
        raise MismatchError(f"sigmas must be a number or a dict, not {type(sigmas).__name__}")
    known = set(keys) | {(k, kind) for k, _, kind in keys} | {kind for _, _, kind in keys}
    for key, value in table.items():
        if key not in known:
            raise MismatchError(f"sigma given for {key!r}, which names no element of this filter")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0.0:
            raise MismatchError(f"sigma of {key!r} = {value!r} is not a number of at least 0")
    vector = np.zeros(len(keys))
    for index, (k, path, kind) in enumerate(keys):
        for key in ((k, path, kind), (k, kind), kind):
            if key in table:
                vector[index] = table[key]
                break
    return vector


@dataclass(frozen=True)
class Result:
    irr_db:     float   # least |Y_A| / (|Y_B| + 3 rms) over the band
    frequency:  float   # Hz, where it lies
    output:     str     # I or Q
    nominal_db: float   # least IRR over the band without mismatch
    share:      tuple   # variance share of each section at that point
    kind_share: dict    # variance share of each element kind at that point
    worst:      tuple   # element whose 3 sigma error leaks most
    worst_db:   float   # that leak below the wanted output, least over the band
    leaks:      dict    # 3 sigma leak below the wanted output of every element, dB


def irr_3sigma(terms, sigmas, f_lo, f_hi, points=BAND_POINTS):
    """IRR over f_lo to f_hi with every element off by its own 3 sigma error,
    from the first-order sensitivities of run B."""
    frequency = _band(f_lo, f_hi, points)
    circuit = Filter(terms, frequency)
    sigma = sigma_vector(circuit.keys, sigmas)
    derivative, outputs = circuit.sensitivities()
    wanted = np.abs(outputs[:, :, 0])
    image = np.abs(outputs[:, :, 1])

    spread = (np.abs(derivative) * sigma) ** 2
    rms = np.sqrt(spread.sum(axis=2))
    with np.errstate(divide="ignore"):
        figure = 20.0 * np.log10(wanted / (image + SIGMAS * rms))
        nominal_db = 20.0 * np.log10(wanted / image)
    point, path = np.unravel_index(int(np.argmin(figure)), figure.shape)

    variance = spread[point, path]
    total = variance.sum()
    sections = len(circuit.terms)
    share = np.zeros(sections)
    kinds = dict.fromkeys(KINDS, 0.0)
    for index, (k, _, kind) in enumerate(circuit.keys):
        share[k - 1] += variance[index]
        kinds[kind] += variance[index]
    if total > 0.0:
        share /= total
        kinds = {kind: value / total for kind, value in kinds.items()}

    with np.errstate(divide="ignore"):
        leak = 20.0 * np.log10(wanted[:, :, None] / (SIGMAS * np.abs(derivative) * sigma))
    least = leak.min(axis=(0, 1))
    leaks = {key: float(value) for key, value in zip(circuit.keys, least)}
    worst = int(np.argmin(least))
    return Result(irr_db=float(figure[point, path]), frequency=float(frequency[point]),
                  output=PATHS[path], nominal_db=float(nominal_db.min()), share=tuple(share),
                  kind_share={kind: float(value) for kind, value in kinds.items()},
                  worst=circuit.keys[worst], worst_db=float(least[worst]), leaks=leaks)


def _check_draw(seed, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MismatchError(f"count {count!r} is not a whole number of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed {seed!r} is not a whole number of 0 or more")


def _default_band(terms, f_lo, f_hi):
    """The band, each missing edge taken from the nominal -3 dB band of model.figures."""
    if f_lo is None or f_hi is None:
        try:
            figures = model.figures(terms)
        except model.ModelError as error:
            raise MismatchError(str(error)) from None
        f_lo = figures.f_lo if f_lo is None else f_lo
        f_hi = figures.f_hi if f_hi is None else f_hi
    return f_lo, f_hi


def sample(terms, sigmas, seed, count, f_lo=None, f_hi=None, points=BAND_POINTS):
    """Worst-in-band IRR of count draws of every element's error. The band
    defaults to the nominal -3 dB band of model.figures."""
    _check_draw(seed, count)
    f_lo, f_hi = _default_band(terms, f_lo, f_hi)
    circuit = Filter(terms, _band(f_lo, f_hi, points))
    sigma = sigma_vector(circuit.keys, sigmas)
    draws = np.random.default_rng(seed).standard_normal((count, len(circuit.keys))) * sigma
    # a draw past -100 % would turn an element over, and is held just short
    draws = np.maximum(draws, -0.999)
    _, _, outputs = circuit.solve(draws)
    irr = measure.irr_db(outputs[:, :, 0, 0], outputs[:, :, 1, 0], outputs[:, :, 0, 1], outputs[:, :, 1, 1])
    return irr.min(axis=1)


# ----------------------------------------------------------------------------
# A block at its fc
# ----------------------------------------------------------------------------

def element_sigmas(sections, pairs, nodes, split=True):
    """Sigma of every element from the pair sigmas {(k, role): PairSigma} and
    the node sigmas {k: sigma}. A path's capacitance is the mean of its two
    Z nodes and a pair's G holds both sides, with its own DC split unless
    split is False (where the offset path draws it instead)."""
    table = {}
    for k, sizes in enumerate(sections, start=1):
        table[(k, "c")] = nodes[k] / math.sqrt(2.0)
        for kind in PAIR_KINDS:
            if kind in sizes.roles():
                pair = pairs[(k, kind)]
                table[(k, kind)] = pair.total if split else pair.g
    return table


@dataclass(frozen=True)
class Evaluation:
    corner:  str
    scale:   float      # of the block's nominal IBA and IBB
    iba:     float
    ibb:     float
    terms:   tuple
    figures: model.Figures
    pairs:   dict       # (k, role): PairSigma
    nodes:   dict       # k: relative sigma of one Z node
    sigmas:  dict       # (k, kind): relative sigma of the element
    result:  Result


def _block_terms(block, corner, scale, tables):
    points = [model.from_tables(sizes, corner, scale * block.iba_nom, scale * block.ibb_nom,
                                tables=tables, bias=block.bias) for sizes in block.sections]
    terms = tuple(model.section_terms(sizes, point) for sizes, point in zip(block.sections, points))
    return points, terms, model.figures(terms)


class _Remembered:
    """Device tables that answer a repeated MOS look-up from memory. The
    sections of a block repeat their pairs, so most bisection steps repeat."""

    def __init__(self, tables):
        self._tables = tables
        self._answers = {}

    def __getattr__(self, name):
        return getattr(self._tables, name)

    def mos(self, *arguments):
        if arguments not in self._answers:
            self._answers[arguments] = self._tables.mos(*arguments)
        return dict(self._answers[arguments])


def evaluate(block, corner="typ", fc=50e6, tables=None, kit=None, points=BAND_POINTS):
    """Pair and node sigmas and the 3 sigma IRR of a block, with IBA and IBB
    scaled together until the model's fc is fc."""
    if tables is None:
        from . import tables
    if not isinstance(tables, _Remembered):
        tables = _Remembered(tables)
    kit = kit or coefficients()
    record = _corner(corner)
    _positive(fc, "fc")

    try:
        scale = 1.0
        points_, terms, figures = _block_terms(block, record, scale, tables)
        history = [(0.0, math.log(figures.fc))]
        for _ in range(SCALE_STEPS):
            if abs(figures.fc / fc - 1.0) < SCALE_TOLERANCE:
                break
            if len(history) < 2:
                step = math.log(fc / figures.fc)
            else:
                (s0, f0), (s1, f1) = history[-2:]
                step = (math.log(fc) - f1) * (s1 - s0) / (f1 - f0)
            scale *= math.exp(step)
            points_, terms, figures = _block_terms(block, record, scale, tables)
            history.append((math.log(scale), math.log(figures.fc)))
    except model.ModelError as error:
        raise MismatchError(f"{block.name}: {error}") from None
    if abs(figures.fc / fc - 1.0) >= SCALE_TOLERANCE:
        raise MismatchError(f"{block.name}: fc {figures.fc / 1e6:.6g} MHz after {SCALE_STEPS} "
                            f"steps of the pin currents, not {fc / 1e6:.6g} MHz")

    pairs, nodes = {}, {}
    for k, (sizes, point, t) in enumerate(zip(block.sections, points_, terms), start=1):
        for role, value in section_sigmas(sizes, point, tables, kit, block.bias).items():
            pairs[(k, role)] = value
        nodes[k] = node_sigma(sizes, kit, total=t.c, corner=record)
    sigmas = element_sigmas(block.sections, pairs, nodes)
    result = irr_3sigma(terms, sigmas, figures.f_lo, figures.f_hi, points)
    return Evaluation(corner=record.name, scale=scale, iba=scale * block.iba_nom,
                      ibb=scale * block.ibb_nom, terms=terms, figures=figures, pairs=pairs,
                      nodes=nodes, sigmas=sigmas, result=result)


def report(evaluation):
    """Lines of a plain-text report of an Evaluation."""
    e, r = evaluation, evaluation.result
    lines = [f"corner {e.corner}: IBA {e.iba * 1e6:.4g} uA, IBB {e.ibb * 1e6:.4g} uA "
             f"(scale {e.scale:.5f}), fc {e.figures.fc / 1e6:.4f} MHz, bw {e.figures.bw / 1e6:.4f} MHz",
             "",
             f"{'section':<8} {'pair':<7} {'I (uA)':>8} {'gm/Id':>7} {'tail %':>7} "
             f"{'RE %':>6} {'x':>6} {'G %':>6} {'split %':>8} {'total %':>8}"]
    for (k, role), p in e.pairs.items():
        lines.append(f"{k:<8} {role:<7} {p.current * 1e6:8.3f} {p.gm_over_id:7.2f} {100 * p.tail:7.3f} "
                     f"{100 * p.re:6.3f} {p.x:6.3f} {100 * p.g:6.3f} {100 * p.split:8.2f} {100 * p.total:8.3f}")
    for k, value in e.nodes.items():
        lines.append(f"{k:<8} {'Z node':<7} {'':>8} {'':>7} {'':>7} {'':>6} {'':>6} {100 * value:6.3f}")
    lines += ["",
              f"IRR over the passband, nominal       {r.nominal_db:7.2f} dB",
              f"IRR over the passband, 3 sigma       {r.irr_db:7.2f} dB at {r.frequency / 1e6:.3f} MHz "
              f"on {r.output}",
              "variance share by section           "
              + "  ".join(f"{k}: {100 * value:5.1f} %" for k, value in enumerate(r.share, start=1)),
              "variance share by kind              "
              + "  ".join(f"{kind}: {100 * value:5.1f} %" for kind, value in r.kind_share.items()),
              f"worst single element at 3 sigma     section {r.worst[0]} {r.worst[1]} {r.worst[2]}, "
              f"{r.worst_db:.2f} dB below the wanted output"]
    return lines


# ----------------------------------------------------------------------------
# DC offsets at the Z nodes
# ----------------------------------------------------------------------------
# The kit draws the area of every npn13G2 on its own (qarea, 10 % for any
# Nx). An area ratio a1 / a2 across a pair acts as an input offset of
# VT ln(a1 / a2), and a tail split s = (I1 - I2) / (2 I) as one of 2 x VT s,
# so the pair drives G times its offset into the Z nodes that it feeds, as
# each PMOS load drives its own current error. The filter at DC turns these
# currents into a differential DC at every Z node, which holds every pair
# that reads the node off balance. With the emitter currents at I (1 +- u),
#
#   ln((1 + u) / (1 - u)) + 2 x u = (V + offset) / VT
#   G(u) / G(0) = (1 + x) (1 - u^2) / (1 + x (1 - u^2))  =  1 - u^2 / (1 + x) + ...
#
# so a pair's G only drops, at second order in its input DC. The load
# master, its feedforward copies and the error amplifier drive both loads
# of a path through one gate, so their errors stay in the common mode.

# A squared Gaussian u^2 has its 3 sigma point at 9 sigma_u^2, which is
# 9 / 2^0.5 times its own rms. The quadratic variance is scaled by
# (9 / 2^0.5)^2 / 9 so that 3 rms reaches that point where one pair
# dominates, and lies beyond it where many add.
QUADRATIC_TAIL = 4.5

NEWTON_STEPS = 6


@dataclass(frozen=True)
class DcNetwork:
    """The DC sources of a filter and their map onto every pair's balance.

    The sources are standard normal, npn area ratios first, then tail
    splits, both in pair order, then load currents in state order.
    """

    keys:     tuple         # pair elements (k, path, kind) in Filter order
    index:    np.ndarray    # their positions in Filter.keys
    x:        np.ndarray    # RE gm / 2
    vt:       np.ndarray    # V, I / gm of the npn
    reads:    np.ndarray    # state that each pair reads
    area:     float         # sigma of ln(a1 / a2)
    transfer: np.ndarray    # V/A, Z-node DC of a unit current into each row
    voltage:  np.ndarray    # V per unit source, differential DC of every state
    balance:  np.ndarray    # emitter split u per unit source, each pair

    @property
    def sources(self):
        return self.balance.shape[1]

    def groups(self):
        """Source columns of each cause but the first order."""
        count = len(self.keys)
        return {"npn area": slice(0, count), "tail split": slice(count, 2 * count),
                "loads": slice(2 * count, self.sources)}


def dc_network(terms, pairs, loads, kit=None):
    """DcNetwork of a filter from its pair sigmas {(k, role): PairSigma} and
    its loads {k: (current, relative sigma)} of one Z node each."""
    kit = kit or coefficients()
    circuit = Filter(terms, [1.0])
    inside = [index for index, key in enumerate(circuit.keys) if key[2] != "c"]
    keys = tuple(circuit.keys[index] for index in inside)
    missing = sorted({(k, kind) for k, _, kind in keys} - set(pairs))
    if missing:
        raise MismatchError(f"no pair sigma of {missing[0]}")
    sections = len(circuit.terms)
    if set(loads) != set(range(1, sections + 1)):
        raise MismatchError(f"loads given for sections {sorted(loads)}, not 1 to {sections}")

    count, states = len(keys), circuit.size
    x = np.array([pairs[(k, kind)].x for k, _, kind in keys])
    current = np.array([pairs[(k, kind)].current for k, _, kind in keys])
    conductance = circuit.values[inside]
    vt = current / (conductance * (1.0 + x))
    tail = np.array([pairs[(k, kind)].tail for k, _, kind in keys])
    area = math.sqrt(2.0) * kit.npn_area

    # offset of every pair referred to its input, in volts per source
    offset = np.zeros((count, 2 * count + states))
    offset[np.arange(count), np.arange(count)] = vt * area
    offset[np.arange(count), count + np.arange(count)] = 2.0 * x * vt * tail / math.sqrt(2.0)

    # row currents: each pair drives -sign G times its offset, each load its own error
    injection = np.zeros((states, offset.shape[1]))
    for position, index in enumerate(inside):
        row = circuit.rows[index]
        if row >= 0:
            injection[row] -= circuit.signs[index] * conductance[position] * offset[position]
    for k in range(1, sections + 1):
        load_current, load_sigma = loads[k]
        _positive(load_current, f"section {k} load current")
        if not load_sigma >= 0.0:
            raise MismatchError(f"section {k} load sigma = {load_sigma!r} is not a number of at least 0")
        for path in PATHS:
            state = _index(k, path)
            injection[state, 2 * count + state] = math.sqrt(2.0) * load_current * load_sigma

    try:
        transfer = np.linalg.inv(circuit.dc_matrix())
    except np.linalg.LinAlgError:
        raise MismatchError("the filter has no DC solution (singular at DC)") from None
    voltage = transfer @ injection
    reads = circuit.columns[inside]
    balance = (voltage[reads] + offset) / (2.0 * (vt * (1.0 + x)))[:, None]
    return DcNetwork(keys=keys, index=np.array(inside), x=x, vt=vt, reads=reads, area=area,
                     transfer=transfer, voltage=voltage, balance=balance)


def _check_network(network, circuit):
    if not isinstance(network, DcNetwork) \
            or network.keys != tuple(key for key in circuit.keys if key[2] != "c"):
        raise MismatchError("the DC network belongs to another filter")


def split_of(drive, x):
    """Emitter split u of a pair from 2 (1 + x) times its linear split."""
    drive = np.asarray(drive, dtype=float)
    split = np.clip(drive / (2.0 * (1.0 + x)), -0.999, 0.999)
    for _ in range(NEWTON_STEPS):
        error = np.log1p(split) - np.log1p(-split) + 2.0 * x * split - drive
        split = np.clip(split - error / (2.0 / (1.0 - split ** 2) + 2.0 * x), -0.999999, 0.999999)
    return split


def g_ratio(split, x):
    """G(u) / G(0) of a split-tail pair whose emitter currents split as I (1 +- u)."""
    kept = 1.0 - np.asarray(split, dtype=float) ** 2
    return (1.0 + x) * kept / (1.0 + x * kept)


def pair_dc(v, x, vt):
    """Emitter split and G(u) / G(0) of a pair at a differential input DC v
    (one number or an array), with x = RE I / 2 VT."""
    x, vt = _positive(x, "x"), _positive(vt, "VT")
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MismatchError("the input DC must be finite")
    split = split_of(v / vt, x)
    return split, g_ratio(split, x)


@dataclass(frozen=True)
class OffsetResult:
    irr_db:       float # least |Y_A| / (|Y_B + mean leak| + 3 rms) over the band
    rms_db:       float # the same with the quadratic rms left unscaled
    frequency:    float
    output:       str
    nominal_db:   float
    share:        tuple # variance share by section of the element that moves
    cause_share:  dict  # variance share by cause
    source_share: tuple # variance share of the offset path by section of its source
    z_sigma:      dict  # (k, path): sigma of the Z nodes' differential DC, V
    drop:         dict  # mean relative G drop of every pair element


def irr_offsets(terms, sigmas, network, f_lo, f_hi, points=BAND_POINTS):
    """IRR over f_lo to f_hi with the first-order errors of sigmas and the
    offset path of network, from the sensitivities of run B.

    Each pair's G error is its first-order error less u^2 / (1 + x), with u
    linear in the sources, so the leak is a Gaussian part plus a quadratic
    form. Its mean adds to the nominal image, and 3 times its rms about the
    mean is added in magnitude: the first-order variance plus the quadratic
    form's (twice its squared Frobenius norm), the latter scaled by
    QUADRATIC_TAIL.
    """
    frequency = _band(f_lo, f_hi, points)
    circuit = Filter(terms, frequency)
    _check_network(network, circuit)
    sigma = sigma_vector(circuit.keys, sigmas)
    derivative, outputs = circuit.sensitivities()
    wanted = np.abs(outputs[:, :, 0])

    linear = (np.abs(derivative) * sigma) ** 2
    weight = derivative[:, :, network.index] / (1.0 + network.x)
    product = network.balance @ network.balance.T
    mean = -np.einsum("fop,p->fo", weight, np.diag(product))
    square = product ** 2
    quadratic = 2.0 * np.einsum("fop,pq,foq->fo", weight, square, np.conj(weight)).real
    image = np.abs(outputs[:, :, 1] + mean)
    rms = np.sqrt(linear.sum(axis=2) + QUADRATIC_TAIL * quadratic)
    with np.errstate(divide="ignore"):
        figure = 20.0 * np.log10(wanted / (image + SIGMAS * rms))
        plain = 20.0 * np.log10(wanted / (image + SIGMAS * np.sqrt(linear.sum(axis=2) + quadratic)))
        nominal_db = 20.0 * np.log10(wanted / np.abs(outputs[:, :, 1]))
    point, path = np.unravel_index(int(np.argmin(figure)), figure.shape)

    # every pair term of the quadratic form goes to the element that moves,
    # and its cross terms between groups of sources split evenly
    here = weight[point, path]
    by_pair = 2.0 * QUADRATIC_TAIL * (here * (square @ np.conj(here))).real
    share = np.zeros(len(circuit.terms))
    for index, (k, _, _) in enumerate(circuit.keys):
        share[k - 1] += linear[point, path, index]
    for position, (k, _, _) in enumerate(network.keys):
        share[k - 1] += by_pair[position]
    causes = {"first order": linear[point, path].sum()}
    for name, columns in network.groups().items():
        part = network.balance[:, columns] @ network.balance[:, columns].T
        causes[name] = 2.0 * QUADRATIC_TAIL * (here @ ((part * product) @ np.conj(here))).real
    sources = np.zeros(len(circuit.terms))
    owner = [k for k, _, _ in network.keys] * 2 + [k for k in range(1, len(circuit.terms) + 1) for _ in PATHS]
    for column in range(network.sources):
        part = np.outer(network.balance[:, column], network.balance[:, column])
        sources[owner[column] - 1] += 2.0 * (here @ ((part * product) @ np.conj(here))).real
    total = share.sum()
    path_total = sources.sum()

    spread = np.sqrt((network.voltage ** 2).sum(axis=1))
    return OffsetResult(
        irr_db=float(figure[point, path]), rms_db=float(plain.min()), frequency=float(frequency[point]),
        output=PATHS[path],
        nominal_db=float(nominal_db.min()), share=tuple(share / total),
        cause_share={name: float(value / total) for name, value in causes.items()},
        source_share=tuple(sources / path_total) if path_total > 0.0 else tuple(sources),
        z_sigma={(k, p): float(spread[_index(k, p)]) for k in range(1, len(circuit.terms) + 1) for p in PATHS},
        drop={key: float(value / (1.0 + x)) for key, value, x in
              zip(network.keys, np.diag(product), network.x)})


def offset_state(network, offsets):
    """Differential DC of every state and G(u) / G(0) of every pair element
    for input offsets {(k, path, kind): volts}, each referred to the state
    that the pair reads. A source in series with a P base is +V, except in
    the Q path's cross pair, whose bases read the I nodes crossed."""
    if network.area <= 0.0:
        raise MismatchError("the network has no npn area spread to carry an offset")
    sources = np.zeros(network.sources)
    for key, value in offsets.items():
        if key not in network.keys:
            raise MismatchError(f"no pair element {key!r} in this filter")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MismatchError(f"offset of {key} = {value!r} is not a number")
        position = network.keys.index(key)
        sources[position] = value / (network.vt[position] * network.area)
    drive = 2.0 * (1.0 + network.x) * (network.balance @ sources)
    ratio = g_ratio(split_of(drive, network.x), network.x)
    return network.voltage @ sources, dict(zip(network.keys, ratio))


def _draw_sources(network, rng, count):
    """Standard sources of count samples, the area ratios from the kit's own draw."""
    pairs = len(network.keys)
    spread = network.area / math.sqrt(2.0)
    areas = np.maximum(1.0 + spread * rng.standard_normal((count, 2, pairs)), 1e-3)
    ratio = np.log(areas[:, 0] / areas[:, 1]) / network.area if network.area > 0.0 \
        else np.zeros((count, pairs))
    rest = rng.standard_normal((count, network.sources - pairs))
    return np.concatenate([ratio, rest], axis=1)


def z_voltages(network, seed, count):
    """Differential DC of every state (samples, states) for count draws."""
    _check_draw(seed, count)
    return _draw_sources(network, np.random.default_rng(seed), count) @ network.voltage.T


def sample_offsets(terms, sigmas, network, seed, count, f_lo=None, f_hi=None, points=BAND_POINTS):
    """Worst-in-band IRR of count draws with the offset path, each pair at
    its exact large-signal G."""
    _check_draw(seed, count)
    f_lo, f_hi = _default_band(terms, f_lo, f_hi)
    circuit = Filter(terms, _band(f_lo, f_hi, points))
    _check_network(network, circuit)
    sigma = sigma_vector(circuit.keys, sigmas)
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal((count, len(circuit.keys))) * sigma
    linear = _draw_sources(network, rng, count) @ network.balance.T
    drive = 2.0 * (1.0 + network.x) * linear
    ratio = g_ratio(split_of(drive, network.x), network.x)
    draws[:, network.index] = (1.0 + draws[:, network.index]) * ratio - 1.0
    draws = np.maximum(draws, -0.999)
    _, _, outputs = circuit.solve(draws)
    irr = measure.irr_db(outputs[:, :, 0, 0], outputs[:, :, 1, 0], outputs[:, :, 0, 1], outputs[:, :, 1, 1])
    return irr.min(axis=1)


# ----------------------------------------------------------------------------
# A block with its offset path
# ----------------------------------------------------------------------------

def load_sigmas(block, evaluation, tables=None, kit=None, input_dc=0.0, vz=model.Z_VOLTAGE):
    """{k: (current, relative sigma)} of one PMOS load of every section, at
    the collectors on its Z node and, in section 1, the input pins' DC sink.
    evaluation is an Evaluation or a model.Point of the block's pin currents."""
    if tables is None:
        from . import tables
    kit = kit or coefficients()
    if isinstance(input_dc, bool) or not isinstance(input_dc, (int, float)) or not input_dc >= 0.0:
        raise MismatchError(f"input DC {input_dc!r} is not a number of at least 0")
    if not isinstance(evaluation, (Evaluation, model.Point)):
        raise MismatchError(f"loads are placed at an Evaluation or a Point, not {type(evaluation).__name__}")
    corner = evaluation.corner.name if isinstance(evaluation, model.Point) else evaluation.corner
    result = {}
    try:
        vdd = tables.read_corners()[corner].vdd
        for k, sizes in enumerate(block.sections, start=1):
            roles = model.section_model(sizes.place).collectors
            current = sum(model.tail_current(sizes, role, evaluation.iba, evaluation.ibb, block.bias)
                          for role in roles) + (input_dc if k == 1 else 0.0)
            values = model.finger_values(tables, corner, "pmos", sizes.load_w, sizes.load_l,
                                         sizes.load_ng, vdd - vz, current)
            result[k] = (current, tail_sigma(sizes.load_w, sizes.load_l, values["gm"] / values["id"],
                                             "pmos", kit))
    except (tables.TablesError, model.ModelError, KeyError) as error:
        raise MismatchError(f"{block.name} loads at {corner}: {error}") from None
    return result


@dataclass(frozen=True)
class OffsetEvaluation:
    evaluation: Evaluation
    loads:      dict        # k: (current, relative sigma) of one load
    network:    DcNetwork
    sigmas:     dict        # first-order sigmas, the DC split left to the network
    result:     OffsetResult


def evaluate_offsets(block, corner="typ", fc=50e6, tables=None, kit=None, points=BAND_POINTS,
                     evaluation=None, input_dc=0.0):
    """The 3 sigma IRR of a block with its offset path, on top of evaluate's
    Evaluation (made here unless given)."""
    kit = kit or coefficients()
    if tables is None:
        from . import tables
    tables = tables if isinstance(tables, _Remembered) else _Remembered(tables)
    evaluation = evaluation or evaluate(block, corner, fc, tables, kit, points)
    loads = load_sigmas(block, evaluation, tables, kit, input_dc)
    network = dc_network(evaluation.terms, evaluation.pairs, loads, kit)
    sigmas = element_sigmas(block.sections, evaluation.pairs, evaluation.nodes, split=False)
    result = irr_offsets(evaluation.terms, sigmas, network, evaluation.figures.f_lo,
                         evaluation.figures.f_hi, points)
    return OffsetEvaluation(evaluation=evaluation, loads=loads, network=network, sigmas=sigmas,
                            result=result)


def offset_report(offsets):
    """Lines of a plain-text report of an OffsetEvaluation."""
    r = offsets.result
    lines = [f"{'section':<8} {'load I (uA)':>12} {'load %':>7} {'Z DC I (mV)':>12} {'Z DC Q (mV)':>12}"]
    for k, (current, sigma) in offsets.loads.items():
        lines.append(f"{k:<8} {current * 1e6:12.3f} {100 * sigma:7.3f} {1e3 * r.z_sigma[(k, 'I')]:12.3f} "
                     f"{1e3 * r.z_sigma[(k, 'Q')]:12.3f}")
    lines += ["",
              f"IRR over the passband with offsets, 3 sigma  {r.irr_db:7.2f} dB at "
              f"{r.frequency / 1e6:.3f} MHz on {r.output}",
              f"the same, quadratic rms unscaled           {r.rms_db:7.2f} dB",
              "variance share by section                  "
              + "  ".join(f"{k}: {100 * value:5.1f} %" for k, value in enumerate(r.share, start=1)),
              "variance share by cause                    "
              + "  ".join(f"{name}: {100 * value:5.1f} %" for name, value in r.cause_share.items()),
              "offset path by section of its source       "
              + "  ".join(f"{k}: {100 * value:5.1f} %" for k, value in enumerate(r.source_share, start=1))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.mismatch",
                                     description="3 sigma image rejection of the draft lf4 block")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--fc", type=float, default=50e6)
    parser.add_argument("--seed", type=int, action="append", default=None)
    arguments = parser.parse_args(argv)
    from . import lf4
    try:
        block = lf4.draft()
        evaluation = evaluate(block, arguments.corner, arguments.fc)
        offsets = evaluate_offsets(block, evaluation=evaluation)
        print("\n".join(report(evaluation) + [""] + offset_report(offsets)))
        band = (evaluation.figures.f_lo, evaluation.figures.f_hi)
        for seed in arguments.seed or ():
            worst = sample(evaluation.terms, evaluation.sigmas, seed, 40, *band)
            shifted = sample_offsets(evaluation.terms, offsets.sigmas, offsets.network, seed, 40, *band)
            print(f"40 samples of seed {seed}: worst IRR {worst.min():.2f} dB, median {np.median(worst):.2f} dB; "
                  f"with offsets {shifted.min():.2f} dB, median {np.median(shifted):.2f} dB")
    except (MismatchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
