# ============================================================================
# primitives.py  Layout primitives for SG13G2
# ============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from .tech import DBU, LAYERS, METALS, RULES, VIAS, VMIM_SPACE

GRID = 5

# ----------------------------------------------------------------------------
# Device record and unit handling
# ----------------------------------------------------------------------------


@dataclass
class Device:
    """A primitive's cell and the metal areas where each pin can be reached.

    Boxes are in database units in the cell's own coordinates. Every box of
    one pin lies on one connected piece of metal.
    """

    cell: db.Cell
    pins: dict[str, list[tuple[str, db.Box]]]


def nm(value_um):
    """A rule value in um as whole nanometres."""
    return int(round(value_um * 1000))


def size(value, name, minimum=None):
    """A size in um, checked against the 5 nm grid, as whole nanometres."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not a finite size")
    exact = value * 1000
    whole = round(exact)
    if abs(exact - whole) > 1e-6 or whole % GRID:
        raise ValueError(f"{name} = {value} um is off the 5 nm grid")
    if minimum is not None and whole < nm(minimum):
        raise ValueError(f"{name} = {value} um is below the minimum of {minimum} um")
    return whole


def count(value, name, minimum=1):
    """A whole count such as a finger or emitter number."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} = {value} is below the minimum of {minimum}")
    return value


def half(length):
    """Half of a length, rounded down onto the grid."""
    return (length // (2 * GRID)) * GRID


def layer_index(layout, name):
    if name not in LAYERS:
        raise ValueError(f"unknown layer {name!r}")
    return layout.layer(*LAYERS[name])


def label(cell, layer_name, x, y, text):
    """Place a text on the pin purpose of a metal layer, at (x, y) in dbu."""
    if layer_name not in METALS:
        raise ValueError(f"labels go on metal layers, not {layer_name!r}")
    layout = cell.layout()
    cell.shapes(layer_index(layout, layer_name + ".pin")).insert(
        db.Text(text, db.Trans(int(x), int(y))))


def pin_mark(cell, layer_name, box, text):
    """Draw a pin shape over a metal box and label it at its centre."""
    if layer_name not in METALS:
        raise ValueError(f"pins go on metal layers, not {layer_name!r}")
    layout = cell.layout()
    cell.shapes(layer_index(layout, layer_name + ".pin")).insert(box)
    centre = box.center()
    label(cell, layer_name, centre.x, centre.y, text)


def size_name(value_um):
    return f"{value_um:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Shape collection
# ----------------------------------------------------------------------------


class Sketch:
    """Shapes and pins of one primitive before they are put in a cell."""

    def __init__(self):
        self.shapes = []
        self.pins = {}

    def box(self, layer, left, bottom, right, top):
        shape = db.Box(left, bottom, right, top)
        self.shapes.append((layer, shape))
        return shape

    def pin(self, name, layer, box):
        self.pins.setdefault(name, []).append((layer, box))

    def cuts(self, layer, area, cut, space, wide_space=None, wide_after=None):
        """Fill a box with square cuts, centred. Returns the cuts' extent."""
        left, bottom, right, top = area
        columns = (right - left + space) // (cut + space)
        rows = (top - bottom + space) // (cut + space)
        if wide_space is not None and columns > wide_after and rows > wide_after:
            space = wide_space
            columns = (right - left + space) // (cut + space)
            rows = (top - bottom + space) // (cut + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {(right - left) / 1000:g} x "
                             f"{(top - bottom) / 1000:g} um")
        pitch = cut + space
        x0 = left + half(right - left - (columns * pitch - space))
        y0 = bottom + half(top - bottom - (rows * pitch - space))
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + cut, y + cut)
        return (x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space)

    def contacts(self, area):
        return self.cuts("Cont", area, nm(RULES["Cnt.a"]), nm(RULES["Cnt.b"]),
                         nm(RULES["Cnt.b1"]), 4)


def emit(layout, name, sketch):
    """Put a sketch into a new cell, or reuse the cell drawn under that name."""
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"layout dbu must be {DBU} um, not {layout.dbu}")
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        for layer, box in sketch.shapes:
            cell.shapes(layer_index(layout, layer)).insert(box)
    return Device(cell, sketch.pins)


# ----------------------------------------------------------------------------
# Thick-oxide MOS
# ----------------------------------------------------------------------------

CONTACT_ACTIV = nm(RULES["Cnt.a"] + 2 * RULES["Cnt.c"])     # 0.30 um
STRAP = nm(RULES["Cnt.a"] + 2 * RULES["Cnt.d"])             # poly gate strap
STRIP = nm(RULES["Cnt.a"] + 2 * RULES["M1.c1"])             # M1 over a Cont column
BUS = 300                                                    # S, D and B buses
BUS_GAP = 260                                                # Activ to S, strap to D
NTAP_GAP = 220                                               # S bus to B bus


def mos_core(sketch, w, l, nf):
    """Fingers, gate strap, S bus on Metal1 below and D bus on Metal2 above."""
    cut = nm(RULES["Cnt.a"])
    enclosure = nm(RULES["Cnt.c"])
    to_gate = nm(RULES["Cnt.f"])
    inner = cut + 2 * to_gate
    outer = to_gate + cut + enclosure
    length = 2 * outer + nf * l + (nf - 1) * inner
    gates = [outer + finger * (l + inner) for finger in range(nf)]
    sketch.box("Activ", 0, 0, length, w)

    # gates and strap
    strap_bottom = w + nm(RULES["Gat.c"])
    strap_top = strap_bottom + STRAP
    for gate in gates:
        sketch.box("GatPoly", gate, -nm(RULES["Gat.c"]), gate + l, strap_bottom)
    sketch.box("GatPoly", gates[0], strap_bottom, gates[-1] + l, strap_top)
    inset = nm(RULES["Cnt.d"])
    gate_cuts = sketch.contacts((gates[0] + inset, strap_bottom + inset,
                                 gates[-1] + l - inset, strap_top - inset))
    margin = nm(RULES["M1.c1"])
    gate_bus = sketch.box("Metal1",
                          min(gates[0], gate_cuts[0] - margin), gate_cuts[1] - margin,
                          max(gates[-1] + l, gate_cuts[2] + margin), gate_cuts[3] + margin)
    sketch.pin("G", "Metal1", gate_bus)

    # source and drain columns
    starts = [enclosure] + [gate + l + to_gate for gate in gates]
    via = nm(RULES["Vn.a"])
    via_space = nm(RULES["Vn.b"])
    via_cap = nm(RULES["Vn.c1"])
    source_bus = sketch.box("Metal1", 0, -BUS_GAP - BUS, length, -BUS_GAP)
    drain_bus_bottom = strap_top + BUS_GAP
    drain_bus = sketch.box("Metal2", 0, drain_bus_bottom, length, drain_bus_bottom + BUS)
    sketch.pin("S", "Metal1", source_bus)
    sketch.pin("D", "Metal2", drain_bus)
    for region, start in enumerate(starts):
        cuts = sketch.contacts((start, enclosure, start + cut, w - enclosure))
        centre = start + cut // 2
        strip_left = centre - STRIP // 2
        strip_right = centre + STRIP // 2
        if region % 2 == 0:
            sketch.box("Metal1", strip_left, -BUS_GAP - BUS, strip_right, cuts[3] + margin)
            continue
        middle = cuts[1] + half(cuts[3] - cuts[1])
        reach = half(max(cuts[3] - cuts[1], via))
        via_area = (centre - via // 2, middle - reach, centre + via // 2, middle + reach)
        vias = sketch.cuts("Via1", via_area, via, via_space, nm(RULES["Vn.b1"]), 3)

        # a short D strip grows down toward the S bus to reach M1.d
        strip_top = max(cuts[3], vias[3]) + margin
        strip_bottom = min(cuts[1], vias[1]) - margin
        shortest = -(-nm(RULES["M1.d"]) * 1000 // (STRIP * GRID)) * GRID
        strip_bottom = min(strip_bottom, strip_top - shortest)
        sketch.box("Metal1", strip_left, strip_bottom, strip_right, strip_top)
        sketch.box("Metal2", strip_left, vias[1] - via_cap, strip_right, drain_bus.top)
    return length


def mos_check(w, l, nf, min_length):
    width = size(w, "w", CONTACT_ACTIV / 1000)
    length = size(l, "l", min_length)
    fingers = count(nf, "nf")
    return width, length, fingers


def nmos_hv(layout, w, l, nf=1):
    """sg13_hv_nmos with nf fingers of width w each (kit w = nf * w, ng = nf).

    S is a Metal1 bus below the fingers, D a Metal2 bus above them and G a
    Metal1 strap between the fingers and the D bus. The body is the
    substrate and needs a ptap nearby.
    """
    width, length, fingers = mos_check(w, l, nf, RULES["Gat.a3"])
    sketch = Sketch()
    extent = mos_core(sketch, width, length, fingers)
    oxide = nm(RULES["TGO.c"])
    sketch.box("ThickGateOx", -oxide, -oxide, extent + oxide, width + oxide)
    name = f"nmos_hv_w{size_name(w)}_l{size_name(l)}_nf{fingers}"
    return emit(layout, name, sketch)


def pmos_hv(layout, w, l, nf=1):
    """sg13_hv_pmos with nf fingers of width w each (kit w = nf * w, ng = nf).

    Drawn as nmos_hv, inside its own NWell with an ntap row below the S bus
    that forms pin B on Metal1.
    """
    width, length, fingers = mos_check(w, l, nf, RULES["Gat.a4"])
    sketch = Sketch()
    extent = mos_core(sketch, width, length, fingers)
    oxide = nm(RULES["TGO.c"])
    sketch.box("ThickGateOx", -oxide, -oxide, extent + oxide, width + oxide)
    implant = nm(RULES["pSD.i1"])
    sketch.box("pSD", -implant, -implant, extent + implant, width + implant)

    # ntap row under the S bus
    tap_top = -BUS_GAP - BUS - NTAP_GAP + nm(RULES["Cnt.c"]) - nm(RULES["M1.c1"])
    tap_bottom = tap_top - CONTACT_ACTIV
    sketch.box("Activ", 0, tap_bottom, extent, tap_top)
    enclosure = nm(RULES["Cnt.c"])
    cuts = sketch.contacts((enclosure, tap_bottom + enclosure, extent - enclosure,
                            tap_top - enclosure))
    margin = nm(RULES["M1.c1"])
    body = sketch.box("Metal1", 0, cuts[1] - margin, extent, cuts[3] + margin)
    sketch.pin("B", "Metal1", body)

    well = nm(RULES["NW.c1"])
    sketch.box("NWell", -well, tap_bottom - nm(RULES["NW.e"]), extent + well, width + well)
    name = f"pmos_hv_w{size_name(w)}_l{size_name(l)}_nf{fingers}"
    return emit(layout, name, sketch)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

TAP_IMPLANT = 100


def tap_check(w, l):
    width = size(w, "w", CONTACT_ACTIV / 1000)
    length = size(l, "l", CONTACT_ACTIV / 1000)
    if width * length < nm(RULES["Act.d"]) * 1000:
        raise ValueError(f"tap area {width * length / 1e6:g} um2 is below the Activ "
                         f"minimum of {RULES['Act.d']} um2")
    return width, length


def tap_core(sketch, width, length):
    sketch.box("Activ", 0, 0, width, length)
    enclosure = nm(RULES["Cnt.c"])
    sketch.contacts((enclosure, enclosure, width - enclosure, length - enclosure))
    sketch.pin("T", "Metal1", sketch.box("Metal1", 0, 0, width, length))


def ptap(layout, w, l):
    """Substrate contact of w x l um of P+ Activ, pin T on Metal1."""
    width, length = tap_check(w, l)
    sketch = Sketch()
    tap_core(sketch, width, length)
    sketch.box("pSD", -TAP_IMPLANT, -TAP_IMPLANT, width + TAP_IMPLANT, length + TAP_IMPLANT)
    return emit(layout, f"ptap_w{size_name(w)}_l{size_name(l)}", sketch)


def ntap(layout, w, l):
    """NWell contact of w x l um of N+ Activ in its own NWell, pin T on Metal1."""
    width, length = tap_check(w, l)
    sketch = Sketch()
    tap_core(sketch, width, length)
    well = nm(RULES["NW.e"])
    sketch.box("NWell", -well, -well, width + well, length + well)
    return emit(layout, f"ntap_w{size_name(w)}_l{size_name(l)}", sketch)


# ----------------------------------------------------------------------------
# rppd resistor
# ----------------------------------------------------------------------------


def rppd(layout, w, l):
    """rppd of width w and body length l, the SalBlock length between heads.

    The body runs along y from 0 to l. A contact head at each end carries
    pin A (below) and pin B (above) on Metal1. The body terminal is the
    substrate.
    """
    width = size(w, "w", RULES["Rppd.a"])
    length = size(l, "l", RULES["Rppd.e"])
    cut = nm(RULES["Cnt.a"])
    to_block = nm(RULES["Rppd.c"])
    inset = nm(RULES["Cnt.d"])
    head = to_block + cut + inset
    margin = nm(RULES["M1.c1"])
    sketch = Sketch()
    sketch.box("PolyRes", 0, 0, width, length)
    for name, base, step in (("A", 0, -1), ("B", length, 1)):
        far = base + step * head
        sketch.box("GatPoly", 0, min(base, far), width, max(base, far))
        near_cut = base + step * to_block
        far_cut = near_cut + step * cut
        cuts = sketch.contacts((inset, min(near_cut, far_cut), width - inset,
                                max(near_cut, far_cut)))
        metal = sketch.box("Metal1", min(0, cuts[0] - margin), cuts[1] - margin,
                           max(width, cuts[2] + margin), cuts[3] + margin)
        sketch.pin(name, "Metal1", metal)
    overhang = nm(RULES["Sal.c"])
    sketch.box("SalBlock", -overhang, 0, width + overhang, length)
    implant = nm(RULES["Rppd.b"])
    block = nm(RULES["Rppd.d"])
    sketch.box("pSD", -implant, -head - implant, width + implant, length + head + implant)
    sketch.box("EXTBlock", -block, -head - block, width + block, length + head + block)
    return emit(layout, f"rppd_w{size_name(w)}_l{size_name(l)}", sketch)


# ----------------------------------------------------------------------------
# cap_cmim capacitor
# ----------------------------------------------------------------------------


def cmim(layout, w, l):
    """cap_cmim of w x l um of MIM, pin TOP on TopMetal1 and BOT on Metal5."""
    width = size(w, "w", RULES["MIM.a"])
    length = size(l, "l", RULES["MIM.a"])
    area = width * length
    if area < nm(RULES["MIM.f"]) * 1000 or area > nm(RULES["MIM.g"]) * 1000:
        raise ValueError(f"MIM area {area / 1e6:g} um2 is outside {RULES['MIM.f']} to "
                         f"{RULES['MIM.g']} um2")
    sketch = Sketch()
    sketch.box("MIM", 0, 0, width, length)
    plate = nm(RULES["MIM.c"])
    bottom = sketch.box("Metal5", -plate, -plate, width + plate, length + plate)
    inset = nm(RULES["MIM.d"])
    cuts = sketch.cuts("Vmim", (inset, inset, width - inset, length - inset),
                       nm(RULES["TV1.a"]), nm(VMIM_SPACE))
    cover = nm(RULES["TV1.d"])
    left, lower, right, upper = (cuts[0] - cover, cuts[1] - cover,
                                 cuts[2] + cover, cuts[3] + cover)
    grow_x = -(-max(0, nm(RULES["TM1.a"]) - (right - left)) // (2 * GRID)) * GRID
    grow_y = -(-max(0, nm(RULES["TM1.a"]) - (upper - lower)) // (2 * GRID)) * GRID
    left, right = left - grow_x, right + grow_x
    lower, upper = lower - grow_y, upper + grow_y
    top = sketch.box("TopMetal1", left, lower, right, upper)
    sketch.pin("TOP", "TopMetal1", top)
    sketch.pin("BOT", "Metal5", bottom)
    return emit(layout, f"cmim_w{size_name(w)}_l{size_name(l)}", sketch)


# ----------------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------------


def via_stack(layout, bottom, top, w, h):
    """Cut arrays filling w x h um on every via layer from bottom to top metal."""
    if bottom not in METALS or top not in METALS:
        raise ValueError(f"via_stack joins metals {', '.join(METALS)}, "
                         f"not {bottom!r} and {top!r}")
    low = METALS.index(bottom)
    high = METALS.index(top)
    if low >= high:
        raise ValueError(f"via_stack needs {bottom} below {top}")
    widths = {"Metal1": RULES["M1.a"], "TopMetal1": RULES["TM1.a"]}
    areas = {"Metal1": RULES["M1.d"], "TopMetal1": 0.0}
    cut_spans = {"TopVia1": RULES["TV1.a"] + 2 * RULES["TV1.d"]}
    smallest = max([widths.get(metal, RULES["Mn.a"]) for metal in METALS[low:high + 1]]
                   + [cut_spans.get(via, RULES["Vn.a"] + 2 * RULES["Vn.c1"])
                      for via in VIAS[low:high]])
    width = size(w, "w", smallest)
    height = size(h, "h", smallest)
    least_area = max(areas.get(metal, RULES["Mn.d"]) for metal in METALS[low:high + 1])
    if width * height < nm(least_area) * 1000:
        raise ValueError(f"via_stack area {width * height / 1e6:g} um2 is below "
                         f"{least_area} um2")
    sketch = Sketch()
    for metal in METALS[low:high + 1]:
        sketch.box(metal, 0, 0, width, height)
    for via in VIAS[low:high]:
        if via == "TopVia1":
            cover = nm(RULES["TV1.d"])
            sketch.cuts(via, (cover, cover, width - cover, height - cover),
                        nm(RULES["TV1.a"]), nm(RULES["TV1.b"]))
        else:
            cover = nm(RULES["Vn.c1"])
            sketch.cuts(via, (cover, cover, width - cover, height - cover),
                        nm(RULES["Vn.a"]), nm(RULES["Vn.b"]), nm(RULES["Vn.b1"]), 3)
    box = db.Box(0, 0, width, height)
    sketch.pin("BOT", bottom, box)
    sketch.pin("TOP", top, box)
    name = f"via_{bottom}_{top}_w{size_name(w)}_h{size_name(h)}".lower()
    return emit(layout, name, sketch)


# ----------------------------------------------------------------------------
# npn13G2 from the kit's PCell library
# ----------------------------------------------------------------------------


def npn13g2(layout, nx=1):
    """npn13G2 with nx emitters from the SG13_dev PCell library.

    The PCell's own C and B straps are pins C and B on Metal1, and its
    emitter strap is pin E on Metal2, since the Metal1 emitter lies between
    the C and B straps. A contact row on the bottom side of the PCell's
    substrate ring forms pin S on Metal1.
    """
    emitters = count(nx, "nx")
    name = f"npn13g2_nx{emitters}"
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the SG13_dev PCell library is not loaded: run under "
                           "klayout with KLAYOUT_PATH set to the kit's klayout folder")
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"layout dbu must be {DBU} um, not {layout.dbu}")
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})

    # pins named by the PCell's texts
    texts = {}
    text_layer = layer_index(layout, "TEXT")
    for shape in variant.begin_shapes_rec(text_layer):
        if shape.shape().is_text():
            position = shape.trans() * shape.shape().text.trans.disp.to_p()
            texts[shape.shape().text_string] = position
    pins = {}
    for metal in ("Metal1", "Metal2"):
        for shape in variant.begin_shapes_rec(layer_index(layout, metal + ".pin")):
            box = shape.shape().bbox().transformed(shape.trans())
            for text in ("C", "B", "E"):
                if text in texts and box.contains(texts[text]):
                    pins[text] = [(metal, box)]
    if sorted(pins) != ["B", "C", "E"]:
        raise RuntimeError(f"npn13G2 PCell pins not found, saw {sorted(pins)}")

    # substrate ring contacts
    ring = db.Region(variant.begin_shapes_rec(layer_index(layout, "Activ"))).merged()
    outline = max(ring.each(), key=lambda polygon: polygon.area())
    outer = outline.bbox()
    hole = (db.Region(outer) - db.Region(outline)).bbox()
    device = db.Region(variant.begin_shapes_rec(layer_index(layout, "TRANS"))).bbox()
    enclosure = nm(RULES["Cnt.c"])
    cut_top = min(hole.bottom - enclosure, device.bottom - nm(RULES["npnG2.e"]))
    cut_bottom = cut_top - nm(RULES["Cnt.a"])
    if cut_bottom < outer.bottom + enclosure:
        raise RuntimeError("npn13G2 substrate ring too narrow for contacts")
    sketch = Sketch()
    cuts = sketch.contacts((outer.left + enclosure, cut_bottom, outer.right - enclosure, cut_top))
    margin = nm(RULES["M1.c1"])
    tie = sketch.box("Metal1", cuts[0] - margin, cuts[1] - margin, cuts[2] + margin,
                     cuts[3] + margin)
    sketch.pin("S", "Metal1", tie)
    for pin, boxes in pins.items():
        sketch.pins[pin] = boxes

    if layout.cell(name) is not None:
        return Device(layout.cell(name), sketch.pins)
    device = emit(layout, name, sketch)
    device.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    return device
