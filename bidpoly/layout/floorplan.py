# ============================================================================
# floorplan.py  Floorplan of a section half from its sizes
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from .. import section as sec
from . import primitives as prim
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

# routing: Metal2 tracks across, Metal3 columns up, Metal4 shield and Z lines
TRACK        = 0.62
COLUMN       = 0.62
BAND_MARGIN  = 0.55
EDGE_RESERVE = 2.5       # columns next to the block axis kept for block wiring
DEVICE_EDGE  = 1.0       # devices stay this far from the block axis
SLOT         = 0.75      # shield slot half width around a Z line, for M4.f
SLIT         = 1.5       # shield cut along each half's edge, for Slt.c.M4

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
    block_lines: list = field(default_factory=list)  # (kind, Column) joined by the block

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
