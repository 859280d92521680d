# ============================================================================
# test_symmetry.py  Tests of the layout symmetry check
# ============================================================================

import os
import re
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from bidpoly import section as sec
from bidpoly.layout import floorplan, routing
from bidpoly.layout import section as generator
from bidpoly.layout import symmetry
from bidpoly.layout.draw import PAD
from bidpoly.layout.symmetry import Exemption, SymmetryError
from bidpoly.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent

SECTION = re.compile(r"^(block|side) about x = (\S+): (pass|1 layer differs|\d+ layers differ)$")
LAYER_LINE = re.compile(r"^  (\S+(?: \(\d+/\d+\))?): \d+ differences?, [\d.]+ um2$")
BOX_LINE = re.compile(r"^    (extra|missing)\s+\((\S+), (\S+); (\S+), (\S+)\)$")


def dbu(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
# cs1 as the generator plans it
# ----------------------------------------------------------------------------

PLAN = routing.plan(sec.CS1)
HALF = PLAN.half
EXEMPT = generator.exempt_for(sec.CS1)
CS1_OPTIONS = generator.symmetry_args(sec.CS1)

BLOCK, SIDE_I, SIDE_Q = "block 0", f"side {-HALF:g}", f"side {HALF:g}"


def option_values(name):
    return [CS1_OPTIONS[index + 1] for index in range(0, len(CS1_OPTIONS), 2) if CS1_OPTIONS[index] == name]


def without(name, value=None):
    """CS1_OPTIONS without every option called name, or without the one given value only."""
    kept = []
    for index in range(0, len(CS1_OPTIONS), 2):
        option, argument = CS1_OPTIONS[index:index + 2]
        if option != name or (value is not None and argument != value):
            kept += [option, argument]
    return kept


def replaced(name, value):
    return without(name) + [name, value]


EXEMPT_CELLS = option_values("--exempt-cell")


def pair(tag):
    return next(pair for pair in PLAN.pairs if pair.tag == tag)


def pair_column(tag, what):
    """A Metal3 column of a pair, N side, as the generator routes it."""
    return dict(floorplan.pair_columns(PLAN.bands, pair(tag), PLAN.height))[what]


def exempt_row(u, y):
    """Name of the first exempt row that holds the point (u, y) of a half."""
    return next(name for name, u0, y0, u1, y1, _ in EXEMPT if u0 <= abs(u) <= u1 and y0 <= y <= y1)


KA, OU = pair("KA"), pair("OU")
KA_WIRE_ENDS = (KA.re_x + KA.re_w / 2, KA.x)      # via on the RE lower head, emitter column
KA_EMITTER_WIRE = (sum(KA_WIRE_ENDS) / 2, KA.y)
OU_EMITTER = pair_column("OU", "emitter")

# one change each: (layer, u on the - side, y) in um
CHANGES = {
    "moved":   ("Metal2", *KA_EMITTER_WIRE),                                 # Ka emitter wire, 0.5 um up
    "added":   ("Metal5", OU.x, OU.y),                                       # 1 um square over the npn
    "removed": ("Metal3", OU_EMITTER.x, (PLAN.bands["z"].top + OU.y) / 2),   # output pair emitter column
}


# ----------------------------------------------------------------------------
# Running the check
# ----------------------------------------------------------------------------

def run(gds, *options):
    return subprocess.run([sys.executable, "-m", "bidpoly.layout.symmetry", str(gds), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def run_cs1(gds):
    return run(gds, *CS1_OPTIONS)


def refused(result):
    """The check could not run: one line on stderr, nothing on stdout."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("symmetry: ")
    return lines[0]


def listed(output):
    """(comparison, layer, kind, x0, y0, x1, y1) of every difference printed."""
    found = []
    comparison = layer = None
    for line in output.splitlines():
        if match := SECTION.match(line):
            comparison = f"{match.group(1)} {float(match.group(2)):g}"
        elif match := LAYER_LINE.match(line):
            layer = match.group(1)
        elif match := BOX_LINE.match(line):
            found.append((comparison, layer, match.group(1), *(float(value) for value in match.groups()[1:])))
    return found


def sections(output):
    return {f"{match.group(1)} {float(match.group(2)):g}": match.group(3)
            for match in map(SECTION.match, output.splitlines()) if match}


def exempt_lines(output):
    names = {row[0] for row in EXEMPT}
    return {line.split()[0]: line for line in output.splitlines() if line.split()[:1] and line.split()[0] in names}


def absorbed(output):
    """um2 absorbed by each exempt region, one value per path axis."""
    return {name: (float(line.split()[5]), float(line.split()[6])) for name, line in exempt_lines(output).items()}


def distance(x, y, box):
    x0, y0, x1, y1 = box
    return ((max(x0 - x, 0, x - x1)) ** 2 + (max(y0 - y, 0, y - y1)) ** 2) ** 0.5


# ----------------------------------------------------------------------------
# cs1 and its broken copies
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    """cs1 drawn by its generator, as make layout draws it."""
    folder = tmp_path_factory.mktemp("symmetry")
    gds = folder / "cs1.gds"
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT), TMPDIR=str(scratch),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", "bidpoly/layout/cs1_top.py", "-rd", f"out={gds}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file()
    return gds


def derived(clean, folder, name, edit):
    layout = db.Layout()
    layout.read(str(clean))
    edit(layout)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def flatten_halves(layout):
    top = layout.cell("cs1")
    for instance in list(top.each_inst()):
        if instance.cell.name == "cs1_half":
            instance.flatten()
    return top


def shape_at(layout, cell, layer, x, y):
    """The smallest shape of cell on layer that holds the point (x, y) um."""
    point = db.Point(dbu(x), dbu(y))
    hits = [shape for shape in cell.shapes(layout.layer(*LAYERS[layer])).each()
            if shape.bbox().contains(point)]
    assert hits, f"no {layer} shape at ({x}, {y})"
    return min(hits, key=lambda shape: shape.bbox().area())


def flat_region(layout, cell, layer):
    return db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*LAYERS[layer])))


def top_x(half, u):
    """Top x of half coordinate u. The Q half is the I half mirrored."""
    return -HALF + u if half == "I" else HALF - u


def test_options_follow_the_plan(clean):
    assert option_values("--top") == [sec.CS1.name]
    assert option_values("--axis") == ["0"]
    assert [float(value) for value in option_values("--path-axis")] == [-HALF, HALF]
    assert option_values("--exempt-table") == ["bidpoly.layout.section:SIDE_EXEMPT_CS1"]
    assert symmetry.load_table(option_values("--exempt-table")[0]) == symmetry.check_table(EXEMPT)

    layout = db.Layout()
    layout.read(str(clean))
    top = layout.cell("cs1")
    placed = {instance.cell.name for instance in top.each_inst()}
    assert set(EXEMPT_CELLS) <= placed and placed - set(EXEMPT_CELLS) == {"cs1_half"}
    halves = sorted((instance.trans.disp.x, instance.trans.is_mirror()) for instance in top.each_inst()
                    if instance.cell.name == "cs1_half")
    assert halves == [(-dbu(HALF), False), (dbu(HALF), True)]
    box = top.dbbox()
    assert (box.left, box.right) == pytest.approx((-2 * HALF, 2 * HALF))


def test_clean_cs1_passes(clean):
    result = run_cs1(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "symmetry: PASS"
    assert sections(result.stdout) == {BLOCK: "pass", SIDE_I: "pass", SIDE_Q: "pass"}
    for cell in EXEMPT_CELLS:
        assert f"exempt cell {cell}: 1 instance removed" in result.stdout


def test_every_exempt_region_is_printed_with_its_reason_and_used(clean):
    result = run_cs1(clean)
    rows = absorbed(result.stdout)
    lines = exempt_lines(result.stdout)
    assert set(rows) == {row[0] for row in EXEMPT}
    for name, *_, reason in EXEMPT:
        assert lines[name].endswith(reason)
        assert rows[name][0] > 0 and rows[name][0] == rows[name][1], name


def test_clean_cs1_fails_without_the_exempt_table(clean):
    result = run(clean, *without("--exempt-table"))
    assert result.returncode == 1
    state = sections(result.stdout)
    assert state[BLOCK] == "pass"
    assert state[SIDE_I] != "pass" and state[SIDE_Q] != "pass"
    assert "exempt regions: none" in result.stdout


@pytest.mark.parametrize("cell", EXEMPT_CELLS)
def test_clean_cs1_fails_with_an_exempt_cell_kept(clean, cell):
    result = run(clean, *without("--exempt-cell", cell))
    assert result.returncode == 1
    assert sections(result.stdout)[BLOCK] != "pass"


def test_flattened_halves_pass(clean, tmp_path):
    gds = derived(clean, tmp_path, "flat", flatten_halves)
    result = run_cs1(gds)
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("side", ["+", "-"])
@pytest.mark.parametrize("half", ["I", "Q"])
@pytest.mark.parametrize("change", sorted(CHANGES))
def test_one_change_fails_where_it_is(clean, tmp_path, change, half, side):
    layer, u, y = CHANGES[change]
    u = u if side == "-" else -u
    x = top_x(half, u)

    def edit(layout):
        top = flatten_halves(layout)
        if change == "added":
            # nothing of the layer near the square or any of its mirror images
            drawn = flat_region(layout, top, layer)
            for spot in (x, -x, top_x(half, -u), -top_x(half, -u)):
                near = db.Region(db.Box(dbu(spot - 1.5), dbu(y - 1.5), dbu(spot + 1.5), dbu(y + 1.5)))
                assert (drawn & near).is_empty(), f"{layer} drawn near ({spot}, {y})"
            top.shapes(layout.layer(*LAYERS[layer])).insert(
                db.Box(dbu(x - 0.5), dbu(y - 0.5), dbu(x + 0.5), dbu(y + 0.5)))
            return
        shape = shape_at(layout, top, layer, x, y)
        if change == "moved":
            sign = 1 if side == "-" else -1
            for end in (KA_WIRE_ENDS[0] + PAD / 2, KA_WIRE_ENDS[1] - PAD / 2):
                assert shape.bbox().contains(db.Point(dbu(top_x(half, sign * end)), dbu(y)))
            shape.transform(db.Trans(0, dbu(0.5)))
        else:
            low, high = sorted((OU_EMITTER.y0, OU_EMITTER.y1))
            for end in (low + PAD / 2, high - PAD / 2):
                assert shape.bbox().contains(db.Point(dbu(x), dbu(end)))
            shape.delete()

    result = run_cs1(derived(clean, tmp_path, f"{change}_{half}{side}", edit))
    assert result.returncode == 1, result.stdout
    assert result.stdout.splitlines()[-1].startswith("symmetry: FAIL in ")

    changed, other = (SIDE_I, SIDE_Q) if half == "I" else (SIDE_Q, SIDE_I)
    state = sections(result.stdout)
    assert state[BLOCK] != "pass"
    assert state[changed] != "pass"
    assert state[other] == "pass"

    name = f"{layer} ({LAYERS[layer][0]}/{LAYERS[layer][1]})"
    for comparison in (BLOCK, changed):
        boxes = [found[3:] for found in listed(result.stdout) if found[:2] == (comparison, name)]
        assert boxes, f"{comparison} names no {name} difference"
        assert min(distance(x, y, box) for box in boxes) < 1.0


def test_change_drawn_in_the_half_cell_breaks_both_sides_only(clean, tmp_path):
    layer, u, y = CHANGES["moved"]

    def edit(layout):
        half = layout.cell("cs1_half")
        shape_at(layout, half, layer, u, y).transform(db.Trans(0, dbu(0.5)))

    result = run_cs1(derived(clean, tmp_path, "half_cell", edit))
    assert result.returncode == 1
    assert sections(result.stdout) == {BLOCK: "pass", SIDE_I: "1 layer differs", SIDE_Q: "1 layer differs"}


def test_move_inside_an_exempt_region_passes_and_is_shown(clean, tmp_path):
    # Kb base via of the - side, which lands on the FN feed, moved onto the FP
    # feed that its mirror image lands on
    base = pair_column("KB", "base")
    u, y = base.x, base.y1
    step = base.also - base.y1
    name = exempt_row(u, y)
    row = next(row for row in symmetry.check_table(EXEMPT) if row.name == name)

    def edit(layout):
        half = layout.cell("cs1_half")
        via = shape_at(layout, half, "Via2", u, y)
        via.transform(db.Trans(0, dbu(step)))
        moved = via.dbbox()
        assert row.u0 <= moved.left and moved.right <= row.u1
        assert row.y0 <= moved.bottom and moved.top <= row.y1

    before = absorbed(run_cs1(clean).stdout)
    result = run_cs1(derived(clean, tmp_path, "exempt_move", edit))
    assert result.returncode == 0, result.stdout
    assert exempt_lines(result.stdout)[name].endswith(row.reason)
    after = absorbed(result.stdout)
    assert after[name][0] > 0 and after[name][0] == after[name][1]
    assert after[name] != before[name]
    assert {key: value for key, value in after.items() if key != name} == \
           {key: value for key, value in before.items() if key != name}


def side_piece(name):
    return next(piece for row in PLAN.rows if row.kind != "npn" for piece in row.pieces if piece.name == name)


@pytest.mark.parametrize("device", ["MP0IN", "MPCIN", "MTBIN"])
def test_side_device_left_out_of_one_side_fails(clean, tmp_path, device):
    piece = side_piece(device)
    assert piece.nets_p is not None

    def edit(layout):
        half = layout.cell("cs1_half")
        placed = [instance for instance in half.each_inst()
                  if instance.trans.disp == db.Vector(dbu(piece.x), dbu(piece.y)) and not instance.trans.is_mirror()]
        assert len(placed) == 1
        placed[0].delete()

    result = run_cs1(derived(clean, tmp_path, f"no_{device}", edit))
    assert result.returncode == 1, result.stdout
    state = sections(result.stdout)
    assert state[BLOCK] == "pass"
    assert state[SIDE_I] != "pass" and state[SIDE_Q] != "pass"


# ----------------------------------------------------------------------------
# Inputs that stop the check
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    assert "no such file" in refused(run_cs1(tmp_path / "none.gds"))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    assert "cannot read" in refused(run_cs1(gds))


def test_truncated_gds(clean, tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(clean.read_bytes()[:4000])
    assert "cannot read" in refused(run_cs1(gds))


def test_missing_top_cell(clean):
    assert "no cell cs2" in refused(run(clean, *replaced("--top", "cs2")))


def test_missing_exempt_cell(clean):
    assert "no exempt cell cs1_cross" in refused(run(clean, *CS1_OPTIONS, "--exempt-cell", "cs1_cross"))


def test_nothing_left_once_exempt_cells_go(clean, tmp_path):
    gds = derived(clean, tmp_path, "cells_only", lambda layout: layout.cell("cs1").clear_shapes())
    assert "nothing to compare" in refused(run(gds, *CS1_OPTIONS, "--exempt-cell", "cs1_half"))


@pytest.mark.parametrize("options, message", [
    (["--exempt-table", "bidpoly.layout.section:SIDE_EXEMPTS"], "has no SIDE_EXEMPTS"),
    (["--exempt-table", "bidpoly.layout.section:SIDE_EXEMPT_CS2"], "has no SIDE_EXEMPT_CS2"),
    (["--exempt-table", "bidpoly.layout.cs1:SIDE_EXEMPT"], "cannot import"),
    (["--exempt-table", "bidpoly.layouts.section:SIDE_EXEMPT_CS1"], "cannot import"),
    (["--exempt-table", "bidpoly.layout.section"], "not MODULE:NAME"),
    (["--exempt-table", "bidpoly.layout.floorplan:TRACK"], "not a tuple of rows"),
    (["--exempt-table", "bidpoly.layout.section:SIDE_EXEMPT_SEC_LF4_FIRST"], "reaches past the half"),
    (["--axis", "zero"], "not a coordinate"),
    (["--axis", "0.0005"], "off the 0.001 um grid"),
    (["--path-axis", "0"], "lies on the block axis"),
    (["--path-axis", option_values("--path-axis")[0]], "given twice"),
    (["--exempt-cell", EXEMPT_CELLS[0]], "given twice"),
    (["--top", EXEMPT_CELLS[0]], "is the top cell"),
])
def test_malformed_option(clean, options, message):
    # later options of the same name replace the earlier ones, or add to them
    assert message in refused(run(clean, *CS1_OPTIONS, *options))


@pytest.mark.parametrize("reach", [20.0, HALF - 0.001])
def test_region_past_the_half(clean, reach):
    # the pin rows end on the block axis, at u = HALF, so any narrower half is too small
    options = without("--path-axis") + ["--path-axis", f"{-reach:g}", "--path-axis", f"{reach:g}"]
    assert "reaches past the half" in refused(run(clean, *options))


def test_options_are_required(clean):
    assert "required" in refused(run(clean, "--top", "cs1", "--axis", "0"))


# ----------------------------------------------------------------------------
# Geometry core on hand-made layouts
# ----------------------------------------------------------------------------

def hand_made(path, boxes, layer=(8, 0), texts=(), cells=None):
    """TOP with boxes (um) and texts (string, x, y) on one layer.

    cells maps a cell name to its boxes and its placements in TOP, each
    (x, mirrored).
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    for text, x, y in texts:
        top.shapes(index).insert(db.DText(text, x, y))
    for name, (cell_boxes, places) in (cells or {}).items():
        cell = layout.create_cell(name)
        for box in cell_boxes:
            cell.shapes(index).insert(db.DBox(*box))
        for x, mirrored in places:
            place = db.DTrans(db.DVector(x, 0.0))
            if mirrored:
                place *= db.DTrans(db.DTrans.M90)
            top.insert(db.DCellInstArray(cell.cell_index(), place))
    layout.write(str(path))
    return path


def differences(comparison, layer="Metal1 (8/0)"):
    """Extra and missing boxes of one layer in um, each list sorted."""
    if layer not in comparison.differences:
        return [], []
    return tuple(sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                        for box in (polygon.bbox() for polygon in region.each()))
                 for region in comparison.differences[layer])


def compared(path, axis=0.0, path_axes=(-20.0, 20.0), cells=(), table=()):
    _, comparisons = symmetry.check(path, "TOP", axis, list(path_axes), list(cells), list(table))
    return comparisons


# I half about x = -20 with one box each side of its path axis
HALF_BOXES = [(-25.5, 0, -24.5, 1), (-15.5, 0, -14.5, 1)]


def both_halves(boxes):
    return boxes + [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes]


def test_mirror_pair_passes(tmp_path):
    path = hand_made(tmp_path / "pair.gds", both_halves(HALF_BOXES))
    assert [comparison.passed for comparison in compared(path)] == [True, True, True]


@pytest.mark.parametrize("left, right, extra, missing", [
    ((-10, 0, -8, 1), (8, 0, 10.5, 1), (10.0, 0.0, 10.5, 1.0), (-10.5, 0.0, -10.0, 1.0)),
    ((-10.5, 0, -8, 1), (8, 0, 10, 1), (-10.5, 0.0, -10.0, 1.0), (10.0, 0.0, 10.5, 1.0)),
])
def test_unequal_block_sides_name_the_longer_one(tmp_path, left, right, extra, missing):
    path = hand_made(tmp_path / "unequal.gds", [left, right])
    block = compared(path, path_axes=(-9.0,))[0]
    assert differences(block) == ([extra], [missing])


def test_mirror_is_about_the_given_axis(tmp_path):
    path = hand_made(tmp_path / "offset.gds", [(1, 0, 2, 1), (8, 0, 9, 1)])
    assert compared(path, axis=5.0, path_axes=(1.5,))[0].passed
    block = compared(path, axis=4.0, path_axes=(1.5,))[0]
    assert differences(block) == ([(1.0, 0.0, 2.0, 1.0), (8.0, 0.0, 9.0, 1.0)],
                                  [(-1.0, 0.0, 0.0, 1.0), (6.0, 0.0, 7.0, 1.0)])


@pytest.mark.parametrize("lower, extra, missing", [
    (0.5, [(-25.5, 0.0, -24.5, 0.5), (-15.5, 1.0, -14.5, 1.5)],
          [(-25.5, 1.0, -24.5, 1.5), (-15.5, 0.0, -14.5, 0.5)]),
    (-0.5, [(-25.5, 0.5, -24.5, 1.0), (-15.5, -0.5, -14.5, 0.0)],
           [(-25.5, -0.5, -24.5, 0.0), (-15.5, 0.5, -14.5, 1.0)]),
])
def test_unequal_half_sides_name_each_side(tmp_path, lower, extra, missing):
    # the - side box of each half moved up or down by 0.5 um
    boxes = [HALF_BOXES[0], (-15.5, lower, -14.5, lower + 1.0)]
    path = hand_made(tmp_path / "sides.gds", both_halves(boxes))
    block, side_i, side_q = compared(path)
    assert block.passed
    assert differences(side_i) == (extra, missing)
    assert differences(side_q) == tuple(sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in group)
                                        for group in (extra, missing))


# ----------------------------------------------------------------------------
# Exempt regions and spans on hand-made layouts
# ----------------------------------------------------------------------------

EXTRA_BOX = (-16.6, 5.0, -16.4, 6.0)     # u = 3.4 to 3.6 in the I half


@pytest.mark.parametrize("u0, u1, passed, left", [
    (3.0, 3.6, True, []),
    (3.0, 3.5, False, [(-16.5, 5.0, -16.4, 6.0)]),
    (-3.6, -3.0, True, []),
    (3.45, 4.0, False, [(-16.6, 5.0, -16.55, 6.0)]),
])
def test_exempt_region_takes_only_what_it_covers(tmp_path, u0, u1, passed, left):
    path = hand_made(tmp_path / "exempt.gds", both_halves(HALF_BOXES + [EXTRA_BOX]))
    table = [Exemption("strap", u0, 4.0, u1, 7.0, "single-ended strap")]
    block, side_i, side_q = compared(path, table=table)
    assert block.passed
    assert side_i.passed is passed and side_q.passed is passed
    assert differences(side_i)[0] == left
    low, high = sorted((abs(u0), abs(u1)))
    covered = min(high, 3.6) - max(low, 3.4)
    assert side_i.absorbed["strap"] * 1e-6 == pytest.approx(2 * covered)
    assert side_q.absorbed["strap"] == side_i.absorbed["strap"]


def test_first_of_two_overlapping_regions_takes_the_difference(tmp_path):
    path = hand_made(tmp_path / "overlap.gds", both_halves(HALF_BOXES + [EXTRA_BOX]))
    table = [Exemption("wide", 3.0, 4.0, 4.0, 7.0, "first"),
             Exemption("narrow", 3.4, 4.0, 3.6, 7.0, "second")]
    side_i = compared(path, table=table)[1]
    assert side_i.passed
    assert side_i.absorbed["wide"] == 2 * 200 * 1000 and side_i.absorbed["narrow"] == 0


def test_region_may_reach_the_block_axis_but_not_past(tmp_path):
    path = hand_made(tmp_path / "reach.gds", both_halves(HALF_BOXES))
    compared(path, table=[Exemption("edge", 19.0, 0.0, 20.0, 1.0, "axis strip")])
    with pytest.raises(SymmetryError, match="reaches past the half"):
        compared(path, table=[Exemption("edge", 19.0, 0.0, 20.001, 1.0, "axis strip")])


def test_shape_on_the_block_axis_counts_in_both_halves(tmp_path):
    path = hand_made(tmp_path / "axis.gds", both_halves(HALF_BOXES) + [(-0.5, 3.0, 0.5, 4.0)])
    block, side_i, side_q = compared(path)
    assert block.passed
    assert differences(side_i) == ([(-0.5, 3.0, 0.0, 4.0)], [(-40.0, 3.0, -39.5, 4.0)])
    assert differences(side_q) == ([(0.0, 3.0, 0.5, 4.0)], [(39.5, 3.0, 40.0, 4.0)])


def test_shapes_outside_every_half_count_in_the_block_only(tmp_path):
    boxes = both_halves(HALF_BOXES) + [(-46, 0, -45, 1), (45, 0, 46, 2)]
    block, side_i, side_q = compared(hand_made(tmp_path / "outside.gds", boxes))
    assert not block.passed
    assert side_i.passed and side_q.passed


def test_texts_are_ignored(tmp_path):
    path = hand_made(tmp_path / "texts.gds", both_halves(HALF_BOXES), texts=[("IIP", -15.0, 0.5)])
    assert all(comparison.passed for comparison in compared(path))


def test_pin_layers_are_compared(tmp_path):
    path = hand_made(tmp_path / "pins.gds", HALF_BOXES, layer=(8, 2))
    block = compared(path, path_axes=(-20.0,))[0]
    assert list(block.differences) == ["Metal1.pin (8/2)"]


def test_layer_outside_the_kit_map_is_named_by_number(tmp_path):
    path = hand_made(tmp_path / "layer.gds", HALF_BOXES, layer=(200, 7))
    assert list(compared(path, path_axes=(-20.0,))[0].differences) == ["200/7"]


def test_hierarchy_and_flat_give_one_result(tmp_path):
    half = ([(-5.5, 0, -4.5, 1), (4.5, 0.5, 5.5, 1.5)], [(-20.0, False), (20.0, True)])
    placed = compared(hand_made(tmp_path / "placed.gds", [], cells={"HALF": half}))

    flat = [(x0 - 20, y0, x1 - 20, y1) for x0, y0, x1, y1 in half[0]]
    flattened = compared(hand_made(tmp_path / "flat.gds", both_halves(flat)))
    assert placed[0].passed and flattened[0].passed
    for first, second in zip(placed[1:], flattened[1:]):
        assert differences(first) == differences(second)
        assert differences(first)[0]


def test_exempt_cell_goes_at_every_depth(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    group = layout.create_cell("GROUP")
    strap = layout.create_cell("STRAP")
    index = layout.layer(8, 0)
    for box in both_halves(HALF_BOXES):
        top.shapes(index).insert(db.DBox(*box))
    strap.shapes(index).insert(db.DBox(0, 0, 1, 1))
    group.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(-3.0, 10.0)))
    top.insert(db.DCellInstArray(group.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(-30.0, 20.0)))
    path = tmp_path / "nested.gds"
    layout.write(str(path))

    assert not compared(path)[0].passed
    facts, comparisons = symmetry.check(path, "TOP", 0.0, [-20.0, 20.0], ["STRAP"])
    assert all(comparison.passed for comparison in comparisons)
    assert facts["removed"] == {"STRAP": 2}


def test_instance_count_takes_arrays_and_depth():
    layout = db.Layout()
    top, group, unit = (layout.create_cell(name) for name in ("TOP", "GROUP", "UNIT"))
    group.insert(db.CellInstArray(unit.cell_index(), db.Trans(), db.Vector(100, 0), db.Vector(0, 100), 2, 3))
    top.insert(db.CellInstArray(group.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(group.cell_index(), db.Trans(1000, 0)))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(5000, 0)))
    assert symmetry.instance_count(layout, top, unit) == 13
    assert symmetry.instance_count(layout, top, group) == 2


def test_half_with_nothing_in_its_span(tmp_path):
    path = hand_made(tmp_path / "empty_half.gds", [(-10, 0, -5, 1), (5, 0, 10, 1)])
    with pytest.raises(SymmetryError, match="nothing to compare in the half about x = -2"):
        compared(path, path_axes=(-2.0, 2.0))


def test_nothing_to_compare_once_cells_go(tmp_path):
    path = hand_made(tmp_path / "only_cell.gds", [], cells={"ONLY": ([(0, 0, 1, 1)], [(0.0, False)])})
    with pytest.raises(SymmetryError, match="nothing to compare once"):
        compared(path, cells=["ONLY"])


def test_empty_layout(tmp_path):
    path = hand_made(tmp_path / "empty.gds", [])
    with pytest.raises(SymmetryError, match="nothing to compare"):
        compared(path)


def test_axis_on_the_grid(tmp_path):
    path = hand_made(tmp_path / "grid.gds", [(-1, 0, 1, 1)])
    compared(path, axis=0.001, path_axes=(-0.5,))
    with pytest.raises(SymmetryError, match="off the 0.001 um grid"):
        compared(path, axis=0.0, path_axes=(-0.5005,))


# ----------------------------------------------------------------------------
# Exempt-region table
# ----------------------------------------------------------------------------

GOOD_ROW = ("strap", 1.0, 2.0, 3.0, 4.0, "single-ended strap")


def test_good_table():
    table = symmetry.check_table((GOOD_ROW,))
    assert table == [Exemption("strap", 1.0, 2.0, 3.0, 4.0, "single-ended strap")]
    assert symmetry.check_table(()) == []


def test_cs1_table_is_well_formed():
    table = symmetry.check_table(EXEMPT)
    assert len(table) == len(EXEMPT)
    assert all(0.0 <= row.u0 and row.u1 <= HALF for row in table)


@pytest.mark.parametrize("rows, message", [
    ("strap", "not a tuple of rows"),
    (None, "not a tuple of rows"),
    ((GOOD_ROW[:5],), "not (name, u0, y0, u1, y1, reason)"),
    ((GOOD_ROW + ("more",),), "not (name, u0, y0, u1, y1, reason)"),
    (("strap 1 2 3 4 reason",), "not (name, u0, y0, u1, y1, reason)"),
    ((("", 1.0, 2.0, 3.0, 4.0, "why"),), "empty or missing name"),
    ((("strap", 1.0, 2.0, 3.0, 4.0, "  "),), "empty or missing reason"),
    ((("strap", 1.0, 2.0, 3.0, 4.0, None),), "empty or missing reason"),
    ((("strap", "1.0", 2.0, 3.0, 4.0, "why"),), "finite numbers"),
    ((("strap", 1.0, 2.0, float("nan"), 4.0, "why"),), "finite numbers"),
    ((("strap", True, 2.0, 3.0, 4.0, "why"),), "finite numbers"),
    ((("strap", 3.0, 2.0, 3.0, 4.0, "why"),), "u0 < u1"),
    ((("strap", 1.0, 4.0, 3.0, 4.0, "why"),), "u0 < u1 and y0 < y1"),
    ((("strap", 3.0, 2.0, 1.0, 4.0, "why"),), "u0 < u1"),
    ((GOOD_ROW, GOOD_ROW), "used twice"),
])
def test_malformed_table(rows, message):
    with pytest.raises(SymmetryError) as caught:
        symmetry.check_table(rows)
    assert message in str(caught.value) and "\n" not in str(caught.value)


def test_corners_just_inside_order():
    symmetry.check_table((("strap", 2.999, 2.0, 3.0, 4.0, "why"),))
    symmetry.check_table((("strap", 1.0, 3.999, 3.0, 4.0, "why"),))


def test_table_from_a_module(monkeypatch):
    module = types.ModuleType("symmetry_tables")
    module.GOOD = (GOOD_ROW,)
    module.BAD = ((GOOD_ROW[0],),)
    monkeypatch.setitem(sys.modules, "symmetry_tables", module)
    assert symmetry.load_table("symmetry_tables:GOOD")[0].name == "strap"
    with pytest.raises(SymmetryError, match="row 1"):
        symmetry.load_table("symmetry_tables:BAD")
    with pytest.raises(SymmetryError, match="has no MISSING"):
        symmetry.load_table("symmetry_tables:MISSING")
    with pytest.raises(SymmetryError, match="not MODULE:NAME"):
        symmetry.load_table(":GOOD")
