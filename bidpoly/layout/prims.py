# ============================================================================
# prims.py  Test cells of the layout primitives
# ============================================================================
#
# Run under KLayout so that the SG13_dev PCell library is loaded:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r bidpoly/layout/prims.py -rd out=build/prims

import os
import sys
from dataclasses import dataclass
from typing import Callable

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from bidpoly.layout import primitives as prim
from bidpoly.layout.tech import DBU

TECHNOLOGY = "sg13g2"


@dataclass
class TestCell:
    name: str
    ports: list[str]
    draw: Callable[[db.Layout, db.Cell], None]
    devices: list[str]


# ----------------------------------------------------------------------------
# Placement helpers
# ----------------------------------------------------------------------------


def place(top, device, x=0, y=0):
    """Instance a device in the test cell. Returns its pins moved into place."""
    move = db.Trans(x, y)
    top.insert(db.CellInstArray(device.cell.cell_index(), move))
    return {name: [(layer, box.transformed(move)) for layer, box in boxes]
            for name, boxes in device.pins.items()}


def mark(top, pins, pin, port):
    layer, box = pins[pin][0]
    prim.pin_mark(top, layer, box, port)


def tap_below(layout, top, device, port):
    """ptap row under a device, 0.8 um below its lowest shape."""
    box = device.cell.bbox()
    tap = prim.ptap(layout, box.width() / 1000, 0.5)
    pins = place(top, tap, box.left, box.bottom - 800 - 500)
    mark(top, pins, "T", port)


def tap_left(layout, top, device, port):
    """1 x 1 um ptap, 1 um left of a device."""
    box = device.cell.bbox()
    tap = prim.ptap(layout, 1.0, 1.0)
    pins = place(top, tap, box.left - 1000 - 1000, 0)
    mark(top, pins, "T", port)


def um(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------


def nmos_cell(w, l, nf):
    def draw(layout, top):
        device = prim.nmos_hv(layout, w, l, nf)
        pins = place(top, device)
        for pin in ("D", "G", "S"):
            mark(top, pins, pin, pin)
        tap_below(layout, top, device, "B")
    line = f"XM1 D G S B sg13_hv_nmos w={um(w * nf)} l={um(l)} ng={nf} m=1"
    return TestCell(f"prim_nmos_w{prim.size_name(w)}_l{prim.size_name(l)}_nf{nf}",
                    ["D", "G", "S", "B"], draw, [line])


def pmos_cell(w, l, nf):
    def draw(layout, top):
        pins = place(top, prim.pmos_hv(layout, w, l, nf))
        for pin in ("D", "G", "S", "B"):
            mark(top, pins, pin, pin)
    line = f"XM1 D G S B sg13_hv_pmos w={um(w * nf)} l={um(l)} ng={nf} m=1"
    return TestCell(f"prim_pmos_w{prim.size_name(w)}_l{prim.size_name(l)}_nf{nf}",
                    ["D", "G", "S", "B"], draw, [line])


def rppd_cell(w, l):
    def draw(layout, top):
        device = prim.rppd(layout, w, l)
        pins = place(top, device)
        mark(top, pins, "A", "A")
        mark(top, pins, "B", "B")
        tap_left(layout, top, device, "SUB")
    line = f"XR1 A B SUB rppd w={um(w)} l={um(l)} m=1 b=0"
    return TestCell(f"prim_rppd_w{prim.size_name(w)}_l{prim.size_name(l)}",
                    ["A", "B", "SUB"], draw, [line])


def cmim_cell(w, l):
    def draw(layout, top):
        pins = place(top, prim.cmim(layout, w, l))
        mark(top, pins, "TOP", "TOP")
        mark(top, pins, "BOT", "BOT")
    line = f"XC1 TOP BOT cap_cmim w={um(w)} l={um(l)} m=1"
    return TestCell(f"prim_cmim_w{prim.size_name(w)}_l{prim.size_name(l)}",
                    ["TOP", "BOT"], draw, [line])


def npn_cell(nx):
    def draw(layout, top):
        pins = place(top, prim.npn13g2(layout, nx))
        for pin in ("C", "B", "E", "S"):
            mark(top, pins, pin, pin)
    line = f"XQ1 C B E S npn13G2 Nx={nx}"
    return TestCell(f"prim_npn13g2_nx{nx}", ["C", "B", "E", "S"], draw, [line])


def ptap_cell(w, l):
    """ptap as the body contact of an nmos_hv beside it."""
    def draw(layout, top):
        tap = place(top, prim.ptap(layout, w, l))
        mark(top, tap, "T", "B")
        device = prim.nmos_hv(layout, 1.0, 1.0, 1)
        pins = place(top, device, tap["T"][0][1].right + 1000 - device.cell.bbox().left, 0)
        for pin in ("D", "G", "S"):
            mark(top, pins, pin, pin)
    line = "XM1 D G S B sg13_hv_nmos w=1u l=1u ng=1 m=1"
    return TestCell(f"prim_ptap_w{prim.size_name(w)}_l{prim.size_name(l)}",
                    ["D", "G", "S", "B"], draw, [line])


def ntap_cell(w, l):
    """ntap whose NWell joins that of a pmos_hv, labelled as the pmos body.

    The ntap's Activ ends 0.7 um left of the pmos Activ, inside the pmos
    NWell. The pmos_hv's own B row is left unlabelled, so that LVS finds
    port B only if the ntap reaches the well.
    """
    def draw(layout, top):
        device = prim.pmos_hv(layout, 1.0, 1.0, 1)
        pins = place(top, device)
        for pin in ("D", "G", "S"):
            mark(top, pins, pin, pin)
        tap = place(top, prim.ntap(layout, w, l), -700 - prim.size(w, "w"), 0)
        mark(top, tap, "T", "B")
    line = "XM1 D G S B sg13_hv_pmos w=1u l=1u ng=1 m=1"
    return TestCell(f"prim_ntap_w{prim.size_name(w)}_l{prim.size_name(l)}",
                    ["D", "G", "S", "B"], draw, [line])


def via_cell(top_metal, w, h):
    """Via stack from Metal1 on head B of an rppd, with B labelled on top only."""
    def draw(layout, top):
        head = prim.rppd(layout, 0.5, 1.0)
        pins = place(top, head)
        mark(top, pins, "A", "A")
        head_box = pins["B"][0][1]
        stack = prim.via_stack(layout, "Metal1", top_metal, w, h)
        x = head_box.center().x - prim.half(stack.cell.bbox().width())
        y = head_box.top + 500
        stack_pins = place(top, stack, x, y)
        top.shapes(prim.layer_index(layout, "Metal1")).insert(
            db.Box(head_box.left, head_box.bottom, head_box.right, y + 10))
        mark(top, stack_pins, "TOP", "B")
        tap_left(layout, top, head, "SUB")
    line = "XR1 A B SUB rppd w=0.5u l=1u m=1 b=0"
    name = f"prim_via_metal1_{top_metal.lower()}_w{prim.size_name(w)}_h{prim.size_name(h)}"
    return TestCell(name, ["A", "B", "SUB"], draw, [line])


TEST_CELLS = [
    nmos_cell(1.0, 1.0, 1),
    nmos_cell(2.0, 4.0, 4),
    nmos_cell(5.0, 10.0, 2),
    pmos_cell(2.0, 1.0, 2),
    pmos_cell(4.0, 4.0, 4),
    rppd_cell(0.5, 5.0),
    rppd_cell(1.0, 20.0),
    cmim_cell(13.0, 13.0),
    npn_cell(1),
    npn_cell(2),
    ptap_cell(1.0, 1.0),
    ntap_cell(1.0, 1.0),
    via_cell("TopMetal1", 2.0, 2.0),

    # rule minimums and the ends of the ranges that cs1 draws from
    nmos_cell(0.3, 0.45, 1),
    nmos_cell(0.5, 1.0, 1),
    nmos_cell(10.0, 10.0, 1),
    nmos_cell(1.0, 1.0, 8),
    pmos_cell(0.3, 0.4, 1),
    pmos_cell(0.5, 1.0, 1),
    pmos_cell(10.0, 4.0, 2),
    rppd_cell(0.5, 0.5),
    rppd_cell(0.5, 1.0),
    rppd_cell(2.0, 40.0),
    cmim_cell(1.15, 1.15),
    cmim_cell(10.0, 10.0),
    cmim_cell(26.0, 26.0),
    cmim_cell(10.0, 26.0),
    npn_cell(4),
    ptap_cell(0.3, 0.41),
    ntap_cell(0.3, 0.41),
    via_cell("Metal2", 0.4, 0.4),
    via_cell("Metal5", 1.0, 1.0),
]


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------


def netlist(cell):
    lines = [f"* generated by bidpoly/layout/prims.py, schematic of {cell.name}",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += cell.devices
    lines += [".ends", ""]
    return "\n".join(lines)


def build():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    for cell in TEST_CELLS:
        top = layout.create_cell(cell.name)
        cell.draw(layout, top)
    return layout


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for old in os.listdir(folder):
        if old.endswith(".spice"):
            os.remove(os.path.join(folder, old))
    layout = build()
    layout.write(os.path.join(folder, "prims.gds"))
    for cell in TEST_CELLS:
        with open(os.path.join(folder, cell.name + ".spice"), "w") as handle:
            handle.write(netlist(cell))


if __name__ == "__main__":
    main(globals().get("out", "build/prims"))
