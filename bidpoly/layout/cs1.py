# ============================================================================
# cs1.py  Layout of the first-order complex section
# ============================================================================
#
# One cell, cs1_half, holds a whole path. The I half is placed left of the
# block axis and the Q half is the same cell mirrored to the right, so the
# two halves are mirror images by construction. Inside a half the + side
# (u < 0) is the mirror image of the - side (u > 0), except for the vias
# that pick one of two buses drawn across the whole half and for the
# single-ended common-mode amplifier on the path axis. The crossover cell
# on the block axis, cs1_xover, swaps the Q path's Kb bases.

import klayout.db as db

from . import primitives as prim
from .draw import Canvas

# ----------------------------------------------------------------------------
# Floorplan of a half, u across (0 on the path axis), y up, in um
# ----------------------------------------------------------------------------

EDGE = 42.0              # half of the half's width; the block axis is at u = EDGE

# capacitor array
UNIT = 12.9
PITCH = 15.0
COLUMNS = (7.5, 22.5)    # unit centres of the - side
ROW_BOTTOM = (6.5, 21.5)
DUMMY = 4.0
DUMMY_GAP = 1.9
BUS_ZP = 42.0            # M3 buses of the two Z nodes over the array
BUS_ZN = 43.0
LINE_TOP = 43.3
ZTRUNK = 16.5

# NMOS rows: device origin y, and the width of one finger
ROW_KB = 47.0
ROW_KA = 56.0
ROW_NB = 65.0
ROW_NA = 74.0
FINGER = 4.0
TAP_BELOW = 0.8          # ptap top below a row's origin, for TGO.b and pSD.j1

# npn rows and columns
NPN_KB = (12.0, 86.0)
NPN_KA = (20.0, 94.0)
NPN_OU = (29.0, 102.0)

# Kb base feeds from the crossover
FEED_P = 81.5
FEED_N = 82.3

# PMOS row and the tracks above it
ROW_P = 111.0
TRACK_PG = 120.9
TRACK_VBP = 121.9
TRACK_Z = 122.9
TRACK_VSS = 123.9
TRACK_CS = 107.0
TRACK_IREF = 112.3
VDD_RAIL = 109.3
CM_LINE = 4.6          # NE and PG lines of the common-mode amplifier
MKA_JOG = 114.3
TOP = 124.5
OUT_X = 35.0

VSS_X = 36.8             # outer VSS straps
VBP_X = 35.6             # outer VBP straps
IBA_X = 34.4
IBB_X = 33.2


PATH_REACH = EDGE - 3.0   # per-path lines stop short of the block axis


def gate_y(row, width):
    """Centre of a MOS primitive's gate strap."""
    return row + width + 0.33


def drain_y(row, width):
    """Centre of a MOS primitive's drain bus."""
    return row + width + 0.89


# ----------------------------------------------------------------------------
# Side symmetry exemptions, u and y in um
# ----------------------------------------------------------------------------
# Where the + and - sides of a half may differ. Every box also exempts its
# mirror image about the path axis, in both halves. Via pads are 0.4 um, so
# a box reaches 0.2 um past the via centres it holds.

SIDE_EXEMPT = (
    # (name, u0, y0, u1, y1, reason)
    ("z_line_1",    COLUMNS[0] - 3.2, BUS_ZP - 0.2, COLUMNS[0] - 2.8, BUS_ZN + 0.2,
     "capacitor line via lands on the ZP or the ZN bus"),
    ("z_line_2",    COLUMNS[0] + 2.8, BUS_ZP - 0.2, COLUMNS[0] + 3.2, BUS_ZN + 0.2,
     "capacitor line via lands on the ZP or the ZN bus"),
    ("z_line_3",    COLUMNS[1] - 3.2, BUS_ZP - 0.2, COLUMNS[1] - 2.8, BUS_ZN + 0.2,
     "capacitor line via lands on the ZP or the ZN bus"),
    ("z_line_4",    COLUMNS[1] + 2.8, BUS_ZP - 0.2, COLUMNS[1] + 3.2, BUS_ZN + 0.2,
     "capacitor line via lands on the ZP or the ZN bus"),
    ("z_trunk",     ZTRUNK - 0.2, BUS_ZP - 0.2, ZTRUNK + 0.2, BUS_ZN + 0.2,
     "Z trunk via lands on its own side's Z bus"),
    ("kb_feed",     NPN_KB[0] + 0.5, FEED_P - 0.2, NPN_KB[0] + 0.9, FEED_N + 0.2,
     "Kb base via lands on the FP or the FN feed"),
    ("ne_strap",    5.35, gate_y(ROW_KA, 4.0) - 0.15, 5.85, drain_y(ROW_KA, 4.0) + 0.15,
     "gate-drain strap on the NE diode of the mirror only"),
    ("ne_drop",     CM_LINE - 0.2, drain_y(ROW_P, 5.0) - 0.2, CM_LINE + 0.2, drain_y(ROW_P, 5.0) + 0.2,
     "NE line meets the error pair drain, PG line does not"),
    ("pg_tap",      CM_LINE - 0.2, TRACK_PG - 0.2, CM_LINE + 0.2, TRACK_PG + 0.2,
     "PG line meets the PG track, NE line does not"),
    ("pair_drain",  6.6, drain_y(ROW_P, 5.0) - 0.2, 7.0, TRACK_VSS + 0.2,
     "error pair device on IREF drains to VSS"),
    ("pair_gates",  7.4, TRACK_IREF - 0.2, 7.8, MKA_JOG + 0.2,
     "error pair gates, IREF on one side and MKA on the other"),
    ("mka_jog",     0.4, MKA_JOG - 0.2, 7.8, MKA_JOG + 0.2,
     "MKA jog from the pair gate to the path axis"),
    ("mka_drop",    0.4, NPN_KA[1] - 0.2, 0.8, MKA_JOG + 0.2,
     "MKA drop to the Ka RE midpoint"),
    # reference(): two rppd 1 x 2 at y = 96 and 100, each 0.61 um longer at its heads
    ("rref",        EDGE - 0.7, 95.39, EDGE, 102.61,
     "IREF resistor on the block axis"),
    ("rref_wiring", EDGE - 0.2, ROW_NA + 6.54, EDGE, TRACK_IREF + 0.2,
     "NREF and IREF drops and the VDD and IREF pins on the block axis"),
    ("pin_ibb",     EDGE - 0.1, ROW_KB + 5.64, EDGE, ROW_KB + 5.84,
     "IBB pin on the block axis"),
    ("pin_iba",     EDGE - 0.1, ROW_KA + 5.64, EDGE, ROW_KA + 5.84,
     "IBA pin on the block axis"),
    ("pin_vss",     EDGE - 0.1, TRACK_VSS - 0.1, EDGE, TRACK_VSS + 0.1,
     "VSS pin on the block axis"),
)


class Half:
    """Draws cs1_half: one path with its capacitors, pairs, loads and bias quarters."""

    def __init__(self, layout):
        self.layout = layout
        self.canvas = Canvas(layout, "cs1_half")
        self.devices()

    # ------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------

    def devices(self):
        layout = self.layout
        self.npn = prim.npn13g2(layout, 1)
        self.re_ka = prim.rppd(layout, 1.0, 14.0)
        self.re_kb = prim.rppd(layout, 2.0, 6.0)
        self.tail = prim.nmos_hv(layout, FINGER, 8.0, 1)
        self.tail_kb = prim.nmos_hv(layout, FINGER, 8.0, 4)
        self.tail_nb = prim.nmos_hv(layout, FINGER, 8.0, 2)
        self.tail_ta = prim.nmos_hv(layout, 2.0, 8.0, 1)
        self.ref = prim.nmos_hv(layout, 2.0, 2.0, 1)
        self.ref_tr = prim.nmos_hv(layout, 4.0, 2.0, 1)
        self.mirror = prim.nmos_hv(layout, 4.0, 2.0, 1)
        self.load = prim.pmos_hv(layout, 8.0, 2.0, 2)
        self.master = prim.pmos_hv(layout, 8.0, 2.0, 1)
        self.cm_tail = prim.pmos_hv(layout, 8.0, 2.0, 2)
        self.cm_bias = prim.pmos_hv(layout, 8.0, 2.0, 1)
        self.cm_pair = prim.pmos_hv(layout, 5.0, 1.0, 8)
        self.unit = prim.cmim(layout, UNIT, UNIT)
        self.dummy_side = prim.cmim(layout, DUMMY, 39.7)
        self.dummy_end = prim.cmim(layout, 57.9, DUMMY)

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    def put(self, device, sign, x0, y0, nets, rotate=0):
        """Place a device of the - side at x0, or its mirror image at -x0 for the + side."""
        return self.canvas.place(device, sign * x0, y0, mirror=(sign < 0), rotate=rotate, nets=nets)

    def jog(self, x, y_pin, pin_layer, y_track, net, flat=False):
        """Pin at (x, y_pin) up to Metal4, along Metal4 to a Metal3 track at y_track."""
        canvas = self.canvas
        canvas.via(x, y_pin, pin_layer, "Metal4", net, flat=flat)
        canvas.vwire("Metal4", x, min(y_pin, y_track), max(y_pin, y_track), net)
        canvas.via(x, y_track, "Metal3", "Metal4", net)

    def track(self, y, net, reach):
        self.canvas.hwire("Metal3", y, -reach, reach, net)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        self.capacitors()
        for sign, side in ((1, "N"), (-1, "P")):
            self.tails(sign, side)
            self.pairs(sign, side)
            self.loads(sign, side)
        self.core()
        self.rails()
        return self.canvas

    # ------------------------------------------------------------------------
    # Capacitor array
    # ------------------------------------------------------------------------
    # Four columns by two rows of units in a checkerboard, so that each Z
    # node's units share one centroid and the mirror image of a ZP unit is a
    # ZN unit. A ring of dummies surrounds them. The Metal5 bottom plates
    # carry the Z nodes, reached from Metal4 lines underneath; the TopMetal1
    # plates, the dummies and the Metal5 ring are VSS.

    def capacitors(self):
        canvas = self.canvas
        columns = [-COLUMNS[1], -COLUMNS[0], COLUMNS[0], COLUMNS[1]]
        for row, bottom in enumerate(ROW_BOTTOM):
            for column, centre in enumerate(columns):
                net = "ZP" if (column + row) % 2 == 0 else "ZN"
                canvas.place(self.unit, centre - UNIT / 2, bottom, nets={"BOT": net})
                outward = 1 if centre < 0 else -1
                line = centre + 3.0 * (outward if row == 0 else -outward)
                middle = bottom + UNIT / 2
                for offset in (-4.0, 0.0, 4.0):
                    canvas.via(line, middle + offset, "Metal4", "Metal5", net)
                canvas.vwire("Metal4", line, middle - 4.0, LINE_TOP, net)
                canvas.via(line, BUS_ZP if net == "ZP" else BUS_ZN, "Metal3", "Metal4", net)

        # dummy ring
        inner = COLUMNS[1] + UNIT / 2
        side_left = inner + DUMMY_GAP + DUMMY
        top = ROW_BOTTOM[1] + UNIT + DUMMY_GAP
        for sign in (-1, 1):
            canvas.place(self.dummy_side, sign * side_left if sign < 0 else side_left - DUMMY,
                         0.6, nets={"BOT": "VSS", "TOP": "VSS"})
        for y in (0.6, top):
            canvas.place(self.dummy_end, -inner, y, nets={"BOT": "VSS", "TOP": "VSS"})

        # Metal5 ring and TopMetal1 plane, tied to the VSS straps
        outer = VSS_X + 0.5
        ring_top = top + DUMMY + 0.6
        hole_x = inner + 1.25
        ring = db.Region(db.Box(*[round(v * 1000) for v in (-outer, 0, outer, ring_top)]))
        ring -= db.Region(db.Box(*[round(v * 1000) for v in (-hole_x, 5.25, hole_x, ring_top - 5.25)]))
        metal5 = prim.layer_index(self.layout, "Metal5")
        for polygon in ring.each():
            canvas.cell.shapes(metal5).insert(polygon)
            canvas.tagged.append(("Metal5", polygon, "VSS"))
        canvas.box("TopMetal1", -outer, 0, outer, ring_top)
        for sign in (-1, 1):
            for y in [2.0 + 4.0 * step for step in range(10)]:
                canvas.box("TopVia1", sign * 36.2 - 0.21, y - 0.21, sign * 36.2 + 0.21, y + 0.21)
            for y in (4.0, 12.0, 20.0, 28.0, 36.0):
                canvas.via(sign * VSS_X, y, "Metal4", "Metal5", "VSS")

        # Z buses over the array, crossing the path axis
        self.track(BUS_ZP, "ZP", PATH_REACH)
        self.track(BUS_ZN, "ZN", PATH_REACH)

    # ------------------------------------------------------------------------
    # NMOS rows: tails and bias quarters
    # ------------------------------------------------------------------------
    # Each row sits above a ptap strip, joined to its source buses by Metal1.
    # Gates and drains climb on Metal4 to two Metal3 tracks above the row.

    def tails(self, sign, side):
        canvas = self.canvas
        s = sign
        gate, drain = gate_y, drain_y

        def tracks(row):
            return row + 5.74, row + 6.74

        # ptap strips clear of the thick oxide, with Metal1 up to the sources;
        # thick oxide filled over each row so that no gap falls under 0.86 um
        if sign > 0:
            for row, extent in ((ROW_KB, 34.91), (ROW_KA, 35.52), (ROW_NB, 36.4), (ROW_NA, 24.52)):
                tap = prim.ptap(self.layout, 2 * EDGE, 0.6)
                canvas.place(tap, -EDGE, row - TAP_BELOW - 0.6, nets={"T": "VSS"})
                canvas.box("Metal1", -EDGE, row - TAP_BELOW - 0.6, EDGE, row - 0.41, "VSS")
                canvas.box("ThickGateOx", -extent, row - 0.34, extent, row + FINGER + 0.34)

        # row KB: cross-coupling tails
        a, _ = tracks(ROW_KB)
        self.put(self.tail_kb, s, 0.75, ROW_KB, {"D": f"EKB{side}", "G": "IBB", "S": "VSS"})
        self.jog(s * 5.1, gate(ROW_KB, FINGER), "Metal1", a, "IBB", flat=True)

        # row KA: loss and output tails, VBP copy of IBA
        a, b = tracks(ROW_KA)
        self.put(self.tail, s, 17.0, ROW_KA, {"D": f"EKA{side}", "G": "IBA", "S": "VSS"})
        self.put(self.tail, s, 26.5, ROW_KA, {"D": f"EOU{side}", "G": "IBA", "S": "VSS"})
        self.put(self.tail_ta, s, 7.5, ROW_KA, {"D": "VBP", "G": "IBA", "S": "VSS"})
        self.jog(s * 23.0, gate(ROW_KA, FINGER), "Metal1", a, "IBA", flat=True)
        self.jog(s * 32.0, gate(ROW_KA, FINGER), "Metal1", a, "IBA", flat=True)
        self.jog(s * 10.0, gate(ROW_KA, 2.0), "Metal1", a, "IBA", flat=True)
        self.jog(s * 14.0, drain(ROW_KA, 2.0), "Metal2", b, "VBP")

        # row NB: IBB master and its VBP copy
        a, b = tracks(ROW_NB)
        self.put(self.tail_nb, s, 0.75, ROW_NB, {"D": "IBB", "G": "IBB", "S": "VSS"})
        self.put(self.tail_nb, s, 19.0, ROW_NB, {"D": "VBP", "G": "IBB", "S": "VSS"})
        self.jog(s * 2.5, gate(ROW_NB, FINGER), "Metal1", a, "IBB", flat=True)
        self.jog(s * 13.0, drain(ROW_NB, FINGER), "Metal2", a, "IBB")
        self.jog(s * 24.0, gate(ROW_NB, FINGER), "Metal1", a, "IBB", flat=True)
        self.jog(s * 32.0, drain(ROW_NB, FINGER), "Metal2", b, "VBP")

        # row NA: IBA master, IREF mirror and its VBP copy
        a, b = tracks(ROW_NA)
        self.put(self.tail, s, 0.75, ROW_NA, {"D": "IBA", "G": "IBA", "S": "VSS"})
        self.put(self.ref, s, 13.5, ROW_NA, {"D": "NREF", "G": "NREF", "S": "VSS"})
        self.put(self.ref_tr, s, 21.5, ROW_NA, {"D": "VBP", "G": "NREF", "S": "VSS"})
        self.jog(s * 3.0, gate(ROW_NA, FINGER), "Metal1", a, "IBA", flat=True)
        self.jog(s * 7.0, drain(ROW_NA, FINGER), "Metal2", a, "IBA")
        self.jog(s * 14.0, gate(ROW_NA, 2.0), "Metal1", b, "NREF", flat=True)
        self.jog(s * 15.4, drain(ROW_NA, 2.0), "Metal2", b, "NREF")
        self.jog(s * 22.2, gate(ROW_NA, FINGER), "Metal1", b, "NREF", flat=True)
        self.jog(s * 22.9, drain(ROW_NA, FINGER), "Metal2", tracks(ROW_NB)[1], "VBP")

        if sign > 0:
            for row, nets in ((ROW_KB, ("IBB", None)), (ROW_KA, ("IBA", "VBP")),
                              (ROW_NB, ("IBB", "VBP")), (ROW_NA, ("IBA", "NREF"))):
                for y, net in zip(tracks(row), nets):
                    if net is not None:
                        self.track(y, net, EDGE)

    # ------------------------------------------------------------------------
    # npn pairs
    # ------------------------------------------------------------------------
    # Each pair has its + transistor on the + side and its - transistor
    # mirrored. The degeneration halves run from each emitter towards the
    # path axis, where a Metal1 bridge forms the RE midpoint. Emitters drop
    # on Metal4 to their tails; C and B leave on Metal3 stubs.

    def pairs(self, sign, side):
        canvas = self.canvas
        s = sign
        z = f"Z{side}"
        tail_drain = {"KB": drain_y(ROW_KB, FINGER), "KA": drain_y(ROW_KA, FINGER),
                      "OU": drain_y(ROW_KA, FINGER)}
        for name, (xn, yn), resistor, width, length, collector, base in (
                ("KB", NPN_KB, self.re_kb, 2.0, 6.0, z, f"F{side}"),
                ("KA", NPN_KA, self.re_ka, 1.0, 14.0, z, z),
                ("OU", NPN_OU, self.re_ka, 1.0, 14.0, f"O{side}", z)):
            emitter = f"E{name}{side}"
            middle = f"M{name}"
            self.put(self.npn, s, xn, yn, {"C": collector, "B": base, "E": emitter, "S": "VSS"})
            xa = xn - 4.46
            self.put(resistor, s, xa, yn - width / 2, {"A": emitter, "B": middle}, rotate=90)

            # emitter to RE and down to the tail
            head = xa + 0.28
            canvas.hwire("Metal2", yn, s * head, s * xn, emitter)
            canvas.via(s * head, yn, "Metal1", "Metal2", emitter)
            canvas.via(s * xn, yn, "Metal2", "Metal4", emitter)
            canvas.vwire("Metal4", s * xn, tail_drain[name], yn, emitter)
            canvas.via(s * xn, tail_drain[name], "Metal2", "Metal4", emitter)

            # collector and base access above and below the device
            cx, bx = xn - 0.6, xn + 0.7
            canvas.vwire("Metal1", s * cx, yn + 1.2, yn + 2.0, collector)
            canvas.via(s * cx, yn + 2.0, "Metal1", "Metal3", collector)
            canvas.vwire("Metal1", s * bx, yn - 2.0, yn - 1.2, base)
            canvas.via(s * bx, yn - 2.0, "Metal1", "Metal3", base)

            # substrate to the VSS strap
            canvas.via(s * xn, yn - 2.78, "Metal1", "Metal3", "VSS", flat=True)
            canvas.hwire("Metal3", yn - 2.78, s * xn, s * VSS_X, "VSS")
            canvas.via(s * VSS_X, yn - 2.78, "Metal3", "Metal4", "VSS")

            # RE midpoint bridge across the path axis
            if sign > 0:
                inner = xa - length - 0.28
                canvas.hwire("Metal1", yn, -inner, inner, middle)

            # C and B to their nets
            if name == "KB":
                canvas.hwire("Metal3", yn + 2.0, s * cx, s * ZTRUNK, z)
                canvas.via(s * ZTRUNK, yn + 2.0, "Metal3", "Metal4", z)
                canvas.via(s * bx, yn - 2.0, "Metal3", "Metal4", base)
                canvas.vwire("Metal4", s * bx, FEED_P, yn - 2.0, base)
                canvas.via(s * bx, FEED_N if side == "N" else FEED_P, "Metal3", "Metal4", base)
            elif name == "KA":
                for y, x in ((yn + 2.0, cx), (yn - 2.0, bx)):
                    canvas.hwire("Metal3", y, s * x, s * ZTRUNK, z)
                    canvas.via(s * ZTRUNK, y, "Metal3", "Metal4", z)
            else:
                canvas.hwire("Metal3", yn - 2.0, s * bx, s * ZTRUNK, z)
                canvas.via(s * ZTRUNK, yn - 2.0, "Metal3", "Metal4", z)
                canvas.hwire("Metal3", yn + 2.0, s * cx, s * OUT_X, collector)
                canvas.via(s * OUT_X, yn + 2.0, "Metal3", "Metal4", collector)
                canvas.vwire("Metal4", s * OUT_X, yn + 2.0, TOP, collector)

        if sign > 0:
            self.track(FEED_P, "FP", PATH_REACH)
            self.track(FEED_N, "FN", PATH_REACH)

    # ------------------------------------------------------------------------
    # PMOS row: loads, load masters, common-mode tails and VBP master
    # ------------------------------------------------------------------------

    def loads(self, sign, side):
        canvas = self.canvas
        s = sign
        z = f"Z{side}"

        def gate(width):
            return gate_y(ROW_P, width)

        def drain(width):
            return drain_y(ROW_P, width)

        self.put(self.cm_tail, s, 16.2, ROW_P, {"D": "CS", "G": "VBP", "S": "VDD", "B": "VDD"})
        self.put(self.master, s, 22.1, ROW_P, {"D": "PG", "G": "PG", "S": "VDD", "B": "VDD"})
        self.put(self.cm_bias, s, 25.6, ROW_P, {"D": "VBP", "G": "VBP", "S": "VDD", "B": "VDD"})
        self.put(self.load, s, 29.1, ROW_P, {"D": z, "G": "PG", "S": "VDD", "B": "VDD"})

        # gates and drains to the tracks above and below the row
        self.jog(s * 17.5, gate(8.0), "Metal1", TRACK_VBP, "VBP", flat=True)
        self.jog(s * 19.6, drain(8.0), "Metal2", TRACK_CS, "CS")
        self.jog(s * 22.9, gate(8.0), "Metal1", TRACK_PG, "PG", flat=True)
        self.jog(s * 23.7, drain(8.0), "Metal2", TRACK_PG, "PG")
        self.jog(s * 26.3, gate(8.0), "Metal1", TRACK_VBP, "VBP", flat=True)
        self.jog(s * 27.2, drain(8.0), "Metal2", TRACK_VBP, "VBP")
        self.jog(s * 30.0, gate(8.0), "Metal1", TRACK_PG, "PG", flat=True)
        self.jog(s * 31.7, drain(8.0), "Metal2", TRACK_Z, z)
        canvas.hwire("Metal3", TRACK_Z, s * ZTRUNK, s * 31.7, z)

        # Z trunk from the capacitor bus to the load
        canvas.vwire("Metal4", s * ZTRUNK, BUS_ZP, TRACK_Z, z)
        canvas.via(s * ZTRUNK, BUS_ZP if side == "P" else BUS_ZN, "Metal3", "Metal4", z)
        canvas.via(s * ZTRUNK, TRACK_Z, "Metal3", "Metal4", z)

        # VDD: rail to the ntap rows, and to the sources of the VDD devices
        for x0, length in ((16.2, 5.06), (22.1, 2.68), (25.6, 2.68), (29.1, 5.06)):
            for x in (x0 + 0.3, x0 + length - 0.3):
                canvas.vwire("Metal1", s * x, VDD_RAIL, ROW_P - 0.41, "VDD")

    # ------------------------------------------------------------------------
    # Common-mode amplifier on the path axis
    # ------------------------------------------------------------------------
    # The error pair and its NMOS mirror are single-ended, so their wiring
    # is the one part of a half that is not mirrored about the path axis.

    def core(self):
        canvas = self.canvas
        ne_gate = gate_y(ROW_KA, 4.0)
        ne_drain = drain_y(ROW_KA, 4.0)
        self.put(self.mirror, -1, 4.0, ROW_KA, {"D": "NE", "G": "NE", "S": "VSS"})
        self.put(self.mirror, 1, 4.0, ROW_KA, {"D": "PG", "G": "NE", "S": "VSS"})
        canvas.hwire("Metal1", ne_gate, -4.6, 4.6, "NE", width=0.26)
        canvas.via(-5.6, ne_gate, "Metal1", "Metal2", "NE", flat=True)
        canvas.vwire("Metal2", -5.6, ne_gate, ne_drain, "NE")

        pair_gate = gate_y(ROW_P, 5.0)
        pair_drain = drain_y(ROW_P, 5.0)
        source = ROW_P - 0.41
        self.put(self.cm_pair, -1, 4.0, ROW_P, {"D": "NE", "G": "MKA", "S": "CS", "B": "VDD"})
        self.put(self.cm_pair, 1, 4.0, ROW_P, {"D": "VSS", "G": "IREF", "S": "CS", "B": "VDD"})

        # NE from the mirror to the pair, PG from the mirror to the loads
        for x, net, top in ((-CM_LINE, "NE", TRACK_PG), (CM_LINE, "PG", TRACK_PG)):
            canvas.via(x, ne_drain, "Metal2", "Metal4", net)
            canvas.vwire("Metal4", x, ne_drain, top, net)
        canvas.via(-CM_LINE, pair_drain, "Metal2", "Metal4", "NE")
        canvas.via(CM_LINE, TRACK_PG, "Metal3", "Metal4", "PG")

        # sources to CS, the VSS drain, gates from MKA and IREF
        for sign in (-1, 1):
            self.jog(sign * 9.0, source, "Metal1", TRACK_CS, "CS", flat=True)
            for x in (4.3, 15.04):
                canvas.vwire("Metal1", sign * x, VDD_RAIL, ROW_P - 0.91, "VDD")
        self.jog(6.8, pair_drain, "Metal2", TRACK_VSS, "VSS")
        self.jog(7.6, pair_gate, "Metal1", TRACK_IREF, "IREF", flat=True)
        canvas.via(-7.6, pair_gate, "Metal1", "Metal4", "MKA", flat=True)
        canvas.vwire("Metal4", -7.6, TRACK_IREF, pair_gate, "MKA")
        canvas.via(-7.6, MKA_JOG, "Metal3", "Metal4", "MKA")
        canvas.hwire("Metal3", MKA_JOG, -7.6, -0.6, "MKA")
        canvas.via(-0.6, MKA_JOG, "Metal3", "Metal4", "MKA")
        canvas.vwire("Metal4", -0.6, NPN_KA[1], MKA_JOG, "MKA")
        canvas.via(-0.6, NPN_KA[1], "Metal1", "Metal4", "MKA")

    # ------------------------------------------------------------------------
    # Rails and global tracks
    # ------------------------------------------------------------------------

    def rails(self):
        canvas = self.canvas
        canvas.hwire("Metal1", VDD_RAIL, -EDGE, EDGE, "VDD", width=0.6)
        self.track(TRACK_IREF, "IREF", EDGE)
        self.track(TRACK_CS, "CS", PATH_REACH)
        self.track(TRACK_PG, "PG", PATH_REACH)
        self.track(TRACK_VBP, "VBP", EDGE)
        self.track(TRACK_VSS, "VSS", EDGE)
        # PMOS row: one NWell, one pSD and one thick-oxide area for all devices
        canvas.box("NWell", -34.8, ROW_P - 1.3, 34.8, ROW_P + 8.62)
        canvas.box("pSD", -34.56, ROW_P - 0.4, 34.56, ROW_P + 8.4)
        canvas.box("ThickGateOx", -34.5, ROW_P - 0.34, 34.5, ROW_P + 8.34)

        # IBA and IBB tracks of different rows joined at both edges
        for sign in (-1, 1):
            for x, low, high, net in ((IBA_X, ROW_KA + 5.74, ROW_NA + 5.74, "IBA"),
                                      (IBB_X, ROW_KB + 5.74, ROW_NB + 5.74, "IBB")):
                canvas.vwire("Metal4", sign * x, low, high, net)
                for y in (low, high):
                    canvas.via(sign * x, y, "Metal3", "Metal4", net)
        vbp_tracks = (ROW_KA + 6.74, ROW_NB + 6.74, TRACK_VBP)
        for sign in (-1, 1):
            canvas.vwire("Metal4", sign * VSS_X, 0.0, TRACK_VSS, "VSS")
            canvas.via(sign * VSS_X, TRACK_VSS, "Metal3", "Metal4", "VSS")
            for row in (ROW_KB, ROW_KA, ROW_NB, ROW_NA):
                canvas.via(sign * VSS_X, row - TAP_BELOW - 0.3, "Metal1", "Metal4", "VSS", flat=True)
            canvas.vwire("Metal4", sign * VBP_X, vbp_tracks[0], vbp_tracks[-1], "VBP")
            for y in vbp_tracks:
                canvas.via(sign * VBP_X, y, "Metal3", "Metal4", "VBP")


# ----------------------------------------------------------------------------
# Block: two halves, the crossover and the IREF resistor on the block axis
# ----------------------------------------------------------------------------
# The crossover joins each path's Z buses (y = 42, 43) to the other path's
# Kb feeds (y = 81.5, 82.3): I.FP = ZQP, I.FN = ZQN, and crossed for the Q
# path, Q.FP = ZIN, Q.FN = ZIP. Three links run on Metal4 and one on Metal2,
# so that the four can pass each other.

XOVER = (
    # (left end y, left net, right end y, right net, link x, left layer, right layer)
    (BUS_ZP, "I.ZP", FEED_N, "Q.FN", -2.0, "Metal3", "Metal2"),
    (FEED_P, "I.FP", BUS_ZP, "Q.ZP", -1.0, "Metal3", "Metal3"),
    (BUS_ZN, "I.ZN", FEED_P, "Q.FP", 1.0, "Metal3", "Metal3"),
    (FEED_N, "I.FN", BUS_ZN, "Q.ZN", 2.0, "Metal3", "Metal3"),
)

PORT_LABELS = [
    # (port, layer, x, y)
    ("IIP",  "Metal4", -EDGE - ZTRUNK, 50.0),
    ("IIN",  "Metal4", -EDGE + ZTRUNK, 50.0),
    ("IQP",  "Metal4", EDGE + ZTRUNK, 50.0),
    ("IQN",  "Metal4", EDGE - ZTRUNK, 50.0),
    ("OIP",  "Metal4", -EDGE - OUT_X, TOP - 0.4),
    ("OIN",  "Metal4", -EDGE + OUT_X, TOP - 0.4),
    ("OQP",  "Metal4", EDGE + OUT_X, TOP - 0.4),
    ("OQN",  "Metal4", EDGE - OUT_X, TOP - 0.4),
    ("IBA",  "Metal3", 0.0, ROW_KA + 5.74),
    ("IBB",  "Metal3", 0.0, ROW_KB + 5.74),
    ("IREF", "Metal3", 0.0, TRACK_IREF),
    ("VDD",  "Metal1", 0.0, VDD_RAIL),
    ("VSS",  "Metal3", 0.0, TRACK_VSS),
]


def block(layout):
    """Draw cs1 and return its canvas."""
    half = Half(layout).draw()
    top = Canvas(layout, "cs1")
    placements = (("I", db.Trans(round(-EDGE * 1000), 0)),
                  ("Q", db.Trans(round(EDGE * 1000), 0) * db.Trans(db.Trans.M90)))
    for path, transform in placements:
        top.cell.insert(db.CellInstArray(half.cell.cell_index(), transform))
        for layer, shape, net in half.tagged:
            name = SCHEMATIC_NETS.get(f"{path}.{net}", f"{path}.{net}" if net in PATH_NETS else net)
            top.tagged.append((layer, shape.transformed(transform), name))

    xover = crossover(layout)
    top.cell.insert(db.CellInstArray(xover.cell.cell_index(), db.Trans()))
    top.tagged += xover.tagged
    reference(top)
    for port, layer, x, y in PORT_LABELS:
        box = db.Box(round((x - 0.1) * 1000), round((y - 0.1) * 1000),
                     round((x + 0.1) * 1000), round((y + 0.1) * 1000))
        prim.pin_mark(top.cell, layer, box, port)
    return top


# path nets under their schematic names, the Kb feeds crossed for the Q path
SCHEMATIC_NETS = {"I.ZP": "IIP", "I.ZN": "IIN", "Q.ZP": "IQP", "Q.ZN": "IQN",
                  "I.FP": "IQP", "I.FN": "IQN", "Q.FP": "IIN", "Q.FN": "IIP",
                  "I.OP": "OIP", "I.ON": "OIN", "Q.OP": "OQP", "Q.ON": "OQN"}

PATH_NETS = {"ZP", "ZN", "FP", "FN", "OP", "ON", "EKBP", "EKBN", "EKAP", "EKAN", "EOUP",
             "EOUN", "MKB", "MKA", "MOU", "PG", "CS", "NE"}


def crossover(layout):
    """cs1_xover, the one cell whose two sides differ in their straps."""
    canvas = Canvas(layout, "cs1_xover")
    for left_y, left_net, right_y, right_net, x, left_layer, right_layer in XOVER:
        end = EDGE - PATH_REACH
        # left jog on Metal3 from the I half's line end
        left_net = SCHEMATIC_NETS[left_net]
        right_net = SCHEMATIC_NETS[right_net]
        canvas.hwire("Metal3", left_y, -end, x, left_net)
        # right jog from the Q half's line end
        if right_layer == "Metal3":
            canvas.hwire("Metal3", right_y, x, end, right_net)
        else:
            canvas.via(end, right_y, "Metal2", "Metal3", right_net)
            canvas.hwire("Metal2", right_y, x, end, right_net)
        low, high = sorted((left_y, right_y))
        link = left_net
        if right_layer == "Metal2":
            canvas.via(x, left_y, "Metal2", "Metal3", link)
            canvas.vwire("Metal2", x, low, high, link)
        else:
            canvas.via(x, left_y, "Metal3", "Metal4", link)
            canvas.via(x, right_y, "Metal3", "Metal4", link)
            canvas.vwire("Metal4", x, low, high, link)
    return canvas


def reference(top):
    """RREFA and RREFB stacked on the block axis between NREF and IREF."""
    canvas = top
    layout = canvas.layout
    resistor = prim.rppd(layout, 1.0, 2.0)
    lower = canvas.place(resistor, -0.5, 96.0, nets={"A": "NREF", "B": "RMID"})
    upper = canvas.place(resistor, -0.5, 100.0, nets={"A": "RMID", "B": "IREF"})
    canvas.vwire("Metal1", 0.0, lower.centre("B")[1], upper.centre("A")[1], "RMID")
    nref_y = lower.centre("A")[1]
    iref_y = upper.centre("B")[1]
    canvas.via(0.0, nref_y, "Metal1", "Metal4", "NREF", flat=True)
    canvas.vwire("Metal4", 0.0, ROW_NA + 6.74, nref_y, "NREF")
    canvas.via(0.0, ROW_NA + 6.74, "Metal3", "Metal4", "NREF")
    canvas.via(0.0, iref_y, "Metal1", "Metal4", "IREF", flat=True)
    canvas.vwire("Metal4", 0.0, iref_y, TRACK_IREF, "IREF")
    canvas.via(0.0, TRACK_IREF, "Metal3", "Metal4", "IREF")
