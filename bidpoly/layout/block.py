# ============================================================================
# block.py  Block generator: sections stacked over one bias cell
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import lf4 as circuit
from .. import section as sec
from . import primitives as prim
from . import section as gen
from .draw import Canvas
from .floorplan import COLUMN, PICKED, TRACK, LayoutError, grid
from .routing import plan

# ----------------------------------------------------------------------------
# Block rules, um
# ----------------------------------------------------------------------------

CHANNEL_MARGIN = 0.75      # section edge to the first and last channel track
STRIP_GAP      = 0.8       # section edge to the first strip line
STRIP_PITCH    = 0.8       # Metal3 lines of the side strips
STRAP          = 2.0       # TopMetal1 VSS strap width
STRAP_GAP      = 0.6       # last strip line to the strap
STRIP_NETS     = ("GA", "GB", "GR", "VREF", "VDD")
PIN            = 0.1       # half side of a pin box


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Every section is planned at one half width, so that the path axes of all
# sections line up and the side check runs on the flat block. The width is
# the natural width of one section, and the one of least block area wins.

@dataclass
class Channel:
    below:   int                     # index of the section under it
    y:       float                   # bottom, block coordinates
    height:  float
    tracks:  dict = field(default_factory=dict)     # name: y
    links:   list = field(default_factory=list)     # Link


@dataclass
class Link:
    """One channel jog of the I half, N side; the P side is its mirror
    image unless crossed, when it runs on its own track."""

    track:   str
    start:   float           # u of the stub from the section below
    end:     float           # u of the stub to the section above, or below when back
    net:     str             # half net of the N side, in the section below
    back:    bool = False    # both stubs come from below
    crossed: bool = False


@dataclass
class BlockPlan:
    block:    object
    width:    float                  # of one half, every section
    plans:    list
    y:        list                   # bottom of each section
    channels: list
    bias:     dict
    top:      float                  # top of the drawn block
    strip:    float                  # outer edge of each side strip, from the block axis

    @property
    def half(self):
        return self.width / 2


def outputs_of(plan_):
    """u of each output pair's N side, by its net."""
    return {net: u for u, net, _ in plan_.outputs}


def lines_of(plan_):
    return {kind: column for kind, column in plan_.block_lines}


def channel_links(lower, upper, last):
    """The jogs of the channel above section lower (a plan), under upper."""
    links = []
    below = lines_of(lower)
    outputs = outputs_of(lower)
    if "through" in below:
        links.append(Link("back", outputs["PN"], below["through"].x, "PN", back=True))
    if upper is None:
        return links
    above = lines_of(upper)
    links.append(Link("prev", below["from_top"].x, above["through"].x, "ZN"))
    links.append(Link("next", outputs["NN"], above["from_bottom"].x, "NN", crossed=True))
    return links


def channel(index, lower, upper, y):
    links = channel_links(lower, upper, upper is None)
    names = [link.track for link in links if not link.crossed]
    names += [name for link in links if link.crossed for name in (f"{link.track}_n", f"{link.track}_p")]
    tracks = {name: grid(y + CHANNEL_MARGIN + number * TRACK) for number, name in enumerate(names)}
    height = grid(2 * CHANNEL_MARGIN + (len(names) - 1) * TRACK)
    found = Channel(index, y, height, tracks, links)
    stub_conflicts(found)
    return found


def stubs(found):
    """Metal3 stubs of a channel, both sides: (u, y0, y1, net key)."""
    top = found.y + found.height
    drawn = []
    for number, link in enumerate(found.links):
        if link.crossed:
            low, high = found.tracks[f"{link.track}_n"], found.tracks[f"{link.track}_p"]
            drawn += [(link.start, found.y, low, (number, 1)), (-link.end, low, top, (number, 1)),
                      (-link.start, found.y, high, (number, -1)), (link.end, high, top, (number, -1))]
            continue
        y = found.tracks[link.track]
        far = found.y if link.back else top
        for sign in (1, -1):
            drawn += [(sign * link.start, found.y, y, (number, sign)), (sign * link.end, y, far, (number, sign))]
    return drawn


def stub_conflicts(found):
    drawn = stubs(found)
    for index, (u, low, high, net) in enumerate(drawn):
        for other, other_low, other_high, other_net in drawn[index + 1:]:
            apart = abs(u - other) >= COLUMN - 1e-6
            (low, high), (other_low, other_high) = sorted((low, high)), sorted((other_low, other_high))
            clear = high + COLUMN <= other_low + 1e-6 or other_high + COLUMN <= low + 1e-6
            if net != other_net and not apart and not clear:
                raise LayoutError(f"channel over section {found.below + 1}: stubs at u = {u:.2f} "
                                  f"and {other:.2f} overlap")


def plan_at(block, width, bias):
    plans = [plan(sizes, bias, width=width) for sizes in block.sections]
    info = gen.bias_plan(bias)
    y, channels, level = [], [], 0.0
    for index, plan_ in enumerate(plans):
        y.append(level)
        level = grid(level + plan_.height)
        upper = plans[index + 1] if index + 1 < len(plans) else None
        found = channel(index, plan_, upper, level)
        channels.append(found)
        level = grid(level + found.height)
    strip = grid(width + STRIP_GAP + len(STRIP_NETS) * STRIP_PITCH + STRAP_GAP + STRAP)
    return BlockPlan(block, width, plans, y, channels, info, level, strip)


def block_plan(block, bias=None):
    """Floorplan of the block of least area over the natural section widths."""
    bias = bias or block.bias
    widths = sorted({plan(sizes, bias).width for sizes in block.sections})
    best, failure = None, None
    for width in widths:
        try:
            found = plan_at(block, width, bias)
        except LayoutError as error:
            failure = failure or error
            continue
        if best is None or area(found) < area(best):
            best = found
    if best is None:
        raise failure
    return best


def area(found):
    """um2 of the drawn box: both strips, the sections, channels and bias cell."""
    return 2 * found.strip * (found.top + found.bias["height"])


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def naming(block, k):
    """Maps (path, half net) of section k (from 1) to its block net."""
    sizes = block.sections[k - 1]
    inside = gen.section_naming(sizes, False)
    pins = circuit.section_nets(block, k)
    prefix = circuit.instance_name(sizes)

    def name(path, net):
        full = inside(path, net)
        if full in pins:
            return pins[full]
        return f"{prefix}.{full}"
    return name


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Drawn:
    canvas:  Canvas
    plan:    BlockPlan
    exempt:  tuple
    cells:   tuple          # exempt cells


def draw(layout, block, bias=None):
    bias = bias or block.bias
    found = block_plan(block, bias)
    top = Canvas(layout, block.name)
    half = found.half
    cells = []

    for k, (sizes, plan_, y) in enumerate(zip(block.sections, found.plans, found.y), start=1):
        names = naming(block, k)
        body = gen.Half(layout, plan_, f"{sizes.name}_half", through=True).draw()
        for path, transform in (("I", db.Trans(round(-half * 1000), round(y * 1000))),
                                ("Q", db.Trans(round(half * 1000), round(y * 1000)) * db.Trans(db.Trans.M90))):
            top.cell.insert(db.CellInstArray(body.cell.cell_index(), transform))
            for layer, shape, net in body.tagged:
                top.tagged.append((layer, shape.transformed(transform), names(path, net)))
        xover = gen.crossover(layout, plan_, f"{sizes.name}_xover", names)
        shift = db.Trans(0, round(y * 1000))
        top.cell.insert(db.CellInstArray(xover.cell.cell_index(), shift))
        top.tagged += [(layer, shape.transformed(shift), net) for layer, shape, net in xover.tagged]
        cells.append(f"{sizes.name}_xover")

    for found_channel in found.channels:
        draw_channel(top, block, found, found_channel)

    first = naming(block, 1)
    bias_canvas = gen.bias_cell(layout, f"{block.name}_bias", found.bias, lambda net: first("I", net),
                                {net: found.plans[0].bands["nmos"].tracks[net] for net, _ in gen.BIAS_RISERS},
                                found.plans[0].bands["pmos"].tracks["VREF"])
    top.cell.insert(db.CellInstArray(bias_canvas.cell.cell_index(), db.Trans()))
    top.tagged += bias_canvas.tagged
    cells.append(f"{block.name}_bias")

    draw_strips(top, block, found)
    for port, layer, x, y in pins_of(block, found):
        box = db.Box(round((x - PIN) * 1000), round((y - PIN) * 1000), round((x + PIN) * 1000),
                     round((y + PIN) * 1000))
        prim.pin_mark(top.cell, layer, box, port)
    return Drawn(top, found, exempt_table(block, found), tuple(cells))


def draw_channel(top, block, found, found_channel):
    """Jogs of one channel, both halves."""
    k = found_channel.below + 1
    lower = naming(block, k)
    upper = naming(block, k + 1) if k < len(block.sections) else None
    half = found.half
    for path, sign in (("I", 1), ("Q", -1)):
        def x_of(u):
            return sign * (u - half)

        for link in found_channel.links:
            images = ((1, "n"), (-1, "p"))
            for side, letter in images:
                net = lower(path, link.net if side > 0 else PICKED.get(link.net, link.net[:-1] + "P"))
                if link.crossed:
                    y = found_channel.tracks[f"{link.track}_{letter}"]
                    start, end = side * link.start, -side * link.end
                else:
                    y = found_channel.tracks[link.track]
                    start, end = side * link.start, side * link.end
                far = found_channel.y if link.back else found_channel.y + found_channel.height
                top.vwire("Metal3", x_of(start), found_channel.y, y, net)
                top.vwire("Metal3", x_of(end), y, far, net)
                # two stubs closer than a via pitch join on Metal3 alone
                if abs(start - end) < COLUMN - 1e-6:
                    top.hwire("Metal3", y, x_of(start), x_of(end), net)
                    continue
                top.hwire("Metal2", y, x_of(start), x_of(end), net)
                top.via(x_of(start), y, "Metal2", "Metal3", net)
                top.via(x_of(end), y, "Metal2", "Metal3", net)


def draw_strips(top, block, found):
    """Bias, VDD and VSS lines along both outer edges, joined to every section."""
    width = found.width
    lines = {net: grid(width + STRIP_GAP + number * STRIP_PITCH) for number, net in enumerate(STRIP_NETS)}
    strap = grid(width + STRIP_GAP + len(STRIP_NETS) * STRIP_PITCH + STRAP_GAP)
    for sign in (-1, 1):
        path = "I" if sign < 0 else "Q"
        reach = {}
        for k, (plan_, y) in enumerate(zip(found.plans, found.y), start=1):
            names = naming(block, k)
            joins = [(net, "Metal2", y + plan_.bands["nmos"].tracks[net], 0.3) for net in ("GA", "GB", "GR")]
            joins.append(("VREF", "Metal2", y + plan_.bands["pmos"].tracks["VREF"], 0.3))
            rail = min(row.y for row in plan_.rows if row.kind == "pmos") - 0.91
            joins.append(("VDD", "Metal1", y + rail, 0.26))
            for net, layer, level, wire in joins:
                name = names(path, net)
                top.hwire(layer, level, sign * (width - wire / 2), sign * lines[net], name, width=wire)
                top.via(sign * lines[net], level, layer, "Metal3", name)
                low, high = reach.get(name, (level, level))
                reach[name] = (min(low, level), max(high, level))
                reach.setdefault(("line", name), net)
            top.box("TopMetal1", sign * width, y, sign * (strap + STRAP), y + plan_.array.height, "VSS")
        for name, (low, high) in [(key, value) for key, value in reach.items() if not isinstance(key, tuple)]:
            top.vwire("Metal3", sign * lines[reach[("line", name)]], low, high, name)
        top.box("TopMetal1", sign * strap, found.y[0], sign * (strap + STRAP),
                found.y[-1] + found.plans[-1].array.height, "VSS")


def pins_of(block, found):
    """(port, layer, x, y) of every port label, in block coordinates."""
    first, last = found.plans[0], found.plans[-1]
    pins = []
    for k, plan_ in ((1, first), (len(block.sections), last)):
        names = naming(block, k)
        y = found.y[k - 1]
        for port, layer, x, level in gen.port_pins(plan_, block.sections[k - 1], names):
            if port in circuit.PORTS and abs(x) > 1e-6:
                pins.append((port, layer, x, level + y))
    names = naming(block, 1)
    bands = first.bands
    pins += [(names("I", net), "Metal2", 0.0, bands["nmos"].tracks[net]) for net in ("GA", "GB")]
    pins.append((names("I", "VREF"), "Metal2", 0.0, bands["pmos"].tracks["VREF"]))
    rail = min(row.y for row in first.rows if row.kind == "pmos") - 0.91
    pins.append(("VDD", "Metal1", 0.0, rail))
    pins.append(("VSS", "TopMetal1", 0.0, grid(first.array.height / 2)))
    missing = set(circuit.PORTS) - {port for port, *_ in pins}
    if missing:
        raise LayoutError(f"{block.name}: no pin drawn for {', '.join(sorted(missing))}")
    return pins


# ----------------------------------------------------------------------------
# Exempt table and symmetry options
# ----------------------------------------------------------------------------

def exempt_table(block, found):
    """Where the + and - sides of a half may differ, in block coordinates:
    each section's own rows, the crossed couplings and the pins on the axis."""
    rows = []
    for k, (plan_, y) in enumerate(zip(found.plans, found.y), start=1):
        rows += [(f"s{k}_{row[0]}", row[1], grid(row[2] + y), row[3], grid(row[4] + y), row[5])
                 for row in gen.exempt_table(plan_)]
    for found_channel in found.channels:
        k = found_channel.below + 1
        for link in found_channel.links:
            if not link.crossed:
                continue
            low, high = found_channel.tracks[f"{link.track}_n"], found_channel.tracks[f"{link.track}_p"]
            reach = max(link.start, link.end)
            rows.append((f"crossover_{k}_{k + 1}", 0.0, grid(low - 0.5), grid(min(found.half, reach + 0.5)),
                         grid(high + 0.5), f"crossed coupling of section {k} into section {k + 1}"))
    for port, _, x, y in pins_of(block, found):
        if abs(x) < 1e-6:
            rows.append((f"pin_{port.lower()}", grid(found.half - PIN), grid(y - PIN), grid(found.half),
                         grid(y + PIN), f"{port} pin on the block axis"))
    return tuple(rows)


def exempt_cells(block):
    return [f"{sizes.name}_xover" for sizes in block.sections] + [f"{block.name}_bias"]


def check_symmetry(gds, block, bias=None):
    """The I/Q and side check of the drawn block; returns (lines, passed)."""
    from . import symmetry

    found = block_plan(block, bias)
    table = symmetry.check_table(exempt_table(block, found), f"{block.name} exempt table")
    facts, comparisons = symmetry.check(str(gds), block.name, 0.0, [-found.half, found.half],
                                        exempt_cells(block), table)
    return symmetry.report(str(gds), block.name, facts, comparisons, table,
                           f"bidpoly.layout.block ({block.name})", [-found.half, found.half])


# ----------------------------------------------------------------------------
# Area by function of the drawn block
# ----------------------------------------------------------------------------
# Device footprints come from the GDS, each point counted once (area.measure);
# the channels and side strips from the block's plan. What neither covers is
# routing bands, gaps and the halves widened past their arrays.

AREA_ROWS = (("capacitors", "cap_cmim units and dummies where no device lies under them"),
             ("nmos", "sg13_hv_nmos tails, mirrors and amplifiers"),
             ("npn", "npn13G2 pairs and their rppd degeneration"),
             ("loads", "sg13_hv_pmos loads and amplifier mirrors"),
             ("bias", "bias cell"))


def area_table(gds, block, run):
    """reStructuredText table of the drawn block's area by function."""
    from . import area as measured

    width, height, functions = measured.measure(gds, block.name)
    found = block_plan(block)
    total = width * height
    channels = sum(channel.height for channel in found.channels) * 2 * found.strip
    strips = 2 * (found.strip - found.width) * (found.top + found.bias["height"])
    devices = sum(functions[name] for name, _ in AREA_ROWS)
    rows = [(what, functions[name]) for name, what in AREA_ROWS]
    rows += [("channels between the sections", channels),
             ("bias, VDD and VSS strips along both edges", strips),
             ("track bands, routing gaps and widened halves", total - devices - channels - strips)]
    lines = [f".. Generated by python3 -m bidpoly.layout.block area from {run}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 60 20 20", "",
             "   * - Function", "     - Area (um2)", "     - Share"]
    for what, value in rows:
        lines += [f"   * - {what}", f"     - {value:,.0f}", f"     - {100 * value / total:.1f} %"]
    lines += [f"   * - drawn box, {width:.2f} x {height:.2f} um", f"     - {total:,.0f}", "     - 100 %", "",
              f"Of the NMOS area, {functions['under_array']:,.0f} um2 lies under the capacitor arrays.", ""]
    return "\n".join(lines)


def main(argv=None):
    from .. import record

    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.layout.block",
                                     description="area by function of a drawn block")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("area", help="write the area table of a drawn block")
    table.add_argument("folder", help="block folder with sizes.toml and the GDS, such as build/lf4")
    table.add_argument("out", help="reStructuredText file to write")
    table.add_argument("--run", default="the layout in the folder", help="run that made the GDS, for the note")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        block = record.read(folder / "sizes.toml")[0]
        text = area_table(folder / f"{block.name}.gds", block, arguments.run)
    except (OSError, ValueError, LayoutError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"block: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
