# ============================================================================
# area.py  Section area from the sizes record, without drawing
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import section as sec
from . import routing
from . import section as gen
from .floorplan import LayoutError

FUNCTIONS = ("capacitors", "npn", "tails", "nmos", "loads", "bias", "wiring", "empty")


@dataclass
class Area:
    name:      str
    width:     float                  # um
    height:    float
    slices:    list = field(default_factory=list)   # (what, height) stacked from y = 0
    functions: dict = field(default_factory=dict)   # um2 of footprint per function

    @property
    def area(self):
        return self.width * self.height


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The floorplan of the generator stacks full-width slices. Their heights come
# from the same footprints that the generator places, so the sum is the
# drawn box. Footprints per function overlap where devices sit under the
# array.

def model(sizes, bias=None, block=None):
    """Area of a section, or of the block for a single section."""
    sec.check(sizes)
    block = sizes.place == "single" if block is None else block
    plan = routing.plan(sizes, bias)
    width = 2 * plan.width
    bands = plan.bands
    rows = plan.rows
    npn = [row for row in rows if row.kind == "npn"]
    pmos = [row for row in rows if row.kind == "pmos"]

    slices = [("array and NMOS rows", plan.shield_top),
              ("Z and feed tracks", bands["z"].top - plan.shield_top),
              ("npn rows", npn[-1].top - bands["z"].top),
              ("midpoint tracks", bands["npn"].top - npn[-1].top),
              ("PMOS rows", pmos[-1].top - bands["npn"].top),
              ("PMOS tracks", plan.height - pmos[-1].top)]
    if block:
        slices.insert(0, ("bias cell", gen.bias_plan(bias)["height"]))
    height = sum(height for _, height in slices)

    functions = footprints(plan, width, block, bias)
    return Area(sizes.name, round(width, 3), round(height, 3), slices, functions)


def footprints(plan, width, block, bias):
    """um2 per function, both halves, from the planned pieces."""
    array = plan.array
    roles = {f"M{sec.ROLES[role][0]}" for role in plan.sizes.roles()}
    functions = {name: 0.0 for name in FUNCTIONS if name != "empty"}
    functions["capacitors"] = 2 * array.width * array.height
    for pair in plan.pairs:
        functions["npn"] += 2 * pair.width * (pair.top + 3.33)
    for row in plan.rows:
        if row.kind == "npn":
            continue
        for piece in row.pieces:
            left, bottom, right, top, _ = piece.box
            area = (right - left) * (top - bottom) * (2 if piece.nets_p is not None else 1)
            if piece.kind == "pmos":
                functions["loads"] += 2 * area
            elif piece.name[:-2] in roles:
                functions["tails"] += 2 * area
            else:
                functions["nmos"] += 2 * area
    if block:
        info = gen.bias_plan(bias)
        functions["bias"] = (2 * info["reach"] + 1.0) * info["height"]
    functions["wiring"] = width * sum(band.top - band.bottom for band in plan.bands.values())
    return functions


# ----------------------------------------------------------------------------
# Measurement of a drawn cell
# ----------------------------------------------------------------------------
# Each instance of a primitive is counted by its box, in the function that its
# cell name gives, and the track bands count as wiring. What no function
# covers is empty.

ORDER = ("bias", "tails", "nmos", "npn", "loads", "capacitors", "wiring")

KINDS = (("cmim_", "capacitors"), ("npn13g2_", "npn"), ("rppd_", "npn"),
         ("nmos_hv_", "nmos"), ("pmos_hv_", "loads"))


def measure(path, top_name, plan=None):
    """Bounding box and um2 per function of a drawn section in a GDS.

    The plan, when given, marks the tails among the NMOS pieces and the
    track bands, which count as wiring.
    """
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise ValueError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(top_name):
        raise ValueError(f"{path}: no cell {top_name}")
    top = layout.cell(top_name)
    box = top.bbox()
    dbu = layout.dbu
    regions = {name: db.Region() for name in FUNCTIONS}
    tails = tail_boxes(plan) if plan is not None else db.Region()
    bias_name = f"{top_name}_bias"
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        placed = cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
        parent = layout.cell(iterator.cell_index()).name
        kind = next((function for prefix, function in KINDS if cell.name.startswith(prefix)), None)
        if parent == bias_name:
            regions["bias"].insert(placed)
            iterator.next()
            continue
        if kind is not None:
            if kind == "nmos" and not (tails & db.Region(placed)).is_empty():
                kind = "tails"
            regions[kind].insert(placed)
            iterator.next()
            continue
        iterator.next()
    if plan is not None:
        for band in plan.bands.values():
            regions["wiring"].insert(db.Box(box.left, round(band.bottom / dbu), box.right,
                                            round(band.top / dbu)))
    # each point counts once, in the first function of ORDER that covers it,
    # so devices under the array count as devices and not as capacitors
    functions, taken = {}, db.Region()
    for name in ORDER:
        own = regions[name].merged() - taken
        functions[name] = own.area() * dbu * dbu
        taken = (taken + own).merged()
    functions["under_array"] = ((regions["tails"] + regions["nmos"]).merged()
                                & regions["capacitors"].merged()).area() * dbu * dbu
    total = box.width() * box.height() * dbu * dbu
    functions["empty"] = total - taken.area() * dbu * dbu
    return box.width() * dbu, box.height() * dbu, functions


def tail_boxes(plan):
    """Tail piece boxes in block coordinates, both halves and both sides."""
    roles = {f"M{sec.ROLES[role][0]}" for role in plan.sizes.roles()}
    region = db.Region()
    half = plan.half
    for row in plan.rows:
        if row.kind != "nmos":
            continue
        for piece in row.pieces:
            if piece.nets_p is None or piece.name[:-2] not in roles:
                continue
            left, bottom, right, top, _ = piece.box
            for u0, u1 in ((piece.x + left, piece.x + right), (-piece.x - right, -piece.x - left)):
                for x0, x1 in ((u0 - half, u1 - half), (half - u1, half - u0)):
                    region.insert(db.Box(round((x0 + 0.05) * 1000), round((piece.y + bottom + 0.05) * 1000),
                                         round((x1 - 0.05) * 1000), round((piece.y + top - 0.05) * 1000)))
    return region


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.layout.area",
                                     description="area of the section variants, modelled and drawn")
    parser.add_argument("gds", nargs="?", help="drawn variants to measure against the model")
    parser.add_argument("--sizes", help="lf4 sizes file of the variant cells (default build/lf4/sizes.toml, else the committed views/lf4/sizes.toml)")
    arguments = parser.parse_args(argv)
    status = 0
    try:
        cells = gen.variants(arguments.sizes)
    except ValueError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    for sizes in cells:
        try:
            result = model(sizes)
        except (ValueError, LayoutError) as error:
            print(f"area: {sizes.name}: {error}", file=sys.stderr)
            return 2
        line = f"{sizes.name}: model {result.width:.2f} x {result.height:.2f} um = {result.area:,.0f} um2"
        if arguments.gds:
            try:
                width, height, functions = measure(arguments.gds, sizes.name, routing.plan(sizes))
            except ValueError as error:
                print(f"area: {error}", file=sys.stderr)
                return 2
            drawn = width * height
            error = 100 * (result.area - drawn) / drawn
            line += f", drawn {width:.2f} x {height:.2f} um = {drawn:,.0f} um2, {error:+.2f} %"
            if abs(error) > 5.0:
                status = 1
            print(line)
            for name in FUNCTIONS:
                print(f"  {name:<11}{functions[name]:>10,.0f} um2 {100 * functions[name] / drawn:>6.1f} %")
            print(f"  NMOS under the array {functions['under_array']:,.0f} um2")
        else:
            print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
