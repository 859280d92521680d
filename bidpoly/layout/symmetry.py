# ============================================================================
# symmetry.py  Mirror symmetry check of a block layout
# ============================================================================

import argparse
import importlib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

LISTED = 6               # differences printed per layer
SPAN_HEIGHT = 10 ** 9    # dbu, taller than any layout

LAYER_NAMES = {pair: name for name, pair in LAYERS.items()}


class SymmetryError(Exception):
    pass


@dataclass(frozen=True)
class Exemption:
    name:   str
    u0:     float
    y0:     float
    u1:     float
    y1:     float
    reason: str


@dataclass
class Comparison:
    title:       str
    differences: dict = field(default_factory=dict)    # layer name: (extra, missing)
    absorbed:    dict = field(default_factory=dict)    # exemption name: dbu^2

    @property
    def passed(self):
        return not self.differences


# ----------------------------------------------------------------------------
# Exempt-region table
# ----------------------------------------------------------------------------

def load_table(spec):
    module_name, separator, attribute = spec.partition(":")
    if not separator or not module_name or not attribute:
        raise SymmetryError(f"exempt table '{spec}' is not MODULE:NAME")
    try:
        module = importlib.import_module(module_name)
    except ImportError as error:
        raise SymmetryError(f"exempt table '{spec}': cannot import {module_name} ({error})") from None
    if not hasattr(module, attribute):
        raise SymmetryError(f"exempt table '{spec}': {module_name} has no {attribute}")
    return check_table(getattr(module, attribute), spec)


def check_table(rows, source="exempt table"):
    if isinstance(rows, (str, bytes)) or not isinstance(rows, (tuple, list)):
        raise SymmetryError(f"{source}: not a tuple of rows")

    table = []
    for number, row in enumerate(rows, start=1):
        where = f"{source} row {number}"
        if isinstance(row, (str, bytes)) or not isinstance(row, (tuple, list)) or len(row) != 6:
            raise SymmetryError(f"{where}: not (name, u0, y0, u1, y1, reason)")
        name, u0, y0, u1, y1, reason = row
        if not isinstance(name, str) or not name.strip():
            raise SymmetryError(f"{where}: empty or missing name")
        if not isinstance(reason, str) or not reason.strip():
            raise SymmetryError(f"{where} ({name}): empty or missing reason")
        corners = (u0, y0, u1, y1)
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                   and math.isfinite(value) for value in corners):
            raise SymmetryError(f"{where} ({name}): corners must be finite numbers")
        if not (u0 < u1 and y0 < y1):
            raise SymmetryError(f"{where} ({name}): needs u0 < u1 and y0 < y1")
        if name in (existing.name for existing in table):
            raise SymmetryError(f"{where}: name {name} is used twice")
        table.append(Exemption(name, float(u0), float(y0), float(u1), float(y1), reason.strip()))
    return table


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, top_name, exempt_cells):
    """Read a GDS and return (layout, top cell, instances removed per exempt cell)."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        detail = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise SymmetryError(f"{path}: cannot read ({detail})") from None

    if not layout.has_cell(top_name):
        raise SymmetryError(f"{path}: no cell {top_name}")
    top = layout.cell(top_name)
    removed = {}
    for name in exempt_cells:
        if not layout.has_cell(name):
            raise SymmetryError(f"{path}: no exempt cell {name}")
        if name == top_name:
            raise SymmetryError(f"exempt cell {name} is the top cell")
        removed[name] = instance_count(layout, top, layout.cell(name))

    # Deleting a cell removes every instance of it, at any depth. Its children
    # stay where other cells place them.
    for name in exempt_cells:
        if layout.has_cell(name):
            layout.delete_cell(layout.cell(name).cell_index())
    return layout, layout.cell(top_name), removed


def instance_count(layout, top, cell):
    """Placements of cell in the hierarchy under top, array members counted."""
    if cell.cell_index() == top.cell_index():
        return 1
    counts = {top.cell_index(): 1}
    total = 0
    for index in ordered_below(layout, top):
        parent_count = counts.get(index, 0)
        if not parent_count:
            continue
        for instance in layout.cell(index).each_inst():
            child = instance.cell_index
            placed = parent_count * instance.size()
            if child == cell.cell_index():
                total += placed
            counts[child] = counts.get(child, 0) + placed
    return total


def ordered_below(layout, top):
    """Indices of top and the cells it calls, each after every cell that places it."""
    called = set(top.called_cells()) | {top.cell_index()}
    return [index for index in layout.each_cell_top_down() if index in called]


def flat_layers(layout, top):
    """Merged flat geometry of every layer, texts left out, by layer name."""
    layers = {}
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                    layout.get_info(index).datatype)):
        info = layout.get_info(index)
        iterator = db.RecursiveShapeIterator(layout, top, index)
        iterator.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        layers[layer_name(info)] = db.Region(iterator).merged()
    return layers


def layer_name(info):
    pair = (info.layer, info.datatype)
    known = LAYER_NAMES.get(pair)
    return f"{known} ({pair[0]}/{pair[1]})" if known else f"{pair[0]}/{pair[1]}"


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def to_dbu(value, dbu):
    return int(round(value / dbu))


def grid_axis(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise SymmetryError(f"axis x = {value:g} um is off the {dbu:g} um grid")
    return int(round(steps))


def mirror(axis):
    """Mirror about x = axis (dbu)."""
    return db.Trans(db.Vector(2 * axis, 0)) * db.Trans(db.Trans.M90)


def compare(layers, axis, title, span=None, exempt=()):
    """Each layer against its mirror image about x = axis (dbu).

    span is a db.Box, centred on the axis, that clips the layout before the
    mirror, so the image and every difference stay inside it. exempt is a
    list of (name, db.Region) taken out of the differences, each with the
    area it absorbed.
    """
    flip = mirror(axis)
    result = Comparison(title, absorbed={name: 0 for name, _ in exempt})
    for name, region in layers.items():
        if span is not None:
            region = region & db.Region(span)
        image = region.transformed(flip)
        extra = region - image
        missing = image - region
        for exempt_name, area in exempt:
            result.absorbed[exempt_name] += (extra & area).area() + (missing & area).area()
            extra -= area
            missing -= area
        if not (extra.is_empty() and missing.is_empty()):
            result.differences[name] = (extra.merged(), missing.merged())
    return result


def exempt_regions(table, path_axis, dbu):
    """Exempt regions of one half in top coordinates (dbu), each with its mirror image."""
    regions = []
    for row in table:
        area = db.Region()
        for sign in (1, -1):
            left, right = sorted((sign * row.u0, sign * row.u1))
            area.insert(db.Box(path_axis + to_dbu(left, dbu), to_dbu(row.y0, dbu),
                               path_axis + to_dbu(right, dbu), to_dbu(row.y1, dbu)))
        regions.append((row.name, area.merged()))
    return regions


def check(path, top_name, axis, path_axes, exempt_cells=(), table=()):
    """Block comparison, then one side comparison per path axis (um).

    Returns (layout facts, [Comparison]). Raises SymmetryError when the
    check cannot run.
    """
    if not path_axes:
        raise SymmetryError("no path axis given")
    if len(set(path_axes)) != len(path_axes):
        raise SymmetryError("a path axis is given twice")
    if len(set(exempt_cells)) != len(exempt_cells):
        raise SymmetryError("an exempt cell is given twice")

    layout, top, removed = read_layout(path, top_name, exempt_cells)
    dbu = layout.dbu
    block_axis = grid_axis(axis, dbu)
    layers = flat_layers(layout, top)
    if all(region.is_empty() for region in layers.values()):
        raise SymmetryError(f"{top_name}: nothing to compare once the exempt cells are removed")

    comparisons = [compare(layers, block_axis, f"block about x = {axis:g}")]
    for value in path_axes:
        path_axis = grid_axis(value, dbu)
        reach = abs(block_axis - path_axis)
        if reach == 0:
            raise SymmetryError(f"path axis x = {value:g} lies on the block axis")
        for row in table:
            if max(abs(to_dbu(row.u0, dbu)), abs(to_dbu(row.u1, dbu))) > reach:
                raise SymmetryError(f"exempt region {row.name} reaches past the half about x = {value:g}")
        span = db.Box(path_axis - reach, -SPAN_HEIGHT, path_axis + reach, SPAN_HEIGHT)
        if all((region & db.Region(span)).is_empty() for region in layers.values()):
            raise SymmetryError(f"nothing to compare in the half about x = {value:g}")
        comparisons.append(compare(layers, path_axis, f"side about x = {value:g}",
                                   span, exempt_regions(table, path_axis, dbu)))
    return {"dbu": dbu, "layers": len(layers), "removed": removed}, comparisons


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


def difference_lines(comparison, dbu):
    """The first differences of each layer, lowest x first. Extra: drawn here
    and not at the mirror position. Missing: drawn at the mirror position only."""
    lines = []
    for name, (extra, missing) in comparison.differences.items():
        found = [("extra", polygon.bbox()) for polygon in extra.each()]
        found += [("missing", polygon.bbox()) for polygon in missing.each()]
        found.sort(key=lambda item: (item[1].left, item[1].bottom, item[0]))
        area = (extra.area() + missing.area()) * dbu * dbu
        noun = "difference" if len(found) == 1 else "differences"
        lines.append(f"  {name}: {len(found)} {noun}, {area:.4f} um2")
        for kind, box in found[:LISTED]:
            lines.append(f"    {kind:<8} {box_text(box, dbu)}")
        if len(found) > LISTED:
            lines.append(f"    and {len(found) - LISTED} more")
    return lines


def report(path, top_name, facts, comparisons, table, table_name, path_axes):
    dbu = facts["dbu"]
    lines = [f"symmetry: {top_name} in {path}, {facts['layers']} layers"]
    for name, count in facts["removed"].items():
        lines.append(f"exempt cell {name}: {count} {'instance' if count == 1 else 'instances'} removed")

    if table:
        sides = comparisons[1:]
        heads = "".join(f"{'x = ' + format(axis, 'g'):>11}" for axis in path_axes)
        lines.append(f"exempt regions of {table_name}, in um and the um2 of difference each absorbed")
        width = max(len(row.name) for row in table)
        lines.append(f"  {'name':<{width}}  {'u0':>8}{'y0':>8}{'u1':>8}{'y1':>8}{heads}  reason")
        for row in table:
            absorbed = "".join(f"{side.absorbed[row.name] * dbu * dbu:>11.4f}" for side in sides)
            lines.append(f"  {row.name:<{width}}  {row.u0:>8.3f}{row.y0:>8.3f}{row.u1:>8.3f}{row.y1:>8.3f}"
                         f"{absorbed}  {row.reason}")
    else:
        lines.append("exempt regions: none")

    for comparison in comparisons:
        if comparison.passed:
            lines.append(f"{comparison.title}: pass")
        else:
            count = len(comparison.differences)
            lines.append(f"{comparison.title}: {count} {'layer differs' if count == 1 else 'layers differ'}")
            lines += difference_lines(comparison, dbu)

    failed = [comparison for comparison in comparisons if not comparison.passed]
    if failed:
        where = ", ".join(f"{comparison.title} ({len(comparison.differences)} "
                          f"{'layer' if len(comparison.differences) == 1 else 'layers'})"
                          for comparison in failed)
        lines.append(f"symmetry: FAIL in {where}")
    else:
        lines.append("symmetry: PASS")
    return lines, not failed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SymmetryError(message)


def coordinate(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a coordinate in um")
    return value


def main(argv=None):
    parser = Parser(prog="python3 -m bidpoly.layout.symmetry")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--axis", required=True, type=coordinate, help="block axis x, um")
    parser.add_argument("--path-axis", required=True, type=coordinate, action="append",
                        dest="path_axes", help="path axis x of one half, um")
    parser.add_argument("--exempt-cell", action="append", default=[], dest="exempt_cells",
                        help="cell left out of every comparison")
    parser.add_argument("--exempt-table", help="MODULE:NAME of the exempt-region table")

    try:
        arguments = parser.parse_args(argv)
        table = load_table(arguments.exempt_table) if arguments.exempt_table else []
        facts, comparisons = check(arguments.gds, arguments.top, arguments.axis,
                                   arguments.path_axes, arguments.exempt_cells, table)
    except SymmetryError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 2

    lines, passed = report(arguments.gds, arguments.top, facts, comparisons, table,
                           arguments.exempt_table, arguments.path_axes)
    print("\n".join(lines), flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
