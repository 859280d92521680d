# ============================================================================
# tune.py  Tuning currents of a sized block for a requested band
# ============================================================================

import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import __version__, model, record, synth
from .common import Parser, RequestError, quantity

GENERATOR = "bidpoly.tune"
TABLE = "tune"
CORNER = "typ"
CASE_KEYS = {"block": str, "irr_db": (int, float), "view": str}
VIEWS = ("schematic", "extracted")

# extracted section cells of make sections-check
EXTRACTED_FOLDER = Path("build/extracted")
EXTRACTED_CELLS = {"first": "sec_lf4_first", "inner": "sec_lf4_inner", "last": "sec_lf4_last"}
EXTRACTED_NETS = ("ZIP", "ZIN", "ZQP", "ZQN")

# Newton steps on the logarithms of IBA and IBB
STEPS = 20
TOLERANCE = 1e-7
DERIVATIVE_STEP = 1e-3

# IBA and IBB are rounded to 1 pA, so that a case rebuilds equal
DIGITS = 12


class TuneError(RequestError):
    """A case or request that cannot be tuned, with a one-line message."""


# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    path:   Path
    name:   str
    block:  Path
    irr_db: float
    view:   str
    tuned:  dict
    text:   str


TUNE_KEYS = {"fc_hz": float, "bw_hz": float, "iba_a": float, "ibb_a": float, "corner": str, "model": str}


def read_case(path):
    """The Case of a TOML file, or a one-line TuneError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TuneError(f"{path}: no such case file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TuneError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TuneError(f"{path}: garbled TOML: {error}") from None

    table = document.get("case")
    if not isinstance(table, dict):
        raise TuneError(f"{path}: no [case] table")
    unknown = sorted(set(table) - set(CASE_KEYS))
    if unknown:
        raise TuneError(f"{path}: [case]: unknown key {unknown[0]}")
    for key, kind in CASE_KEYS.items():
        if key not in table:
            raise TuneError(f"{path}: [case]: key {key} is missing")
        if isinstance(table[key], bool) or not isinstance(table[key], kind):
            raise TuneError(f"{path}: [case]: {key} = {table[key]!r} has the wrong type")
    irr = float(table["irr_db"])
    if not math.isfinite(irr) or irr <= 0.0:
        raise TuneError(f"{path}: [case]: irr_db = {table['irr_db']!r} must be above 0")
    if table["view"] not in VIEWS:
        raise TuneError(f"{path}: [case]: view = {table['view']!r} is not one of {', '.join(VIEWS)}")
    if not table["block"].strip():
        raise TuneError(f"{path}: [case]: block is empty")

    tuned = document.get(TABLE, {})
    if not isinstance(tuned, dict):
        raise TuneError(f"{path}: {TABLE} must be a table")
    return Case(path, path.stem, Path(table["block"]), irr, table["view"], tuned, text)


def tuned_currents(case):
    """IBA, IBB, fc and bw of a tuned case, refusing one that the tune command has not written."""
    if not case.tuned:
        raise TuneError(f"{case.path}: not tuned (no [{TABLE}] table); run bidpoly tune first")
    values = {}
    for key, kind in TUNE_KEYS.items():
        if key not in case.tuned:
            raise TuneError(f"{case.path}: [{TABLE}]: key {key} is missing")
        value = case.tuned[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0.0:
                raise TuneError(f"{case.path}: [{TABLE}]: {key} = {value!r} must be a number above 0")
            value = float(value)
        elif not isinstance(value, str):
            raise TuneError(f"{case.path}: [{TABLE}]: {key} = {value!r} must be a string")
        values[key] = value
    return values


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    return repr(float(value) + 0.0)


HEADER = re.compile(r"^\s*\[\s*([^\[\]#]+?)\s*\]\s*(#.*)?$")


def _header_name(line):
    """The table name of a [header] line, quotes taken off, or None."""
    if line.lstrip().startswith("[["):
        return None
    match = HEADER.match(line)
    if not match:
        return None
    name = match.group(1).strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "\"'":
        name = name[1:-1]
    return name


def replace_table(text, rows):
    """The case text with its [tune] table replaced, or appended, and nothing else changed.

    Comments and blank lines after the old table's last entry stay, because
    they belong to what follows.
    """
    lines = text.splitlines(keepends=True)
    start = end = None
    for index, line in enumerate(lines):
        if start is not None and end is None and line.lstrip().startswith("["):
            end = index
        if _header_name(line) == TABLE:
            start = index
    width = max(len(key) for key, _ in rows)
    table = [f"[{TABLE}]\n", f"# written by {GENERATOR} (bidpoly tune); the other tables are the case's own\n"]
    table += [f"{key:<{width}} = {_toml(value)}\n" for key, value in rows]
    if start is None:
        head = text if text.endswith("\n") or not text else text + "\n"
        return head + "\n" + "".join(table)
    end = len(lines) if end is None else end
    entries = [index for index in range(start + 1, end)
               if lines[index].strip() and not lines[index].lstrip().startswith("#")]
    cut = entries[-1] + 1 if entries else start + 1
    if not entries and cut < end and lines[cut].lstrip().startswith(f"# written by {GENERATOR}"):
        cut += 1
    tail = lines[cut:]
    if tail and not lines[cut - 1].endswith("\n"):
        tail = ["\n"] + tail
    return "".join(lines[:start] + table + tail)


def write_case(case, rows):
    """Write the [tune] table into the case atomically; the other entries stay as they are."""
    text = replace_table(case.text, rows)
    try:
        before = tomllib.loads(case.text)
        after = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TuneError(f"{case.path}: the tuned case would not read back ({error})") from None
    before.pop(TABLE, None)
    written = after.pop(TABLE, None)
    if before != after or written is None:
        raise TuneError(f"{case.path}: [{TABLE}] entries stand outside a [{TABLE}] table header")

    folder = case.path.resolve().parent
    handle, temporary = tempfile.mkstemp(prefix=f".{case.path.name}.", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        if case.path.exists():
            os.chmod(temporary, case.path.stat().st_mode & 0o777)
        os.replace(temporary, case.path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return text


# ----------------------------------------------------------------------------
# Block and its Z-node wiring
# ----------------------------------------------------------------------------

def read_block(case):
    """The Block of the case's folder and its prototype g values and ripple."""
    try:
        block, tables = record.read(record_path(case.block))
    except record.RecordError as error:
        raise TuneError(str(error)) from None
    path = case.block / "synthesis.toml"
    try:
        synthesis = tomllib.loads(path.read_text())
        request = synthesis["request"]
        g = tuple(float(value) for value in synthesis["prototype"]["g"])
        proto = request["proto"]
    except FileNotFoundError:
        raise TuneError(f"{case.block}: not sized (no synthesis.toml); run bidpoly size first") from None
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TuneError(f"{path}: cannot be read ({error})") from None
    if len(g) != block.order:
        raise TuneError(f"{path}: {len(g)} prototype values for {block.order} sections")
    return block, {"proto": proto, "order": block.order, "ripple_db": request.get("ripple_db"), "g": g}


def record_path(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TuneError(f"{folder}: no such block folder")
    path = folder / record.FILE_NAME
    if not path.is_file():
        raise TuneError(f"{folder}: not sized (no {record.FILE_NAME}); run bidpoly size first")
    return path


def wiring(block, view, folder=EXTRACTED_FOLDER, models=None):
    """Wiring capacitance of each section's Z node, differential mode, F.

    The schematic has none. The extracted view takes each section's from
    the extracted section cell of its place: the differential-mode
    capacitance of the Z nodes less their cap_cmim plates, averaged over I
    and Q.
    """
    if view == "schematic":
        return (0.0,) * block.order
    from . import balance

    try:
        kit = balance.read_kit(models)
    except balance.BalanceError as error:
        raise TuneError(f"view extracted: {error}") from None
    found = {}
    result = []
    for sizes in block.sections:
        cell = EXTRACTED_CELLS[sizes.place]
        if cell not in found:
            path = Path(folder) / f"{cell}.spice"
            if not path.is_file():
                raise TuneError(f"view extracted: {path} is missing; make sections-check extracts it")
            try:
                extraction = balance.read_netlist(path, cell, kit)
                figures = balance.balance(extraction, EXTRACTED_NETS)
            except balance.BalanceError as error:
                raise TuneError(f"view extracted: {path}: {error}") from None
            plates = {net: extraction.plates[net.lower()] for net in EXTRACTED_NETS}
            per_path = [figures.cdm[path_name] - (plates[f"Z{path_name}P"] + plates[f"Z{path_name}N"]) / 2.0
                        for path_name in ("I", "Q")]
            found[cell] = sum(per_path) / len(per_path)
        result.append(found[cell])
    return tuple(result)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Solution:
    iba:     float
    ibb:     float
    figures: model.Figures
    irr_db:  float
    steps:   int


def corners(block, name, c_wire):
    """One model corner per section, each with its own Z-node wiring."""
    cache = {}
    result = []
    for value in c_wire:
        if value not in cache:
            cache[value] = model.kit_corner(name, c_wire=value)
        result.append(cache[value])
    return tuple(result)


def evaluate(block, iba, ibb, section_corners):
    """The model's figures and terms at one pair of pin currents."""
    try:
        points = tuple(model.from_tables(sizes, corner, iba, ibb, bias=block.bias)
                       for sizes, corner in zip(block.sections, section_corners))
        terms = tuple(model.section_terms(sizes, point) for sizes, point in zip(block.sections, points))
        figures = model.figures(terms)
    except model.ModelError as error:
        raise TuneError(f"the model cannot be evaluated at IBA {iba * 1e6:.4g} uA, "
                        f"IBB {ibb * 1e6:.4g} uA ({error})") from None
    return figures, terms


def solve(block, fc, bw, c_wire, corner=CORNER):
    """IBA and IBB that put the model's fc and -3 dB bandwidth on the request.

    Newton steps on the logarithms, with the derivatives by difference. The
    start scales the block's nominal IBB by fc and IBA by bw against the
    block's own request.
    """
    section_corners = corners(block, corner, c_wire)
    nominal = evaluate(block, block.iba_nom, block.ibb_nom, section_corners)[0]
    x = [math.log(block.iba_nom * bw / nominal.bw), math.log(block.ibb_nom * fc / nominal.fc)]

    def residual(values):
        figures = evaluate(block, math.exp(values[0]), math.exp(values[1]), section_corners)[0]
        return figures, (math.log(figures.fc / fc), math.log(figures.bw / bw))

    for step in range(1, STEPS + 1):
        figures, error = residual(x)
        if max(abs(value) for value in error) < TOLERANCE:
            from .size import irr_band

            terms = evaluate(block, math.exp(x[0]), math.exp(x[1]), section_corners)[1]
            return Solution(math.exp(x[0]), math.exp(x[1]), figures, irr_band(terms, figures), step)
        jacobian = []
        for index in range(2):
            moved = list(x)
            moved[index] += DERIVATIVE_STEP
            jacobian.append([(after - before) / DERIVATIVE_STEP
                             for after, before in zip(residual(moved)[1], error)])
        # columns are d/d ln IBA and d/d ln IBB
        (a, c), (b, d) = jacobian
        determinant = a * d - b * c
        if not math.isfinite(determinant) or abs(determinant) < 1e-12:
            raise TuneError(f"fc and bw do not move apart with IBA and IBB at IBA {math.exp(x[0]) * 1e6:.4g} uA, "
                            f"IBB {math.exp(x[1]) * 1e6:.4g} uA")
        delta = ((d * error[0] - b * error[1]) / determinant, (a * error[1] - c * error[0]) / determinant)
        # steps of more than a factor of 2 in a current are cut
        largest = max(abs(value) for value in delta)
        cut = min(1.0, math.log(2.0) / largest) if largest > 0 else 1.0
        x = [value - cut * change for value, change in zip(x, delta)]
    raise TuneError(f"the model does not settle on fc {fc / 1e6:g} MHz and bw {bw / 1e6:g} MHz "
                    f"within {STEPS} steps")


def _reaches(stage, corner, block, fc, bw):
    try:
        model.check_reach(fc, bw, (stage,), corner, bias=block.bias)
    except model.ModelError as error:
        return str(error)
    return None


def check_reach(block, prototype, fc, bw, c_wire):
    """R6: refuse a request that G(I) cannot reach at the slow corner with the model's margin.

    fc and bw are held apart, each with the other at a request every section
    meets, and a refusal quotes the section that reaches least, so that its
    figure is the block's.
    """
    stages = tuple(zip(block.sections, prototype["g"]))
    section_corners = corners(block, "slow", c_wire)
    easy = 1e3
    for name, value in (("fc", fc), ("bw", bw)):
        def ask(trial):
            return (trial, easy) if name == "fc" else (easy, trial)

        failed = [(stage, corner) for stage, corner in zip(stages, section_corners)
                  if _reaches(stage, corner, block, *ask(value))]
        if not failed:
            continue
        limits = []
        for stage, corner in failed:
            low, high = easy, value
            for _ in range(60):
                middle = math.sqrt(low * high)
                if _reaches(stage, corner, block, *ask(middle)):
                    high = middle
                else:
                    low = middle
            limits.append((low, stage, corner))
        limit, stage, corner = min(limits, key=lambda item: item[0])
        message = _reaches(stage, corner, block, *ask(value))
        if "reaches" not in message:
            message += f"; {name} reaches {limit / 1e6:.6g} MHz"
        raise TuneError(message)


def check_range(solution):
    from .cs1 import Bias

    pins = Bias()
    for name, value, low, high in (("IBA", solution.iba, pins.iba_min, pins.iba_max),
                                   ("IBB", solution.ibb, pins.ibb_min, pins.ibb_max)):
        if not low <= value <= high:
            raise TuneError(f"the request needs {name} = {value * 1e6:.4g} uA, outside the datasheet range "
                            f"of {low * 1e6:g} to {high * 1e6:g} uA")


def model_version():
    """bidpoly's version and the key of the device tables that the model reads."""
    from . import tables

    root = tables.kit_root()
    sweep = tables.digest(tables.SWEEP)[:12]
    return f"bidpoly {__version__}; tables format {tables.FORMAT}, sweep {sweep}; kit {tables.kit_version(root)}"


# ----------------------------------------------------------------------------
# Command line: bidpoly tune
# ----------------------------------------------------------------------------

def tune_parser():
    parser = Parser(prog="bidpoly tune", allow_abbrev=False,
                    description="Solve the non-ideal model of a sized block for the IBA and IBB that give "
                                "the requested fc and bandwidth at typ, and write them into the case.")
    parser.add_argument("case", help="case file, e.g. cases/wide_if.toml")
    parser.add_argument("--fc", required=True, help="centre frequency, e.g. 57.3MHz")
    parser.add_argument("--bw", required=True, help="-3 dB bandwidth, e.g. 22.4MHz")
    return parser


def tune(case, fc, bw):
    """The [tune] rows of a case for a request; nothing is written."""
    block, prototype = read_block(case)
    try:
        synth.check_request(prototype["proto"], prototype["order"], prototype["ripple_db"], fc, bw, case.irr_db)
    except RequestError as error:
        raise TuneError(str(error).replace("--irr", "the case's irr_db")) from None
    c_wire = wiring(block, case.view)
    check_reach(block, prototype, fc, bw, c_wire)
    solution = solve(block, fc, bw, c_wire)
    check_range(solution)
    rows = [("fc_hz", fc), ("bw_hz", bw),
            ("iba_a", round(solution.iba, DIGITS)), ("ibb_a", round(solution.ibb, DIGITS)),
            ("corner", CORNER), ("view", case.view),
            ("c_wire_f", [float(f"{value:.6g}") for value in c_wire]),
            ("model", model_version()),
            ("fc_model_hz", float(f"{solution.figures.fc:.6g}")),
            ("bw_model_hz", float(f"{solution.figures.bw:.6g}")),
            ("irr_model_db", float(f"{solution.irr_db:.6g}"))]
    return rows, solution


def tune_main(argv=None):
    try:
        arguments = tune_parser().parse_args(argv)
        fc = quantity(arguments.fc, "frequency", "--fc")
        bw = quantity(arguments.bw, "frequency", "--bw")
        case = read_case(arguments.case)
        rows, solution = tune(case, fc, bw)
        write_case(case, rows)
    except (RequestError, model.ModelError) as error:
        print(f"bidpoly tune: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"bidpoly tune: {arguments.case}: {getattr(error, 'strerror', None) or error}", file=sys.stderr)
        return 1
    print(f"tune: wrote {case.path}: IBA {solution.iba * 1e6:.4f} uA, IBB {solution.ibb * 1e6:.4f} uA "
          f"for fc {fc / 1e6:g} MHz, bw {bw / 1e6:g} MHz at {CORNER} ({case.view}, {solution.steps} steps)")
    return 0
