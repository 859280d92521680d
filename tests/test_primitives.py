# ============================================================================
# test_primitives.py  Layout primitives without a sign-off run
# ============================================================================

import math
import pathlib
import tomllib

import klayout.db as db
import pytest

from bidpoly.layout import primitives as prim
from bidpoly.layout import prims
from bidpoly.layout.tech import LAYERS, RULES

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def area(layout, cell, layer):
    index = layout.layer(*LAYERS[layer])
    return db.Region(cell.begin_shapes_rec(index)).merged().area()


def refused(call, *args):
    with pytest.raises(ValueError) as caught:
        call(fresh(), *args)
    message = str(caught.value)
    assert message and "\n" not in message
    return message


# ----------------------------------------------------------------------------
# Parameter limits, each just past and just inside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call, bad, good", [
    (prim.nmos_hv, (0.295, 1.0), (0.3, 1.0)),
    (prim.nmos_hv, (1.0, 0.445), (1.0, 0.45)),
    (prim.pmos_hv, (0.295, 1.0), (0.3, 1.0)),
    (prim.pmos_hv, (1.0, 0.395), (1.0, 0.4)),
    (prim.rppd, (0.495, 5.0), (0.5, 5.0)),
    (prim.rppd, (1.0, 0.495), (1.0, 0.5)),
    (prim.cmim, (1.135, 10.0), (1.14, 10.0)),
    (prim.cmim, (10.0, 1.135), (10.0, 1.14)),
    (prim.cmim, (1.14, 1.14), (1.15, 1.15)),
    (prim.cmim, (75.005, 75.0), (75.0, 75.0)),
    (prim.cmim, (75.0, 75.005), (75.0, 75.0)),
    (prim.ptap, (0.295, 1.0), (0.3, 1.0)),
    (prim.ptap, (0.3, 0.4), (0.3, 0.41)),
    (prim.ptap, (0.4, 0.3), (0.41, 0.3)),
    (prim.ntap, (1.0, 0.295), (1.0, 0.3)),
])
def test_size_limit(call, bad, good):
    refused(call, *bad)
    layout = fresh()
    assert call(layout, *good).cell.name


@pytest.mark.parametrize("bad, good", [
    (("Metal1", "Metal2", 0.285, 0.5), ("Metal1", "Metal2", 0.29, 0.5)),
    (("Metal1", "Metal2", 0.5, 0.285), ("Metal1", "Metal2", 0.5, 0.29)),
    (("Metal1", "Metal2", 0.3, 0.3), ("Metal1", "Metal2", 0.3, 0.48)),
    (("Metal1", "TopMetal1", 1.635, 2.0), ("Metal1", "TopMetal1", 1.64, 2.0)),
    (("Metal1", "TopMetal1", 2.0, 1.635), ("Metal1", "TopMetal1", 2.0, 1.64)),
    (("Metal4", "Metal5", 0.195, 1.0), ("Metal4", "Metal5", 0.29, 1.0)),
])
def test_via_stack_limit(bad, good):
    refused(prim.via_stack, *bad)
    layout = fresh()
    assert prim.via_stack(layout, *good).cell.name


@pytest.mark.parametrize("call, args", [
    (prim.nmos_hv, (1.002, 1.0)),
    (prim.nmos_hv, (1.0, 1.0001)),
    (prim.pmos_hv, (1.0, 4.0025)),
    (prim.rppd, (0.5, 5.001)),
    (prim.cmim, (13.0, 13.003)),
    (prim.ptap, (1.0, 0.999)),
    (prim.via_stack, ("Metal1", "Metal2", 1.0, 0.5025)),
])
def test_off_grid(call, args):
    assert "grid" in refused(call, *args)


@pytest.mark.parametrize("call, args", [
    (prim.nmos_hv, (1.0, 1.0, 0)),
    (prim.pmos_hv, (1.0, 1.0, -2)),
    (prim.nmos_hv, (1.0, 1.0, 2.0)),
    (prim.nmos_hv, (1.0, 1.0, True)),
    (prim.npn13g2, (0,)),
    (prim.npn13g2, ("2",)),
])
def test_bad_count(call, args):
    refused(call, *args)


@pytest.mark.parametrize("call, args", [
    (prim.nmos_hv, ("1u", 1.0)),
    (prim.nmos_hv, (None, 1.0)),
    (prim.rppd, (0.5, math.nan)),
    (prim.cmim, (math.inf, 10.0)),
    (prim.via_stack, ("Metal2", "Metal1", 1.0, 1.0)),
    (prim.via_stack, ("Metal1", "Metal1", 1.0, 1.0)),
    (prim.via_stack, ("Metal1", "Metal6", 1.0, 1.0)),
    (prim.via_stack, ("metal1", "Metal2", 1.0, 1.0)),
])
def test_garbled_input(call, args):
    refused(call, *args)


def test_wrong_database_unit():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError):
        prim.ptap(layout, 1.0, 1.0)


def test_label_needs_metal():
    layout = fresh()
    cell = layout.create_cell("top")
    with pytest.raises(ValueError):
        prim.label(cell, "GatPoly", 0, 0, "G")
    prim.label(cell, "Metal2", 10, 20, "D")
    texts = list(cell.shapes(layout.layer(*LAYERS["Metal2.pin"])).each())
    assert [text.text_string for text in texts] == ["D"]


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

DEVICES = [
    (prim.nmos_hv, (0.3, 0.45, 1)),
    (prim.nmos_hv, (2.0, 4.0, 4)),
    (prim.nmos_hv, (5.0, 10.0, 2)),
    (prim.pmos_hv, (0.3, 0.4, 1)),
    (prim.pmos_hv, (4.0, 4.0, 4)),
    (prim.rppd, (0.5, 5.0)),
    (prim.rppd, (2.0, 40.0)),
    (prim.cmim, (1.15, 1.15)),
    (prim.cmim, (13.0, 26.0)),
    (prim.ptap, (1.0, 0.5)),
    (prim.ntap, (0.3, 0.41)),
    (prim.via_stack, ("Metal1", "TopMetal1", 2.0, 3.0)),
    (prim.via_stack, ("Metal2", "Metal3", 0.4, 0.4)),
]

EXPECTED_PINS = {
    prim.nmos_hv: {"D", "G", "S"},
    prim.pmos_hv: {"D", "G", "S", "B"},
    prim.rppd: {"A", "B"},
    prim.cmim: {"TOP", "BOT"},
    prim.ptap: {"T"},
    prim.ntap: {"T"},
    prim.via_stack: {"BOT", "TOP"},
}


@pytest.mark.parametrize("call, args", DEVICES)
def test_pins_on_own_metal_inside_cell(call, args):
    layout = fresh()
    device = call(layout, *args)
    assert set(device.pins) == EXPECTED_PINS[call]
    outline = device.cell.bbox()
    for name, boxes in device.pins.items():
        assert boxes, name
        for layer, box in boxes:
            assert outline.contains(box.p1) and outline.contains(box.p2), name
            metal = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
            assert (db.Region(box) - metal).is_empty(), f"{name} box not on {layer}"


@pytest.mark.parametrize("call, args", DEVICES)
def test_on_grid(call, args):
    layout = fresh()
    device = call(layout, *args)
    for index in layout.layer_indexes():
        for shape in device.cell.begin_shapes_rec(index):
            box = shape.shape().bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % prim.GRID == 0


@pytest.mark.parametrize("w, l", [(13.0, 13.0), (10.0, 26.0), (26.0, 10.0), (1.15, 1.15)])
def test_cmim_area(w, l):
    layout = fresh()
    device = prim.cmim(layout, w, l)
    assert area(layout, device.cell, "MIM") == round(w * 1000) * round(l * 1000)
    assert area(layout, device.cell, "Vmim") > 0


@pytest.mark.parametrize("w, l", [(0.5, 5.0), (1.0, 20.0), (2.0, 0.5)])
def test_rppd_body(w, l):
    layout = fresh()
    device = prim.rppd(layout, w, l)
    assert area(layout, device.cell, "PolyRes") == round(w * 1000) * round(l * 1000)
    salicide_block = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["SalBlock"])))
    assert salicide_block.bbox().height() == round(l * 1000)


@pytest.mark.parametrize("call, w, l, nf", [
    (prim.nmos_hv, 1.0, 1.0, 1),
    (prim.nmos_hv, 2.0, 4.0, 4),
    (prim.nmos_hv, 5.0, 10.0, 2),
    (prim.pmos_hv, 4.0, 1.0, 3),
])
def test_mos_channel(call, w, l, nf):
    layout = fresh()
    device = call(layout, w, l, nf)
    active = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    channel = (active & poly).merged()
    assert channel.count() == nf
    assert channel.area() == nf * round(w * 1000) * round(l * 1000)


def test_mos_strips_meet_metal1_area():
    layout = fresh()
    device = prim.nmos_hv(layout, 0.3, 0.45, 1)
    metal = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    smallest = min(polygon.area() for polygon in metal.each())
    assert smallest >= RULES["M1.d"] * 1e6


@pytest.mark.parametrize("bottom, top, vias", [
    ("Metal1", "Metal2", ["Via1"]),
    ("Metal2", "Metal5", ["Via2", "Via3", "Via4"]),
    ("Metal5", "TopMetal1", ["TopVia1"]),
])
def test_via_stack_layers(bottom, top, vias):
    layout = fresh()
    device = prim.via_stack(layout, bottom, top, 2.0, 2.0)
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        assert (area(layout, device.cell, via) > 0) == (via in vias), via
    assert device.pins["BOT"][0][0] == bottom
    assert device.pins["TOP"][0][0] == top


def test_same_size_reuses_cell():
    layout = fresh()
    first = prim.rppd(layout, 1.0, 20.0)
    second = prim.rppd(layout, 1.0, 20.0)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins


# ----------------------------------------------------------------------------
# Test cells, netlists and sign-off list
# ----------------------------------------------------------------------------

def test_test_cell_names_unique():
    names = [cell.name for cell in prims.TEST_CELLS]
    assert len(names) == len(set(names))


def test_signoff_lists_every_test_cell():
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(cell.name for cell in prims.TEST_CELLS)


@pytest.mark.parametrize("cell", prims.TEST_CELLS, ids=lambda cell: cell.name)
def test_committed_netlist(cell):
    committed = ROOT / "views" / "prims" / f"{cell.name}.spice"
    text = committed.read_text()
    assert text == prims.netlist(cell)
    assert text.startswith("* generated by bidpoly/layout/prims.py")


NEEDS_PCELLS = {cell.name for cell in prims.TEST_CELLS if "npn13G2" in " ".join(cell.devices)}


@pytest.mark.parametrize("cell", [cell for cell in prims.TEST_CELLS
                                  if cell.name not in NEEDS_PCELLS],
                         ids=lambda cell: cell.name)
def test_every_port_labelled_on_metal(cell):
    layout = fresh()
    top = layout.create_cell(cell.name)
    cell.draw(layout, top)
    layout.update()
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        pin_layer = layout.layer(*LAYERS[metal + ".pin"])
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        for shape in top.shapes(pin_layer).each():
            if shape.is_text():
                position = shape.text.trans.disp.to_p()
                assert drawn.interacting(db.Region(db.Box(position, position).enlarged(1, 1))), \
                    f"{shape.text_string} off {metal}"
                labels.add(shape.text_string)
    assert labels == set(cell.ports)
