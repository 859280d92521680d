# ============================================================================
# test_section_layout.py  Section layout generator: floorplan, symmetry, views
# ============================================================================

import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from bidpoly import section as sec
from bidpoly.layout import floorplan, routing
from bidpoly.layout import section as layout
from bidpoly.layout import symmetry
from bidpoly.layout.tech import LAYERS
from tests.cases.section_layout import records

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = layout.variants(layout.COMMITTED_SIZES)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return records.draw(tmp_path_factory.mktemp("sections"), ROOT, os.environ)


def run_symmetry(gds, sizes, capsys):
    status = symmetry.main([str(gds)] + layout.symmetry_args(sizes))
    return status, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Symmetry of every drawn variant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", VARIANTS, ids=lambda sizes: sizes.name)
def test_variant_passes_the_symmetry_check(drawn, sizes, capsys):
    status, out = run_symmetry(drawn, sizes, capsys)
    assert status == 0, out
    assert out.rstrip().endswith("symmetry: PASS")


def test_unit_count_and_narrow_records_pass_the_symmetry_check(drawn):
    # these records have no module table, so the check runs on the computed one
    for sizes in records.past_a_row() + records.narrow():
        half = routing.plan(sizes).width / 2
        table = symmetry.check_table(layout.exempt_for(sizes))
        cells = [f"{sizes.name}_xover"] + ([f"{sizes.name}_bias"] if sizes.place == "single" else [])
        facts, comparisons = symmetry.check(drawn, sizes.name, 0.0, [-half, half], cells, table)
        assert all(comparison.passed for comparison in comparisons), sizes.name


def test_shape_on_one_side_of_the_half_fails(drawn, tmp_path, capsys):
    sizes = VARIANTS[0]
    changed = tmp_path / "changed.gds"
    shutil.copy(drawn, changed)
    ly = db.Layout()
    ly.read(str(changed))
    half = ly.cell(f"{sizes.name}_half")
    plan = routing.plan(sizes)
    row = next(row for row in plan.rows if row.kind == "npn")
    # a Metal3 stub beside the npn row, on the - side only
    x = plan.width / 2 - floorplan.EDGE_RESERVE - 1.0
    half.shapes(ly.layer(*LAYERS["Metal3"])).insert(
        db.Box(round(x * 1000), round(row.y * 1000), round((x + 0.3) * 1000), round((row.y + 1) * 1000)))
    ly.write(str(changed))
    status, out = run_symmetry(changed, sizes, capsys)
    assert status == 1
    assert "side about x = -" in out and "Metal3" in out


def test_exempt_table_is_valid_and_declared(drawn):
    for sizes in VARIANTS:
        table = symmetry.check_table(layout.exempt_for(sizes))
        names = [row.name for row in table]
        assert len(names) == len(set(names))
        half = routing.plan(sizes).width / 2
        assert all(row.u1 <= half + 1e-9 for row in table)
        kinds = {name.split("_")[0] for name in names}
        assert kinds <= {"pick", "core", "pin"}


def test_module_tables_match_the_plan():
    assert layout.SIDE_EXEMPT == layout.exempt_for(sec.CS1)
    for sizes in VARIANTS:
        assert getattr(layout, f"SIDE_EXEMPT_{sizes.name.upper()}") == layout.exempt_for(sizes)
    with pytest.raises(AttributeError):
        layout.SIDE_EXEMPT_NOTHING


# ----------------------------------------------------------------------------
# Rows stacked from what lies below
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", VARIANTS, ids=lambda sizes: sizes.name)
def test_rows_and_bands_stack_upward_without_overlap(sizes):
    plan = routing.plan(sizes)
    spans = [(row.bottom, row.top, row.kind) for row in plan.rows]
    spans += [(band.bottom, band.top, name) for name, band in plan.bands.items() if name != "nmos"]
    spans.sort()
    for (low, high, first), (next_low, _, second) in zip(spans, spans[1:]):
        assert high <= next_low + 1e-6, f"{first} overlaps {second}"
    assert plan.height >= spans[-1][1]


def test_longer_degeneration_raises_only_what_lies_above():
    longer = replace(sec.CS1.pair("loss"), re_l=20e-6)
    pairs = tuple((role, longer if role == "loss" else pair) for role, pair in sec.CS1.pairs)
    base = routing.plan(sec.CS1)
    raised = routing.plan(replace(sec.CS1, pairs=pairs), shape=(base.array.rows, base.array.columns))

    def heights(plan, kind):
        return [row.y for row in plan.rows if row.kind == kind]

    assert heights(base, "nmos") == heights(raised, "nmos")
    assert heights(base, "npn") == heights(raised, "npn")
    assert all(after - before >= 6.0 - 1e-6
               for before, after in zip(heights(base, "pmos"), heights(raised, "pmos")))


# ----------------------------------------------------------------------------
# What the circuit holds is what is drawn
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", VARIANTS, ids=lambda sizes: sizes.name)
def test_every_mos_width_of_the_i_path_is_drawn(sizes):
    plan = routing.plan(sizes)
    drawn = {}
    for row in plan.rows:
        if row.kind == "npn":
            continue
        for piece in row.pieces:
            drawn[piece.name] = drawn.get(piece.name, 0.0) + piece.finger * piece.fingers
    for device in plan.circuit.devices:
        if device.model not in (sec.NMOS, sec.PMOS):
            continue
        name = device.name
        if not (name.endswith("IN") or re.fullmatch(r".+I\d", name)):
            continue
        assert abs(drawn[name] - device.params["w"] * 1e6) <= 0.005 * device.params["w"] * 1e6, name


@pytest.mark.parametrize("sizes", VARIANTS, ids=lambda sizes: sizes.name)
def test_every_pair_of_the_record_is_drawn(sizes):
    plan = routing.plan(sizes)
    tags = [pair.tag for pair in plan.pairs]
    assert tags == [sec.ROLES[role][0] for role in sizes.roles()]
    for pair in plan.pairs:
        record = sizes.pair(pair.role)
        assert pair.re_l == pytest.approx(record.re_l * 1e6, abs=0.005)


def test_narrow_record_widens_its_half_and_stacks_two_npn_rows():
    plan = routing.plan(records.narrow()[0])
    assert plan.width > plan.array.width
    rows = [row for row in plan.rows if row.kind == "npn"]
    assert len(rows) == 2
    # the upper row is shifted so that its columns clear those of the row below
    lower = {round(pair.x, 3) for pair in rows[0].pieces}
    upper = {round(pair.x, 3) for pair in rows[1].pieces}
    assert not lower & upper


def test_wide_finger_is_split_into_parallel_pieces():
    sizes = replace(sec.CS1, cm_pmos_w=16e-6)
    plan = routing.plan(sizes)
    pieces = [piece for row in plan.rows for piece in row.pieces
              if getattr(piece, "name", "") == "MPDI2"]
    assert len(pieces) >= 2
    assert all(piece.finger <= floorplan.PMOS_FINGER for piece in pieces)


def test_half_too_narrow_for_a_tail_fails_with_one_line():
    wide = replace(sec.CS1.pair("cross"), tail_w=40e-6, tail_ng=1, tail_l=80e-6)
    pairs = tuple((role, wide if role == "cross" else pair) for role, pair in sec.CS1.pairs)
    with pytest.raises(floorplan.LayoutError) as caught:
        routing.plan(replace(sec.CS1, pairs=pairs))
    assert "\n" not in str(caught.value)


def test_naming_crosses_the_q_feeds():
    naming = layout.section_naming(sec.CS1, block=False)
    assert naming("I", "FP") == "ZQP" and naming("I", "FN") == "ZQN"
    assert naming("Q", "FP") == "ZIN" and naming("Q", "FN") == "ZIP"
    block = layout.section_naming(sec.CS1, block=True)
    assert block("I", "ZP") == "IIP" and block("I", "GA") == "IBA" and block("Q", "VREF") == "IREF"


# ----------------------------------------------------------------------------
# Committed schematics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", VARIANTS, ids=lambda sizes: sizes.name)
def test_committed_schematic_is_current(sizes):
    committed = (ROOT / "views" / "sections" / f"{sizes.name}.spice").read_text()
    lines = committed.splitlines()
    assert lines[0].startswith("* generated by bidpoly/layout/sections_top.py")
    assert "\n".join(lines[1:]) + "\n" == layout.schematic(sizes).spice()


def test_drawn_spice_matches_the_committed_views(drawn):
    for sizes in VARIANTS:
        built = (drawn.parent / f"{sizes.name}.spice").read_text()
        assert built == (ROOT / "views" / "sections" / f"{sizes.name}.spice").read_text()
