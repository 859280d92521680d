# ============================================================================
# cm_loop.py  Common-mode loop gain by double injection
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import cs1, section, wrdata
from .netlist import Device, spice_number
from .record import RecordError

GENERATOR = "bidpoly.cm_loop"

SWEEP = {"per_decade": 40, "start": "10k", "stop": "10g"}

PROBE_SUFFIX = "_G"

# one ngspice run of a whole bench at one corner
RUN_SECONDS = 1200

NGSPICE_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                            r"Timestep too small|no such vector|Unable to open|^Undefined parameter",
                            re.MULTILINE)


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bench of one cell
# ----------------------------------------------------------------------------

def probes(sizes):
    """The sense net of each path's loop, where the bench cuts it."""
    roles = sizes.roles()
    sense = next(role for role in section.SENSE if role in roles)
    tag = section.ROLES[sense][0]
    return [{"path": path, "tag": path.lower(), "net": f"M{tag}{path}",
             "gate": f"M{tag}{path}{PROBE_SUFFIX}"} for path in section.PATHS]


def has_inputs(sizes):
    """Whether the block's input pins land on this section's Z nodes."""
    return sizes.place in section.INPUT_PLACES


def points(sizes, bias=None):
    """Both ends of both tuning ranges around the nominal point, and of the
    input DC range where the inputs land on the section."""
    bias = bias or cs1.Bias()
    tuning = (("nom",    bias.iba_nom, bias.ibb_nom),
              ("ibbmin", bias.iba_nom, bias.ibb_min),
              ("ibbmax", bias.iba_nom, bias.ibb_max),
              ("ibamin", bias.iba_min, bias.ibb_nom),
              ("ibamax", bias.iba_max, bias.ibb_nom))
    levels = (("nodc", 0.0), ("fulldc", bias.idc_max)) if has_inputs(sizes) else (("nodc", 0.0),)
    return [{"name": f"{name}_{level}", "iba": spice_number(iba), "ibb": spice_number(ibb),
             "idc": spice_number(idc)}
            for level, idc in levels for name, iba, ibb in tuning]


def _incoming(sizes):
    """Tail copies that stand for the neighbours' coupling collectors on each Z node."""
    copies = []
    roles = sizes.roles()
    for role in section.INCOMING[sizes.place]:
        pair = sizes.pair("next" if "next" in roles else "prev")
        for path in section.PATHS:
            for side in section.SIDES:
                z = section.z_node(path, side)
                copies.append({"name": f"IN{role[0].upper()}{path}{side}", "z": z,
                               "w": spice_number(pair.tail_w), "l": spice_number(pair.tail_l),
                               "ng": pair.tail_ng})
    return copies


def _master_lines(cell_bias=None):
    circuit = section.build_bias(cell_bias)
    lines = []
    for device in circuit.devices:
        nets = {pin: ("0" if net == "VSS" else net.lower()) for pin, net in device.pins.items()}
        params = dict(device.params)
        if "body" in params:
            params["body"] = "0" if params["body"] == "VSS" else params["body"].lower()
        lines.append(Device(device.name, device.model, nets, params).spice())
    return lines


def context(sizes, bias=None, cell_bias=None):
    """Bench context of one cell: bias gives the pin currents and their
    ranges, cell_bias the masters' sizes."""
    section.check(sizes)
    bias = bias or cs1.Bias()
    values = {name: spice_number(value) if isinstance(value, float) else value
              for name, value in vars(bias).items()}
    block = sizes.place == "single"
    if block:
        nodes = [("0" if pin == "VSS" else pin.lower()) for pin in section.BLOCK_PORTS]
        inputs = [cs1.z_node(path, side) for path in section.PATHS for side in section.SIDES]
        outputs = [f"O{path}{side}" for path in section.PATHS for side in section.SIDES]
        held, masters, incoming = [], [], []
    else:
        names = {"GA": "iba", "GB": "ibb", "GR": "nref", "VREF": "iref", "VSS": "0"}
        pins = section.ports(sizes)
        nodes = [names.get(pin, pin.lower()) for pin in pins]
        inputs = [section.z_node(path, side) for path in section.PATHS for side in section.SIDES] \
            if has_inputs(sizes) else []
        z_pins = {section.z_node(path, side) for path in section.PATHS for side in section.SIDES}
        held = [pin for pin in pins if pin not in z_pins and pin not in names and pin != "VDD"]
        outputs, masters, incoming = [], _master_lines(cell_bias), _incoming(sizes)
    return {"generator": GENERATOR, "cell": sizes.name, "block": block, "bias": values,
            "nodes": nodes, "inputs": inputs, "outputs": outputs, "held": held,
            "masters": masters, "incoming": incoming, "probes": probes(sizes),
            "points": points(sizes, bias), "sweep": SWEEP}


def render(sizes, bias=None, cell_bias=None):
    from .benches import environment

    return environment().get_template("cm_loop.sp.j2").render(context(sizes, bias, cell_bias))


def block_pins(block, ranges=None):
    """Pin currents of a sized block: its own nominal point in the given
    ranges, by default cs1's."""
    return replace(ranges or cs1.Bias(), iba_nom=block.iba_nom, ibb_nom=block.ibb_nom)


def render_variants(folder, path=None):
    """The deck of every section variant cell, the lf4 sections at the sized
    block's own currents and with its masters; returns {deck: sense options}."""
    from .layout import section as drawn

    block = drawn.lf4_block(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for sizes in drawn.variants_of(block):
        if sizes.place == "single":
            text = render(sizes)
        else:
            text = render(sizes, block_pins(block), block.bias)
        deck = folder / f"{sizes.name}_cm_loop.sp"
        deck.write_text(text)
        written[deck] = " ".join(f"--sense {item['path']}:{item['net']}" for item in probes(sizes))
    return written


# ----------------------------------------------------------------------------
# Probe: the sense line cut at the error pair's gate
# ----------------------------------------------------------------------------

def probe(text, cell, nets, waveform=""):
    """The netlist with every sg13_hv_pmos gate on each sense net moved to its
    own net, and the injection sources between them placed inside the cell.

    nets maps the path tag to the sense net. The voltage source VLOOP is 0 V
    at DC, so the loop stays closed for the operating point; waveform, such
    as a PWL step, is added to it for a transient.
    """
    lines = text.splitlines()
    start = [number for number, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(start) != 1:
        raise LoopError(f"the netlist holds {len(start)} subcircuits named {cell}, not one")
    end = next((number for number in range(start[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[number], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")

    cut = {tag: 0 for tag in nets}
    wanted = {net.lower(): tag for tag, net in nets.items()}
    for number in range(start[0] + 1, end):
        words = lines[number].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != "sg13_hv_pmos":
            continue
        tag = wanted.get(words[2].lower())
        if tag is None:
            continue
        words[2] = nets[tag] + PROBE_SUFFIX
        lines[number] = " ".join(words)
        cut[tag] += 1
    missing = [nets[tag] for tag, count in cut.items() if count == 0]
    if missing:
        raise LoopError(f"no sg13_hv_pmos gate of {cell} is on {', '.join(missing)}")

    sources = []
    for tag, net in nets.items():
        sources.append(f"VLOOP{tag.upper()} {net}{PROBE_SUFFIX} {net} dc 0 ac {{vx{tag}}} {waveform}".rstrip())
        sources.append(f"ILOOP{tag.upper()} 0 {net} dc 0 ac {{ix{tag}}}")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def probe_cells(text, cuts, waveform=""):
    """The netlist probed in several subcircuits, such as the sections of a
    hierarchical block. cuts maps each subcircuit to its {tag: net}; tags
    name the injection parameters, so they must differ across subcircuits."""
    if not cuts:
        raise LoopError("no subcircuit to cut")
    seen = {}
    for cell, nets in cuts.items():
        for tag in nets:
            if tag.lower() in seen:
                raise LoopError(f"tag {tag} is given for both {seen[tag.lower()]} and {cell}")
            seen[tag.lower()] = cell
    for cell, nets in cuts.items():
        text = probe(text, cell, nets, waveform)
    return text


# ----------------------------------------------------------------------------
# Reading the sweeps
# ----------------------------------------------------------------------------

def read_vectors(path, names):
    """Frequency and one complex vector per name from a wrdata file."""
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    table = wrdata.read(path, header, LoopError, 2, "frequencies")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency is not positive and increasing")
    return frequency, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(names))]


def loop_gain(va, vb, ib, ix=1.0):
    """Loop gain from the two injections (Middlebrook's double injection).

    Voltage run: VLOOP drives vb - va, and Tv = -va / vb. Current run: ix
    enters the source side, ib flows through VLOOP into the gate side, and
    Ti = -(ix + ib) / ib. The loop gain is (Tv Ti - 1) / (Tv + Ti + 2),
    which no loading of the cut by either side changes.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -va / vb
        ti = -(ix + ib) / ib
        gain = (tv * ti - 1.0) / (tv + ti + 2.0)
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    return gain


@dataclass
class Margins:
    dc_gain_db:    float
    unity_hz:      float
    phase_deg:     float
    gain_db:       float


def _wrap(angle):
    """An angle in degrees into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def _crossing(frequency, values, index, level):
    """Log-frequency and fraction of the crossing of level between index and index + 1."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction, fraction


def margins(frequency, gain):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain.

    The phase is unwrapped from the first frequency, where it must lie within
    90 degrees of 0: further out the sweep starts too high to tell a lag of
    two poles from positive feedback. The phase margin is the least over
    every unity-gain crossing and the gain margin the least over every
    crossing of an odd multiple of 180 degrees.
    """
    magnitude = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += _wrap(phase[0]) - phase[0]
    if abs(phase[0]) > 90.0:
        raise LoopError(f"the phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, so the sweep "
                        "starts too high to tell negative from positive feedback")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} dB at {frequency[0]:.4g} Hz, never above unity")

    downs = [k for k in range(len(frequency) - 1) if magnitude[k] > 0 >= magnitude[k + 1]]
    if not downs:
        raise LoopError(f"the loop gain never falls through unity up to {frequency[-1]:.4g} Hz")
    crossings = [k for k in range(len(frequency) - 1) if (magnitude[k] > 0) != (magnitude[k + 1] > 0)]
    phase_margins = []
    for index in crossings:
        _, fraction = _crossing(frequency, magnitude, index, 0.0)
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        phase_margins.append(_wrap(180.0 + at))
    unity, _ = _crossing(frequency, magnitude, downs[0], 0.0)

    gain_margins = []
    turns = np.floor((phase + 180.0) / 360.0)
    for index in np.nonzero(np.diff(turns))[0]:
        level = 360.0 * max(turns[index], turns[index + 1]) - 180.0
        _, fraction = _crossing(frequency, phase, index, level)
        gain_margins.append(-(magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index])))
    if not gain_margins:
        raise LoopError(f"the phase never reaches -180 degrees up to {frequency[-1]:.4g} Hz, "
                        "so the gain margin is undecided")
    return Margins(float(magnitude[0]), float(unity), float(min(phase_margins)), float(min(gain_margins)))


def read_point(folder, stem):
    """Margins of one path at one point, from stem_v.dat and stem_i.dat."""
    folder = Path(folder)
    frequency_v, (va, vb) = read_vectors(folder / f"{stem}_v.dat", ("va", "vb"))
    frequency_i, (ib,) = read_vectors(folder / f"{stem}_i.dat", ("ib",))
    if not np.array_equal(frequency_v, frequency_i):
        raise LoopError(f"{folder / stem}: the two injections have different frequencies")
    try:
        return margins(frequency_v, loop_gain(va, vb, ib))
    except LoopError as error:
        raise LoopError(f"{folder / stem}: {error}") from None


def stems(deck_text):
    """Every point and path that a deck writes, as (point, tag). A block's
    deck starts each point with its section, as s2_nom_nodc."""
    found = re.findall(r"(?m)^\s*wrdata\s+(\S+)_(\w)_v\.dat\b", deck_text)
    if not found:
        raise LoopError("the deck writes no loop-gain sweep")
    return found


SECTION_POINT = re.compile(r"(s\d+)_")


def _scopes(point, tag):
    """Path, section where the point names one, and the whole."""
    section = SECTION_POINT.match(point)
    return {tag, section.group(1) if section else tag, None}


def summarise(results):
    """Figures per path, per section where the points name sections, and
    over all: least DC gain, phase and gain margin, greatest unity-gain frequency."""
    if not results:
        raise LoopError("no loop-gain sweep was read")
    figures = {}
    tags = sorted({tag for _, tag in results})
    sections = sorted({match.group(1) for point, _ in results if (match := SECTION_POINT.match(point))},
                      key=lambda name: int(name[1:]))
    for scope in tags + sections + [None]:
        chosen = [margins for (point, tag), margins in results.items() if scope in _scopes(point, tag)]
        suffix = f"_{scope}" if scope else ""
        figures[f"dc_gain{suffix}_db"] = min(item.dc_gain_db for item in chosen)
        figures[f"fu{suffix}_mhz"] = max(item.unity_hz for item in chosen) / 1e6
        figures[f"pm{suffix}_deg"] = min(item.phase_deg for item in chosen)
        figures[f"gm{suffix}_db"] = min(item.gain_db for item in chosen)
    return figures


def report(results):
    """One line per point and path, then the figures as name = value."""
    lines = [f"{'point':<18} path {'dc gain dB':>10} {'fu MHz':>8} {'PM deg':>8} {'GM dB':>7}"]
    for (point, tag), item in results.items():
        lines.append(f"{point:<18} {tag.upper():<4} {item.dc_gain_db:10.2f} {item.unity_hz / 1e6:8.3f} "
                     f"{item.phase_deg:8.2f} {item.gain_db:7.2f}")
    lines += [f"{name} = {value:.6g}" for name, value in summarise(results).items()]
    return lines


def read_folder(folder, deck_text):
    return {(point, tag): read_point(folder, f"{point}_{tag}") for point, tag in stems(deck_text)}


# ----------------------------------------------------------------------------
# Running a bench
# ----------------------------------------------------------------------------

def _spiceinit(folder):
    """The kit's start-up file beside the deck, unless signoff gives its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoopError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    source = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise LoopError(f"{source}: no such file")
    shutil.copy(source, Path(folder) / ".spiceinit")


def run(deck, cell, nets, netlist, header, folder):
    """Probe the netlist, run the deck in folder and read every sweep."""
    return run_cuts(deck, {cell: nets}, netlist, header, folder)


def run_cuts(deck, cuts, netlist, header, folder):
    """run with the sense lines cut in every subcircuit of cuts, {cell: {tag: net}}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_text = Path(deck).read_text()
    try:
        netlist_text = Path(netlist).read_text()
        header_text = Path(header).read_text()
    except OSError as error:
        raise LoopError(f"{error.filename}: cannot read ({error.strerror})") from None
    (folder / "probed.spice").write_text(probe_cells(netlist_text, cuts))
    if Path(header).resolve() != (folder / "header.spice").resolve():
        (folder / "header.spice").write_text(header_text)
    parts = split_deck(deck_text)
    for name, text in parts:
        (folder / f"{name}.sp").write_text(text)
    for old in folder.glob("*_[a-z]_[vi].dat"):
        old.unlink()
    _spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise LoopError("ngspice is not on PATH")

    # the sections' decks run side by side, each on one thread, and write
    # sweeps of their own names into the one folder
    environment = dict(os.environ, PDK="ihp-sg13g2")
    runs = [(name, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, env=environment))
            for name, _ in parts]
    failures = []
    for name, process in runs:
        try:
            output, _ = process.communicate(timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            for _, other in runs:
                other.kill()
            raise LoopError(f"ngspice took more than {RUN_SECONDS} s on {name}.sp") from None
        (folder / f"{name}.log").write_text(output)
        error = NGSPICE_ERRORS.search(output)
        if process.returncode or error:
            reason = error.group(0).strip() if error else f"exit status {process.returncode}"
            failures.append(f"ngspice: {reason}; see {folder / (name + '.log')}")
    if failures:
        raise LoopError(failures[0])
    return read_folder(folder, deck_text)


SECTION_MARK = re.compile(r"^\s*\* section (\w+)$")


def split_deck(text):
    """[(name, deck)]: one deck for each section that the control block marks
    with a line '* section TAG', each with the common lines before the first
    mark; the whole deck as cm_loop when nothing is marked."""
    lines = text.splitlines()
    marks = [number for number, line in enumerate(lines) if SECTION_MARK.match(line)]
    if not marks:
        return [("cm_loop", text)]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1 or ends[0] < marks[-1]:
        raise LoopError("a deck with section marks needs one .endc after the last of them")
    head, tail = lines[:marks[0]], lines[ends[0]:]
    parts = []
    for start, stop in zip(marks, marks[1:] + [ends[0]]):
        tag = SECTION_MARK.match(lines[start]).group(1)
        if any(name == f"cm_loop_{tag}" for name, _ in parts):
            raise LoopError(f"section {tag} is marked twice in the deck")
        parts.append((f"cm_loop_{tag}", "\n".join(head + lines[start:stop] + tail) + "\n"))
    return parts


def _nets(values):
    nets = {}
    for value in values:
        tag, _, net = value.partition(":")
        if not tag or not net or tag.lower() in nets:
            raise LoopError(f"--sense takes PATH:NET once per path, not {value!r}")
        nets[tag.lower()] = net
    return nets


def _cuts(values):
    cuts = {}
    for value in values:
        cell, tag, net = (value.split(":") + ["", ""])[:3]
        if not cell or not tag or not net or value.count(":") != 2:
            raise LoopError(f"--cut takes CELL:TAG:NET, not {value!r}")
        cuts.setdefault(cell, {})
        if tag.lower() in cuts[cell]:
            raise LoopError(f"--cut gives tag {tag} of {cell} twice")
        cuts[cell][tag.lower()] = net
    return cuts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.cm_loop",
                                     description="loop gain and margins of the common-mode loops")
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="run a cm_loop deck on a netlist (under signoff by default)")
    running.add_argument("deck")
    running.add_argument("--cell")
    running.add_argument("--sense", action="append", default=[], metavar="PATH:NET")
    running.add_argument("--cut", action="append", default=[], metavar="CELL:TAG:NET",
                         help="a sense line inside a subcircuit of a hierarchical block, in place of --cell and --sense")
    running.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    running.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    running.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    rendering = commands.add_parser("render", help="write the cm_loop deck of every section variant cell")
    rendering.add_argument("folder")
    rendering.add_argument("--sizes", help="lf4 sizes file of the variant cells (default build/lf4/sizes.toml, else the committed views/lf4/sizes.toml)")
    reading = commands.add_parser("read", help="read the sweeps that a cm_loop deck wrote")
    reading.add_argument("deck")
    reading.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "render":
            for deck, senses in render_variants(arguments.folder, arguments.sizes).items():
                print(f"cm_loop: {deck} ({senses})")
            return 0
        if arguments.command == "run":
            for name in ("netlist", "header", "dir"):
                if not getattr(arguments, name):
                    raise LoopError(f"no --{name} and no SIGNOFF_{name.upper()}")
            if arguments.cut and (arguments.cell or arguments.sense):
                raise LoopError("--cut stands in place of --cell and --sense, not beside them")
            if arguments.cut:
                cuts = _cuts(arguments.cut)
            elif arguments.cell and arguments.sense:
                cuts = {arguments.cell: _nets(arguments.sense)}
            else:
                raise LoopError("give --cell with --sense, or --cut")
            results = run_cuts(arguments.deck, cuts, arguments.netlist, arguments.header, arguments.dir)
        else:
            try:
                deck_text = Path(arguments.deck).read_text()
            except OSError as error:
                raise LoopError(f"{arguments.deck}: cannot read ({error.strerror})") from None
            results = read_folder(arguments.folder, deck_text)
        print("\n".join(report(results)), flush=True)
    except (LoopError, RecordError) as error:
        print(f"cm_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
