# ============================================================================
# bench.py  Testbenches of a sized block run through signoff sim
# ============================================================================

import csv
import dataclasses
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, record
from .common import Parser, RequestError, whole

GENERATOR = "bidpoly.bench"
OUT = "bench"
TYPICAL_PROCESS = "tt"

RESPONSE_BENCH = "fc50"
RESPONSE_STEM = "ac"
MISMATCH_FIGURE = "irr_min_db"
TUNING_BENCH = "tuning"
TUNING_POINT = re.compile(r"ibb_p(\d+)_ua")
BOTH_EDGES = 2

PLOTS = {
    "response": "response.png",
    "irr":      "irr.png",
    "mismatch": "irr_mc.png",
    "tuning":   "fc_ibb.png",
}
TABLE_COLUMNS = ("bench", "figure", "corner", "sample", "value")
SHOWN_FIGURES = ("fc_mhz", "bw_mhz", "irr_min_db")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
SUMMARY = re.compile(r"\w+=[^,]+(?:, \w+=[^,]+)*")


class BenchError(RequestError):
    """A request refused before anything runs, with a one-line message."""


class RunError(Exception):
    """A run, a result or a plot that failed, with a one-line message."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Configuration:
    path:      Path
    variables: dict
    corners:   tuple
    typical:   str
    benches:   dict
    sampled:   frozenset


def _load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no such configuration (run from the project's root)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: garbled TOML: {error}") from None


def expand(text, variables):
    def replace(match):
        name = match[1] or match[2]
        if name in variables:
            return str(variables[name])
        return os.environ.get(name, match[0])

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def _documents(path, variables, seen):
    if path in seen:
        raise BenchError(f"{path}: included twice")
    document = _load_toml(path)
    variables = {**variables, **document.get("vars", {})}
    included = document.get("include", [])
    included = [included] if isinstance(included, str) else included
    documents = [document]
    for name in included:
        documents += _documents(Path(expand(str(name), variables)), variables, seen | {path})
    return documents


def _entries(path, document, key):
    entries = document.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BenchError(f"{path}: {key} must be an array of tables ([[{key}]])")
    return entries


def read_configuration(path):
    """The corners, benches and sampled benches of a signoff configuration and its includes."""
    path = Path(path)
    documents = _documents(path, {}, frozenset())
    variables, corners, benches, specs = {}, [], {}, []
    for document in documents:
        variables.update(document.get("vars", {}))
        corners += _entries(path, document, "corner")
        specs += _entries(path, document, "spec")
        for entry in _entries(path, document, "bench"):
            if "name" not in entry:
                raise BenchError(f"{path}: a [[bench]] has no name")
            benches[entry["name"]] = entry

    names = tuple(str(corner.get("name", "")) for corner in corners)
    if not names:
        raise BenchError(f"{path}: no [[corner]] entry")
    typical = next((corner["name"] for corner in corners if corner.get("process") == TYPICAL_PROCESS), "")
    sampled = frozenset(str(spec.get("figure", "")).rpartition(".")[0] for spec in specs if spec.get("samples"))
    return Configuration(path, variables, names, typical, benches, sampled)


def bench_decks(entry, variables, folder):
    """The deck files of a bench inside folder: the deck, or those that its command names."""
    folder = folder.resolve()
    if "deck" in entry:
        named = [expand(str(entry["deck"]), variables)]
    else:
        command = expand(str(entry.get("command", "")), variables).replace("\\\n", " ")
        try:
            named = shlex.split(command)
        except ValueError:
            return []
    return [Path(word) for word in named if Path(word).resolve().is_relative_to(folder)]


def present(entry, variables, folder):
    decks = bench_decks(entry, variables, folder)
    return bool(decks) and all(deck.is_file() for deck in decks)


# ----------------------------------------------------------------------------
# Request
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Call:
    bench:   str
    samples: int
    corners: tuple
    out:     Path
    log:     Path
    command: tuple


@dataclass(frozen=True)
class Request:
    folder:  Path
    block:   str
    config:  Configuration
    corners: tuple
    benches: tuple
    samples: int
    seed:    int
    jobs:    int
    out:     Path
    calls:   tuple
    commit:  str = ""


def bench_parser():
    parser = Parser(prog="bidpoly bench", allow_abbrev=False,
                    description="Run a sized block's testbenches through signoff sim at the chosen corners "
                                "and mismatch samples, and write the table of figures and the plots.")
    parser.add_argument("folder", help="block folder written by bidpoly size, e.g. build/lf4")
    parser.add_argument("--corners", help="corners, with commas between them (default: every corner)")
    parser.add_argument("--mc", default="0", help="mismatch samples at the typical corner, 0 or 2 and more")
    parser.add_argument("--seed", default="0", help="draw of the mismatch samples")
    parser.add_argument("--benches", help="benches, with commas between them (default: every one in the folder)")
    parser.add_argument("--jobs", default="4", help="cores that signoff sim uses")
    parser.add_argument("--config", help="signoff configuration (default signoff/NAME.toml)")
    return parser


def _names(text, option):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise BenchError(f"{option}: '{text}' holds an empty name")
    return tuple(dict.fromkeys(names))


def signoff_command(config, bench, folder, block, corners, samples, seed, jobs, out):
    """signoff sim on the extracted netlist once the folder holds the layout, else on the schematic."""
    view = ("-D", f"layout={folder}") if (folder / f"{block}.gds").is_file() else ("--schematic",)
    return ("signoff", "sim", str(config), bench,
            "-D", f"netlist={folder / f'{block}.spice'}", "-D", f"benches={folder / 'benches'}", *view,
            "-j", str(jobs), "--out", str(out), "--corner", ",".join(corners),
            "--samples", str(samples), "--seed", str(seed))


def bench_request(argv):
    """The checked request and its signoff sim calls; nothing runs."""
    arguments = bench_parser().parse_args(argv)
    samples = whole(arguments.mc, "--mc")
    if samples < 0:
        raise BenchError(f"--mc: {samples} is below 0")
    if samples == 1:
        raise BenchError("--mc: signoff sim draws no single sample; give 0, or 2 and more")
    seed = whole(arguments.seed, "--seed")
    if seed < 0:
        raise BenchError(f"--seed: {seed} is below 0")
    jobs = whole(arguments.jobs, "--jobs")
    if jobs < 1:
        raise BenchError(f"--jobs: {jobs} is below 1")

    # block folder
    folder = Path(arguments.folder)
    try:
        block = record.folder_block(folder).name
    except record.RecordError as error:
        raise BenchError(str(error)) from None
    if not (folder / f"{block}.spice").is_file():
        raise BenchError(f"{folder}: no netlist {block}.spice")
    decks = folder / "benches"

    # configuration and its benches in the folder
    config = read_configuration(arguments.config or Path("signoff") / f"{block}.toml")
    for name in ("netlist", "benches"):
        if name not in config.variables:
            raise BenchError(f"{config.path}: [vars] has no {name}, so the folder cannot stand in")
    variables = {**config.variables, "netlist": str(folder / f"{block}.spice"), "benches": str(decks)}
    found = tuple(name for name, entry in config.benches.items() if present(entry, variables, decks))
    if not found:
        raise BenchError(f"{folder}: no deck of any [[bench]] of {config.path} in {decks}")
    if arguments.benches is None:
        benches = found
    else:
        benches = _names(arguments.benches, "--benches")
        for name in benches:
            if name not in config.benches:
                raise BenchError(f"--benches: no bench {name} in {config.path} ({', '.join(config.benches)})")
            if name not in found:
                raise BenchError(f"--benches: bench {name} has no deck in {decks}")
        benches = tuple(name for name in found if name in benches)

    # corners and samples
    if arguments.corners is None:
        corners = config.corners
    else:
        corners = _names(arguments.corners, "--corners")
        unknown = [name for name in corners if name not in config.corners]
        if unknown:
            raise BenchError(f"--corners: unknown corner {unknown[0]} ({', '.join(config.corners)})")
    sampled = [name for name in benches if name in config.sampled]
    if samples:
        if not sampled:
            raise BenchError(f"--mc: none of {', '.join(benches)} has a [[spec]] row with samples")
        if config.typical not in corners:
            raise BenchError(f"--mc: the samples are drawn at {config.typical or 'the typical corner'}, "
                             f"which --corners leaves out")

    # one call per bench over the corners; a sampled bench runs its typical
    # corner in the call that draws the samples, so that no run is made twice
    out = folder / OUT
    calls = []
    for name in benches:
        shared = name in sampled and samples > 0
        if shared:
            where = out / f"{name}.mc"
            calls.append(Call(name, samples, (config.typical,), where, out / f"{name}.mc.log",
                              signoff_command(config.path, name, folder, block, (config.typical,),
                                              samples, seed, jobs, where)))
        rest = tuple(corner for corner in corners if not (shared and corner == config.typical))
        if rest:
            calls.append(Call(name, 0, rest, out / name, out / f"{name}.log",
                              signoff_command(config.path, name, folder, block, rest, 0, seed, jobs, out / name)))
    return Request(folder, block, config, corners, benches, samples, seed, jobs, out, tuple(calls))


def working_tree():
    """The short commit of the working tree, with +changes where it differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        reason = getattr(error, "stderr", "") or str(error)
        raise BenchError(f"git: the commit of the working tree cannot be read ({reason.strip()})") from None
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


# ----------------------------------------------------------------------------
# Runs and their figures
# ----------------------------------------------------------------------------

@dataclass
class Run:
    bench:      str
    corner:     str
    conditions: str
    seed:       int
    folder:     Path
    figures:    list = field(default_factory=list)
    sample:     int = 0

    @property
    def where(self):
        return f"{self.corner} {self.conditions}".strip()

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]

    def value(self, name):
        values = self.values(name)
        if not values:
            raise RunError(f"{self.folder}: {self.bench} printed no {name}")
        if len(values) > 1:
            raise RunError(f"{self.folder}: {self.bench} printed {name} {len(values)} times")
        if not math.isfinite(values[0]):
            raise RunError(f"{self.folder}: {self.bench} printed {name} without a finite value")
        return values[0]


def read_figures(path):
    """The 'name = number' lines of a log, in order, names in lower case; nan where no number stands."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror})") from None
    figures = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.append((match[1].lower(), _number(match[2])))
    return figures


def _number(text):
    # ngspice prints a complex value as REAL,IMAG; only a real one is taken
    real, _, imaginary = text.rstrip(",").partition(",")
    if not NUMBER.fullmatch(real) or imaginary and not (NUMBER.fullmatch(imaginary) and float(imaginary) == 0.0):
        return math.nan
    return float(real)


def parse_point(name, corners):
    """Corner, conditions and seed of a run folder that signoff named after its point."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            break
    else:
        raise RunError(f"run folder {name} names none of the corners {', '.join(corners)}")
    seed = None
    match = re.search(r"(?:^|_)sample_(\d+)$", rest)
    if match:
        seed, rest = int(match[1]), rest[:match.start()]

    # vdd_3.3 is vdd=3.3; a name may hold underscores, a value starts with a digit
    words, conditions, pending = rest.split("_") if rest else [], [], []
    for word in words:
        if re.match(r"[-+.\d]", word) and pending:
            conditions.append(f"{'_'.join(pending)}={word}")
            pending = []
        else:
            pending.append(word)
    text = " ".join(conditions) if not pending else rest
    return corner, text, seed


def log_files(entry):
    if "deck" in entry:
        return ("run.log", "post.log") if "post" in entry else ("run.log",)
    return ("command.log",)


def read_call(call, entry, corners):
    """The plain and the sampled runs of one signoff sim call, checked against what was asked."""
    top = call.out / "spec" / call.bench
    if not top.is_dir():
        raise RunError(f"signoff sim {call.bench} left no runs in {top}")
    runs = []
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        corner, conditions, seed = parse_point(folder.name, corners)
        run = Run(call.bench, corner, conditions, seed, folder)
        for name in log_files(entry):
            if not (folder / name).is_file():
                raise RunError(f"{folder}: no {name}")
            run.figures += read_figures(folder / name)
        if not run.figures:
            raise RunError(f"{folder}: {call.bench} printed no figure")
        runs.append(run)

    for corner in call.corners:
        if not any(run.corner == corner and run.seed is None for run in runs):
            raise RunError(f"signoff sim {call.bench} left no run at {corner} in {top}")
    drawn = sorted((run for run in runs if run.seed is not None), key=lambda run: (run.where, run.seed))
    if drawn and not call.samples:
        raise RunError(f"signoff sim {call.bench} left samples that were not asked for in {top}")
    if call.samples and not drawn:
        raise RunError(f"signoff sim {call.bench} left no sample in {top}")
    for where in dict.fromkeys(run.where for run in drawn):
        group = [run for run in drawn if run.where == where]
        if len(group) != call.samples:
            raise RunError(f"signoff sim {call.bench} left {len(group)} samples at {where}, "
                           f"not {call.samples}, in {top}")
        for index, run in enumerate(group, start=1):
            run.sample = index
    plain = sorted((run for run in runs if run.seed is None), key=lambda run: (run.corner, run.conditions))
    return plain, drawn


def verdict(bench, returncode, output):
    """The rows that a finished signoff sim call missed; a call that failed raises RunError."""
    lines = output.splitlines()
    missed = [match[1] for match in (re.match(r"row (\S+), missed", line) for line in lines) if match]
    if returncode == 0:
        return missed
    faults = [line for line in lines if line.startswith(f"{bench} ") and ": " in line
              and not SUMMARY.fullmatch(line.split(": ", 1)[1])]
    faults += [line for line in lines if re.match(r"row \S+, not measured", line)]
    if returncode == 1 and missed and not faults:
        return missed
    said = next(iter(faults), None) or next((line for line in reversed(lines) if line.strip()), "no output")
    raise RunError(f"signoff sim {bench} failed (exit {returncode}): {said.strip()}")


# ----------------------------------------------------------------------------
# Table of figures
# ----------------------------------------------------------------------------

def table_rows(runs):
    return [(run.bench, name, run.where, str(run.sample) if run.sample else "", value)
            for run in runs for name, value in run.figures]


def write_table(rows, folder):
    """figures.csv with every value as read, figures.md rounded to 6 digits."""
    if not rows:
        raise RunError("no figure to write")
    folder = Path(folder)
    with open(folder / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows([*row[:4], repr(float(row[4]))] for row in rows)

    texts = [[*row[:4], f"{row[4]:.6g}"] for row in rows]
    widths = [max(len(column), *(len(text[index]) for text in texts)) for index, column in enumerate(TABLE_COLUMNS)]
    lines = ["| " + " | ".join(f"{column:<{width}}" for column, width in zip(TABLE_COLUMNS, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths[:-1]) + "|" + "-" * (widths[-1] + 1) + ":|"]
    for text in texts:
        lines.append("| " + " | ".join(f"{cell:<{width}}" for cell, width in zip(text[:-1], widths[:-1]))
                     + f" | {text[-1]:>{widths[-1]}} |")
    (folder / "figures.md").write_text("\n".join(lines) + "\n")


def read_table(path):
    """The rows of a figures.csv, for checking it."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != TABLE_COLUMNS:
        raise RunError(f"{path}: header is not {','.join(TABLE_COLUMNS)}")
    return [(*row[:4], float(row[4])) for row in rows[1:]]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def negative_response(yi_b, yq_b):
    return np.abs(yi_b - 1j * yq_b) / 2.0


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8.0, 5.0))
    return pyplot, figure, axes


def _save(pyplot, figure, axes, title, label, path):
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0.0, 0.04, 1.0, 1.0))
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return Path(path)


def read_response(folder):
    try:
        return measure.read_pair(folder, RESPONSE_STEM)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None


def plot_response(folders, label, path):
    """Positive- and negative-frequency responses in dB, a pair of curves per corner."""
    pyplot, figure, axes = _figure()
    for index, (corner, folder) in enumerate(folders.items()):
        pair = read_response(folder)
        colour = f"C{index}"
        megahertz = pair.frequency / 1e6
        axes.plot(megahertz, measure.to_db(measure.positive_response(pair.yi_a, pair.yq_a)),
                  color=colour, label=f"{corner} positive")
        axes.plot(megahertz, measure.to_db(negative_response(pair.yi_b, pair.yq_b)),
                  color=colour, linestyle="--", label=f"{corner} negative")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("response (dB)")
    axes.legend(fontsize=8)
    return _save(pyplot, figure, axes, "Positive- and negative-frequency response, fc50", label, path)


def passband_irr(pair, where):
    """Frequency and IRR inside the -3 dB band of the positive response."""
    response = measure.to_db(measure.positive_response(pair.yi_a, pair.yq_a))
    edges = measure.band_edges(pair.frequency, response)
    if edges is None:
        raise RunError(f"{where}: no -3 dB edges in the positive response")
    inside = (pair.frequency >= edges[0]) & (pair.frequency <= edges[1])
    if np.count_nonzero(inside) < 2:
        raise RunError(f"{where}: fewer than two points inside the -3 dB band")
    irr = measure.irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)[inside]
    if not np.all(np.isfinite(irr)):
        raise RunError(f"{where}: IRR is not finite inside the -3 dB band")
    return pair.frequency[inside], irr


def plot_irr(folders, label, path):
    pyplot, figure, axes = _figure()
    for corner, folder in folders.items():
        frequency, irr = passband_irr(read_response(folder), folder)
        axes.plot(frequency / 1e6, irr, label=corner)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("IRR (dB)")
    axes.legend(fontsize=8)
    return _save(pyplot, figure, axes, "Image rejection over the -3 dB band, fc50", label, path)


def plot_mismatch(values, corner, label, path):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RunError(f"{path}: the histogram needs two or more finite values")
    pyplot, figure, axes = _figure()
    axes.hist(values, bins=min(20, max(5, values.size // 2)), color="C0", edgecolor="white")
    axes.set_xlabel("least IRR over the passband (dB)")
    axes.set_ylabel("samples")
    title = (f"Least IRR of fc50 over {values.size} mismatch samples at {corner}, "
             f"{values.min():.1f} to {values.max():.1f} dB")
    return _save(pyplot, figure, axes, title, label, path)


def tuning_points(run):
    """(IBB uA, fc MHz, both edges found) of each point of a tuning run."""
    indices = sorted(int(match[1]) for match in map(TUNING_POINT.fullmatch, (name for name, _ in run.figures))
                     if match)
    if len(indices) < 2:
        raise RunError(f"{run.folder}: {run.bench} printed {len(indices)} points ibb_pN_ua, not two or more")
    points = []
    for index in indices:
        ibb = run.value(f"ibb_p{index}_ua")
        edges = run.value(f"edges_p{index}")
        values = run.values(f"fc_p{index}_mhz")
        if len(values) != 1:
            raise RunError(f"{run.folder}: {run.bench} printed fc_p{index}_mhz {len(values)} times")
        points.append((ibb, values[0], edges == BOTH_EDGES))
    return points


def plot_tuning(points, label, path):
    """fc against IBB per corner; points without both band edges are drawn open and returned."""
    pyplot, figure, axes = _figure()
    axes.set_xscale("log")
    axes.set_yscale("log")
    open_points = []
    for index, (corner, found) in enumerate(points.items()):
        colour = f"C{index}"
        good = [(ibb, fc) for ibb, fc, edges in found if edges]
        bad = [(ibb, fc) for ibb, fc, edges in found if not edges]
        if good:
            axes.plot(*zip(*good), color=colour, marker="o", label=corner)
        if bad:
            shown = [(ibb, fc) for ibb, fc in bad if math.isfinite(fc)]
            if shown:
                axes.plot(*zip(*shown), color=colour, marker="o", markerfacecolor="none", linestyle="none",
                          label=f"{corner}, a band edge not found")
            open_points += [(corner, ibb, fc) for ibb, fc in bad]
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(base=10.0, subs=(1.0, 2.0, 5.0)))
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("IBB (uA)")
    axes.set_ylabel("fc (MHz)")
    axes.legend(fontsize=8)
    _save(pyplot, figure, axes, "Centre frequency over the tuning range", label, path)
    return open_points


# ----------------------------------------------------------------------------
# Command line: bidpoly bench
# ----------------------------------------------------------------------------

def _shown(values):
    chosen = [name for name in SHOWN_FIGURES if name in values] or list(values)[:3]
    return ", ".join(f"{name} {values[name]}" for name in chosen)


def progress_lines(bench, plain, drawn, seconds):
    lines = []
    for run in plain:
        values = {}
        for name, value in run.figures:
            values.setdefault(name, f"{value:.5g}")
        lines.append(f"bench: {bench} {run.where}: {len(run.figures)} figures, {_shown(values)} ({seconds:.0f} s)")
    for where in dict.fromkeys(run.where for run in drawn):
        group = [run for run in drawn if run.where == where]
        spans = {}
        for name in dict.fromkeys(name for run in group for name, _ in run.figures):
            values = [value for run in group for value in run.values(name)]
            spans[name] = f"{min(values):.5g} to {max(values):.5g}"
        lines.append(f"bench: {bench} {where}, {len(group)} samples: {_shown(spans)} ({seconds:.0f} s)")
    return lines


def run_call(call, config, progress):
    call.out.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    done = subprocess.run(call.command, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    call.log.write_text(f"$ {shlex.join(call.command)}\n{done.stdout}{done.stderr}")
    missed = verdict(call.bench, done.returncode, done.stdout + done.stderr)
    plain, drawn = read_call(call, config.benches[call.bench], config.corners)
    for line in progress_lines(call.bench, plain, drawn, seconds):
        progress(line)
    return plain, drawn, missed, seconds, done.returncode


def draw(request, nominal, sampled, label, progress):
    """The plots that the benches run allow; every plot that a bench asks for must be drawn."""
    out, drawn, left = request.out, [], []
    response = {run.corner: run.folder for run in nominal
                if run.bench == RESPONSE_BENCH and not run.conditions}
    if RESPONSE_BENCH in request.benches:
        missing = [corner for corner in request.corners if corner not in response]
        if missing:
            raise RunError(f"{RESPONSE_BENCH} has no plain run at {missing[0]} for the response plots")
        folders = {corner: response[corner] for corner in request.corners}
        drawn.append(plot_response(folders, label, out / PLOTS["response"]))
        drawn.append(plot_irr(folders, label, out / PLOTS["irr"]))
    else:
        left.append(f"{PLOTS['response']} and {PLOTS['irr']} not drawn: {RESPONSE_BENCH} was not run")

    if request.samples:
        values = [run.value(MISMATCH_FIGURE) for run in sampled if run.bench == RESPONSE_BENCH]
        if RESPONSE_BENCH in request.benches and RESPONSE_BENCH in request.config.sampled:
            if len(values) != request.samples:
                raise RunError(f"{RESPONSE_BENCH} gave {len(values)} values of {MISMATCH_FIGURE}, "
                               f"not {request.samples}")
            drawn.append(plot_mismatch(values, request.config.typical, label, out / PLOTS["mismatch"]))
        else:
            left.append(f"{PLOTS['mismatch']} not drawn: {RESPONSE_BENCH} drew no mismatch samples")

    if TUNING_BENCH in request.benches:
        runs = {run.corner: run for run in nominal if run.bench == TUNING_BENCH and not run.conditions}
        missing = [corner for corner in request.corners if corner not in runs]
        if missing:
            raise RunError(f"{TUNING_BENCH} has no plain run at {missing[0]} for the tuning plot")
        points = {corner: tuning_points(runs[corner]) for corner in request.corners}
        open_points = plot_tuning(points, label, out / PLOTS["tuning"])
        drawn.append(out / PLOTS["tuning"])
        for corner, ibb, fc in open_points:
            shown = "drawn open" if math.isfinite(fc) else "left out, fc has no value"
            left.append(f"{PLOTS['tuning']}: {corner} at IBB {ibb:g} uA lacks a band edge, {shown}")
    else:
        left.append(f"{PLOTS['tuning']} not drawn: {TUNING_BENCH} was not run")

    for line in left:
        progress(f"bench: {line}")
    return drawn, left


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, float):
        return f"{value:.1f}"
    return str(value)


def write_record(request, calls, missed, drawn, left, date, seconds):
    run = [("block", request.block), ("folder", str(request.folder)), ("config", str(request.config.path)),
           ("corners", request.corners), ("benches", request.benches), ("samples", request.samples),
           ("sample_corner", request.config.typical if request.samples else ""), ("seed", request.seed),
           ("jobs", request.jobs), ("commit", request.commit), ("date", date), ("seconds", seconds),
           ("missed", missed), ("plots", [path.name for path in drawn]), ("notes", left)]
    lines = [f"# Written by {GENERATOR} (bidpoly bench).", "", "[run]"]
    width = max(len(key) for key, _ in run)
    lines += [f"{key:<{width}} = {_toml(value)}" for key, value in run]
    for call, code, call_seconds in calls:
        rows = [("bench", call.bench), ("samples", call.samples), ("corners", call.corners),
                ("out", str(call.out)), ("log", str(call.log)), ("exit", code), ("seconds", call_seconds),
                ("command", shlex.join(call.command))]
        width = max(len(key) for key, _ in rows)
        lines += ["", "[[call]]"] + [f"{key:<{width}} = {_toml(value)}" for key, value in rows]
    (request.out / "run.toml").write_text("\n".join(lines) + "\n")


def run_label(request):
    samples = f"{request.samples} mismatch samples at {request.config.typical}" if request.samples \
        else "no mismatch samples"
    return f"{request.block} in {request.folder}, seed {request.seed}, {samples}, commit {request.commit}"


def run(request, progress=print):
    """Run the calls, then write the table, the record and the plots; the missed rows are returned."""
    start = time.perf_counter()
    date = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    if request.out.is_dir():
        shutil.rmtree(request.out)
    request.out.mkdir(parents=True)

    nominal, sampled, finished, missed = [], [], [], []
    for call in request.calls:
        where = ",".join(call.corners) + (f", {call.samples} samples" if call.samples else "")
        progress(f"bench: signoff sim {call.bench} at {where}")
        plain, drawn, rows, seconds, code = run_call(call, request.config, progress)
        nominal += plain
        sampled += drawn
        finished.append((call, code, seconds))
        missed += [f"{row} ({call.bench})" for row in rows]

    benches = {name: index for index, name in enumerate(request.benches)}
    corners = {name: index for index, name in enumerate(request.corners)}
    nominal.sort(key=lambda run: (benches[run.bench], corners[run.corner], run.conditions))
    write_table(table_rows(nominal + sampled), request.out)
    drawn, left = draw(request, nominal, sampled, run_label(request), progress)
    write_record(request, finished, missed, drawn, left, date, time.perf_counter() - start)
    return missed, drawn


def bench_main(argv=None):
    try:
        request = bench_request(argv)
        if shutil.which("signoff") is None:
            raise BenchError("signoff: no such command on PATH")
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            raise BenchError("matplotlib is not installed, and the plots need it") from None
        request = dataclasses.replace(request, commit=working_tree())
    except RequestError as error:
        print(f"bidpoly bench: {error}", file=sys.stderr)
        return 2

    try:
        missed, drawn = run(request)
    except (RunError, measure.MeasureError) as error:
        print(f"bidpoly bench: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"bidpoly bench: {getattr(error, 'filename', '') or ''} {error.strerror or error}".strip(),
              file=sys.stderr)
        return 1
    print(f"bench: wrote {request.out}: figures.md, figures.csv, run.toml, "
          f"{', '.join(path.name for path in drawn) or 'no plot'}")
    if missed:
        print(f"bidpoly bench: rows missed: {', '.join(missed)}; see the tables in {request.out}", file=sys.stderr)
        return 1
    return 0
