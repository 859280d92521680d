# ============================================================================
# test_block.py  Block generator, layout and signoff commands of lf4
# ============================================================================

import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from bidpoly import flow, lf4, record
from bidpoly.__main__ import main as bidpoly
from bidpoly.layout import block as generator
from bidpoly.layout import section as layout
from bidpoly.layout.floorplan import COLUMN, LayoutError
from bidpoly.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
AGREEMENT_PCT = 5.0
BLOCK = record.read(layout.COMMITTED_SIZES)[0]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The committed lf4 record drawn by bidpoly layout into a temporary folder."""
    folder = tmp_path_factory.mktemp("lf4")
    shutil.copy(layout.COMMITTED_SIZES, folder / "sizes.toml")
    status = flow.layout_main([str(folder)])
    return folder, status


# ----------------------------------------------------------------------------
# Refusals of both commands
# ----------------------------------------------------------------------------

def unsized(tmp_path):
    folder = tmp_path / "lf4"
    folder.mkdir()
    return folder


def garbled(tmp_path):
    folder = unsized(tmp_path)
    (folder / "sizes.toml").write_text("[block\nname = ")
    return folder


@pytest.mark.parametrize("command", ["layout", "signoff"])
@pytest.mark.parametrize("folder, says", [
    (lambda tmp_path: tmp_path / "missing", "is not a folder"),
    (unsized, "holds no sizes.toml"),
    (garbled, "sizes.toml"),
])
def test_a_missing_unsized_or_garbled_folder_is_refused_with_one_line(command, folder, says, tmp_path, capsys):
    path = folder(tmp_path)
    before = sorted(tmp_path.rglob("*"))
    assert bidpoly([command, str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and says in error and error.startswith(f"bidpoly {command}: ")
    assert sorted(tmp_path.rglob("*")) == before


def test_signoff_refuses_a_folder_that_holds_no_layout(tmp_path, capsys):
    folder = unsized(tmp_path)
    shutil.copy(layout.COMMITTED_SIZES, folder / "sizes.toml")
    assert bidpoly(["signoff", str(folder)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "holds no lf4.gds" in error


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_every_section_is_planned_at_one_width():
    found = generator.block_plan(BLOCK)
    assert {plan.width for plan in found.plans} == {found.width}
    assert found.width in {generator.plan(sizes, BLOCK.bias).width for sizes in BLOCK.sections}


def test_sections_stack_upward_with_a_channel_between_each_pair():
    found = generator.block_plan(BLOCK)
    for k, (plan, y, channel) in enumerate(zip(found.plans, found.y, found.channels)):
        assert channel.y == pytest.approx(y + plan.height)
        if k + 1 < len(found.plans):
            assert found.y[k + 1] == pytest.approx(channel.y + channel.height)
    assert found.top == pytest.approx(found.channels[-1].y + found.channels[-1].height)


def test_area_model_against_a_sum_in_the_test():
    found = generator.block_plan(BLOCK)
    height = (sum(plan.height for plan in found.plans) + sum(channel.height for channel in found.channels)
              + found.bias["height"])
    assert generator.area(found) == pytest.approx(2 * found.strip * height)
    assert generator.area(found) < 100_000


def test_least_area_width_is_chosen_over_the_other():
    found = generator.block_plan(BLOCK)
    widths = sorted({generator.plan(sizes, BLOCK.bias).width for sizes in BLOCK.sections})
    areas = {}
    for width in widths:
        try:
            areas[width] = generator.area(generator.plan_at(BLOCK, width, BLOCK.bias))
        except LayoutError:
            continue
    assert found.width == min(areas, key=areas.get)


# ----------------------------------------------------------------------------
# Channels: stubs of other nets stand a column pitch apart
# ----------------------------------------------------------------------------

def channel_with(start, end):
    links = [generator.Link("prev", start, 2.0, "ZN"), generator.Link("next", end, 18.0, "NN", crossed=True)]
    tracks = {"prev": 0.75, "next_n": 1.37, "next_p": 1.99}
    return generator.Channel(0, 0.0, 2.74, tracks, links)


@pytest.mark.parametrize("gap, fails", [(COLUMN - 0.01, True), (COLUMN, False)])
def test_stubs_closer_than_a_column_pitch_are_refused(gap, fails):
    found = channel_with(8.0, 8.0 + gap)
    if fails:
        with pytest.raises(LayoutError, match="overlap"):
            generator.stub_conflicts(found)
    else:
        generator.stub_conflicts(found)


@pytest.mark.parametrize("first, second", [(8.0, 8.3), (8.3, 8.0)])
def test_stubs_of_one_net_may_stand_close(first, second):
    found = generator.Channel(0, 0.0, 1.5, {"prev": 0.75}, [generator.Link("prev", first, second, "ZN")])
    generator.stub_conflicts(found)


# ----------------------------------------------------------------------------
# Nets of the sections in the block
# ----------------------------------------------------------------------------

def test_naming_maps_the_sections_onto_the_block_nets():
    first, second = generator.naming(BLOCK, 1), generator.naming(BLOCK, 2)
    assert first("I", "ZN") == "IIN" and first("Q", "ZP") == "IQP"
    # a next pair enters the following section crossed, a prev pair straight
    assert first("I", "NN") == "Z2IP" and first("I", "NP") == "Z2IN"
    assert second("I", "PN") == "IIN" and second("Q", "PP") == "IQP"
    assert first("I", "GA") == "IBA" and first("I", "MKA") == "xs1.MKAI"


# ----------------------------------------------------------------------------
# The drawn block
# ----------------------------------------------------------------------------

def test_layout_command_draws_the_block_and_passes_the_symmetry_check(drawn, capsys):
    folder, status = drawn
    assert status == 0
    assert (folder / "lf4.gds").is_file()


def test_area_model_agrees_with_the_drawn_box(drawn):
    folder, _ = drawn
    gds = db.Layout()
    gds.read(str(folder / "lf4.gds"))
    box = gds.cell("lf4").bbox()
    drawn_area = box.width() * box.height() * gds.dbu ** 2
    modelled = generator.area(generator.block_plan(BLOCK))
    assert abs(modelled - drawn_area) / drawn_area * 100 < AGREEMENT_PCT


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    folder, _ = drawn
    gds = db.Layout()
    gds.read(str(folder / "lf4.gds"))
    top = gds.cell("lf4")
    found = set()
    for name, (number, datatype) in LAYERS.items():
        if not name.endswith(".pin"):
            continue
        index = gds.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert found == set(lf4.PORTS)


def test_a_moved_q_shape_fails_the_symmetry_check(drawn, tmp_path):
    folder, _ = drawn
    gds = db.Layout()
    gds.read(str(folder / "lf4.gds"))
    top = gds.cell("lf4")
    found = generator.block_plan(BLOCK)
    channel = found.channels[0]
    y = round(channel.tracks["prev"] * 1000)
    x = round(found.half * 1000)
    top.shapes(gds.layer(*LAYERS["Metal2"])).insert(db.Box(x - 100, y + 400, x + 100, y + 700))
    moved = tmp_path / "lf4.gds"
    gds.write(str(moved))
    lines, passed = generator.check_symmetry(moved, BLOCK)
    assert not passed and lines[-1].startswith("symmetry: FAIL")
