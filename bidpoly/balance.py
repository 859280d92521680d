# ============================================================================
# balance.py  Parasitic balance of the Z nodes after extraction
# ============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .cs1 import PATHS, SIDES, z_node

KIT = "ihp-sg13g2"
MODEL_FILE = "capacitors_mod.lib"
CORNER_FILE = "cornerCAP.lib"
CORNER = "cap_typ"

# cmim_core parameters that the area and perimeter formula accounts for.
# TC1 and TC2 vanish at TNOM (27 C) and scale every unit alike elsewhere.
MODEL_KEYS = {"cj", "cjsw", "tc1", "tc2", "tnom"}

CMIM_KEYS = {"w", "l", "m"}

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
INLINE_COMMENT = re.compile(r"\s[$;].*$")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)

SIGN = {"P": 1, "N": -1}

FIGURES = ("z_side_pct", "z_path_pct", "kb_feed_pct")

# bounds of --hold, %
LIMITS = {
    "z_side_pct":  1.0,
    "z_path_pct":  1.0,
    "kb_feed_pct": 0.5,
}

# Z nets in the order I+, I-, Q+, Q-
NODES = tuple((path, side) for path in PATHS for side in SIDES)
Z_NETS = tuple(z_node(path, side) for path, side in NODES)


class BalanceError(Exception):
    pass


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def number(text):
    """A SPICE number with an optional f, p, n, u or m suffix."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise BalanceError(f"'{text}' is not a number")
    value = float(match[1]) * SUFFIX[match[2].lower()]
    if not math.isfinite(value):
        raise BalanceError(f"'{text}' is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise BalanceError(f"{path}: cannot read ({reason})") from None


def logical_lines(text):
    """(first line number, text) of each line with its + continuations joined."""
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        stripped = INLINE_COMMENT.sub("", line).strip()
        if stripped.startswith("+") and lines:
            start, previous = lines[-1]
            lines[-1] = (start, f"{previous} {stripped[1:].strip()}")
        else:
            lines.append((number_, stripped))
    return lines


def assignments(text):
    """Joins 'name = value' so that each assignment is one token."""
    return re.sub(r"\s*=\s*", "=", text)


# ----------------------------------------------------------------------------
# Kit model of cap_cmim
# ----------------------------------------------------------------------------

@dataclass
class Cmim:
    area:      float    # F per square model unit
    perimeter: float    # F per model unit
    unit:      float    # m per model unit (the subcircuit's sf)
    source:    str

    def capacitance(self, width, length, multiplier=1.0):
        w, l = width / self.unit, length / self.unit
        return multiplier * (self.area * w * l + 2.0 * self.perimeter * (w + l))


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BalanceError("PDK_ROOT is not set, so the kit's cap_cmim model cannot be read")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def block(lines, opening, name, closing):
    """The lines between '<opening> name' and the next '<closing>'."""
    inside = None
    for entry in lines:
        words = entry[1].split()
        if inside is None:
            if len(words) >= 2 and words[0].lower() == opening and words[1].lower() == name:
                inside = []
        elif words and words[0].lower() == closing:
            return inside
        else:
            inside.append(entry)
    return None


def read_kit(folder=None):
    folder = Path(folder) if folder is not None else models_folder()
    model_path = folder / MODEL_FILE
    corner_path = folder / CORNER_FILE
    model_lines = logical_lines(read_text(model_path))

    # cmim_core model card
    card = None
    for _, line in model_lines:
        match = re.fullmatch(r"\.model\s+cmim_core\s+c\s*\((.*)\)", line, re.IGNORECASE)
        if match:
            card = match[1]
            break
    if card is None:
        raise BalanceError(f"{model_path}: no .model cmim_core C (...)")
    parameters = dict(re.findall(r"(\w+)=(\S+)", assignments(card).lower()))
    unknown = sorted(set(parameters) - MODEL_KEYS)
    if unknown:
        raise BalanceError(f"{model_path}: cmim_core has {', '.join(unknown).upper()}, "
                           f"which the area and perimeter formula leaves out")
    for key in ("cj", "cjsw"):
        if key not in parameters:
            raise BalanceError(f"{model_path}: cmim_core has no {key.upper()}")
    try:
        perimeter = number(parameters["cjsw"])
    except BalanceError as error:
        raise BalanceError(f"{model_path}: CJSW: {error}") from None

    # CJ is a number or a parameter of the corner library
    try:
        area = number(parameters["cj"])
        area_source = f"{MODEL_FILE}"
    except BalanceError:
        area = corner_parameter(corner_path, parameters["cj"])
        area_source = f"{parameters['cj']} of {CORNER_FILE} {CORNER}"

    # cap_cmim subcircuit: sf and the scaling of its cmim_core element
    body = block(model_lines, ".subckt", "cap_cmim", ".ends")
    if body is None:
        raise BalanceError(f"{model_path}: no .subckt cap_cmim")
    unit = None
    elements = []
    for _, line in body:
        text = assignments(line).lower()
        match = re.fullmatch(r"\.param\s+sf=(\S+)", text)
        if match:
            try:
                unit = number(match[1])
            except BalanceError as error:
                raise BalanceError(f"{model_path}: cap_cmim sf: {error}") from None
        if "cmim_core" in text.split():
            elements.append(text.split())
    if unit is None or unit <= 0.0:
        raise BalanceError(f"{model_path}: cap_cmim has no positive .param sf")
    if not elements or any(not {"l=l/sf", "w=w/sf", "scale=1"} <= set(words) for words in elements):
        raise BalanceError(f"{model_path}: cap_cmim does not scale cmim_core by l=l/sf w=w/sf scale=1")

    if area <= 0.0 or perimeter < 0.0:
        raise BalanceError(f"{model_path}: cmim_core CJ or CJSW is not positive")
    return Cmim(area, perimeter, unit, area_source)


def corner_parameter(path, name):
    lines = logical_lines(read_text(path))
    body = block(lines, ".lib", CORNER, ".endl")
    if body is None:
        raise BalanceError(f"{path}: no .LIB {CORNER}")
    for _, line in body:
        match = re.fullmatch(rf"\.param\s+{re.escape(name)}=(\S+)", assignments(line), re.IGNORECASE)
        if match:
            try:
                return number(match[1])
            except BalanceError as error:
                raise BalanceError(f"{path}: {name} in {CORNER}: {error}") from None
    raise BalanceError(f"{path}: no .param {name} in {CORNER}")


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

@dataclass
class Extraction:
    coupling: dict = field(default_factory=dict)    # (net, net) sorted: F
    units:    dict = field(default_factory=dict)    # net: cap_cmim count
    plates:   dict = field(default_factory=dict)    # net: cap_cmim F
    ports:    set = field(default_factory=set)

    def add(self, first, second, value):
        if first == second:
            return
        key = tuple(sorted((first, second)))
        self.coupling[key] = self.coupling.get(key, 0.0) + value

    def pair(self, first, second):
        return self.coupling.get(tuple(sorted((first.lower(), second.lower()))), 0.0)

    def total(self, net):
        net = net.lower()
        return sum(value for key, value in self.coupling.items() if net in key)

    def nets(self):
        return {net for key in self.coupling for net in key} | self.ports


def read_netlist(path, cell, kit):
    lines = logical_lines(read_text(path))
    starts = [index for index, (_, line) in enumerate(lines)
              if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise BalanceError(f"{path}: no .subckt {cell}")
    if len(starts) > 1:
        raise BalanceError(f"{path}: .subckt {cell} appears {len(starts)} times")

    extraction = Extraction(ports={word.lower() for word in lines[starts[0]][1].split()[2:]})
    for line_number, line in lines[starts[0] + 1:]:
        where = f"{path}:{line_number}"
        if not line or line.startswith("*"):
            continue
        kind = line[0].lower()
        if line.lower().split()[0] == ".ends":
            return extraction
        if kind == ".":
            raise BalanceError(f"{where}: '{line.split()[0]}' inside the subcircuit is not handled")
        try:
            if kind == "c":
                capacitor(extraction, line)
            elif kind == "x":
                instance(extraction, line, kit)
        except BalanceError as error:
            raise BalanceError(f"{where}: {error}") from None
    raise BalanceError(f"{path}: .subckt {cell} has no .ends")


def capacitor(extraction, line):
    words = line.split()
    if len(words) != 4:
        raise BalanceError(f"capacitor line not understood: '{line}'")
    value = number(words[3])
    if value < 0.0:
        raise BalanceError(f"{words[0]} is negative ({words[3]})")
    extraction.add(words[1].lower(), words[2].lower(), value)


def instance(extraction, line, kit):
    words = assignments(line).split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional = words[1:first]
    if not positional or any("=" not in word for word in words[first:]):
        raise BalanceError(f"instance line not understood: '{line}'")
    model = positional[-1].lower()
    if model != "cap_cmim":
        if model.startswith("cap_"):
            raise BalanceError(f"{model} is not counted, only cap_cmim")
        return

    nodes = [node.lower() for node in positional[:-1]]
    parameters = {}
    for word in words[first:]:
        key, _, text = word.partition("=")
        if key.lower() in parameters:
            raise BalanceError(f"cap_cmim sets {key} twice: '{line}'")
        parameters[key.lower()] = text
    if len(nodes) != 2 or set(parameters) - CMIM_KEYS or not {"w", "l"} <= set(parameters):
        raise BalanceError(f"cap_cmim line not understood: '{line}'")
    sizes = {}
    for key, text in parameters.items():
        sizes[key] = number(text)
        if sizes[key] <= 0.0:
            raise BalanceError(f"cap_cmim {key}={text} is not positive")
    value = kit.capacitance(sizes["w"], sizes["l"], sizes.get("m", 1.0))
    extraction.add(nodes[0], nodes[1], value)
    for node in nodes:
        extraction.units[node] = extraction.units.get(node, 0) + round(sizes.get("m", 1.0))
        extraction.plates[node] = extraction.plates.get(node, 0.0) + value


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass
class Balance:
    nets:    tuple      # I+, I-, Q+, Q-
    total:   dict       # Z net: F
    mutual:  dict       # path: C(Z+, Z-), F
    side:    dict       # path: %
    cdm:     dict       # path: F
    cross:   dict       # (I net, Q net): F
    cx:      float      # F
    figures: dict


def mismatch(first, second):
    return 100.0 * abs(first - second) / ((first + second) / 2.0)


def z_net_list(text):
    """The four Z nets of --z-nets, 'I+,I-,Q+,Q-'."""
    names = [name.strip() for name in text.split(",")]
    if len(names) != len(NODES) or not all(names):
        raise BalanceError(f"--z-nets takes four nets I+,I-,Q+,Q- separated by commas, not '{text}'")
    for name in names:
        if re.search(r"[\s=()]", name):
            raise BalanceError(f"--z-nets: '{name}' is not a net name")
    lowered = [name.lower() for name in names]
    for name in names:
        if lowered.count(name.lower()) > 1:
            raise BalanceError(f"--z-nets names {name} twice")
    return tuple(names)


def balance(extraction, nets=Z_NETS):
    nets = tuple(nets)
    if len(nets) != len(NODES):
        raise BalanceError(f"four Z nets are needed, not {len(nets)}")
    node = dict(zip(NODES, nets))
    present = extraction.nets()
    for net in nets:
        if net.lower() not in present:
            raise BalanceError(f"net {net} is absent")
        if not extraction.units.get(net.lower()):
            raise BalanceError(f"net {net} has no cap_cmim")

    total = {net: extraction.total(net) for net in nets}
    mutual, side, cdm = {}, {}, {}
    for path in PATHS:
        plus, minus = node[path, "P"], node[path, "N"]
        mutual[path] = extraction.pair(plus, minus)
        side[path] = mismatch(total[plus], total[minus])
        cdm[path] = (total[plus] + total[minus]) / 2.0 + mutual[path]

    # Cx: same-side couplings count positive, crossed ones negative
    first, second = PATHS
    cross = {}
    cx = 0.0
    for side_a in SIDES:
        for side_b in SIDES:
            pair = (node[first, side_a], node[second, side_b])
            cross[pair] = extraction.pair(*pair)
            cx += SIGN[side_a] * SIGN[side_b] * cross[pair] / 2.0
    mean = sum(total.values()) / len(total)

    figures = {
        "z_side_pct":  max(side.values()),
        "z_path_pct":  mismatch(cdm[first], cdm[second]),
        "kb_feed_pct": 100.0 * abs(cx) / mean,
    }
    return Balance(nets, total, mutual, side, cdm, cross, cx, figures)


def exceeded(figures):
    """Figures above their --hold bounds, in the order of FIGURES."""
    return [name for name in FIGURES if figures[name] > LIMITS[name]]


def report_lines(result, extraction, kit):
    femto = 1e15
    lines = [f"balance: cap_cmim from the kit, CJ {kit.area:g} ({kit.source}), "
             f"CJSW {kit.perimeter:g}, sf {kit.unit:g}"]
    for net in result.nets:
        plates = extraction.plates[net.lower()]
        lines.append(f"balance: C({net}) {result.total[net] * femto:.3f} fF, cap_cmim "
                     f"{plates * femto:.3f} fF in {extraction.units[net.lower()]} units, "
                     f"extracted {(result.total[net] - plates) * femto:.3f} fF")
    for path in PATHS:
        lines.append(f"balance: path {path}, C(Z+,Z-) {result.mutual[path] * femto:.3f} fF, "
                     f"Cdm {result.cdm[path] * femto:.3f} fF, sides {result.side[path]:.4f} %")
    couplings = ", ".join(f"C({a},{b}) {value * femto:.3f}" for (a, b), value in result.cross.items())
    lines.append(f"balance: {couplings} fF, Cx {result.cx * femto:.4f} fF")
    lines += [f"{name} = {result.figures[name]:.4f}" for name in FIGURES]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BalanceError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m bidpoly.balance")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="cs1")
    parser.add_argument("--models", help="kit ngspice model folder, default from PDK_ROOT")
    parser.add_argument("--z-nets", default=",".join(Z_NETS), help="Z nets I+,I-,Q+,Q-")
    parser.add_argument("--hold", action="store_true", help="exit 1 when a figure is above its bound")
    try:
        arguments = parser.parse_args(argv)
        nets = z_net_list(arguments.z_nets)
        kit = read_kit(arguments.models)
        extraction = read_netlist(arguments.netlist, arguments.cell, kit)
        try:
            result = balance(extraction, nets)
        except BalanceError as error:
            raise BalanceError(f"{arguments.netlist}: {error}") from None
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result, extraction, kit)), flush=True)

    if arguments.hold:
        over = exceeded(result.figures)
        if over:
            items = ", ".join(f"{name} {result.figures[name]:.4f} % is above {LIMITS[name]:g} %"
                              for name in over)
            print(f"balance: {items}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
