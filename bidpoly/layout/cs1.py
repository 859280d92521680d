# ============================================================================
# cs1.py  Layout of the first-order complex section
# ============================================================================
#
# One cell, cs1_half, holds a whole path. The I half is placed left of the
# block axis and the Q half is the same cell mirrored to the right, so the
# two halves are mirror images by construction. Inside a half the + side
# (u < 0) is the mirror image of the - side (u > 0). Nets that cross an axis
# do so on buses drawn across the whole half, and the vias that pick a bus
# are the only shapes that differ between mirrored places. The crossover on
# the block axis (cs1_xover) swaps the Q path's Kb bases.

import klayout.db as db

from . import primitives as prim
from .draw import Canvas, snap

# ----------------------------------------------------------------------------
# Floorplan of a half, u across (0 on the path axis), y up, in um
# ----------------------------------------------------------------------------

EDGE = 38.0              # half of the half's width; the block axis is at u = EDGE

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

# npn rows and columns
NPN_KB = (12.0, 86.0)
NPN_KA = (20.0, 94.0)
NPN_OU = (29.0, 102.0)

# PMOS row
ROW_P = 111.0
TOP = 124.0

VSS_X = 36.8             # outer VSS straps
VBP_X = 35.6             # outer VBP straps


def mirrored(sign, x):
    return sign * x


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
        self.cm_tail = prim.pmos_hv(layout, 4.0, 2.0, 1)
        self.cm_bias = prim.pmos_hv(layout, 2.0, 2.0, 1)
        self.cm_pair = prim.pmos_hv(layout, 5.0, 1.0, 8)
        self.unit = prim.cmim(layout, UNIT, UNIT)
        self.dummy_side = prim.cmim(layout, DUMMY, 39.7)
        self.dummy_end = prim.cmim(layout, 57.9, DUMMY)
