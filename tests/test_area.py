# ============================================================================
# test_area.py  Area model of a section against its drawn box
# ============================================================================

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from tests.cases.section_layout import records

from bidpoly import lf4
from bidpoly import section as sec
from bidpoly.layout import area
from bidpoly.layout import floorplan, routing
from bidpoly.layout import section as layout

ROOT = Path(__file__).resolve().parent.parent
AGREEMENT_PCT = 5.0


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The variant cells and the unit-count records, drawn by KLayout into a temporary folder."""
    return records.draw(tmp_path_factory.mktemp("sections"), ROOT, os.environ)


def agreement(gds, sizes):
    modelled = area.model(sizes)
    width, height, _ = area.measure(gds, sizes.name)
    drawn_area = width * height
    return 100 * (modelled.area - drawn_area) / drawn_area, modelled


# ----------------------------------------------------------------------------
# Model against the drawn box
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", layout.variants(layout.COMMITTED_SIZES), ids=lambda sizes: sizes.name)
def test_model_agrees_with_the_drawn_box(drawn, sizes):
    error, _ = agreement(drawn, sizes)
    assert abs(error) <= AGREEMENT_PCT


def test_cs1_is_under_its_stretch_area(drawn):
    width, height, _ = area.measure(drawn, "sec_cs1")
    assert width * height < 15000.0


def test_unit_count_past_cs1_changes_the_array_and_still_agrees(drawn):
    four = routing.plan(sec.CS1).array
    five = routing.plan(replace(sec.CS1, cap_units=5)).array
    six = routing.plan(replace(sec.CS1, cap_units=6)).array
    assert (four.rows, four.columns) == (2, 4)
    assert (five.rows, five.columns) != (2, 4)
    assert (six.rows, six.columns) == (3, 4)
    for name, units in (("units5", 5), ("units6", 6)):
        error, _ = agreement(drawn, replace(sec.CS1, name=name, cap_units=units))
        assert abs(error) <= AGREEMENT_PCT


def test_narrow_record_agrees(drawn):
    error, _ = agreement(drawn, records.narrow()[0])
    assert abs(error) <= AGREEMENT_PCT


def test_added_array_row_raises_the_model_by_at_most_a_unit_pitch():
    # the NMOS rows under the array are taller than two unit rows, so the
    # third unit row raises the stack by less than its pitch
    four = area.model(sec.CS1)
    six = area.model(replace(sec.CS1, cap_units=6))
    array = routing.plan(sec.CS1).array
    assert six.width == four.width
    assert four.height < six.height <= four.height + array.side + floorplan.UNIT_GAP


# ----------------------------------------------------------------------------
# The least-area array shape, found whatever the order of the candidates
# ----------------------------------------------------------------------------

def test_plan_picks_the_least_area_shape():
    sizes = sec.lf4_section("inner", 1.8478, lf4.DRAFT_C0)
    areas = {}
    for shape in floorplan.array_shapes(sizes.cap_units):
        try:
            plan = routing.plan(sizes, shape=shape)
        except floorplan.LayoutError:
            continue
        areas[shape] = plan.width * plan.height
    assert len(areas) >= 2
    chosen = routing.plan(sizes)
    assert (chosen.array.rows, chosen.array.columns) == min(areas, key=areas.get)


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_does_not_depend_on_candidate_order(monkeypatch, order):
    sizes = sec.lf4_section("inner", 1.8478, lf4.DRAFT_C0)
    shapes = floorplan.array_shapes(sizes.cap_units)
    monkeypatch.setattr(routing, "array_shapes", lambda units: shapes[::order])
    routing.cached_plan.cache_clear()
    chosen = routing.plan(sizes)
    routing.cached_plan.cache_clear()
    assert (chosen.array.rows, chosen.array.columns) == (3, 4)


# ----------------------------------------------------------------------------
# Garbled records and files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sizes", [
    replace(sec.CS1, cap_units=0),
    replace(sec.CS1, cap_units="four"),
    replace(sec.CS1, cap_side=-12.9e-6),
    replace(sec.CS1, cap_side=0.5e-6),
    replace(sec.CS1, nx=12),
    replace(sec.CS1, place="middle"),
    replace(sec.CS1, pairs=sec.CS1.pairs[:2]),
    replace(sec.CS1, load_ng=3),
    replace(sec.CS1, pairs=[list(pair) for pair in sec.CS1.pairs]),
    "cs1",
], ids=["no units", "units text", "negative side", "side under MIM.a", "nx past the table",
        "unknown place", "pair missing", "odd load fingers", "pairs as lists", "not a record"])
def test_garbled_record_fails_with_one_line(sizes):
    with pytest.raises((ValueError, floorplan.LayoutError)) as caught:
        area.model(sizes)
    message = str(caught.value)
    assert message and "\n" not in message


def test_measure_refuses_a_missing_cell(drawn):
    with pytest.raises(ValueError, match="no cell"):
        area.measure(drawn, "no_such_cell")


def test_measure_refuses_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    with pytest.raises(ValueError, match="cannot read"):
        area.measure(garbled, "sec_cs1")


def test_command_fails_past_the_agreement_limit(drawn, monkeypatch, capsys):
    real = area.model

    def inflated(sizes, bias=None, block=None):
        result = real(sizes, bias, block)
        result.height *= 1.06
        return result

    monkeypatch.setattr(area, "model", inflated)
    assert area.main([str(drawn), "--sizes", str(layout.COMMITTED_SIZES)]) == 1
    errors = [float(value) for value in re.findall(r"([+-]\d+\.\d+) %$", capsys.readouterr().out, re.M)]
    assert len(errors) == 4 and all(value > AGREEMENT_PCT for value in errors)


def test_command_passes_just_inside_the_limit(drawn, monkeypatch):
    real = area.model

    def inflated(sizes, bias=None, block=None):
        result = real(sizes, bias, block)
        width, height, _ = area.measure(drawn, sizes.name)
        result.height = height * 1.0499 * width / result.width
        return result

    monkeypatch.setattr(area, "model", inflated)
    assert area.main([str(drawn), "--sizes", str(layout.COMMITTED_SIZES)]) == 0


def test_command_refuses_a_missing_sizes_file(tmp_path, capsys):
    assert area.main(["--sizes", str(tmp_path / "sizes.toml")]) == 2
    error = capsys.readouterr().err
    assert "sizes.toml: no such file" in error and error.count("\n") == 1
