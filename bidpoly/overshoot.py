# ============================================================================
# overshoot.py  Common-mode overshoot against the loop model's margin
# ============================================================================

import argparse
import csv
import hashlib
import inspect
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

GENERATOR = "bidpoly.overshoot"

SIZES = "views/lf4/sizes.toml"
OUT = "build/overshoot"
TABLE = "doc/overshoot.rst"
CSV = "doc/overshoot.csv"

# common factor on every section's sized loop crossing, one variant each
FACTORS = (0.7, 0.9, 1.0, 1.1, 1.15, 1.2, 1.25, 1.3, 1.4)

# corner and the configuration that holds it
CONFIGS = {
    "typ":          "signoff/lf4.toml",
    "slow":         "signoff/lf4.toml",
    "fast":         "signoff/lf4.toml",
    "fast_hot_low": "signoff/lf4_crossings.toml",
}

# The device tables, and so the loop model, exist at these corners only. The
# crossing corners are run for the record and bound nothing (review R19).
MODEL_CORNERS = ("typ", "slow", "fast")

BENCH = "tran"
ENDS = ("low", "high")
ROWS = tuple(f"cm_overshoot_{end}" for end in ENDS)
CALL_LOG = "call.log"
LIMIT_CONFIG = "signoff/lf4.toml"
JOBS = 3
TIMEOUT = 1800.0


class OvershootError(Exception):
    """A run, file or table that cannot be used, with a one-line message."""


# ----------------------------------------------------------------------------
# Table rows
# ----------------------------------------------------------------------------
# Margins of section 1 are taken at the tran bench's own points: each ratio-
# held IBB end, the lesser of the levels before and after the input step.
# The least over the sections leaves out a section that the model cannot
# bias there; unbiased counts them and the table gives the reasons. The
# sizing's figure is what size.loop_checks holds: the least over the
# sections and over the points of the loop-gain bench.

@dataclass(frozen=True)
class Row:
    corner:         str
    factor:         float
    crossing_mhz:   float     # section 1's sized crossing times the factor
    pm_low:         float
    gm_low:         float
    pm_high:        float
    gm_high:        float
    pm_sections:    float     # least over sections, both ends
    gm_sections:    float
    unbiased:       float     # sections left out of the least
    pm_sizing:      float
    gm_sizing:      float
    overshoot_low:  float
    overshoot_high: float


COLUMNS = tuple(item.name for item in fields(Row))
MODEL_COLUMNS = COLUMNS[3:12]
NOTE = "note: "


def least(values):
    """The least of finite values; any other refuses the set."""
    values = list(values)
    if not values:
        raise OvershootError("no value to take the least of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OvershootError(f"{value!r} is not a finite figure")
    return min(values)


def _cell(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise OvershootError(f"{path}:{line}: {column} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OvershootError(f"{path}:{line}: {column} = {text!r} is not a finite number")
    return value


def read_csv(path):
    """The rows of a table that write_csv wrote; anything else is refused."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise OvershootError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OvershootError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    body = [(number, line) for number, line in enumerate(lines, start=1) if not line.startswith("#")]
    if not body:
        raise OvershootError(f"{path}: no header")
    header_at, header = body[0]
    if tuple(next(csv.reader([header]))) != COLUMNS:
        raise OvershootError(f"{path}:{header_at}: the header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in body[1:]:
        cells = next(csv.reader([line]), [])
        if len(cells) != len(COLUMNS):
            raise OvershootError(f"{path}:{number}: {len(cells)} fields where {len(COLUMNS)} are expected")
        corner = cells[0]
        if corner not in CONFIGS:
            raise OvershootError(f"{path}:{number}: unknown corner {corner!r}")
        values = {}
        for column, text in zip(COLUMNS[1:], cells[1:]):
            if column in MODEL_COLUMNS and corner not in MODEL_CORNERS:
                if text != "":
                    raise OvershootError(f"{path}:{number}: {column} given at {corner}, which has no model")
                values[column] = math.nan
            else:
                values[column] = _cell(text, path, number, column)
        unbiased = values["unbiased"]
        if not math.isnan(unbiased) and (unbiased < 0 or unbiased != int(unbiased)):
            raise OvershootError(f"{path}:{number}: unbiased = {unbiased:g} is not a count")
        if values["factor"] <= 0:
            raise OvershootError(f"{path}:{number}: factor {values['factor']:g} must be above 0")
        rows.append(Row(corner, **values))
    if not rows:
        raise OvershootError(f"{path}: no rows")
    seen = set()
    for row in rows:
        if (row.corner, row.factor) in seen:
            raise OvershootError(f"{path}: {row.corner} at x{row.factor:g} twice")
        seen.add((row.corner, row.factor))
    return rows


def _text(value):
    return "" if math.isnan(value) else f"{value:.6g}"


def read_comments(path):
    """Heading and note lines of a table that write_csv wrote."""
    lines = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]
    return ([line for line in lines if not line.startswith(NOTE)],
            [line[len(NOTE):] for line in lines if line.startswith(NOTE)])


def write_csv(rows, path, heading, notes=()):
    lines = [f"# {line}" for line in heading] + [f"# {NOTE}{note}" for note in notes] + [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row.corner] + [_text(getattr(row, column)) for column in COLUMNS[1:]]))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
# Each corner and IBB end is one series of (margin, overshoot). Its crossing
# is taken between the failing variant of highest margin and the variant of
# next higher margin, linearly, so that every variant of the series above it
# meets the limit. The bound is the highest crossing of any series.

@dataclass(frozen=True)
class Crossing:
    corner: str
    end:    str
    margin: float      # nan where no variant of the series misses
    below:  tuple      # (margin, overshoot) of the worst miss
    above:  tuple      # (margin, overshoot) of the next variant up


@dataclass(frozen=True)
class Bound:
    margin:    float
    spread:    float   # highest less lowest crossing
    corner:    str
    end:       str
    crossings: tuple
    least:     float   # least margin of the table


def crossing(corner, end, points, limit):
    """Crossing of one series of (margin, overshoot) points over limit."""
    points = sorted(points)
    if not points:
        raise OvershootError(f"{corner} {end}: no variant")
    for margin, overshoot in points:
        if not (math.isfinite(margin) and math.isfinite(overshoot)):
            raise OvershootError(f"{corner} {end}: margin {margin!r} with overshoot {overshoot!r}")
    misses = [point for point in points if point[1] > limit]
    if not misses:
        return Crossing(corner, end, math.nan, (), ())
    worst = max(misses)
    higher = [point for point in points if point[0] > worst[0]]
    if not higher:
        raise OvershootError(f"{corner} {end}: the overshoot of {worst[1]:.4g} passes {limit:g} at the "
                             f"highest margin of the table ({worst[0]:.2f} deg), which bounds nothing")
    above = min(higher)
    share = (worst[1] - limit) / (worst[1] - above[1])
    return Crossing(corner, end, worst[0] + share * (above[0] - worst[0]), worst, above)


def bound(points, limits):
    """The bound over (corner, end, margin, overshoot) points, limits by end."""
    series = {}
    for corner, end, margin, overshoot in points:
        if end not in limits:
            raise OvershootError(f"{corner}: no limit for the {end} end")
        series.setdefault((corner, end), []).append((margin, overshoot))
    if not series:
        raise OvershootError("no points to bound")
    found = tuple(crossing(corner, end, values, limits[end]) for (corner, end), values in series.items())
    least_margin = min(margin for values in series.values() for margin, _ in values)
    crossed = [item for item in found if not math.isnan(item.margin)]
    if not crossed:
        return Bound(least_margin, 0.0, "", "", found, least_margin)
    worst = max(crossed, key=lambda item: item.margin)
    spread = worst.margin - min(item.margin for item in crossed)
    return Bound(worst.margin, spread, worst.corner, worst.end, found, least_margin)


def bench_points(rows):
    return [(row.corner, end, getattr(row, f"pm_{end}"), getattr(row, f"overshoot_{end}"))
            for row in rows if row.corner in MODEL_CORNERS for end in ENDS]


def sizing_points(rows):
    return [(row.corner, end, row.pm_sizing, getattr(row, f"overshoot_{end}"))
            for row in rows if row.corner in MODEL_CORNERS for end in ENDS]


def read_limits(config=LIMIT_CONFIG):
    """The max of the cm_overshoot_END rows of a configuration and its includes."""
    from . import bench

    try:
        documents = bench._documents(Path(config), {}, frozenset())
    except bench.BenchError as error:
        raise OvershootError(str(error)) from None
    limits = {}
    for document in documents:
        for spec in document.get("spec", []):
            for end in ENDS:
                if isinstance(spec, dict) and spec.get("name") == f"cm_overshoot_{end}":
                    value = spec.get("max")
                    if isinstance(value, bool) or not isinstance(value, (int, float)):
                        raise OvershootError(f"{config}: cm_overshoot_{end} has no max")
                    limits[end] = float(value)
    for end in ENDS:
        if end not in limits:
            raise OvershootError(f"{config}: no cm_overshoot_{end} row")
    return limits


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# The error pair alone changes, through section.compensate as the sizing
# calls it, so the filter's own devices and capacitors stay as sized.

def sized_crossings(block):
    """The crossing that each section's error pair was sized for."""
    from . import section, size

    found = []
    for sizes in block.sections:
        matches = [unity for unity in size.UNITIES if section.compensate(sizes, unity=unity) == sizes]
        if not matches:
            raise OvershootError(f"{sizes.name}: the error pair matches no crossing of the sizing "
                                 f"({', '.join(f'{unity / 1e6:g}' for unity in size.UNITIES)} MHz)")
        found.append(matches[0])
    return tuple(found)


def variant(block, crossings, factor):
    from . import section

    try:
        sections = tuple(section.compensate(sizes, unity=unity * factor)
                         for sizes, unity in zip(block.sections, crossings))
    except ValueError as error:
        raise OvershootError(f"x{factor:g}: {error}") from None
    return replace(block, sections=sections)


def name_of(factor):
    return f"x{factor:.2f}"


def write_variant(folder, block):
    """The variant's netlist through xschem, as the views are written, and its tran deck."""
    from . import benches, views

    try:
        views.write_block(folder, block)
    except (RuntimeError, ValueError, OSError) as error:
        raise OvershootError(f"{folder}: {error}") from None
    decks = Path(folder) / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    text = benches.environment().get_template(f"lf4_{BENCH}.sp.j2").render(benches.lf4_context(block, flat=False))
    (decks / f"{BENCH}.sp").write_text(text)


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

def model_options(wiring):
    """Keyword arguments of the loop model; wiring needs a cm_model that takes it."""
    from . import cm_model

    if not wiring:
        return {}
    for function in (cm_model.loop, cm_model.margins):
        if "wiring" not in inspect.signature(function).parameters:
            raise OvershootError(f"--wiring: cm_model.{function.__name__} has no wiring argument")
    return {"wiring": True}


def section_options(options, sizes):
    """The model's keyword arguments for one section, the wiring drawn for it."""
    if not options.get("wiring"):
        return options
    from .size import drawn_wiring

    return dict(options, wiring=drawn_wiring(sizes))


def bench_levels(block):
    """(end, IBA, IBB) of the tran bench's ends and the input DC before and after its step."""
    from . import balance, benches

    context = benches.lf4_context(block, flat=False)
    try:
        ends = [(end["name"], balance.number(end["iba"]), balance.number(end["ibb"])) for end in context["ends"]]
        levels = (0.0, balance.number(context["tran"]["i_cm"]))
    except balance.BalanceError as error:
        raise OvershootError(f"tran bench context: {error}") from None
    if tuple(name for name, _, _ in ends) != ENDS:
        raise OvershootError(f"tran bench ends {', '.join(name for name, _, _ in ends)}, not {', '.join(ENDS)}")
    return ends, levels


def model_figures(block, corner, options):
    """Margins of one variant at one corner, as the Row's model columns, and
    the reasons of every section that the model cannot bias at the bench."""
    from . import cm_loop, cm_model

    ends, levels = bench_levels(block)
    pins = cm_loop.block_pins(block)
    figures, everywhere, unbiased, notes = {}, {"pm": [], "gm": []}, set(), []
    for end, iba, ibb in ends:
        for k, sizes in enumerate(block.sections):
            try:
                loops = [cm_model.loop(sizes, corner, iba, ibb, idc, block.bias, **section_options(options, sizes))
                         for idc in levels]
            except cm_model.CmModelError as error:
                # section 1 is the one that the bench reads, so it must be biased
                if k == 0:
                    raise OvershootError(f"{corner}, {end} end: {error}") from None
                unbiased.add(k)
                notes.append(f"{sizes.name} at {corner}, {end} end: {error}")
                continue
            phase = least(item.phase_deg for item in loops)
            gain = least(item.gain_db for item in loops)
            if k == 0:
                figures[f"pm_{end}"], figures[f"gm_{end}"] = phase, gain
            everywhere["pm"].append(phase)
            everywhere["gm"].append(gain)
    figures["pm_sections"], figures["gm_sections"] = least(everywhere["pm"]), least(everywhere["gm"])
    figures["unbiased"] = float(len(unbiased))
    try:
        held = [cm_model.margins(sizes, corner, block.bias, pins, **section_options(options, sizes))
                for sizes in block.sections]
    except cm_model.CmModelError as error:
        raise OvershootError(f"{corner}: {error}") from None
    figures["pm_sizing"] = least(item.phase_deg for item in held)
    figures["gm_sizing"] = least(item.gain_db for item in held)
    return figures, notes


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    factor:  float
    corner:  str
    config:  str
    folder:  Path      # the variant's netlist and decks
    out:     Path      # this run's own folder

    def command(self):
        return ("signoff", "sim", self.config, BENCH,
                "-D", f"netlist={self.folder / 'lf4.spice'}", "-D", f"benches={self.folder / 'benches'}",
                "-j", "1", "--out", str(self.out), "--corner", self.corner, "--samples", "0", "--seed", "0")


def verdict(returncode, output):
    """Rows other than the overshoot rows that signoff could not judge, as
    (row, reason); a call that failed, or left an overshoot row unjudged, raises.

    signoff exits 1 when a row is missed or not measured. Other rows of the
    bench (the start-up drift) do not bear on the overshoot, so they are
    noted rather than voiding the run.
    """
    from . import bench

    lines = output.splitlines()
    unjudged = [match for match in (re.match(r"row (\S+), not measured: (.*)", line) for line in lines) if match]
    faults = [line for line in lines if line.startswith(f"{BENCH} ") and ": " in line
              and not bench.SUMMARY.fullmatch(line.split(": ", 1)[1])]
    faults += [match[0] for match in unjudged if match[1] in ROWS]
    if returncode not in (0, 1) or faults:
        said = next(iter(faults), None) or next((line for line in reversed(lines) if line.strip()), "no output")
        raise OvershootError(f"signoff sim {BENCH} failed (exit {returncode}): {said.strip()}")
    return [(match[1], match[2]) for match in unjudged]


def read_run(job, returncode, output):
    """cm_overshoot_low and _high of a finished signoff sim call, and the
    rows that it could not judge."""
    from . import bench

    try:
        configuration = bench.read_configuration(job.config)
        unjudged = verdict(returncode, output)
        call = bench.Call(BENCH, 0, (job.corner,), job.out, job.out / CALL_LOG, job.command())
        plain, drawn = bench.read_call(call, configuration.benches[BENCH], configuration.corners)
        if drawn or len(plain) != 1 or plain[0].corner != job.corner or plain[0].conditions:
            raise OvershootError(f"{job.out}: not one plain run at {job.corner}")
        return tuple(plain[0].value(row) for row in ROWS), unjudged
    except (bench.BenchError, bench.RunError, OvershootError) as error:
        raise OvershootError(f"{name_of(job.factor)} at {job.corner}: {error}") from None


def inputs_digest(job):
    """Digest of the variant's netlist and deck, so that a reused run is the same run."""
    digest = hashlib.sha256()
    for path in (job.folder / "lf4.spice", job.folder / "benches" / f"{BENCH}.sp"):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def call_text(job, returncode, output):
    return f"$ {shlex.join(job.command())}\n# inputs {inputs_digest(job)}\n# exit {returncode}\n{output}"


def reused(job):
    """(returncode, output) of a finished call of the same command on the same inputs, or None."""
    path = job.out / CALL_LOG
    if not path.is_file():
        return None
    lines = path.read_text(errors="replace").splitlines(keepends=True)
    if len(lines) < 3 or lines[0].rstrip("\n") != f"$ {shlex.join(job.command())}" \
            or lines[1].rstrip("\n") != f"# inputs {inputs_digest(job)}":
        return None
    match = re.fullmatch(r"# exit (-?\d+)\n?", lines[2])
    if not match:
        return None
    return int(match[1]), "".join(lines[3:])


def run_job(job, reuse=False, timeout=TIMEOUT):
    if reuse:
        found = reused(job)
        if found is not None:
            return read_run(job, *found), None
    job.out.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    # own session, so that a time-out ends signoff and its ngspice together
    process = subprocess.Popen(job.command(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=environment, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise OvershootError(f"{name_of(job.factor)} at {job.corner}: no result after {timeout:.0f} s") from None
    seconds = time.perf_counter() - start
    job.out.mkdir(parents=True, exist_ok=True)
    (job.out / CALL_LOG).write_text(call_text(job, process.returncode, output))
    return read_run(job, process.returncode, output), seconds


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def _figure(value, digits=1):
    return "n/a" if math.isnan(value) else f"{value:.{digits}f}"


def _simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def render(rows, heading, limits, notes=()):
    """doc/overshoot.rst from the rows."""
    on_bench = bound(bench_points(rows), limits)
    on_sizing = bound(sizing_points(rows), limits)
    out = [f".. {line}" for line in heading] + [""]
    out += ["The table below gives, for every variant of the sized block whose common-mode loops are "
            "re-compensated at the sized crossing times the factor, the loop model's margins and the "
            "first section's common-mode overshoot after the tran bench's input step. Section 1's "
            "margins are taken at the bench's ratio-held IBB ends, the lesser of no input DC and full "
            "input DC. The least over the sections is taken at the same points, leaving out the sections "
            "that the model cannot bias there (counted as unbiased), and the sizing's figure "
            "over every section and every point of the loop-gain bench, as the sizing holds it. "
            + (f"Both overshoot rows allow at most {limits['low']:g}." if limits["low"] == limits["high"] else
               f"The overshoot rows allow at most {limits['low']:g} (low end) and {limits['high']:g} (high end)."),
            ""]
    header = ["Corner", "Factor", "S1 crossing MHz", "PM low", "GM low", "PM high", "GM high",
              "PM sections", "Unbiased", "PM sizing", "GM sizing", "Overshoot low", "Overshoot high"]
    lines = [[row.corner, f"{row.factor:.2f}", f"{row.crossing_mhz:.1f}",
              _figure(row.pm_low), _figure(row.gm_low), _figure(row.pm_high), _figure(row.gm_high),
              _figure(row.pm_sections), _figure(row.unbiased, 0), _figure(row.pm_sizing), _figure(row.gm_sizing),
              f"{row.overshoot_low:.4f}", f"{row.overshoot_high:.4f}"]
             for row in sorted(rows, key=lambda row: (list(CONFIGS).index(row.corner), row.factor))]
    out += _simple_table(header, lines) + [""]
    if notes:
        out += ["The notes below list what the study left out, with the reason and the variants.", ""]
        out += [f"- {note}" for note in notes] + [""]

    out += ["Each series of one corner and one IBB end crosses the row between the failing variant of "
            "highest margin and the next variant up, found linearly. The bound is the highest crossing, "
            "so every variant of every series above it meets the row. The crossing corners bound nothing "
            "because the model has no tables there.", ""]
    header = ["Margin", "Corner", "End", "Crossing deg", "Miss (deg, overshoot)", "Met (deg, overshoot)"]
    lines = []
    for title, found in (("section 1 at the bench", on_bench), ("sizing's figure", on_sizing)):
        for item in found.crossings:
            missed = "n/a" if not item.below else f"{item.below[0]:.1f}, {item.below[1]:.4f}"
            met = "n/a" if not item.above else f"{item.above[0]:.1f}, {item.above[1]:.4f}"
            lines.append([title, item.corner, item.end, "met" if not item.below else _figure(item.margin),
                          missed, met])
    out += _simple_table(header, lines) + [""]

    for title, found in (("Bound on section 1's margin at the bench's ends", on_bench),
                         ("Bound on the sizing's figure", on_sizing)):
        if found.corner:
            ranges = []
            for end in ENDS:
                margins = [item.margin for item in found.crossings if item.end == end and item.below]
                if margins:
                    ranges.append(f"{end} end {min(margins):.1f} to {max(margins):.1f} deg over "
                                  f"{len(margins)} of {sum(item.end == end for item in found.crossings)} corners")
            out.append(f"- {title}: {found.margin:.1f} deg, set at {found.corner} ({found.end} end). "
                       f"The crossings spread over {found.spread:.1f} deg ({', '.join(ranges)}).")
        else:
            out.append(f"- {title}: no variant misses, so the row holds from the table's least margin, "
                       f"{found.least:.1f} deg.")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parser():
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.overshoot",
                                     description="Run the lf4 tran bench on variants whose common-mode loops are "
                                                 "re-compensated, beside the loop model's margins, and write "
                                                 "the table and the phase-margin bound.")
    parser.add_argument("--sizes", default=SIZES, help=f"sizes record of the block (default {SIZES})")
    parser.add_argument("--corners", default=",".join(CONFIGS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"signoff sim calls at once (default {JOBS})")
    parser.add_argument("--out", default=OUT, help=f"folder of the variants and runs (default {OUT})")
    parser.add_argument("--table", default=TABLE, help=f"table written (default {TABLE})")
    parser.add_argument("--csv", default=CSV, help=f"figures written (default {CSV})")
    parser.add_argument("--wiring", action="store_true", help="the loop model with its wiring estimate")
    parser.add_argument("--reuse", action="store_true",
                        help="take a finished run of the same command on the same netlist and deck")
    parser.add_argument("--from-csv", dest="from_csv", help="render the table from this CSV and run nothing")
    return parser


def _corners(text):
    names = tuple(dict.fromkeys(name.strip() for name in text.split(",")))
    for name in names:
        if name not in CONFIGS:
            raise OvershootError(f"--corners: unknown corner {name!r} ({', '.join(CONFIGS)})")
    return names


def study(arguments, progress=print):
    from . import bench, record

    if not Path(LIMIT_CONFIG).is_file():
        raise OvershootError(f"no {LIMIT_CONFIG}; run from the project's root")
    if arguments.jobs < 1:
        raise OvershootError(f"--jobs: {arguments.jobs} is below 1")
    corners = _corners(arguments.corners)
    limits = read_limits()
    options = model_options(arguments.wiring)
    try:
        block = record.read(arguments.sizes)[0]
    except record.RecordError as error:
        raise OvershootError(str(error)) from None
    commit = bench.working_tree()
    crossings = sized_crossings(block)
    out = Path(arguments.out)

    # variants and their decks
    variants = {}
    for factor in FACTORS:
        variants[factor] = variant(block, crossings, factor)
        write_variant(out / name_of(factor), variants[factor])
    jobs = [Job(factor, corner, CONFIGS[corner], out / name_of(factor), out / "runs" / f"{name_of(factor)}_{corner}")
            for factor in FACTORS for corner in corners]

    # runs in the background while the model is read
    start, notes = time.perf_counter(), {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(run_job, job, arguments.reuse) for job in jobs}
        try:
            model = {(factor, corner): model_figures(variants[factor], corner, options)
                     for factor in FACTORS for corner in corners if corner in MODEL_CORNERS}
            for factor, corner in list(model):
                figures, said = model[factor, corner]
                model[factor, corner] = figures
                for note in said:
                    notes.setdefault(note, []).append(name_of(factor))
        except OvershootError:
            pool.shutdown(cancel_futures=True)
            raise
        found, failures, unjudged, reuses = {}, [], {}, 0
        for job, future in futures.items():
            try:
                (values, rows), seconds = future.result()
            except OvershootError as error:
                failures.append(str(error))
                progress(f"overshoot: {error}")
                continue
            found[job] = values
            reuses += seconds is None
            for row, reason in rows:
                unjudged.setdefault((row, job.corner), [reason, []])[1].append(name_of(job.factor))
            progress(f"overshoot: {name_of(job.factor)} at {job.corner}: low {values[0]:.4f}, "
                     f"high {values[1]:.4f} ({'reused' if seconds is None else f'{seconds:.0f} s'})")
    if failures:
        raise OvershootError(f"{len(failures)} of {len(jobs)} runs failed; first: {failures[0]}")
    wall = time.perf_counter() - start

    rows = []
    for job in jobs:
        low, high = found[job]
        figures = model.get((job.factor, job.corner), dict.fromkeys(MODEL_COLUMNS, math.nan))
        rows.append(Row(job.corner, job.factor, crossings[0] * job.factor / 1e6, **figures,
                        overshoot_low=low, overshoot_high=high))
    heading = [f"Generated by {GENERATOR} (python3 -m {GENERATOR}) from {arguments.sizes} at commit {commit}. "
               "Do not edit.",
               f"{len(jobs)} runs of the lf4 {BENCH} bench through signoff sim on the schematic"
               f"{f' ({reuses} taken from earlier calls in {out})' if reuses else ''}, "
               f"{arguments.jobs} at once, {wall / 60:.1f} min wall; loop model"
               f"{' with its wiring estimate' if options else ''} on the device tables."]
    notes = [f"{note} ({', '.join(factors)})" for note, factors in notes.items()]
    notes += [f"signoff left {row} unjudged at {corner}, which bears on no overshoot row: {reason} "
              f"({', '.join(factors)})" for (row, corner), (reason, factors) in unjudged.items()]
    write_csv(rows, arguments.csv, heading, notes)
    Path(arguments.table).write_text(render(rows, heading, limits, notes))
    return rows


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.from_csv:
            rows = read_csv(arguments.from_csv)
            heading, notes = read_comments(arguments.from_csv)
            Path(arguments.table).write_text(render(rows, heading, read_limits(), notes))
        else:
            rows = study(arguments)
        limits = read_limits()
        for title, found in (("section 1 at the bench", bound(bench_points(rows), limits)),
                             ("sizing's figure", bound(sizing_points(rows), limits))):
            print(f"overshoot: bound on {title}: {found.margin:.1f} deg"
                  + (f" at {found.corner} {found.end}, spread {found.spread:.1f} deg" if found.corner
                     else ", no miss in the table"))
    except OvershootError as error:
        print(f"overshoot: {error}", file=sys.stderr)
        return 1
    print(f"overshoot: wrote {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
