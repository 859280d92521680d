# ============================================================================
# cm_model.py  Common-mode loop gain and Z error from the tables
# ============================================================================

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from . import balance, cm_loop, cs1, model, section
from .netlist import Device

# the loop-gain bench's sweep, 40 points per decade from 10 kHz to 10 GHz
FREQUENCY = np.logspace(4, 10, 241)

# passes of the operating point, each from the node voltages of the last
PASSES = 3

# rppd's own capacitance per end, from the kit's rppd subcircuit: 90 aF per
# um2 of half the body and head, 25 aF per um of its perimeter
RPPD_AREA = 90e-18
RPPD_EDGE = 25e-18
RPPD_HEAD = 0.86e-6


# Body effect of sg13_hv_pmos, whose table is taken with the source on the
# bulk. The error pair's bulk is on VDD and its source near 2 V, which raises
# |Vth| by 0.3 to 0.5 V and so sets the pair's Vsd. Threshold shift
# gamma (sqrt(phi + Vsb) - sqrt(phi)), fitted within 1 mV to ngspice's vth
# of a 3 / 0.5 um device at Vsb = 0 to 2 V, by process.
BODY = {
    # process  gamma   phi
    "tt":      (0.966, 1.280),
    "ss":      (0.999, 1.215),
    "ff":      (0.934, 1.350),
}


class CmModelError(ValueError):
    """A loop that cannot be evaluated, with a one-line message."""


# ----------------------------------------------------------------------------
# Table access
# ----------------------------------------------------------------------------
# The tables hold one finger of 1 to 16 um. A device is looked up per finger
# and summed over its fingers. A finger outside that range is taken at the
# nearest table width and scaled, and a drain voltage above the table's top
# extends Id along the top gds, because the mirrors of the fast corner sit
# near 2.6 V.

def _tables():
    from . import tables
    return tables


@lru_cache(maxsize=None)
def _kit(corner):
    try:
        return _tables().read_corners()[corner]
    except KeyError:
        raise CmModelError(f"no corner {corner!r} in the tables' corner list") from None


def _supply(corner):
    return _kit(corner).vdd


def _body_slope(corner, vsb):
    """d|Vth| / dVsb of an sg13_hv_pmos, which is gmb / gm."""
    gamma, phi = BODY[_kit(corner).process]
    return gamma / (2 * math.sqrt(phi + max(vsb, 0.0)))


def _body(corner, vsb):
    """Rise of an sg13_hv_pmos |Vth| with its source vsb below its bulk."""
    process = _kit(corner).process
    if process not in BODY:
        raise CmModelError(f"no body effect of sg13_hv_pmos for process {process} (corner {corner})")
    gamma, phi = BODY[process]
    return gamma * (math.sqrt(phi + max(vsb, 0.0)) - math.sqrt(phi))


@lru_cache(maxsize=None)
def _corner(corner):
    try:
        return model.kit_corner(corner)
    except model.ModelError as error:
        raise CmModelError(str(error)) from None


def _mos(corner, kind, w, l, ng, vgs, vds):
    """Table values of a device of ng fingers, w the total width."""
    tables = _tables()
    grid = tables.SWEEP[kind]
    finger = w / ng
    looked = min(max(finger, grid["w"][0]), grid["w"][-1])
    top = grid["vds"][-1]
    try:
        values = dict(tables.mos(corner, kind, looked, l, vgs, min(vds, top)))
    except tables.TablesError as error:
        raise CmModelError(f"{kind} W = {w:g}, L = {l:g} at {corner}: {error}") from None
    scale = ng * finger / looked
    for name in tables.EXTENSIVE:
        values[name] *= scale
    if vds > top:
        values["id"] += values["gds"] * (vds - top)
    values["vgs"], values["vds"] = vgs, vds
    values["kind"], values["w"] = kind, w
    return values


def _curve(corner, kind, w, l, ng, vds):
    """Id of a device at every Vgs of the table, blended as Table.mos blends
    it, in one pass over the table's cells."""
    tables = _tables()
    grid = tables.SWEEP[kind]
    finger = min(max(w / ng, grid["w"][0]), grid["w"][-1])
    top = grid["vds"][-1]
    try:
        table = tables._table(corner, tables.OUT)
        cells = [(iw, il, id_, a * b * c)
                 for iw, a in tables._bracket(grid["w"], finger, f"{kind} W", math.log)
                 for il, b in tables._bracket(grid["l"], l, f"{kind} L", math.log)
                 for id_, c in tables._bracket(grid["vds"], min(vds, top), f"{kind} Vds")]
    except tables.TablesError as error:
        raise CmModelError(f"{kind} W = {w:g}, L = {l:g} at {corner}: {error}") from None
    widths = np.asarray(grid["w"], dtype=float)
    curves = {}
    for name in ("id", "gds"):
        columns = np.array([table.data[kind][name][iw, il, :, id_] / widths[iw] for iw, il, id_, _ in cells])
        weights = np.array([weight for *_, weight in cells])[:, None]
        linear = np.sum(weights * columns, axis=0)
        positive = np.all(columns > 0, axis=0)
        logarithmic = np.exp(np.sum(weights * np.log(np.where(positive, columns, 1.0)), axis=0))
        curves[name] = np.where(positive, logarithmic, linear) * w
    return curves["id"] + curves["gds"] * max(vds - top, 0.0)


def _gate(corner, kind, w, l, ng, vds, current):
    """The Vgs at which a device carries current, by inverting the table's
    interpolation, which is linear in Vgs for log Id."""
    grid = _tables().SWEEP[kind]["vgs"]
    drain = _curve(corner, kind, w, l, ng, vds)
    if not drain[0] <= current <= drain[-1]:
        raise CmModelError(f"{kind} W = {w:g}, L = {l:g} at {corner}: Id = {current:g} A lies "
                           f"outside the table's Vgs range at Vds = {vds:.3g} V")
    low = min(int(np.searchsorted(drain, current)) - 1, len(grid) - 2)
    low = max(low, 0)
    low_id, high_id = drain[low], drain[low + 1]
    if low_id > 0 and high_id > 0:
        fraction = math.log(current / low_id) / math.log(high_id / low_id)
    else:
        fraction = (current - low_id) / (high_id - low_id)
    return grid[low] + fraction * (grid[low + 1] - grid[low])


def _biased(corner, kind, device, vds, current):
    """Values of a netlist device at its current and drain voltage."""
    w, l, ng = device.params["w"], device.params["l"], device.params.get("ng", 1)
    vgs = _gate(corner, kind, w, l, ng, vds, current)
    return _mos(corner, kind, w, l, ng, vgs, vds)


def _diode(corner, kind, device, current):
    """Values of a diode-connected device at its current, Vds = Vgs."""
    w, l, ng = device.params["w"], device.params["l"], device.params.get("ng", 1)
    vgs = 1.0
    for _ in range(PASSES):
        vgs = _gate(corner, kind, w, l, ng, vgs, current)
    return _mos(corner, kind, w, l, ng, vgs, vgs)


def _copy(corner, kind, device, vgs, vds, master=None):
    """Values of a device at a gate voltage. A copy of the same length and
    finger width as its master takes the master's current by the W ratio
    and the change with Vds from the master's finger, which holds the copy
    exactly to its master wherever the tables interpolate. Other copies
    take the tables at their own size."""
    w, l, ng = device.params["w"], device.params["l"], device.params.get("ng", 1)
    values = _mos(corner, kind, w, l, ng, vgs, vds)
    if master is None:
        return values
    reference, at = master
    finger = reference.params["w"] / reference.params.get("ng", 1)
    if reference.params["l"] != l or abs(w / ng / finger - 1) > 0.01:
        return values
    change = (_mos(corner, kind, finger, l, 1, vgs, vds)["id"]
              / _mos(corner, kind, finger, l, 1, vgs, at["vds"])["id"])
    scale = at["id"] * w / reference.params["w"] * change / values["id"]
    for name in ("id", "gm", "gds"):
        values[name] *= scale
    return values


def _npn(corner, current, nx):
    """npn13G2 at its own Vbe as Vce. Under the table's least Ic, gm, go and
    the base current scale with Ic, and Vbe moves by n VT ln(Ic / least)."""
    tables = _tables()
    least = tables.SWEEP["npn"]["ic"][0]
    at = max(current, least)
    try:
        vce = 0.75
        for _ in range(2):
            values = dict(tables.npn(corner, at, vce, nx))
            vce = values["vbe"]
    except tables.TablesError as error:
        raise CmModelError(f"npn Ic = {current:g} A at {corner}: {error}") from None
    if current < least:
        ratio = current / least
        slope = least / values["gm"]
        for name in ("ic", "ib", "gm", "go"):
            values[name] *= ratio
        values["vbe"] += slope * math.log(ratio)
    return values


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@lru_cache(maxsize=256)
def _circuit(sizes, bias):
    circuit = section.build(sizes, bias)
    masters = section.build_bias(bias)
    return ({device.name: device for device in circuit.devices},
            {device.name: device for device in masters.devices})


def _rppd_end(w, l):
    """Capacitance of one end of an rppd body, from the kit's subcircuit."""
    area = 0.5 * (l + RPPD_HEAD) * w * 1e12
    edge = (l + RPPD_HEAD + w) * 1e6
    return RPPD_AREA * area + RPPD_EDGE * edge


def _incoming(sizes):
    """Width, length and fingers of the neighbours' coupling tails on one Z node."""
    roles = sizes.roles()
    if not section.INCOMING[sizes.place]:
        return None
    if sizes.incoming_w:
        return sizes.incoming_w, sizes.pair("cross").tail_l, 1
    pair = sizes.pair("next" if "next" in roles else "prev")
    count = len(section.INCOMING[sizes.place])
    return count * pair.tail_w, pair.tail_l, count * pair.tail_ng


@dataclass(frozen=True)
class Operating:
    """DC state of one path. Voltages from VSS, currents of one Z node, and
    body the error pair's gmb / gm."""

    iba:       float
    ibb:       float
    vdd:       float
    vref:      float
    vz:        float
    vpg:       float
    pair_id:   float
    part:      float
    body:      float
    need:      float
    balanced:  float
    devices:   dict
    pairs:     dict


def operating(sizes, corner, iba, ibb, idc=0.0, bias=None):
    """Currents and small-signal values of every device in one path's loop.

    The pins' masters set GA, GB and GR, and every copy carries its master's
    current at its own drain voltage. The Z node sits one Vbe of the sensed
    pair above the reference and every emitter one Vbe of its pair below Z.
    The balanced state has the error pair's halves equal and the load
    master fed by the feedforward; in the loop's own state the load carries
    what the Z node takes and the pair parts to make up the difference.
    """
    section.check(sizes)
    bias = bias or section.Bias()
    for value, what in ((iba, "IBA"), (ibb, "IBB")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CmModelError(f"{sizes.name}: {what} = {value!r} must be a positive current")
    if isinstance(idc, bool) or not isinstance(idc, (int, float)) or not idc >= 0:
        raise CmModelError(f"{sizes.name}: input DC {idc!r} must be a current of at least 0")
    devices, masters = _circuit(sizes, bias)
    vdd = _supply(corner)
    roles = sizes.roles()
    sense = next(role for role in section.SENSE if role in roles)

    # pin masters, in halves
    pins = {}
    for pin, name, current in (("GA", "MNAL", iba), ("GB", "MNBL", ibb), ("GR", "MNRL", bias.iref)):
        pins[pin] = (masters[name], _diode(corner, "nmos", masters[name], current / 2))
    rref = masters["RREFA"].params
    vref = pins["GR"][1]["vgs"] + bias.iref * 2 * _corner(corner).re_sheet * rref["l"] / rref["w"]

    def mirrored(device, vds):
        master = pins[device.pins["G"]]
        return _copy(corner, "nmos", device, master[1]["vgs"], vds, master)

    # pair tails and npn at Z - Vbe
    vz = vref + 0.75
    pairs = {}
    for _ in range(PASSES):
        for role in roles:
            tail = devices[f"M{section.ROLES[role][0]}IP"]
            emitter = vz - (pairs[role]["npn"]["vbe"] if role in pairs else 0.75)
            values = mirrored(tail, emitter)
            pairs[role] = {"tail": values, "npn": _npn(corner, values["id"], sizes.nx),
                           "current": values["id"]}
        vz = vref + pairs[sense]["npn"]["vbe"]
    incoming = _incoming(sizes)
    if incoming:
        width, length, fingers = incoming
        copy = Device("MIN", section.NMOS, {"D": "Z", "G": "GA", "S": "VSS", "B": "VSS"},
                      {"w": width, "l": length, "ng": fingers})
        vbe = 0.75
        for _ in range(2):
            current = mirrored(copy, vz - vbe)["id"]
            vbe = _npn(corner, current, sizes.nx)["vbe"]
        pairs["incoming"] = {"npn": _npn(corner, current, sizes.nx), "current": current}

    # VBP master, four quarters, and the error pair's tail
    vbp = vdd - 1.0
    for _ in range(PASSES):
        quarter = sum(mirrored(devices[f"{name}IP"], vbp)["id"] for name in ("MTA", "MTB", "MTR"))
        vbp_master = _diode(corner, "pmos", devices["MPCIP"], quarter)
        vbp = vdd - vbp_master["vgs"]
    vcs = vref + 1.0
    for _ in range(PASSES):
        tail = _copy(corner, "pmos", devices["MPTIP"], vbp_master["vgs"], vdd - vcs,
                     (devices["MPCIP"], vbp_master))
        current = tail["id"]
        mirror = _diode(corner, "nmos", devices["MNEI1"], current)
        pair = _biased(corner, "pmos", devices["MPEI2"], max(vcs - mirror["vgs"], 0.1), current)
        for _ in range(2 * PASSES):
            vcs = vref + pair["vgs"] + _body(corner, vdd - vcs)

    # balanced pair: the mirrors, the load master and its feedforward
    vpg = vdd - 1.0
    for _ in range(PASSES):
        mirrors = _mirrors(corner, devices, vdd, vpg, current, current)
        feed = sum(mirrored(devices[f"{name}IP"], vpg)["id"] for name in FEEDS if f"{name}IP" in devices)
        master_current = 2 * feed + mirrors["net"]
        if not master_current > 0:
            raise CmModelError(f"{sizes.name} at {corner}: the load master carries no current")
        master = _diode(corner, "pmos", devices["MP0IP"], master_current / 2)
        vpg = vdd - master["vgs"]
    balanced = _copy(corner, "pmos", devices["MPLIP"], master["vgs"], vdd - vz,
                     (devices["MP0IP"], master))["id"]

    # what one Z node must supply: its collectors, the bases on it and the input
    beta = {role: pairs[role]["npn"]["beta"] for role in pairs}
    need = idc
    for role in roles:
        if role in ("loss", "cross"):
            need += pairs[role]["current"]
        else:
            need += pairs[role]["current"] / (beta[role] + 1)
    if incoming:
        need += pairs["incoming"]["current"] * beta["incoming"] / (beta["incoming"] + 1)

    # the loop's own state: the load master scaled to the need, and the pair
    # parted by what the mirrors must add to the feedforward
    master_current *= need / balanced
    for _ in range(2):
        master = _diode(corner, "pmos", devices["MP0IP"], master_current / 2)
        load = _copy(corner, "pmos", devices["MPLIP"], master["vgs"], vdd - vz, (devices["MP0IP"], master))
        master_current *= need / load["id"]
    vpg = vdd - master["vgs"]
    feeds = {name: mirrored(devices[f"{name}IP"], vpg) for name in FEEDS if f"{name}IP" in devices}
    wanted = master_current - 2 * sum(values["id"] for values in feeds.values())
    slope = (mirrors["ne_out"]["id"] + mirrors["pd_out"]["id"]) / current
    part = (wanted - mirrors["net"]) / slope
    if abs(part) > 0.9 * current:
        raise CmModelError(f"{sizes.name} at {corner}: the error pair would part by {part * 1e6:.3g} uA "
                           f"of its {current * 1e6:.3g} uA to carry the residual, so the loop is out "
                           "of its linear range")
    mirrors = _mirrors(corner, devices, vdd, vpg, current + part, current - part)
    sensed = _biased(corner, "pmos", devices["MPEI1"], max(vcs - mirrors["ne_diode"]["vgs"], 0.1),
                     current + part)
    other = _biased(corner, "pmos", devices["MPEI2"], max(vcs - mirrors["nd_diode"]["vgs"], 0.1),
                    current - part)
    found = dict(mirrors, tail=tail, sensed=sensed, other=other, master=master, load=load, feed=feeds)
    return Operating(iba=iba, ibb=ibb, vdd=vdd, vref=vref, vz=vz, vpg=vpg, pair_id=current, part=part,
                     body=_body_slope(corner, vdd - vcs), need=need,
                     balanced=balanced, devices=found, pairs=pairs)


FEEDS = ("MFA", "MFB", "MFR")


def _mirrors(corner, devices, vdd, vpg, sensed, other):
    """Both mirror branches for the error pair's drain currents, and their net pull on PG."""
    ne_diode = _diode(corner, "nmos", devices["MNEI1"], sensed)
    ne_out = _copy(corner, "nmos", devices["MNEI2"], ne_diode["vgs"], vpg, (devices["MNEI1"], ne_diode))
    nd_diode = _diode(corner, "nmos", devices["MNEI3"], other)
    vpd = vdd - 1.0
    for _ in range(2):
        nd_out = _copy(corner, "nmos", devices["MNEI4"], nd_diode["vgs"], vpd, (devices["MNEI3"], nd_diode))
        pd_diode = _diode(corner, "pmos", devices["MPDI1"], nd_out["id"])
        vpd = vdd - pd_diode["vgs"]
    pd_out = _copy(corner, "pmos", devices["MPDI2"], pd_diode["vgs"], vdd - vpg, (devices["MPDI1"], pd_diode))
    return {"ne_diode": ne_diode, "ne_out": ne_out, "nd_diode": nd_diode, "nd_out": nd_out,
            "pd_diode": pd_diode, "pd_out": pd_out, "net": ne_out["id"] - pd_out["id"]}


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """Figures of one path's loop gain, read as the bench reads its sweeps."""

    dc_gain_db:  float
    unity_hz:    float
    phase_deg:   float
    gain_db:     float
    c_z:         float
    g_dc:        float
    g_z:         float
    frequency:   np.ndarray
    gain:        np.ndarray


def _base(npn, tail, re_half, c_end, collector_on_z, middle_load, s, c_emitter=0.0):
    """One side of a pair whose base is on Z: the admittance that it draws
    from Z and the share of v_z that reaches its RE midpoint. c_emitter is
    the drawn wiring on the emitter."""
    y_series = 1.0 / re_half
    y_middle = s * c_end + middle_load
    y_ground = (tail["gds"] + s * (tail["cdd"] + c_end + c_emitter) + y_series * y_middle / (y_series + y_middle)
                + (0.0 if collector_on_z else npn["go"]))
    y_emitter = npn["gm"] * (1 + 1 / npn["beta"]) + s * npn["cbe"] + (npn["go"] if collector_on_z else 0.0)
    y_base = y_emitter if collector_on_z else npn["gm"] / npn["beta"] + s * npn["cbe"]
    drawn = y_base * y_ground / (y_emitter + y_ground)
    follow = y_emitter / (y_emitter + y_ground) * y_series / (y_series + y_middle)
    return drawn, follow


# nodes of the error amplifier, solved together because the gate-drain
# capacitances of the mirror outputs see the gain to the load gate
AMPLIFIER = ("CS", "NE", "ND", "PD", "PG")

# Drain-gate transcapacitance of the hv devices in saturation, which the
# tables do not hold: Cdg = Cgd + 0.31 (Cgg - 2 Cgd), within 4 % of
# ngspice's Im(y21) for sg13_hv_nmos and sg13_hv_pmos of L = 0.5 and 1 um
# at typ. It puts a zero near 2.5 fT into every stage, the loads' nearest.
CDG_SHARE = 0.31


def _cdg(values):
    return values["cgd"] + CDG_SHARE * (values["cgg"] - 2 * values["cgd"])


# The kit's hv devices carry an estimate of their own layout's overlap and
# fringe capacitance unless pre_layout = 0, which is how an extracted netlist
# gives them, since the drawn wiring then holds that capacitance. The tables
# are taken at pre_layout = 1, so a drawn cell's devices lose these amounts,
# F per metre of total width. Fitted to ngspice's Y parameters of both
# settings over W = 2 to 8 um, L = 0.5 to 8 um, Vgs = 0.9 to 1.4 V and
# Vds = 0.6 to 1.6 V at typ; slow and fast differ by under 5 %, and Vgs and
# Vds move them by under 8 % (pmos cgg) and 25 % of a smaller amount (cgd
# in the triode region).
PRE_LAYOUT = {
    # kind     cgg        cgd        cdd
    "nmos":   (0.330e-9,  0.163e-9,  0.165e-9),
    "pmos":   (0.570e-9,  0.123e-9,  0.124e-9),
}


def _drawn(values):
    """Table values of a MOS device as an extracted netlist gives it."""
    cgg, cgd, cdd = (share * values["w"] for share in PRE_LAYOUT[values["kind"]])
    return dict(values, cgg=values["cgg"] - cgg, cgd=values["cgd"] - cgd, cdd=values["cdd"] - cdd)


def drawn_point(point):
    """An operating point with its MOS devices as drawn, pre_layout = 0."""
    devices = {name: ({key: _drawn(entry) for key, entry in values.items()} if name == "feed"
                      else _drawn(values) if isinstance(values, dict) and "kind" in values else values)
               for name, values in point.devices.items()}
    pairs = {role: (dict(values, tail=_drawn(values["tail"])) if "tail" in values else values)
             for role, values in point.pairs.items()}
    return replace(point, devices=devices, pairs=pairs)


def _amplifier(point, s, wiring=None):
    """Z node current and the cut gate's admittance, per volt at the gate.

    Every device is stamped with its Y parameters from the tables, source
    on its bulk but for the error pair, whose bulk is at VDD. The Z nodes
    are held. The capacitors of wiring, a checked Wiring, are stamped too.
    """
    d = point.devices
    index = {name: k for k, name in enumerate(AMPLIFIER)}
    size = len(AMPLIFIER)
    matrix = np.zeros((len(s), size, size), dtype=complex)
    source = np.zeros((len(s), size), dtype=complex)

    def add(row, column, value):
        if row in index and column in index:
            matrix[:, index[row], index[column]] += value
        elif row in index and column == "G":
            source[:, index[row]] -= value

    def device(values, drain, gate, source_node, count=1, body=0.0):
        y_gate = (s * values["cgg"], -s * values["cgd"])
        y_drain = (values["gm"] - s * _cdg(values), values["gds"] + s * values["cdd"])
        for row, (by_gate, by_drain), sign in ((gate, y_gate, 1), (drain, y_drain, 1),
                                             (source_node, y_gate, -1), (source_node, y_drain, -1)):
            add(row, gate, sign * count * by_gate)
            add(row, drain, sign * count * by_drain)
            add(row, source_node, -sign * count * (by_gate + by_drain))
        if body:
            add(drain, source_node, -count * body)
            add(source_node, source_node, count * body)

    tail = d["tail"]
    add("CS", "CS", 2 * (tail["gds"] + s * tail["cdd"]))
    for values in (d["sensed"], d["other"]):
        add("CS", "CS", s * values["cdb"])
    body = point.body
    device(d["sensed"], "NE", "G", "CS", body=body * d["sensed"]["gm"])
    device(d["other"], "ND", "0", "CS", body=body * d["other"]["gm"])
    device(d["ne_diode"], "NE", "NE", "0")
    device(d["ne_out"], "PG", "NE", "0")
    device(d["nd_diode"], "ND", "ND", "0")
    device(d["nd_out"], "PD", "ND", "0")
    device(d["pd_diode"], "PD", "PD", "0")
    device(d["pd_out"], "PG", "PD", "0")
    device(d["master"], "PG", "PG", "0", count=2)
    for values in d["feed"].values():
        device(values, "PG", "0", "0", count=2)
    load = d["load"]
    add("PG", "PG", 2 * s * load["cgg"])

    # drawn wiring
    if wiring is not None:
        for node, value in wiring.ground.items():
            add(node, node, s * value)
        for (one, other), value in wiring.coupling.items():
            for row, column, sign in ((one, one, 1), (other, other, 1), (one, other, -1), (other, one, -1)):
                add(row, column, sign * s * value)

    voltages = np.linalg.solve(matrix, source[..., None])[..., 0]
    nodes = {name: voltages[:, k] for k, name in enumerate(AMPLIFIER)}
    sensed = d["sensed"]
    y_gate = s * (sensed["cgg"] - sensed["cgd"] * nodes["NE"] - (sensed["cgg"] - sensed["cgd"]) * nodes["CS"])
    return (-load["gm"] + s * _cdg(load)) * nodes["PG"], y_gate, nodes


def response(sizes, corner, point, c_extra=0.0, frequency=FREQUENCY, wiring=None):
    """T(f) of one path at an operating point, the Z node's admittance and
    the Z node's current per volt at the error pair's gate."""
    record = _corner(corner)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    roles = sizes.roles()
    sense = next(role for role in section.SENSE if role in roles)
    wiring = check_wiring(sizes, wiring)
    if wiring.drawn:
        point = drawn_point(point)
    into_z, y_gate, _ = _amplifier(point, s, wiring)

    # Z node: MIM, load, wiring, the collectors on it and the bases that read it
    load = point.devices["load"]
    y_z = load["gds"] + s * (record.array(sizes) + c_extra + wiring.ground.get("Z", 0.0) + load["cdd"])
    follow = None
    for role in roles:
        values = point.pairs[role]
        npn, tail_values = values["npn"], values["tail"]
        pair = sizes.pair(role)
        re_half = record.re_sheet * pair.re_l / pair.re_w
        c_end = _rppd_end(pair.re_w, pair.re_l)
        c_emitter = wiring.ground.get(emitter(role), 0.0)
        if role == "cross":
            # collector on Z, base on the other path, whose own cross pair reads this Z
            drawn, _ = _base(npn, tail_values, re_half, c_end, False, 0.0, s, c_emitter)
            y_z = y_z + npn["go"] + s * (npn["ccs"] + 2 * npn["cbc"]) + drawn
            continue
        on_z = role == "loss"
        # the sense line's wiring is shared by the two sides of its pair
        middle = (y_gate + s * wiring.ground.get("M", 0.0)) / 2 if role == sense else 0.0
        drawn, share = _base(npn, tail_values, re_half, c_end, on_z, middle, s, c_emitter)
        y_z = y_z + drawn + s * (npn["ccs"] if on_z else npn["cbc"])
        if role == sense:
            follow = share
    if "incoming" in point.pairs:
        npn = point.pairs["incoming"]["npn"]
        y_z = y_z + npn["go"] + s * (npn["ccs"] + npn["cbc"])
    return -follow * into_z / y_z, y_z, into_z


# ----------------------------------------------------------------------------
# Figures of one point
# ----------------------------------------------------------------------------

def _check_extra(sizes, c_extra):
    if isinstance(c_extra, bool) or not isinstance(c_extra, (int, float)) or not c_extra >= 0:
        raise CmModelError(f"{sizes.name}: c_extra = {c_extra!r} must be a capacitance of at least 0")


# ----------------------------------------------------------------------------
# Drawn wiring on the loop's nodes
# ----------------------------------------------------------------------------
# Z is one Z node, M the sense line, E and a pair's name (EKA, ENX) that
# pair's emitter, and the rest the error amplifier's nodes of one path. A
# capacitor to a supply, a bias net, the other path or Z counts as grounded.
# Coupling between two amplifier nodes is kept as such, because the mirror
# nodes move apart and the gain to PG multiplies it.

WIRING_NODES = ("Z", "M") + AMPLIFIER


def emitter(role):
    """Wiring node of a pair's emitter."""
    return "E" + section.ROLES[role][0]


@dataclass(frozen=True)
class Wiring:
    """Drawn capacitance of one path's loop, farads: ground per node, and
    coupling per pair of amplifier nodes. A drawn cell's devices are taken
    at pre_layout = 0, as its extracted netlist gives them."""

    ground:    dict
    coupling:  dict
    drawn:     bool = True


NO_WIRING = Wiring({}, {}, drawn=False)


def _capacitance(sizes, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1e-9:
        raise CmModelError(f"{sizes.name}: wiring on {what} = {value!r} must be a capacitance from 0 to 1 nF")
    return float(value)


def check_wiring(sizes, wiring):
    """A Wiring from None, a Wiring, or a mapping of node or (node, node) to farads."""
    if wiring is None:
        return NO_WIRING
    if isinstance(wiring, Wiring):
        items = list(wiring.ground.items()) + list(wiring.coupling.items())
        drawn = wiring.drawn
    elif isinstance(wiring, dict):
        items = list(wiring.items())
        drawn = bool(items)
    else:
        raise CmModelError(f"{sizes.name}: wiring must map loop nodes to farads, not {type(wiring).__name__}")
    ground, coupling = {}, {}
    emitters = {emitter(role) for role in sizes.roles()}
    for key, value in items:
        if isinstance(key, str) and (key in WIRING_NODES or key in emitters):
            ground[key] = ground.get(key, 0.0) + _capacitance(sizes, key, value)
        elif (isinstance(key, tuple) and len(key) == 2 and all(node in AMPLIFIER for node in key)
              and key[0] != key[1]):
            pair = tuple(sorted(key))
            coupling[pair] = coupling.get(pair, 0.0) + _capacitance(sizes, "-".join(pair), value)
        else:
            raise CmModelError(f"{sizes.name}: wiring on {key!r}, which is no node of the loop "
                               f"({', '.join(WIRING_NODES + tuple(sorted(emitters)))}, "
                               f"or a pair of {', '.join(AMPLIFIER)})")
    if not isinstance(drawn, bool):
        raise CmModelError(f"{sizes.name}: wiring's drawn = {drawn!r} must be true or false")
    return Wiring(ground, coupling, drawn)


def _read(sizes, corner, point, c_extra, wiring=None):
    """Loop figures and the Z error at one operating point."""
    gain, y_z, into_z = response(sizes, corner, point, c_extra, wiring=wiring)
    try:
        read = cm_loop.margins(FREQUENCY, gain)
    except cm_loop.LoopError as error:
        raise CmModelError(f"{sizes.name} at {corner}, IBA {point.iba * 1e6:.4g} uA, "
                           f"IBB {point.ibb * 1e6:.4g} uA: {error}") from None
    _, y_dc, into_dc = response(sizes, corner, point, c_extra, frequency=np.array([1.0]), wiring=wiring)
    transconductance, conductance = float(-into_dc[0].real), float(y_dc[0].real)
    figures = Loop(dc_gain_db=read.dc_gain_db, unity_hz=read.unity_hz, phase_deg=read.phase_deg,
                   gain_db=read.gain_db, c_z=float(y_z[0].imag / (2 * np.pi * FREQUENCY[0])),
                   g_dc=transconductance, g_z=conductance, frequency=FREQUENCY, gain=gain)
    return figures, (point.balanced - point.need) / (transconductance + conductance)


def loop(sizes, corner, iba, ibb, idc=0.0, bias=None, c_extra=0.0, wiring=None):
    """Loop gain of one path and its figures, read as bidpoly.cm_loop reads the bench."""
    _check_extra(sizes, c_extra)
    wiring = check_wiring(sizes, wiring)
    return _read(sizes, corner, operating(sizes, corner, iba, ibb, idc, bias), c_extra, wiring)[0]


def z_error(sizes, corner, iba, ibb, idc, bias=None):
    """Sensed midpoint less the reference, in volts, that the loop leaves.

    The residual is what the load supplies with the error pair balanced,
    from the feedforward copies at the load gate, less what the Z node
    takes: its tails at their own Vds, the bases on it and the input DC.
    The loop removes it through its DC transconductance from the sense to
    the Z node current.
    """
    return _read(sizes, corner, operating(sizes, corner, iba, ibb, idc, bias), 0.0)[1]


# ----------------------------------------------------------------------------
# Over the tuning and input DC ranges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Margins:
    """Least phase and gain margin and largest Z error of one section at one corner."""

    corner:      str
    phase_deg:   float
    phase_at:    str
    gain_db:     float
    gain_at:     str
    error_v:     float
    error_at:    str
    unity_hz:    float
    points:      tuple


def points(sizes, pins=None):
    """(name, IBA, IBB, input DC) of every point that the loop-gain bench runs."""
    return [(point["name"], *(balance.number(point[key]) for key in ("iba", "ibb", "idc")))
            for point in cm_loop.points(sizes, pins or cs1.Bias())]


def margins(sizes, corner, bias=None, pins=None, c_extra=0.0, wiring=None, extra=()):
    """Figures of every point of cm_loop.points and of the extra (name, IBA,
    IBB, input DC) points, and the worst of each. wiring is the drawn
    capacitance on the loop's nodes, such as
    bidpoly.layout.wiring.estimate(sizes); none by default."""
    _check_extra(sizes, c_extra)
    wiring = check_wiring(sizes, wiring)
    rows = []
    for name, iba, ibb, idc in points(sizes, pins) + list(extra):
        figures, error = _read(sizes, corner, operating(sizes, corner, iba, ibb, idc, bias), c_extra, wiring)
        rows.append((name, figures.unity_hz, figures.phase_deg, figures.gain_db, error))
    return summarise(corner, rows)


def summarise(corner, rows):
    """The least margins and the largest error of (name, f_u, PM, GM, error) rows."""
    if not rows:
        raise CmModelError("no points to take margins over")
    phase = min(rows, key=lambda row: row[2])
    gain = min(rows, key=lambda row: row[3])
    error = max(rows, key=lambda row: abs(row[4]))
    return Margins(corner=corner, phase_deg=phase[2], phase_at=phase[0], gain_db=gain[3], gain_at=gain[0],
                   error_v=error[4], error_at=error[0], unity_hz=max(row[1] for row in rows),
                   points=tuple(rows))
