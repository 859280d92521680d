# ============================================================================
# draw.py  Placement and routing helpers for cell generators
# ============================================================================

import klayout.db as db

from . import primitives as prim
from .tech import METALS, RULES

# ----------------------------------------------------------------------------
# Routing dimensions in um
# ----------------------------------------------------------------------------

WIRE = 0.30          # Metal2 to Metal4 wires
PAD = 0.40           # via landing pad on Metal1 to Metal5
CUT = RULES["Vn.a"]
TV_CUT = RULES["TV1.a"]
TV_PAD_M5 = TV_CUT + 2 * 0.10
TV_PAD_TM1 = RULES["TM1.a"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
         "Metal5": 0.21, "TopMetal1": 1.64}

VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
               ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
               ("Metal5", "TopMetal1"): "TopVia1"}


def dbu(value):
    return int(round(value * 1000))


def snap(value):
    """Round a coordinate in um onto the 5 nm grid."""
    return round(round(value * 200) / 200, 3)


class Canvas:
    """One cell being drawn, with every routing shape tagged by its net."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tagged = []            # (layer, db.Box in dbu, net)

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1, net=None):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        shape = db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
        self.cell.shapes(prim.layer_index(self.layout, layer)).insert(shape)
        if net is not None:
            self.tagged.append((layer, shape, net))
        return shape

    def hwire(self, layer, y, x0, x1, net, width=WIRE):
        x0, x1 = sorted((x0, x1))
        return self.box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2, net)

    def vwire(self, layer, x, y0, y1, net, width=WIRE):
        y0, y1 = sorted((y0, y1))
        return self.box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2, net)

    def via(self, x, y, lower, upper, net, pad=PAD, flat=False):
        """Single-cut vias from one metal up to another, with a pad on each metal.

        flat gives 0.5 x 0.3 um pads on Metal1 and Metal2, for landings on
        the 0.26 um gate straps of the MOS primitives.
        """
        low, high = METALS.index(lower), METALS.index(upper)
        if low >= high:
            raise ValueError(f"via from {lower} up to {upper}")
        for index in range(low, high + 1):
            metal = METALS[index]
            if metal == "TopMetal1":
                width = height = TV_PAD_TM1
            elif metal == "Metal5" and index < high and METALS[index + 1] == "TopMetal1":
                width = height = max(pad, TV_PAD_M5)
            elif flat and metal in ("Metal1", "Metal2"):
                width, height = 0.5, 0.3
            else:
                width = height = pad
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)
        for index in range(low, high):
            cut_layer = VIA_BETWEEN[(METALS[index], METALS[index + 1])]
            size = TV_CUT if cut_layer == "TopVia1" else CUT
            self.box(cut_layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        prim.label(self.cell, layer, dbu(snap(x)), dbu(snap(y)), text)

    # ------------------------------------------------------------------------
    # Instances
    # ------------------------------------------------------------------------

    def place(self, device, x, y, mirror=False, rotate=0, nets=None):
        """Instance a device with its origin at (x, y) um. Returns its pins in um boxes.

        mirror flips the device about its own y axis before the move, rotate
        turns it by a multiple of 90 degrees. nets maps pin names to nets so
        that the pins take part in the short check.
        """
        transform = db.Trans(dbu(snap(x)), dbu(snap(y)))
        if mirror:
            transform = transform * db.Trans(db.Trans.M90)
        transform = transform * db.Trans(rotate // 90, False, 0, 0)
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), transform))
        pins = {}
        for name, boxes in device.pins.items():
            moved = []
            for layer, box in boxes:
                box = box.transformed(transform)
                moved.append((layer, box))
                if nets is not None and name in nets:
                    self.tagged.append((layer, box, nets[name]))
            pins[name] = moved
        return Pins(pins)

    # ------------------------------------------------------------------------
    # Short check
    # ------------------------------------------------------------------------

    def shorts(self):
        """Pairs of nets whose tagged shapes touch or sit closer than the spacing rule."""
        found = []
        by_layer = {}
        for layer, box, net in self.tagged:
            by_layer.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)
        for layer, nets in by_layer.items():
            names = sorted(nets)
            grown = {name: nets[name].merged().sized(dbu(SPACE.get(layer, 0.2)) - 1) for name in names}
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    if not (grown[first] & nets[second].merged()).is_empty():
                        found.append((layer, first, second))
        return found


class Pins:
    """Pins of a placed device, boxes in dbu."""

    def __init__(self, pins):
        self.pins = pins

    def centre(self, name):
        """Centre of a pin's first box, in um."""
        box = self.pins[name][0][1]
        return box.center().x / 1000, box.center().y / 1000
