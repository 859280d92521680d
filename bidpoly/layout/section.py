# ============================================================================
# section.py  Section layout generator from the sizes record
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import section as sec
from . import primitives as prim
from .draw import Canvas
from .tech import DBU

# ----------------------------------------------------------------------------
# Floorplan rules, um
# ----------------------------------------------------------------------------

# capacitor array
UNIT_GAP     = 1.8       # MIM to MIM between units and to the dummies, for M5.f
DUMMY        = 2.0       # dummy strip width
RING         = 2.0       # Metal5 ring past the dummies at the sides, holds TopVia1
RING_END     = 0.6       # Metal5 past the dummies at the top and bottom
TOPVIA_IN    = 1.35      # TopVia1 centre past the dummy MIM edge
LINE_EDGE    = 0.8       # Z line to its unit's MIM edge
LINE_VIAS    = 3

# device rows
ROW_GAP      = 0.84      # Activ to Activ between devices of a row
TAP_BELOW    = 0.8       # ptap top below an NMOS row's origin
TAP          = 0.6
NMOS_PITCH   = 2.6       # next NMOS origin above the widest finger of a row
PMOS_PITCH   = 1.9
NMOS_FINGER  = 6.0       # widest drawn finger, wider devices are split in parallel
PMOS_FINGER  = 8.0
AXIS_GAP     = 0.42      # first side device from the path axis
RE_TO_NPN    = 3.85      # rppd body edge to npn origin, for EXTB.c
PAIR_GAP     = 0.6       # npn pSD to the next rppd body
CORE_ZONE    = 1.3       # half width of the riser column on the path axis

# routing: Metal2 tracks across, Metal3 columns up, Metal4 shield and Z lines
TRACK        = 0.62
COLUMN       = 0.62
BAND_MARGIN  = 0.55
EDGE_RESERVE = 2.5       # columns next to the block axis kept for block wiring
DEVICE_EDGE  = 1.0       # devices stay this far from the block axis
SLOT         = 0.75      # shield slot half width around a Z line, for M4.f
SLIT         = 1.5       # shield cut along each half's edge, for Slt.c.M4
WIDEN        = (0.0, 8.0, 16.0, 24.0)   # half wider than its array, when nothing fits

# npn13G2 PCell box per emitter count, held against the PCell at every draw
NPN_BOX = {nx: (-3.35, -3.33, 3.35 + 1.85 * (nx - 1), 3.78) for nx in range(1, 9)}


class LayoutError(Exception):
    pass


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def up(value):
    return round(math.ceil(value / 0.005 - 1e-9) * 0.005, 3)


# ----------------------------------------------------------------------------
# Device footprints
# ----------------------------------------------------------------------------
# Taken from the primitives themselves, drawn once into a scratch layout, so
# that the floorplan and the area model cannot drift from what is placed.

_SCRATCH = None


def scratch():
    global _SCRATCH
    if _SCRATCH is None:
        _SCRATCH = db.Layout()
        _SCRATCH.dbu = DBU
    return _SCRATCH


@lru_cache(maxsize=None)
def mos_box(kind, finger, length, fingers):
    """(left, bottom, right, top, activ length) of a MOS primitive, um."""
    maker = prim.nmos_hv if kind == "nmos" else prim.pmos_hv
    device = maker(scratch(), finger, length, fingers)
    box = device.cell.bbox()
    drain = device.pins["D"][0][1]
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000,
            drain.width() / 1000)


@lru_cache(maxsize=None)
def rppd_box(width, length):
    box = prim.rppd(scratch(), width, length).cell.bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def gate_y(finger):
    return finger + 0.33


def drain_y(finger):
    return finger + 0.89


def gate_ranges(finger_length, fingers):
    """x ranges on the gate strap where a via lands clear of the drain strips.

    Over a finger the via keeps 0.4 um from both edges. Over an inner source
    region, which sends no strip up to the drain bus, it sits at the centre,
    so fingers shorter than 0.8 um are reached there.
    """
    spans = []
    for index in range(fingers):
        gate = 0.34 + index * (finger_length + 0.38)
        if finger_length >= 0.8:
            spans.append((gate + 0.4, gate + finger_length - 0.4))
    for region in range(2, fingers, 2):
        centre = round(0.34 + (region - 1) * (finger_length + 0.38) + finger_length + 0.19, 3)
        spans.append((centre, centre))
    if not spans:
        raise LayoutError(f"gate length {finger_length} um over {fingers} fingers leaves no room "
                          "for a gate via")
    return spans


# ----------------------------------------------------------------------------
# Pieces: drawn devices, a circuit device split where it is too wide
# ----------------------------------------------------------------------------

@dataclass
class Piece:
    name:    str                  # circuit device, N side or core
    kind:    str                  # nmos, pmos
    finger:  float
    length:  float
    fingers: int
    nets:    dict                 # pin: net of the N side (or the core device)
    nets_p:  dict = None          # pin: net of the mirrored P side; None on the path axis
    x:       float = 0.0          # origin, N side
    y:       float = 0.0
    mirror:  bool = False         # core pieces left of the axis

    @property
    def box(self):
        return mos_box(self.kind, self.finger, self.length, self.fingers)

    @property
    def span(self):
        return self.box[4]


def split(device, kind, cap, room):
    """Pieces of one MOS device: fingers on the 5 nm grid, none wider than cap or longer than room."""
    params = device.params
    total = params["w"] * 1e6
    length = grid(params["l"] * 1e6)
    fingers = params["ng"]
    finger = total / fingers
    parallel = 1
    if finger > cap + 1e-9:
        parallel = math.ceil(finger / cap - 1e-9)
        finger /= parallel
    finger = grid(finger)
    if finger < 0.3:
        raise LayoutError(f"{device.name}: finger {finger} um is below 0.3 um")
    per_piece = fingers
    while per_piece > 1 and mos_box(kind, finger, length, per_piece)[2] - \
            mos_box(kind, finger, length, per_piece)[0] > room:
        per_piece -= 1
    counts = []
    for _ in range(parallel):
        left = fingers
        while left:
            take = min(per_piece, left)
            counts.append(take)
            left -= take
    return [(finger, length, count) for count in counts]


# ----------------------------------------------------------------------------
# Net names inside a half
# ----------------------------------------------------------------------------
# The half is drawn for the I path. Its nets lose the path letter (ZIP -> ZP,
# MKAI -> MKA) and the other path's Z nodes, read by the cross pair, become
# the feeds FP and FN.

def local(net):
    match = re.fullmatch(r"ZQ([PN])", net)
    if match:
        return "F" + match.group(1)
    match = re.fullmatch(r"(.+)I([PN])", net)
    if match:
        return match.group(1) + match.group(2)
    if net.endswith("I") and len(net) > 1 and net not in ("GA", "GB", "GR"):
        return net[:-1]
    return net


GLOBAL = ("GA", "GB", "GR", "VBP", "VREF", "VDD", "VSS")
PICKED = {"ZP": "ZN", "ZN": "ZP", "FP": "FN", "FN": "FP"}


# ----------------------------------------------------------------------------
# Column allocator
# ----------------------------------------------------------------------------
# Every Metal3 shape of a half is a vertical column with a via pad at each
# end. Columns that overlap in y must stand COLUMN apart. Side columns are
# drawn at x and -x, so a side column is checked with its mirror image too.

@dataclass
class Column:
    x:        float
    y0:       float
    y1:       float
    net:      str
    net_p:    str = None     # net of the mirror image; None for a column drawn once
    bottom:   str = "Metal2"  # layer joined at each end
    top:      str = "Metal2"
    flat_bottom: bool = False
    also:     float = None    # y that the mirror image reaches on the other side's track
    joins:    tuple = ()      # y of Metal2 crossings that the column also lands on


class Columns:
    def __init__(self, limit):
        self.limit = limit
        self.taken = []       # (x, y0, y1)
        self.columns = []

    def free(self, x, y0, y1):
        low, high = min(y0, y1) - 0.2, max(y0, y1) + 0.2
        for ox, oy0, oy1 in self.taken:
            if high + 0.21 <= oy0 or low - 0.21 >= oy1:
                continue
            if abs(x - ox) < COLUMN - 1e-6:
                return False
        return True

    def block(self, x, y0, y1):
        self.taken.append((x, min(y0, y1) - 0.2, max(y0, y1) + 0.2))

    def place(self, column, ranges, prefer=None, mirrored=True, what=""):
        """Put a column at the free x nearest prefer inside the first of ranges with room."""
        y0, y1 = reach(column)
        low_y, high_y = y0 - 0.2, y1 + 0.2
        blocked = []
        for ox, oy0, oy1 in self.taken:
            if high_y + 0.21 <= oy0 or low_y - 0.21 >= oy1:
                continue
            blocked.append((ox - COLUMN + 1e-6, ox + COLUMN - 1e-6))
            if mirrored:
                blocked.append((-ox - COLUMN + 1e-6, -ox + COLUMN - 1e-6))
        blocked.sort()
        for low, high in ranges:
            low, high = up(low), grid(high)
            if mirrored:
                low = max(low, up(COLUMN / 2))
            high = min(high, grid(self.limit))
            if high < low:
                continue
            target = min(max(prefer if prefer is not None else low, low), high)
            best = None
            start = low
            for block_low, block_high in blocked + [(high + 1.0, high + 1.0)]:
                if block_high <= start:
                    continue
                end = min(block_low, high)
                if end >= start:
                    a, b = up(start), math.floor(end / 0.005 + 1e-9) * 0.005
                    b = round(b, 3)
                    if a <= b:
                        x = min(max(grid(target), a), b)
                        if best is None or (abs(x - target), x) < (abs(best - target), best):
                            best = x
                start = max(start, block_high)
                if start > high:
                    break
            if best is not None:
                column.x = best
                self.block(best, y0, y1)
                if mirrored:
                    self.block(-best, y0, y1)
                self.columns.append(column)
                return column
        raise LayoutError(f"no free Metal3 column for {what or column.net} between y = "
                          f"{min(column.y0, column.y1):.2f} and {max(column.y0, column.y1):.2f}")

    def fixed(self, column, mirrored=True, what=""):
        y0, y1 = reach(column)
        if not self.free(column.x, y0, y1) or (mirrored and not self.free(-column.x, y0, y1)):
            raise LayoutError(f"Metal3 column of {what or column.net} at x = {column.x} is taken")
        if mirrored and abs(column.x) < COLUMN / 2:
            raise LayoutError(f"Metal3 column of {what or column.net} meets its mirror image")
        self.block(column.x, y0, y1)
        if mirrored:
            self.block(-column.x, y0, y1)
        self.columns.append(column)
        return column


def reach(column):
    values = [column.y0, column.y1] + ([column.also] if column.also is not None else [])
    return min(values), max(values)


# ----------------------------------------------------------------------------
# Floorplan of a half
# ----------------------------------------------------------------------------

@dataclass
class Pair:
    role:    str
    tag:     str
    nx:      int
    re_w:    float
    re_l:    float
    nets:    dict           # C, B, E, M of the N side
    nets_p:  dict
    x:       float = 0.0    # npn origin, N side
    y:       float = 0.0
    re_x:    float = 0.0    # rppd body left edge, N side

    @property
    def width(self):
        return self.re_w + RE_TO_NPN + NPN_BOX[self.nx][2]

    @property
    def top(self):
        return max(NPN_BOX[self.nx][3], self.re_l + 0.89)


@dataclass
class Row:
    kind:   str                     # nmos, pmos, npn
    y:      float                   # origin of its devices
    bottom: float
    top:    float
    pieces: list = field(default_factory=list)
    end:    float = 0.0             # last device edge on the N side


@dataclass
class Band:
    name:   str
    bottom: float
    top:    float
    tracks: dict = field(default_factory=dict)     # net: y


@dataclass
class Array:
    rows:     int
    columns:  int
    side:     float
    left:     float              # MIM extents of the units, N side x from the axis
    bottom:   float
    width:    float              # of the whole array box
    height:   float
    units:    list = field(default_factory=list)   # (x0, y0, net N side, net P side)


@dataclass
class Plan:
    sizes:     object
    circuit:   object
    width:     float = 0.0      # of one half, path axis at its centre
    height:    float = 0.0
    array:     Array = None
    rows:      list = field(default_factory=list)
    bands:     dict = field(default_factory=dict)
    pairs:     list = field(default_factory=list)
    core_left: list = field(default_factory=list)
    core_right: list = field(default_factory=list)
    columns:   Columns = None
    lines:     list = field(default_factory=list)   # Z lines: (x, y0, y1, net, net_p, unit)
    picks:     list = field(default_factory=list)   # exempt via pick boxes
    shield_top: float = 0.0
    outputs:   list = field(default_factory=list)   # (x, net N, net P)
    z_port:    tuple = None

    @property
    def half(self):
        return self.width / 2


def array_shapes(units):
    """(rows, columns) of one path's array: an even number of columns, units in a checkerboard."""
    total = 2 * units
    return [(total // columns, columns) for columns in range(2, total + 1, 2) if total % columns == 0]


def plan_array(sizes, shape):
    side = grid(sizes.cap_side * 1e6)
    rows, columns = shape
    pitch = side + UNIT_GAP
    span = columns * side + (columns - 1) * UNIT_GAP
    width = span + 2 * (UNIT_GAP + DUMMY + RING)
    bottom = RING_END + DUMMY + UNIT_GAP
    height = bottom * 2 + rows * side + (rows - 1) * UNIT_GAP
    array = Array(rows, columns, side, -span / 2, bottom, grid(width), grid(height))
    for row in range(rows):
        for column in range(columns // 2, columns):
            x0 = grid(-span / 2 + column * pitch)
            y0 = grid(bottom + row * pitch)
            net = "ZP" if (column + row) % 2 == 0 else "ZN"
            array.units.append((x0, y0, net, PICKED[net]))
    return array


def classify(circuit):
    """Devices of the I path by role: side devices of the N side with their P twins, and the core."""
    by_name = {device.name: device for device in circuit.devices}
    side, core = [], []
    for device in circuit.devices:
        if device.model == "cap_cmim":
            continue
        match = re.fullmatch(r"(.+)IN", device.name)
        if match:
            twin = by_name.get(match.group(1) + "IP")
            if twin is None:
                raise LayoutError(f"{device.name} has no P side twin")
            side.append((match.group(1), device, twin))
            continue
        if re.fullmatch(r"(.+)I\d", device.name):
            core.append(device)
    return side, core


def nets_of(device):
    return {pin: local(net) for pin, net in device.pins.items()}


def plan(sizes, bias=None, shape=None):
    """Floorplan of one half, with the array shape and amplifier rows of least area.

    Plans are kept per record and must not be changed by their callers.
    """
    sec.check(sizes)
    try:
        hash((sizes, bias, shape))
    except TypeError:
        raise ValueError(f"{sizes.name}: the record holds a list or dict where a value "
                         "or tuple belongs") from None
    return cached_plan(sizes, bias, shape)


@lru_cache(maxsize=64)
def cached_plan(sizes, bias, shape):
    failure = None
    shapes = [shape] if shape is not None else array_shapes(sizes.cap_units)
    # The stack does not depend on the routing, so the candidates are ranked
    # by area first and routed in that order until one routes. A half wider
    # than its array is tried only when no shape fits as it is.
    for widen in WIDEN:
        ranked = []
        for candidate in shapes:
            for core_on_top in (False, True):
                try:
                    result = plan_shape(sizes, bias, candidate, core_on_top, widen)
                except LayoutError as error:
                    failure = failure or error
                    continue
                key = (round(result.width * result.height, 3), candidate[0] % 2, candidate, core_on_top)
                ranked.append((key, result))
        for _, result in sorted(ranked, key=lambda item: item[0]):
            try:
                route(result)
            except LayoutError as error:
                failure = failure or error
                continue
            return result
    raise failure


def plan_shape(sizes, bias, shape, core_on_top=False, widen=0.0):
    """Floorplan of one half: rows stacked from what lies below them."""
    circuit = sec.build(sizes, bias)
    result = Plan(sizes, circuit)
    array = plan_array(sizes, shape)
    result.array = array
    result.width = grid(array.width + widen)
    half = result.width / 2
    room = half - DEVICE_EDGE - AXIS_GAP

    side, core = classify(circuit)
    roles = sizes.roles()

    # pairs and their tails, in the order of the sizes record
    pairs, nmos_side, pmos_side = [], [], []
    for role in roles:
        tag = sec.ROLES[role][0]
        record = sizes.pair(role)
        found = {base: (device, twin) for base, device, twin in side
                 if base in (f"Q{tag}", f"R{tag}", f"M{tag}")}
        npn, npn_p = found[f"Q{tag}"]
        resistor, _ = found[f"R{tag}"]
        nets = nets_of(npn)
        nets["M"] = local(resistor.pins["M"])
        nets_p = nets_of(npn_p)
        nets_p["M"] = nets["M"]
        if npn.params["Nx"] not in NPN_BOX:
            raise LayoutError(f"{sizes.name}: npn13G2 with Nx = {npn.params['Nx']} has no "
                              f"footprint; Nx runs from 1 to {max(NPN_BOX)}")
        pairs.append(Pair(role, tag, npn.params["Nx"], grid(record.re_w * 1e6),
                          grid(record.re_l * 1e6), nets, nets_p))
        tail, tail_p = found[f"M{tag}"]
        for finger, length, count in split(tail, "nmos", NMOS_FINGER, room):
            nmos_side.append(Piece(tail.name, "nmos", finger, length, count,
                                   nets_of(tail), nets_of(tail_p)))
    taken = {f"{prefix}{pair.tag}" for pair in pairs for prefix in "QRM"}
    for base, device, twin in side:
        if base in taken:
            continue
        kind = "nmos" if device.model == sec.NMOS else "pmos"
        cap = NMOS_FINGER if kind == "nmos" else PMOS_FINGER
        for finger, length, count in split(device, kind, cap, room):
            piece = Piece(device.name, kind, finger, length, count, nets_of(device), nets_of(twin))
            (nmos_side if kind == "nmos" else pmos_side).append(piece)

    # core devices: odd numbers left of the path axis, drawn mirrored
    core_n, core_p = [], []
    for device in core:
        kind = "nmos" if device.model == sec.NMOS else "pmos"
        cap = NMOS_FINGER if kind == "nmos" else PMOS_FINGER
        for finger, length, count in split(device, kind, cap, room):
            (core_n if kind == "nmos" else core_p).append(
                Piece(device.name, kind, finger, length, count, nets_of(device)))

    def arrange_core(pieces):
        left, right = [], []
        for piece in pieces:
            number = int(piece.name[-1])
            (left if number % 2 else right).append(piece)
        x = AXIS_GAP
        for piece in left:
            piece.mirror = True
            piece.x = -x
            x += piece.span + ROW_GAP
        reach_left = x - ROW_GAP
        x = AXIS_GAP
        for piece in right:
            piece.x = x
            x += piece.span + ROW_GAP
        return left, right, max(reach_left, x - ROW_GAP)

    core_n_left, core_n_right, core_n_reach = arrange_core(core_n)
    core_p_left, core_p_right, core_p_reach = arrange_core(core_p)
    result.core_left = core_n_left + core_p_left
    result.core_right = core_n_right + core_p_right

    # device rows, packed outward from the path axis
    limit = half - DEVICE_EDGE

    def pack(pieces, first_start):
        """First fit by decreasing length, each piece in the lowest row with room left."""
        rows, ends = [[]], [first_start]
        for piece in sorted(pieces, key=lambda piece: -piece.span):
            for index, end in enumerate(ends):
                if end + piece.span <= limit:
                    break
            else:
                if AXIS_GAP + piece.span > limit:
                    raise LayoutError(f"{piece.name} ({piece.span:.2f} um) does not fit a row "
                                      f"of a half {2 * half:.2f} um wide")
                rows.append([])
                ends.append(AXIS_GAP)
                index = len(rows) - 1
            piece.x = ends[index]
            rows[index].append(piece)
            ends[index] = grid(ends[index] + piece.span + ROW_GAP)
        return rows

    # the rows that hold the amplifier go at the bottom, or on top next to the tracks
    order = -1 if core_on_top else 1
    nmos_rows = pack(nmos_side, core_n_reach + ROW_GAP)[::order]
    pmos_rows = pack(pmos_side, core_p_reach + ROW_GAP)[::order]
    core_row_n = len(nmos_rows) - 1 if core_on_top else 0
    core_row_p = len(pmos_rows) - 1 if core_on_top else 0

    # NMOS rows from y = 0, each over its ptap strip
    y = TAP_BELOW + TAP
    for index, pieces in enumerate(nmos_rows):
        members = pieces + (core_n_left + core_n_right if index == core_row_n else [])
        widest = max(piece.finger for piece in members)
        row = Row("nmos", y, y - TAP_BELOW - TAP, y + widest + 1.04, members,
                  max([piece.x + piece.span for piece in pieces] + [0.0]))
        for piece in members:
            piece.y = y
        result.rows.append(row)
        y = grid(y + widest + NMOS_PITCH)

    # tracks above the NMOS rows
    nmos_top = result.rows[-1].top
    band_nets = [f"E{pair.tag}N" for pair in pairs]
    devices_n = [piece for row in result.rows for piece in row.pieces]
    devices_p_all = pmos_side + core_p
    nets_n = {net for piece in devices_n for pin, net in piece.nets.items() if pin in "DG"}
    nets_p = {net for piece in devices_p_all for pin, net in piece.nets.items() if pin in "DGS"}
    for net in ("GA", "GB", "GR", "VBP", "PG", "NE", "ND", "PD"):
        if net in nets_n:
            band_nets.append(net)
    extra = sorted(nets_n - set(band_nets) - {"VSS", "VDD"} - {f"E{pair.tag}N" for pair in pairs})
    band_nets += extra
    result.bands["nmos"] = band("nmos", nmos_top, band_nets)

    # array over the NMOS rows, shield up to the higher of the two
    result.shield_top = grid(max(array.height, result.bands["nmos"].top))
    # feeds outside the Z tracks, so that each Z track has the other path's
    # node of its own side as its neighbour and the sides load alike
    z_nets = ["FP", "ZP", "ZN", "FN"]
    result.bands["z"] = band("z", result.shield_top, z_nets)

    # npn pairs in rows above the Z band; a row above the first is shifted
    # until its columns clear those that the rows below send down
    npn_rows, current, x = [], [], AXIS_GAP + 1.0
    for pair in pairs:
        if x + pair.width > limit and current:
            npn_rows.append(current)
            current, x = [], AXIS_GAP + 1.0
        current.append(pair)
        x = grid(x + pair.width + PAIR_GAP)
        if x - PAIR_GAP > limit:
            raise LayoutError(f"pair {pair.role} does not fit a half {2 * half:.2f} um wide")
    npn_rows.append(current)
    trial = Columns(half - EDGE_RESERVE - COLUMN)
    y = result.bands["z"].top + 3.33 + 2.3
    for members in npn_rows:
        row_top = max(pair.top for pair in members)
        row = Row("npn", grid(y), grid(y - 3.33 - 0.3), grid(y + row_top), members)
        for shift in [step * 0.05 for step in range(int(2 * NPN_BOX[1][2] / 0.05) + 1)]:
            try:
                attempt = Columns(trial.limit)
                attempt.taken = list(trial.taken)
                x = AXIS_GAP + 1.0 + shift
                for pair in members:
                    pair.re_x, pair.y = grid(x), row.y
                    pair.x = grid(x + pair.re_w + RE_TO_NPN)
                    if pair.x + NPN_BOX[pair.nx][2] > limit:
                        raise LayoutError(f"pair {pair.role} does not fit a half {2 * half:.2f} um wide")
                    x = grid(x + pair.width + PAIR_GAP)
                    for _, column in pair_columns(result.bands, pair, 1e6):
                        attempt.fixed(column)
            except LayoutError as error:
                failure = error
                continue
            trial = attempt
            break
        else:
            raise failure
        result.rows.append(row)
        result.pairs += members
        y = grid(y + row_top + 3.33 + 0.7)
    npn_top = result.rows[-1].top
    mid_nets = sorted({pair.nets["M"] for pair in pairs})
    result.bands["npn"] = band("npn", npn_top, mid_nets)

    # PMOS rows and their tracks
    y = result.bands["npn"].top + 1.3 + 0.4
    for index, pieces in enumerate(pmos_rows):
        members = pieces + (core_p_left + core_p_right if index == core_row_p else [])
        widest = max(piece.finger for piece in members)
        row = Row("pmos", grid(y), grid(y - 1.3), grid(y + widest + 1.04), members,
                  max([piece.x + piece.span for piece in pieces] + [0.0]))
        for piece in members:
            piece.y = row.y
        result.rows.append(row)
        y = grid(y + widest + PMOS_PITCH + 1.3)
    pmos_top = result.rows[-1].top
    p_nets = [net for net in ("PG", "CS", "VBP", "VREF", "NE", "ND", "PD") if net in nets_p]
    p_nets += sorted(nets_p - set(p_nets) - {"VDD", "VSS"} - set(z_nets) - set(mid_nets)
                     - {"ZP", "ZN"})
    result.bands["pmos"] = band("pmos", pmos_top, p_nets)
    result.height = grid(result.bands["pmos"].top + 0.4)
    return result


def band(name, below, nets):
    bottom = grid(below + BAND_MARGIN)
    tracks = {net: grid(bottom + 0.15 + index * TRACK) for index, net in enumerate(nets)}
    top = grid(bottom + 0.3 + (len(nets) - 1) * TRACK + BAND_MARGIN) if nets else bottom
    return Band(name, bottom, top, tracks)


# ----------------------------------------------------------------------------
# Routing plan
# ----------------------------------------------------------------------------

def home(plan_, net, zone):
    """Band whose track a pin of net in zone (nmos, pmos) connects to."""
    bands = plan_.bands
    if zone == "nmos" and net in bands["nmos"].tracks:
        return "nmos"
    if zone == "pmos" and net in bands["pmos"].tracks:
        return "pmos"
    for name in ("z", "npn", "nmos", "pmos"):
        if net in bands[name].tracks:
            return name
    raise LayoutError(f"net {net} has no track")


def end_y(bands, band_name, net):
    tracks = bands[band_name].tracks
    return tracks[net] if net in tracks else tracks[net[:-1] + "N"]


def pair_columns(bands, pair, top):
    """The fixed Metal3 columns of a pair: C, B and E at set offsets, the RE midpoint.

    top is the y that columns to the edge and to the midpoint tracks reach
    when those tracks are not placed yet.
    """
    x, y = pair.x, pair.y
    found = []
    collector = pair.nets["C"]
    if collector in ("ZP", "ZN"):
        found.append(("collector", Column(grid(x - 0.65), y + 2.0, end_y(bands, "z", collector), collector,
                                          pair.nets_p["C"], bottom="Metal1", top="Metal2",
                                          also=bands["z"].tracks[pair.nets_p["C"]])))
    else:
        found.append(("collector", Column(grid(x - 0.65), y + 2.0, top, collector,
                                          pair.nets_p["C"], bottom="Metal1", top="edge")))
    base = pair.nets["B"]
    found.append(("base", Column(grid(x + 0.65), y - 2.0, end_y(bands, "z", base), base, pair.nets_p["B"],
                                 bottom="Metal1", top="Metal2", also=bands["z"].tracks[pair.nets_p["B"]])))
    emitter = pair.nets["E"]
    found.append(("emitter", Column(x, y, bands["nmos"].tracks[emitter], emitter, pair.nets_p["E"],
                                    bottom="Metal2", top="Metal2")))
    middle = grid(pair.re_x + pair.re_w / 2)
    head = pair.y + 0.28 + pair.re_l + 0.28
    mid_top = bands["npn"].tracks[pair.nets["M"]] if "npn" in bands else top
    found.append(("midpoint", Column(middle, head, mid_top, pair.nets["M"], pair.nets["M"],
                                     bottom="Metal1", top="Metal2")))
    return found


def route(result):
    columns = Columns(result.half - EDGE_RESERVE - COLUMN)
    result.columns = columns
    bands = result.bands
    picks = result.picks

    def pick_box(x, net, net_p, band_name):
        if net in PICKED and net_p == PICKED[net]:
            y_a = bands[band_name].tracks[net]
            y_b = bands[band_name].tracks[net_p]
            picks.append((x - 0.25, min(y_a, y_b) - 0.25, x + 0.25, max(y_a, y_b) + 0.25))

    def end_y(band_name, net):
        tracks = bands[band_name].tracks
        return tracks[net] if net in tracks else tracks[net[:-1] + "N"]

    # npn columns: C, E and B at fixed offsets, the RE midpoint above the rppd
    for pair in result.pairs:
        for what, column in pair_columns(bands, pair, result.height):
            columns.fixed(column, what=f"Q{pair.tag} {what}")
            if what in ("collector", "base"):
                if column.top == "edge":
                    result.outputs.append((column.x, column.net, column.net_p))
                else:
                    pick_box(column.x, column.net, column.net_p, "z")

    # Z lines under the units, Metal4 in shield slots up to the Z band
    array = result.array
    for index, (x0, y0, net, net_p) in enumerate(array.units):
        top = bands["z"].tracks[net]
        low = grid(max(y0 + array.side / 2 - 4.0 * (LINE_VIAS // 2), y0 + LINE_EDGE))
        placed = False
        row = round((y0 - array.bottom) / (array.side + UNIT_GAP))
        prefer = x0 + LINE_EDGE + row * COLUMN
        for x in sorted([round(x0 + LINE_EDGE + step * 0.05, 3)
                         for step in range(int((array.side - 2 * LINE_EDGE) / 0.05) + 1)],
                        key=lambda value: abs(value - prefer)):
            # slots of two lines either merge or stand a wide-metal space apart
            if any(abs(x - other[0]) < COLUMN - 1e-6 or
                   2 * SLOT - 1e-6 < abs(x - other[0]) < 2 * SLOT + 0.6 + 1e-6
                   for other in result.lines):
                continue
            guard = result.shield_top - 1.2
            far = max(top, bands["z"].tracks[net_p])
            if columns.free(x, guard, far) and columns.free(-x, guard, far):
                columns.block(x, guard, far)
                columns.block(-x, guard, far)
                result.lines.append((x, low, top, net, net_p, index))
                pick_box(x, net, net_p, "z")
                placed = True
                break
        if not placed:
            raise LayoutError(f"no room for the Z line of unit {index}")

    # core columns on the path axis: risers between bands, then pins to tracks
    zone = [(-CORE_ZONE, CORE_ZONE)]
    core_nets = [net for net in ("NE", "ND", "PD") if net in bands["nmos"].tracks
                 and net in bands["pmos"].tracks]
    for net in core_nets:
        column = Column(0.0, bands["nmos"].tracks[net], bands["pmos"].tracks[net], net)
        columns.place(column, zone, prefer=0.0, mirrored=False, what=f"{net} riser")

    core = [(-1, piece) for piece in result.core_left] + [(1, piece) for piece in result.core_right]
    for sign, piece in core:
        for pin in "GDS":
            net = piece.nets[pin]
            if net in ("VSS", "VDD"):
                continue
            if pin == "S" and piece.kind == "nmos":
                continue
            if pin == "D" and diode(piece):
                continue
            spots = pin_spots(piece, pin)
            band_name = home(result, net, piece.kind)
            ranges = [(piece.x - high, piece.x - low) if sign < 0 else (piece.x + low, piece.x + high)
                      for low, high, _ in spots]
            column = Column(0.0, piece.y + spots[0][2], end_y(band_name, net), net,
                            bottom="Metal1" if pin in "GS" else "Metal2", flat_bottom=True,
                            joins=(piece.y + drain_y(piece.finger),) if pin == "G" and diode(piece) else ())
            columns.place(column, ranges, prefer=sum(ranges[0]) / 2, mirrored=False,
                          what=f"{piece.name}.{pin}")

    # side devices
    for row in result.rows:
        if row.kind == "npn":
            continue
        for piece in row.pieces:
            if piece.nets_p is None:
                continue
            for pin in "GDS":
                net = piece.nets[pin]
                if net in ("VSS", "VDD"):
                    continue
                if pin == "D" and diode(piece):
                    continue
                band_name = home(result, net, piece.kind)
                spots = pin_spots(piece, pin)
                ranges = [(piece.x + low, piece.x + high) for low, high, _ in spots]
                y = piece.y + spots[0][2]
                column = Column(0.0, y, end_y(band_name, net), net, piece.nets_p[pin],
                                bottom="Metal1" if pin in "GS" else "Metal2", flat_bottom=True,
                                joins=(piece.y + drain_y(piece.finger),) if pin == "G" and diode(piece) else ())
                if net in PICKED and piece.nets_p[pin] == PICKED[net]:
                    column.also = bands[band_name].tracks[piece.nets_p[pin]]
                columns.place(column, ranges, prefer=(ranges[0][0] + ranges[0][1]) / 2,
                              what=f"{piece.name}.{pin}")
                pick_box(column.x, net, piece.nets_p[pin], band_name)

    # risers of side nets between the NMOS and PMOS bands, one mirrored pair each
    for net in ("PG", "VBP"):
        if net in bands["nmos"].tracks and net in bands["pmos"].tracks:
            column = Column(0.0, bands["nmos"].tracks[net], bands["pmos"].tracks[net], net, net)
            columns.place(column, [(CORE_ZONE + COLUMN, result.half)], prefer=result.half / 2,
                          what=f"{net} riser")

    # VSS: each ptap strip and npn rail to the shield; VDD rails joined
    for row in result.rows:
        if row.kind == "nmos":
            y = row.y - TAP_BELOW - TAP / 2
            column = Column(0.0, y, y, "VSS", "VSS", bottom="Metal1", top="Metal4")
            columns.place(column, [(AXIS_GAP, result.half)], prefer=row.end + 0.6, what="ptap to shield")
        elif row.kind == "npn":
            y = row.y - 2.78
            column = Column(0.0, y, result.shield_top - 0.6, "VSS", "VSS", bottom="Metal1",
                            top="Metal4")
            columns.place(column, [(CORE_ZONE + COLUMN, result.half)], prefer=result.half - 3.5,
                          what="npn rail to shield")
    pmos_rows = [row for row in result.rows if row.kind == "pmos"]
    for lower, upper in zip(pmos_rows, pmos_rows[1:]):
        column = Column(0.0, lower.y - 0.91, upper.y - 0.91, "VDD", "VDD", bottom="Metal1",
                        top="Metal1")
        columns.place(column, rail_gaps(lower.pieces + upper.pieces, result.half),
                      prefer=result.half - 3.5, what="VDD rails")

    # Z ports on the load drain columns
    for column in columns.columns:
        if column.net in ("ZN",) and column.y0 > bands["npn"].bottom:
            result.z_port = (column.x, grid(bands["z"].top + 1.0))
            break


def diode(piece):
    """A diode-connected piece: one column from its gate strap through its drain bus."""
    return piece.nets["G"] == piece.nets["D"]


def rail_gaps(pieces, half):
    """x ranges where a via pad on a VDD rail leaves no Metal1 notch.

    The pad may sit inside the source fill of a device whose source is VDD,
    and must keep 0.4 um from every other device, the error pair's source
    bus among them.
    """
    bad = []
    for piece in pieces:
        left = abs(piece.x)
        right = left + piece.span
        if piece.nets.get("S") == "VDD":
            bad += [(left - 0.4, left + 0.2), (right - 0.2, right + 0.4)]
        else:
            bad.append((left - 0.4, right + 0.4))
    ranges, start = [], CORE_ZONE + COLUMN
    for low, high in sorted(bad):
        if low > start:
            ranges.append((start, low))
        start = max(start, high)
    ranges.append((start, half))
    return ranges


def pin_spots(piece, pin):
    """(x low, x high, y) where a via may land on a pin, in the piece's own frame."""
    finger = piece.finger
    if pin == "G":
        return [(low, high, gate_y(finger)) for low, high in gate_ranges(piece.length, piece.fingers)]
    if pin == "D":
        return [(0.3, piece.span - 0.3, drain_y(finger))]
    if pin == "S":
        spots = [(0.15, 0.15, -0.41)]
        for region in range(2, piece.fingers + 1, 2):
            centre = round(0.34 + (region - 1) * (piece.length + 0.38) + piece.length + 0.19, 3)
            spots.append((centre, centre, -0.41))
        return spots
    raise LayoutError(f"no pin {pin}")


# ----------------------------------------------------------------------------
# Side symmetry exemptions
# ----------------------------------------------------------------------------

def exempt_table(plan_):
    """Where the + and - sides of a half may differ, as (name, u0, y0, u1, y1, reason)."""
    rows = []
    for index, (u0, y0, u1, y1) in enumerate(plan_.picks):
        u0, u1 = sorted((abs(u0), abs(u1)))
        rows.append((f"pick_{index + 1}", grid(u0), grid(y0), grid(u1), grid(y1),
                     "via lands on the Z or feed track of its own side"))
    # the single-ended amplifier: each device with its straps, and each column drawn once
    # A device and its mirror twin on the other side of the axis share one row.
    boxes = {}
    for piece in plan_.core_left + plan_.core_right:
        u0 = abs(piece.x)
        box = (grid(max(0.0, u0 - 0.2)), grid(piece.y - 1.5),
               grid(min(plan_.half, u0 + piece.span + 0.2)), grid(piece.y + piece.finger + 1.3))
        boxes.setdefault(box, []).append(piece.name.lower())
    core_rows = [(f"core_{'_'.join(dict.fromkeys(names))}", *box,
                  "single-ended common-mode amplifier devices and their straps")
                 for box, names in boxes.items()]
    # Columns drawn once, grouped by their distance from the path axis. A column
    # on the axis, or one with a twin drawn alike at -x, is its own mirror
    # image and needs no row; the check compares shapes, not nets.
    single = [column for column in plan_.columns.columns if column.net_p is None]

    def drawn_as(column, x):
        # the ends inside a device's row above are exempt already
        low, high = sorted((column.y0, column.y1))
        bottom, top = (column.bottom, column.flat_bottom), column.top
        for u0, y0, u1, y1 in boxes:
            if u0 <= abs(x) <= u1 and y0 <= low <= y1:
                low, bottom = y1, None
            if u0 <= abs(x) <= u1 and y0 <= high <= y1:
                high, top = y0, None
        joins = tuple(y for y in column.joins
                      if not any(u0 <= abs(x) <= u1 and y0 <= y <= y1 for u0, y0, u1, y1 in boxes))
        return (round(x, 3), round(low, 3), round(high, 3), bottom, top, joins)

    spans = {drawn_as(column, column.x) for column in single}
    groups = {}
    for column in single:
        low, high = sorted((column.y0, column.y1))
        if abs(column.x) < 1e-6 or drawn_as(column, -column.x) in spans:
            continue
        group = groups.setdefault(round(abs(column.x), 3), [low, high, []])
        group[0], group[1] = min(group[0], low), max(group[1], high)
        group[2].append(column.net)
    for u, (low, high, nets) in groups.items():
        names = list(dict.fromkeys(nets))
        box = (grid(max(0.0, u - 0.3)), grid(low - 0.3), grid(min(plan_.half, u + 0.3)), grid(high + 0.3))
        core_rows.append((f"core_{'_'.join(name.lower() for name in names)}", *box,
                          f"column of {' and '.join(names)}, drawn on one side only"))

    # rows inside an earlier one add nothing; names are numbered to stay unique
    kept = []
    for row in core_rows:
        inside = any(other[1] <= row[1] and other[2] <= row[2] and row[3] <= other[3] and row[4] <= other[4]
                     for other in kept)
        if not inside:
            kept.append(row)
    for index, row in enumerate(kept):
        rows.append((f"{row[0]}_{index + 1}",) + row[1:])
    return tuple(rows)


def block_exempt(plan_, pins):
    """Exempt rows for the port pins drawn on the block axis of a block or section."""
    rows = []
    for name, layer, x, y in pins:
        if abs(x) < 1e-6:
            rows.append((f"pin_{name.lower()}", grid(plan_.half - 0.1), grid(y - 0.1),
                         grid(plan_.half), grid(y + 0.1), f"{name} pin on the block axis"))
    return tuple(rows)


# ----------------------------------------------------------------------------
# Drawing a half
# ----------------------------------------------------------------------------

class Half:
    """One path, drawn for the N side and mirrored for the P side."""

    def __init__(self, layout, plan_, name):
        self.layout = layout
        self.plan = plan_
        self.canvas = Canvas(layout, name)

    def put(self, device, sign, x, y, nets, rotate=0):
        return self.canvas.place(device, sign * x, y, mirror=(sign < 0), rotate=rotate, nets=nets)

    def draw(self):
        self.capacitors()
        self.mos_rows()
        self.pair_rows()
        self.routes()
        return self.canvas

    # ------------------------------------------------------------------------
    # Capacitor array and shield
    # ------------------------------------------------------------------------

    def capacitors(self):
        canvas, plan_, array = self.canvas, self.plan, self.plan.array
        half = plan_.half
        unit = prim.cmim(self.layout, array.side, array.side)
        for x0, y0, net, net_p in array.units:
            canvas.place(unit, x0, y0, nets={"BOT": net})
            canvas.place(unit, -x0, y0, mirror=True, nets={"BOT": net_p})

        # dummies on the outer edge of the array
        span = -2 * array.left
        inner_x = span / 2 + UNIT_GAP
        length = grid(array.height - 2 * RING_END)
        side_dummy = prim.cmim(self.layout, DUMMY, length)
        width_end = grid(2 * inner_x)
        end_dummy = prim.cmim(self.layout, width_end, DUMMY)
        for sign in (-1, 1):
            canvas.place(side_dummy, inner_x if sign > 0 else -inner_x - DUMMY, RING_END,
                         nets={"BOT": "VSS", "TOP": "VSS"})
        for y in (RING_END, array.height - RING_END - DUMMY):
            canvas.place(end_dummy, -inner_x, y, nets={"BOT": "VSS", "TOP": "VSS"})

        # Metal5 ring and TopMetal1 plane, both VSS; the ring holds TopVia1 and Via4
        hole_x = span / 2 + 1.2
        hole_low = array.bottom - 1.2
        hole_high = array.height - array.bottom + 1.2
        ring = db.Region(db.Box(*[round(v * 1000) for v in (-half, 0, half, array.height)]))
        ring -= db.Region(db.Box(*[round(v * 1000) for v in (-hole_x, hole_low, hole_x, hole_high)]))
        metal5 = prim.layer_index(self.layout, "Metal5")
        for polygon in ring.each():
            canvas.cell.shapes(metal5).insert(polygon)
            canvas.tagged.append(("Metal5", polygon, "VSS"))
        canvas.box("TopMetal1", -half, 0, half, array.height, "VSS")
        via_x = inner_x + DUMMY + TOPVIA_IN
        steps = int((array.height - 2.0) / 2.0)
        for sign in (-1, 1):
            for step in range(steps + 1):
                y = 1.0 + step * 2.0
                canvas.box("TopVia1", sign * via_x - 0.21, y - 0.21, sign * via_x + 0.21, y + 0.21)
                canvas.box("Via4", sign * (inner_x + DUMMY / 2) - 0.095, y - 0.095,
                           sign * (inner_x + DUMMY / 2) + 0.095, y + 0.095)

        # shield under the plates, slotted around each Z line
        shield = db.Region(db.Box(*[round(v * 1000) for v in (-half, 0, half, plan_.shield_top)]))
        for x, low, top, net, net_p, _ in plan_.lines:
            for sign in (-1, 1):
                shield -= db.Region(db.Box(*[round(v * 1000) for v in
                                             (sign * x - SLOT, low - SLOT, sign * x + SLOT,
                                              plan_.shield_top)]))
        for sign in (-1, 1):
            shield -= db.Region(db.Box(*[round(v * 1000) for v in
                                         (sign * (half - SLIT), 0, sign * half, plan_.shield_top)]))
        metal4 = prim.layer_index(self.layout, "Metal4")
        for polygon in shield.each():
            canvas.cell.shapes(metal4).insert(polygon)
            canvas.tagged.append(("Metal4", polygon, "VSS"))

        # Z lines: Via4 to the plate, Metal4 up to the Z band
        for x, low, top, net, net_p, index in plan_.lines:
            x0, y0 = array.units[index][:2]
            middle = y0 + array.side / 2
            vias = [grid(middle + 4.0 * (step - LINE_VIAS // 2)) for step in range(LINE_VIAS)]
            vias = [y for y in vias if y0 + LINE_EDGE <= y <= y0 + array.side - LINE_EDGE]
            for sign, name in ((1, net), (-1, net_p)):
                for y in vias:
                    canvas.via(sign * x, y, "Metal4", "Metal5", name)
                canvas.vwire("Metal4", sign * x, min(vias), self.plan.bands["z"].tracks[name], name)
                canvas.via(sign * x, self.plan.bands["z"].tracks[name], "Metal2", "Metal4", name)

    # ------------------------------------------------------------------------
    # MOS rows
    # ------------------------------------------------------------------------

    def mos_rows(self):
        canvas, half = self.canvas, self.plan.half
        for row in self.plan.rows:
            if row.kind == "npn":
                continue
            reach = max([abs(piece.x) + piece.span for piece in row.pieces])
            widest = max(piece.finger for piece in row.pieces)
            for piece in row.pieces:
                maker = prim.nmos_hv if piece.kind == "nmos" else prim.pmos_hv
                device = maker(self.layout, piece.finger, piece.length, piece.fingers)
                if piece.nets_p is None:
                    sign = -1 if piece.mirror else 1
                    self.put(device, sign, abs(piece.x), piece.y, piece.nets)
                else:
                    self.put(device, 1, piece.x, piece.y, piece.nets)
                    self.put(device, -1, piece.x, piece.y, piece.nets_p)
                if piece.kind == "pmos" and piece.nets["S"] == "VDD":
                    for sign in ((-1, 1) if piece.nets_p is not None else
                                 ((-1,) if piece.mirror else (1,))):
                        left = sign * abs(piece.x)
                        right = sign * (abs(piece.x) + piece.span)
                        canvas.box("Metal1", left, row.y - 1.04, right, row.y - 0.26, "VDD")
            canvas.box("ThickGateOx", -reach - 0.34, row.y - 0.34, reach + 0.34, row.y + widest + 0.34)
            if row.kind == "nmos":
                tap = prim.ptap(self.layout, grid(2 * half - 0.6), TAP)
                canvas.place(tap, -half + 0.3, row.y - TAP_BELOW - TAP, nets={"T": "VSS"})
                for sign, pieces in ((1, row.pieces), (-1, row.pieces)):
                    for piece in pieces:
                        if piece.nets_p is None and (piece.mirror != (sign < 0)):
                            continue
                        left = sign * abs(piece.x)
                        right = sign * (abs(piece.x) + piece.span)
                        canvas.box("Metal1", left, row.y - TAP_BELOW - TAP, right, row.y - 0.41, "VSS")
            else:
                canvas.hwire("Metal1", row.y - 0.91, -half + 0.13, half - 0.13, "VDD", width=0.26)
                canvas.box("NWell", -half, row.y - 1.3, half, row.y + widest + 0.62)
                canvas.box("pSD", -reach - 0.4, row.y - 0.4, reach + 0.4, row.y + widest + 0.4)

    # ------------------------------------------------------------------------
    # npn pairs
    # ------------------------------------------------------------------------

    def pair_rows(self):
        canvas, half = self.canvas, self.plan.half
        for row in self.plan.rows:
            if row.kind != "npn":
                continue
            canvas.hwire("Metal1", row.y - 2.78, -(half - 0.6), half - 0.6, "VSS")
            for pair in row.pieces:
                npn = prim.npn13g2(self.layout, pair.nx)
                box = npn.cell.bbox()
                expected = NPN_BOX[pair.nx]
                drawn = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                if any(abs(a - b) > 1e-6 for a, b in zip(drawn, expected)):
                    raise LayoutError(f"npn13G2 Nx={pair.nx} footprint {drawn} is not the planned {expected}")
                resistor = prim.rppd(self.layout, pair.re_w, pair.re_l)
                for sign, nets in ((1, pair.nets), (-1, pair.nets_p)):
                    x, y = pair.x, pair.y
                    self.put(npn, sign, x, y, {"C": nets["C"], "B": nets["B"], "E": nets["E"],
                                               "S": "VSS"})
                    self.put(resistor, sign, pair.re_x, y + 0.28, {"A": nets["E"], "B": nets["M"]})
                    middle = pair.re_x + pair.re_w / 2
                    canvas.via(sign * middle, y, "Metal1", "Metal2", nets["E"])
                    canvas.hwire("Metal2", y, sign * middle, sign * x, nets["E"])
                    canvas.vwire("Metal1", sign * (x - 0.65), y + 1.13, y + 2.0, nets["C"])
                    canvas.vwire("Metal1", sign * (x + 0.65), y - 2.0, y - 1.14, nets["B"])

    # ------------------------------------------------------------------------
    # Tracks and columns
    # ------------------------------------------------------------------------

    def routes(self):
        canvas, plan_ = self.canvas, self.plan
        half = plan_.half
        reach = {}

        def extend(band_name, net, x):
            key = (band_name, net)
            low, high = reach.get(key, (x, x))
            reach[key] = (min(low, x), max(high, x))

        def band_of(y, net):
            for name, band in plan_.bands.items():
                if net in band.tracks and abs(band.tracks[net] - y) < 1e-6:
                    return name
                if net[:-1] + "N" in band.tracks and abs(band.tracks[net[:-1] + "N"] - y) < 1e-6:
                    return name
            return None

        for column in plan_.columns.columns:
            images = [(column.x, column.net)]
            if column.net_p is not None:
                images.append((-column.x, column.net_p))
            for x, net in images:
                y0, y1 = column.y0, column.y1
                if column.net_p is not None and x < 0 and column.net in PICKED and \
                        column.net_p == PICKED[column.net]:
                    y1 = self.picked(column, y1)
                if column.top == "edge":
                    canvas.vwire("Metal3", x, y0, plan_.height, net)
                    canvas.via(x, y0, column.bottom, "Metal3", net)
                    continue
                if abs(y1 - y0) > 1e-6:
                    # a short column is drawn as wide as its pads, to leave no notch
                    canvas.vwire("Metal3", x, y0, y1, net, width=0.4 if abs(y1 - y0) < 0.8 else 0.3)
                canvas.via(x, y0, column.bottom, "Metal3", net, flat=column.flat_bottom)
                for y in column.joins:
                    canvas.via(x, y, "Metal2", "Metal3", net)
                    # a join near the foot would leave a notch between the two pads
                    if abs(y - y0) < 0.8:
                        canvas.vwire("Metal3", x, min(y, y0), max(y, y0), net, width=0.4)
                if column.top == "Metal4":
                    canvas.via(x, y1, "Metal3", "Metal4", net)
                elif column.top == "Metal1":
                    canvas.via(x, y1, "Metal1", "Metal3", net)
                elif column.top == "Metal2":
                    canvas.via(x, y1, "Metal2", "Metal3", net)
                    name = band_of(y1, net)
                    if name is not None:
                        extend(name, net, x)
                if column.bottom == "Metal2":
                    name = band_of(y0, net)
                    if name is not None:
                        extend(name, net, x)

        # Z lines land on the Z band
        for x, low, top, net, net_p, _ in plan_.lines:
            extend("z", net, x)
            extend("z", net_p, -x)

        # tracks: global nets reach the block axis, Z and feed tracks the crossover
        for name, band in plan_.bands.items():
            for net, y in band.tracks.items():
                nets = [net]
                if net.endswith("N") and net not in ("ZN", "FN") and net[:-1] + "P" not in band.tracks \
                        and net not in GLOBAL:
                    nets = [net, net[:-1] + "P"]
                for each in nets:
                    low, high = reach.get((name, each), (None, None))
                    if low is None:
                        continue
                    if each in GLOBAL:
                        # wire ends reach the half's edges exactly, and meet the other half's
                        low, high = -half + 0.15, half - 0.15
                    elif name == "z":
                        low, high = -(half - EDGE_RESERVE), half - EDGE_RESERVE
                    elif each in ("PG", "CS", "NE", "ND", "PD") or each.startswith("M"):
                        low, high = min(low, -high), max(high, -low)
                    canvas.hwire("Metal2", y, low, high, each)

    def picked(self, column, y1):
        """End of a mirrored column on the other side's track of a picked pair."""
        for band in self.plan.bands.values():
            if column.net in band.tracks and abs(band.tracks[column.net] - y1) < 1e-6:
                return band.tracks[column.net_p]
        return y1


# ----------------------------------------------------------------------------
# Crossover on the block axis
# ----------------------------------------------------------------------------
# Joins each path's Z tracks to the other path's feeds: I.FP = ZQP, I.FN = ZQN
# and, crossed, Q.FP = ZIN, Q.FN = ZIP. Links run up on Metal3; the link to
# Q.FN would overlap I.FN's jog, so its jog runs on Metal4.

XOVER_LINKS = (
    # (left net, right net, link x, right jog layer)
    ("ZP", "FN", -1.86, "Metal4"),
    ("FP", "ZP", -0.62, "Metal2"),
    ("ZN", "FP", 0.62, "Metal2"),
    ("FN", "ZN", 1.86, "Metal2"),
)


def crossover(layout, plan_, name, naming):
    canvas = Canvas(layout, name)
    tracks = plan_.bands["z"].tracks
    end = EDGE_RESERVE
    for left, right, x, layer in XOVER_LINKS:
        left_y, right_y = tracks[left], tracks[right]
        left_net, right_net = naming("I", left), naming("Q", right)
        if left_net != right_net:
            raise LayoutError(f"crossover joins {left_net} to {right_net}")
        net = left_net
        canvas.hwire("Metal2", left_y, -end, x, net)
        canvas.via(x, left_y, "Metal2", "Metal3", net)
        canvas.vwire("Metal3", x, min(left_y, right_y), max(left_y, right_y), net)
        if layer == "Metal2":
            canvas.via(x, right_y, "Metal2", "Metal3", net)
            canvas.hwire("Metal2", right_y, x, end, net)
        else:
            canvas.via(x, right_y, "Metal3", "Metal4", net)
            canvas.hwire("Metal4", right_y, x, end, net)
            canvas.via(end, right_y, "Metal2", "Metal4", net)
    return canvas


# ----------------------------------------------------------------------------
# Bias cell: the IBA, IBB and NREF masters and the IREF resistor, placed once
# ----------------------------------------------------------------------------

BIAS_RISERS = (("GA", 0.62), ("GB", 1.24), ("GR", 1.86))


def bias_plan(bias=None):
    """Pieces of the bias masters, left half, and the cell's height."""
    bias = bias or sec.Bias()
    circuit = sec.build_bias(bias)
    pieces = []
    for device in circuit.devices:
        if device.model != sec.NMOS or not device.name.endswith("L"):
            continue
        for finger, length, count in split(device, "nmos", NMOS_FINGER, 1e9):
            pieces.append(Piece(device.name, "nmos", finger, length, count,
                                {pin: local_bias(net) for pin, net in device.pins.items()}))
    pieces.sort(key=lambda piece: {"MNRL": 0, "MNAL": 1, "MNBL": 2}.get(piece.name, 3))
    x = 5.0
    for piece in pieces:
        piece.x = x
        x += piece.span + ROW_GAP
    widest = max(piece.finger for piece in pieces)
    resistor = rppd_box(grid(bias.rref_w * 1e6), grid(bias.rref_l * 1e6))
    row_y = TAP_BELOW + TAP
    extent = grid(max(widest + 1.04, 0.8 + resistor[3] + 0.6))
    tracks = 3
    height = grid(row_y + extent + BAND_MARGIN + 0.3 + (tracks - 1) * TRACK + BAND_MARGIN)
    return {"pieces": pieces, "reach": x - ROW_GAP, "row_y": row_y, "widest": widest,
            "extent": extent, "height": height, "bias": bias, "circuit": circuit}


def local_bias(net):
    return {"IBA": "GA", "IBB": "GB", "NREF": "GR", "IREF": "VREF"}.get(net, net)


def bias_cell(layout, name, bias_info, naming, reach_y, vref_y):
    """Draw the bias cell below a block whose NMOS band tracks are at reach_y."""
    canvas = Canvas(layout, name)
    height = bias_info["height"]
    base = -height
    row_y = base + bias_info["row_y"]
    widest = bias_info["widest"]
    band_bottom = row_y + bias_info["extent"] + BAND_MARGIN
    tracks = {net: grid(band_bottom + 0.15 + index * TRACK) for index, net in enumerate(("GA", "GB", "GR"))}
    columns = Columns(1e9)
    for net, x in BIAS_RISERS:
        for sign in (-1, 1):
            columns.block(sign * x, tracks[net], reach_y[net])
    columns.block(0.0, base, vref_y)
    reach = bias_info["reach"]
    width = grid(bias_info["bias"].rref_w * 1e6)
    columns.block(2.5 + width / 2, row_y, tracks["GR"])
    for sign in (-1, 1):
        columns.block(sign * (reach - 0.3), row_y - TAP_BELOW - TAP / 2, row_y - TAP_BELOW - TAP / 2)
    for piece in bias_info["pieces"]:
        device = prim.nmos_hv(layout, piece.finger, piece.length, piece.fingers)
        nets = {pin: naming(net) for pin, net in piece.nets.items()}
        for sign in (-1, 1):
            canvas.place(device, sign * piece.x, row_y, mirror=sign < 0, nets=nets)
        for pin in "DG":
            spots = pin_spots(Piece(piece.name, "nmos", piece.finger, piece.length, piece.fingers, {}), pin)
            ranges = [(piece.x + low, piece.x + high) for low, high, _ in spots]
            column = Column(0.0, row_y + spots[0][2], tracks[piece.nets[pin]], piece.nets[pin], piece.nets[pin],
                            bottom="Metal1" if pin == "G" else "Metal2", flat_bottom=True)
            columns.place(column, ranges, prefer=ranges[0][0], what=f"{piece.name}.{pin}")

    # IREF resistor pair astride the axis, RMID bridged over their top heads
    info = bias_info["bias"]
    resistor = prim.rppd(layout, grid(info.rref_w * 1e6), grid(info.rref_l * 1e6))
    width = grid(info.rref_w * 1e6)
    length = grid(info.rref_l * 1e6)
    res_y = row_y + 0.8
    lower = canvas.place(resistor, -2.5 - width, res_y, nets={"A": naming("VREF"), "B": "RMID"})
    upper = canvas.place(resistor, 2.5, res_y, nets={"A": naming("GR"), "B": "RMID"})
    top_head = res_y + length + 0.28
    canvas.hwire("Metal1", top_head, -2.5 - width / 2, 2.5 + width / 2, "RMID")
    bottom_head = res_y - 0.28
    canvas.via(-2.5 - width / 2, bottom_head, "Metal1", "Metal2", naming("VREF"))
    canvas.hwire("Metal2", bottom_head, -2.5 - width / 2, 0.0, naming("VREF"))
    canvas.via(0.0, bottom_head, "Metal2", "Metal3", naming("VREF"))
    canvas.vwire("Metal3", 0.0, bottom_head, vref_y, naming("VREF"))
    canvas.via(0.0, vref_y, "Metal2", "Metal3", naming("VREF"))
    canvas.via(2.5 + width / 2, bottom_head, "Metal1", "Metal3", naming("GR"))
    canvas.vwire("Metal3", 2.5 + width / 2, bottom_head, tracks["GR"], naming("GR"))
    canvas.via(2.5 + width / 2, tracks["GR"], "Metal2", "Metal3", naming("GR"))

    # tracks and the columns of the pieces
    for column in columns.columns:
        for sign in (-1, 1):
            x = sign * column.x
            net = naming(column.net)
            canvas.vwire("Metal3", x, column.y0, column.y1, net)
            canvas.via(x, column.y0, column.bottom, "Metal3", net, flat=column.flat_bottom)
            canvas.via(x, column.y1, "Metal2", "Metal3", net)
    for net, y in tracks.items():
        canvas.hwire("Metal2", y, -reach, reach, naming(net))

    # risers to the block's NMOS band
    for net, x in BIAS_RISERS:
        for sign in (-1, 1):
            canvas.via(sign * x, tracks[net], "Metal2", "Metal3", naming(net))
            canvas.vwire("Metal3", sign * x, tracks[net], reach_y[net], naming(net))
            canvas.via(sign * x, reach_y[net], "Metal2", "Metal3", naming(net))

    # ptap strip, sources, thick oxide, and a Metal4 plane that meets the shields
    tap = prim.ptap(layout, grid(2 * reach + 1.0), TAP)
    canvas.place(tap, -reach - 0.5, row_y - TAP_BELOW - TAP, nets={"T": "VSS"})
    for piece in bias_info["pieces"]:
        for sign in (-1, 1):
            canvas.box("Metal1", sign * piece.x, row_y - TAP_BELOW - TAP, sign * (piece.x + piece.span),
                       row_y - 0.41, "VSS")
    canvas.box("ThickGateOx", -reach - 0.34, row_y - 0.34, reach + 0.34, row_y + widest + 0.34)
    for x in (-reach + 0.3, reach - 0.3):
        canvas.via(x, row_y - TAP_BELOW - TAP / 2, "Metal1", "Metal4", "VSS")
    canvas.box("Metal4", -reach - 0.5, base, reach + 0.5, 0.0, "VSS")
    return canvas


# ----------------------------------------------------------------------------
# Block: two halves, the crossover, and the bias cell for a block
# ----------------------------------------------------------------------------

@dataclass
class Drawn:
    canvas:  Canvas
    plan:    Plan
    pins:    list
    exempt:  tuple
    cells:   tuple          # exempt cells


def section_naming(sizes, block):
    """Maps (path, half net) to the net of the section circuit or of the block."""
    rename = sec.BLOCK_NETS if block else {}

    def name(path, net):
        other = "Q" if path == "I" else "I"
        if net in GLOBAL:
            full = net
        elif net in ("FP", "FN"):
            side = net[1]
            if path == "I":
                full = f"Z{other}{side}"
            else:
                full = f"Z{other}{'N' if side == 'P' else 'P'}"
        elif re.fullmatch(r".+[PN]", net) and not net.startswith("M") and net not in ("VBP",):
            full = f"{net[:-1]}{path}{net[-1]}"
        else:
            full = f"{net}{path}"
        return rename.get(full, full)
    return name


def draw(layout, sizes, bias=None, block=None):
    """Draw a section (or, for a single section, the block with its bias cell)."""
    block = sizes.place == "single" if block is None else block
    plan_ = plan(sizes, bias)
    name = sizes.name
    naming = section_naming(sizes, block)
    half_canvas = Half(layout, plan_, f"{name}_half").draw()
    top = Canvas(layout, name)
    half = plan_.half
    placements = (("I", db.Trans(round(-half * 1000), 0)),
                  ("Q", db.Trans(round(half * 1000), 0) * db.Trans(db.Trans.M90)))
    for path, transform in placements:
        top.cell.insert(db.CellInstArray(half_canvas.cell.cell_index(), transform))
        for layer, shape, net in half_canvas.tagged:
            top.tagged.append((layer, shape.transformed(transform), naming(path, net)))

    xover = crossover(layout, plan_, f"{name}_xover", naming)
    top.cell.insert(db.CellInstArray(xover.cell.cell_index(), db.Trans()))
    top.tagged += xover.tagged
    cells = [f"{name}_xover"]

    if block:
        info = bias_plan(bias)
        reach_y = {net: plan_.bands["nmos"].tracks[net] for net, _ in BIAS_RISERS}
        bias_canvas = bias_cell(layout, f"{name}_bias", info, lambda net: naming("I", net),
                                reach_y, plan_.bands["pmos"].tracks["VREF"])
        top.cell.insert(db.CellInstArray(bias_canvas.cell.cell_index(), db.Trans()))
        top.tagged += bias_canvas.tagged
        cells.append(f"{name}_bias")

    pins = port_pins(plan_, sizes, naming)
    for port, layer, x, y in pins:
        box = db.Box(round((x - 0.1) * 1000), round((y - 0.1) * 1000),
                     round((x + 0.1) * 1000), round((y + 0.1) * 1000))
        prim.pin_mark(top.cell, layer, box, port)
    exempt = exempt_table(plan_) + block_exempt(plan_, pins)
    return Drawn(top, plan_, pins, exempt, tuple(cells))


def port_pins(plan_, sizes, naming):
    """(port, layer, x, y) of every port label, in block coordinates."""
    half = plan_.half
    pins = []
    bands = plan_.bands
    if plan_.z_port is None:
        raise LayoutError("no Z column for the Z port labels")
    zx, zy = plan_.z_port
    for path, sign in (("I", -1), ("Q", 1)):
        axis = sign * half
        for side, u in (("N", zx), ("P", -zx)):
            x = axis + (u if path == "I" else -u)
            pins.append((naming(path, f"Z{side}"), "Metal3", x, zy))
        for u, net, net_p in plan_.outputs:
            for side_net, position in ((net, u), (net_p, -u)):
                x = axis + (position if path == "I" else -position)
                pins.append((naming(path, side_net), "Metal3", x, plan_.height - 0.2))
    for net in ("GA", "GB", "GR"):
        pins.append((naming("I", net), "Metal2", 0.0, bands["nmos"].tracks[net]))
    pins.append((naming("I", "VREF"), "Metal2", 0.0, bands["pmos"].tracks["VREF"]))
    pmos = [row for row in plan_.rows if row.kind == "pmos"][0]
    pins.append(("VDD", "Metal1", 0.0, pmos.y - 0.91))
    pins.append(("VSS", "TopMetal1", 0.0, grid(plan_.array.height / 2)))
    return pins


def exempt_for(sizes, bias=None, block=None):
    """The side exempt table of a drawn section, computed without drawing."""
    block = sizes.place == "single" if block is None else block
    plan_ = plan(sizes, bias)
    pins = port_pins(plan_, sizes, section_naming(sizes, block))
    return exempt_table(plan_) + block_exempt(plan_, pins)


def __getattr__(name):
    """SIDE_EXEMPT for cs1, and SIDE_EXEMPT_<CELL> for cs1 and each variant cell."""
    if name == "SIDE_EXEMPT":
        return exempt_for(sec.CS1)
    if not name.startswith("SIDE_EXEMPT_"):
        raise AttributeError(name)
    for sizes in (sec.CS1, replace(sec.CS1, name="sec_cs1")):
        if name == "SIDE_EXEMPT_" + sizes.name.upper():
            return exempt_for(sizes)
    for sizes in variants():
        if name == "SIDE_EXEMPT_" + sizes.name.upper():
            return exempt_for(sizes)
    raise AttributeError(name)


# ----------------------------------------------------------------------------
# Variant cells held to DRC and LVS
# ----------------------------------------------------------------------------
# cs1 as a block, and every distinct section of the sized lf4, drawn from
# the size command's output. Before a build has written it, as in the tests
# of a clean clone, the committed copy stands in, which the lf4 sign-off
# holds equal to it.

ROOT = Path(__file__).resolve().parents[2]
LF4_SIZES = ROOT / "build" / "lf4" / "sizes.toml"
COMMITTED_SIZES = ROOT / "views" / "lf4" / "sizes.toml"

VARIANT_NAMES = {"first": "sec_lf4_first", "inner": "sec_lf4_inner", "last": "sec_lf4_last"}


def lf4_block(path=None):
    """The sized lf4 block of a sizes file, by default the size command's."""
    from .. import record

    if path is None:
        path = LF4_SIZES if LF4_SIZES.is_file() else COMMITTED_SIZES
    return record.read(path)[0]


def lf4_variants(block):
    """One cell per distinct section of the block, named by its place.

    Sections of one place must be equal but for their names, as the inner
    sections of a ladder with a symmetric prototype are.
    """
    cells = {}
    for sizes in block.sections:
        if sizes.place not in VARIANT_NAMES:
            raise ValueError(f"{block.name}: section {sizes.name} has no variant cell for place {sizes.place}")
        named = replace(sizes, name=VARIANT_NAMES[sizes.place])
        if cells.setdefault(sizes.place, named) != named:
            raise ValueError(f"{block.name}: the {sizes.place} sections differ, so one variant cell "
                             f"can't stand for them")
    return tuple(cells[place] for place in VARIANT_NAMES if place in cells)


def variants(path=None):
    """The variant cells, named apart from the block cells that sign-off builds."""
    return variants_of(lf4_block(path))


def variants_of(block):
    """The variant cells of a sized lf4 block read once: cs1 and its kinds."""
    return (replace(sec.CS1, name="sec_cs1"),) + lf4_variants(block)


def schematic(sizes, bias=None):
    """The circuit that a variant cell is held to: the block for a single section."""
    if sizes.place == "single":
        return sec.build_block(sizes, bias)
    return sec.build(sizes, bias)


# ----------------------------------------------------------------------------
# Command line: the symmetry check of every variant cell
# ----------------------------------------------------------------------------

def symmetry_args(sizes):
    """Options of python3 -m bidpoly.layout.symmetry for a drawn variant."""
    half = plan(sizes).width / 2
    cells = [f"{sizes.name}_xover"] + ([f"{sizes.name}_bias"] if sizes.place == "single" else [])
    options = ["--top", sizes.name, "--axis", "0", "--path-axis", f"{-half:g}", "--path-axis", f"{half:g}"]
    for cell in cells:
        options += ["--exempt-cell", cell]
    options += ["--exempt-table", f"bidpoly.layout.section:SIDE_EXEMPT_{sizes.name.upper()}"]
    return options


def main(argv=None):
    from . import symmetry

    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.layout.section",
                                     description="symmetry check of every section variant cell")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        cells = variants()
    except ValueError as error:
        print(f"section: {error}", file=sys.stderr)
        return 2
    worst = 0
    for sizes in cells:
        options = [arguments.gds] + symmetry_args(sizes)
        print(f"section: python3 -m bidpoly.layout.symmetry {' '.join(options)}", flush=True)
        worst = max(worst, symmetry.main(options))
    return worst


if __name__ == "__main__":
    sys.exit(main())
