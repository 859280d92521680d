# ============================================================================
# routing.py  Routing of a half, and its plan of least area
# ============================================================================

from functools import lru_cache

from .. import section as sec
from .floorplan import (AXIS_GAP, COLUMN, EDGE_RESERVE, LINE_EDGE, LINE_VIAS, PICKED, SLOT, TAP, TAP_BELOW,
                        UNIT_GAP, Column, Columns, LayoutError, array_shapes, drain_y, gate_ranges, gate_y,
                        grid, pair_columns, plan_array, plan_shape)

# ----------------------------------------------------------------------------
# Routing rules, um
# ----------------------------------------------------------------------------

CORE_ZONE    = 1.3       # half width of the riser column on the path axis
WIDEN        = (0.0, 8.0, 16.0, 24.0)   # half wider than its array, when nothing fits

# lines that the block joins between sections, by the place of the section,
# each with the u that it is placed nearest
BLOCK_LINES = {
    "first": (("from_top", 8.0),),
    "inner": (("from_bottom", 18.0), ("from_top", 8.0), ("through", 8.0)),
    "last":  (("from_bottom", 18.0), ("through", 8.0)),
}

# ----------------------------------------------------------------------------
# Plan of a half: least area that routes
# ----------------------------------------------------------------------------

def plan(sizes, bias=None, shape=None, width=None):
    """Floorplan of one half, with the array shape and amplifier rows of least area.

    width, where given, is the half's width exactly, as a block of sections
    of one width needs. Plans are kept per record and must not be changed
    by their callers.
    """
    sec.check(sizes)
    try:
        hash((sizes, bias, shape, width))
    except TypeError:
        raise ValueError(f"{sizes.name}: the record holds a list or dict where a value "
                         "or tuple belongs") from None
    return cached_plan(sizes, bias, shape, width)


@lru_cache(maxsize=64)
def cached_plan(sizes, bias, shape, width=None):
    failure = None
    shapes = [shape] if shape is not None else array_shapes(sizes.cap_units)
    # The stack does not depend on the routing, so the candidates are ranked
    # by area first and routed in that order until one routes. A half wider
    # than its array is tried only when no shape fits as it is.
    for widen in (WIDEN if width is None else (None,)):
        ranked = []
        for candidate in shapes:
            extra = widen if width is None else grid(width - plan_array(sizes, candidate).width)
            if extra < 0:
                failure = failure or LayoutError(f"{sizes.name}: the {candidate[0]} x {candidate[1]} "
                                                 f"array is wider than a half of {width:.2f} um")
                continue
            for core_on_top in (False, True):
                try:
                    result = plan_shape(sizes, bias, candidate, core_on_top, extra)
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

    # Lines that the block joins in its channels, reserved in every plan so
    # that a section routes alike in the block and as a variant cell. They
    # are drawn only in the block.
    z = bands["z"].tracks
    for kind, prefer in BLOCK_LINES.get(result.sizes.place, ()):
        if kind == "through":
            column = Column(0.0, 0.0, result.height, "PN", "PP")
        elif kind == "from_top":
            column = Column(0.0, z["ZN"], result.height, "ZN", "ZP", also=z["ZP"])
        else:
            column = Column(0.0, 0.0, z["ZN"], "ZN", "ZP", also=z["ZP"])
        columns.place(column, [(CORE_ZONE + COLUMN, result.half)], prefer=prefer, what=f"block line {kind}")
        columns.columns.remove(column)
        result.block_lines.append((kind, column))
        if kind != "through":
            pick_box(column.x, "ZN", "ZP", "z")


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
