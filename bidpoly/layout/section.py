# ============================================================================
# section.py  Section layout generator from the sizes record
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from .. import section as sec
from . import primitives as prim
from .draw import Canvas
from .floorplan import (BAND_MARGIN, DUMMY, EDGE_RESERVE, GLOBAL, LINE_EDGE, LINE_VIAS, NMOS_FINGER, NPN_BOX,
                        PICKED, RING_END, ROW_GAP, SLIT, SLOT, TAP, TAP_BELOW, TOPVIA_IN, TRACK, UNIT_GAP,
                        Column, Columns, LayoutError, Piece, Plan, grid, rppd_box, split)
from .routing import pin_spots, plan

BAR          = 10.0      # planes past a narrow array, for Slt.c.M5 and Slt.c.TM1
BAR_FROM     = 5.0       # half wider than its array by this much or more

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

    def __init__(self, layout, plan_, name, through=False):
        self.layout = layout
        self.plan = plan_
        self.canvas = Canvas(layout, name)
        self.through = through

    def put(self, device, sign, x, y, nets, rotate=0):
        return self.canvas.place(device, sign * x, y, mirror=(sign < 0), rotate=rotate, nets=nets)

    def draw(self):
        self.capacitors()
        self.mos_rows()
        self.pair_rows()
        self.routes()
        if self.through:
            self.block_lines()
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
        # A half wider than its array carries both planes past the array only
        # as a bar, because a solid plane that wide would need slits.
        extent = half if half - array.width / 2 < BAR_FROM else array.width / 2
        plane = db.Region(db.Box(*[round(v * 1000) for v in (-extent, 0, extent, array.height)]))
        if half > extent + 1e-6:
            middle = grid(array.height / 2)
            plane += db.Region(db.Box(*[round(v * 1000) for v in
                                        (-half, middle - BAR / 2, half, middle + BAR / 2)]))
        ring = plane - db.Region(db.Box(*[round(v * 1000) for v in (-hole_x, hole_low, hole_x, hole_high)]))
        metal5 = prim.layer_index(self.layout, "Metal5")
        for polygon in ring.merged().each():
            canvas.cell.shapes(metal5).insert(polygon)
            canvas.tagged.append(("Metal5", polygon, "VSS"))
        top_metal = prim.layer_index(self.layout, "TopMetal1")
        for polygon in plane.merged().each():
            canvas.cell.shapes(top_metal).insert(polygon)
            canvas.tagged.append(("TopMetal1", polygon, "VSS"))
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

    def block_lines(self):
        """Landings on the Z tracks and pass-through lines that the block joins."""
        canvas, plan_ = self.canvas, self.plan
        tracks = plan_.bands["z"].tracks
        for kind, column in plan_.block_lines:
            for x, net in ((column.x, column.net), (-column.x, column.net_p)):
                if kind == "through":
                    canvas.vwire("Metal3", x, 0.0, plan_.height, net)
                    continue
                edge = plan_.height if kind == "from_top" else 0.0
                canvas.vwire("Metal3", x, tracks[net], edge, net)
                canvas.via(x, tracks[net], "Metal2", "Metal3", net)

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
