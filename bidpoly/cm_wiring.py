# ============================================================================
# cm_wiring.py  Loop model with drawn wiring against extracted benches
# ============================================================================

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cm_model
from .bench import RunError, verdict

GENERATOR = "bidpoly.cm_wiring"
CONFIG = Path("signoff/sections.toml")
CORNERS = ("typ", "slow", "fast")
RUNS = Path("build/cm_wiring")
TABLE = Path("doc/cm_wiring.rst")
CASES = Path("tests/cases/cm_wiring")
SIZES = Path("build/lf4/sizes.toml")
DECKS = Path("benches/sections")

# model against the extracted bench, at every point
TOLERANCE = {"pm": 2.0, "gm": 1.0, "fu": 0.10}     # deg, dB, share

# ngspice runs at once, one thread each
WORKERS = 3


class WiringTableError(ValueError):
    """A run or a table that cannot be read, with a one-line message."""


# ----------------------------------------------------------------------------
# Benches of the section cells
# ----------------------------------------------------------------------------

def benches(config=CONFIG):
    """{bench: cell} of the cm_loop benches in the sections configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WiringTableError(f"{config}: cannot read ({error})") from None
    found = {entry["name"]: entry["cell"] for entry in data.get("bench", [])
             if entry.get("name", "").startswith("cm_loop_") and "cell" in entry}
    if not found:
        raise WiringTableError(f"{config}: no cm_loop bench")
    return found


@dataclass(frozen=True)
class Cell:
    """A variant cell with the pin currents and masters that its bench holds."""

    sizes:  object
    pins:   object = None
    bias:   object = None


def cells(path=None):
    """{cell: Cell} of the variant cells, the lf4 sections from the sizes file
    at path (by default the size command's), at the block's own currents."""
    from . import cm_loop
    from .layout import section as drawn

    block = drawn.lf4_block(path)
    found = {}
    for sizes in drawn.variants(path):
        if sizes.place == "single":
            found[sizes.name] = Cell(sizes)
        else:
            found[sizes.name] = Cell(sizes, cm_loop.block_pins(block), block.bias)
    return found


def tree():
    """Commit of the working tree, marked when it holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        raise WiringTableError("git rev-parse failed: not a work tree")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


# ----------------------------------------------------------------------------
# Running the benches on the extracted cells
# ----------------------------------------------------------------------------

def run_one(bench, corner, folder, config):
    out = Path(folder) / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    (Path(folder) / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)

    # a cell that misses its margin rows still gives its figures
    try:
        return verdict(bench, done.returncode, done.stdout + done.stderr)
    except RunError:
        raise WiringTableError(f"{' '.join(command)} failed (exit {done.returncode}); "
                               f"see {folder}/{bench}_{corner}.log") from None


def check_decks(sizes=SIZES, decks=DECKS):
    """Refuse committed benches that the sizes file would not render."""
    import tempfile

    from . import cm_loop
    from .record import RecordError

    with tempfile.TemporaryDirectory() as scratch:
        try:
            rendered = cm_loop.render_variants(scratch, sizes)
        except (RecordError, OSError, ValueError) as error:
            raise WiringTableError(f"{sizes}: cannot render the benches ({error})") from None
        for deck in rendered:
            committed = Path(decks) / deck.name
            if not committed.is_file() or committed.read_text() != deck.read_text():
                raise WiringTableError(f"{committed} is not the bench of {sizes}; "
                                       f"make sections-views renders it")


def run(folder=RUNS, config=CONFIG, corners=CORNERS, sizes=SIZES):
    """Every cm_loop bench of the configuration at every corner, extracted.
    The sizes file is kept with the runs, so that the table reads the cells
    that were run."""
    folder = Path(folder)
    check_decks(sizes)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(sizes, folder / "sizes.toml")
    stamp = tree()
    jobs = [(bench, corner) for bench in benches(config) for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_one, bench, corner, folder, config) for bench, corner in jobs]
    failed = [str(future.exception()) for future in futures if future.exception()]
    if failed:
        raise WiringTableError(f"{len(failed)} of {len(jobs)} runs failed, first: {failed[0]}")
    (folder / "tree.txt").write_text(f"{stamp}\n")
    return stamp


def run_folder(folder, bench, corner):
    return Path(folder) / f"{bench}_{corner}" / "spec" / bench / corner


def read_tree(folder):
    path = Path(folder) / "tree.txt"
    try:
        stamp = path.read_text().strip()
    except OSError:
        raise WiringTableError(f"{path}: no record of the tree that ran the benches") from None
    if not stamp:
        raise WiringTableError(f"{path}: empty")
    return stamp


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def read_report(path):
    """{point: (fu Hz, PM deg, GM dB)} of path I from a cm_loop report.

    A report saved under tests/cases starts with a line naming its run,
    which is skipped.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringTableError(f"{path}: cannot read ({error.strerror})") from None
    if lines and lines[0].startswith("# Generated by"):
        lines = lines[1:]
    if not lines or lines[0].split()[:2] != ["point", "path"]:
        raise WiringTableError(f"{path}: no cm_loop report header")
    rows = {}
    for line in lines[1:]:
        words = line.split()
        if "=" in words:
            continue
        try:
            point, tag, _, fu, pm, gm = words
            values = (float(fu) * 1e6, float(pm), float(gm))
        except ValueError:
            raise WiringTableError(f"{path}: cannot read {line!r}") from None
        if tag == "I":
            rows[point] = values
    if not rows:
        raise WiringTableError(f"{path}: no point of path I")
    return rows


def misses(model, bench):
    """What exceeds the tolerance, from (fu, PM, GM) of the model and the bench."""
    fu, pm, gm = model
    fu_bench, pm_bench, gm_bench = bench
    found = []
    if abs(pm - pm_bench) > TOLERANCE["pm"]:
        found.append(f"PM {pm:.2f} against {pm_bench:.2f} deg")
    if abs(gm - gm_bench) > TOLERANCE["gm"]:
        found.append(f"GM {gm:.2f} against {gm_bench:.2f} dB")
    if abs(fu / fu_bench - 1) > TOLERANCE["fu"]:
        found.append(f"fu {fu / 1e6:.2f} against {fu_bench / 1e6:.2f} MHz")
    return found


def compare(cell, corner, measured, wiring):
    """(point, model (fu, PM, GM), bench (fu, PM, GM)) of every point of the bench."""
    rows = []
    sizes = cell.sizes
    points = cm_model.points(sizes, cell.pins)
    if [name for name, *_ in points] != list(measured):
        raise WiringTableError(f"{sizes.name} at {corner}: the bench's points "
                               f"{', '.join(measured)} are not the model's")
    for name, iba, ibb, idc in points:
        loop = cm_model.loop(sizes, corner, iba, ibb, idc, cell.bias, wiring=wiring)
        rows.append((name, (loop.unity_hz, loop.phase_deg, loop.gain_db), measured[name]))
    return rows


def worst(rows):
    """Largest error of PM (deg), GM (dB) and fu (share), signed, with its point."""
    found = {}
    for key, index in (("pm", 1), ("gm", 2)):
        found[key] = max(((model[index] - bench[index], name) for name, model, bench in rows),
                         key=lambda item: abs(item[0]))
    found["fu"] = max(((model[0] / bench[0] - 1, name) for name, model, bench in rows),
                      key=lambda item: abs(item[0]))
    return found


def least(rows):
    """Least PM and GM over the points, as (model, bench) each: the figures
    that the sizing and the margin rows hold."""
    return ((min(model[1] for _, model, _ in rows), min(bench[1] for _, _, bench in rows)),
            (min(model[2] for _, model, _ in rows), min(bench[2] for _, _, bench in rows)))


def highest(leasts):
    """Lines of the largest error of the least PM and GM, model less bench,
    from (cell, corner, (pm model, pm bench), (gm model, gm bench)) rows."""
    if not leasts:
        raise WiringTableError("no cell and corner to take the least margins of")
    lines = []
    for label, index in (("least PM", 2), ("least GM", 3)):
        cell, corner, *pairs = max(leasts, key=lambda row: row[index][0] - row[index][1])
        model, bench = pairs[index - 2]
        lines.append(f"   {label:<8} {model - bench:+6.2f} {cell:<16} {corner}")
    return lines


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def extremes(everywhere):
    """Lines of the largest error of each figure, high and low, from
    (cell, corner, point, model, bench) rows."""
    figures = (("PM deg", lambda model, bench: model[1] - bench[1], "{:+.2f}"),
               ("GM dB", lambda model, bench: model[2] - bench[2], "{:+.2f}"),
               ("fu %", lambda model, bench: (model[0] / bench[0] - 1) * 100, "{:+.1f}"))
    lines = []
    for figure, error, form in figures:
        found = sorted(everywhere, key=lambda row: error(row[3], row[4]))
        for cell, corner, name, model, bench in (found[-1], found[0]):
            lines.append(f"   {figure:<6} {form.format(error(model, bench)):>6} {cell:<16} {corner:<6} {name}")
    return lines


def per_net(sizes, netlist):
    """(node, estimate F, extracted F) of the loop nets, each net's capacitors summed."""
    from .layout import wiring

    nets = wiring.loop_nets(sizes)
    totals = wiring.net_totals(wiring.read_capacitors(netlist))
    drawn = wiring.estimate_nets(sizes)
    rows = []
    for node, net in nets.items():
        if net.lower() not in totals:
            raise WiringTableError(f"{netlist}: no capacitor on {net}")
        rows.append((node, net, sum(drawn[node].values()), totals[net.lower()]))
    return rows


def build_table(folder=RUNS, config=CONFIG, corners=CORNERS, out=TABLE, cases=CASES):
    from .layout import wiring

    stamp = read_tree(folder)
    if not (Path(folder) / "sizes.toml").is_file():
        raise WiringTableError(f"{folder}/sizes.toml: no record of the sizes that were run")
    try:
        known = cells(Path(folder) / "sizes.toml")
    except ValueError as error:
        raise WiringTableError(f"{folder}/sizes.toml: {error}") from None
    cases = Path(cases)
    cases.mkdir(parents=True, exist_ok=True)
    source = f"signoff sim {config} on the extracted cells, tree at commit {stamp}"
    net_lines, loop_lines, point_lines, everywhere = [], [], [], []
    least_lines, leasts = [], []
    for bench, cell in benches(config).items():
        if cell not in known:
            raise WiringTableError(f"{config}: bench {bench} holds cell {cell}, which is no variant cell")
        sizes = known[cell].sizes
        estimate = wiring.estimate(sizes)
        netlist = run_folder(folder, bench, corners[0]) / "cells.spice"
        for node, net, drawn, extracted in per_net(sizes, netlist):
            net_lines.append(f"   {cell:<16} {node:<4} {net:<6} {drawn * 1e15:9.1f} {extracted * 1e15:9.1f} "
                             f"{(drawn / extracted - 1) * 100:+7.0f}")
        (cases / f"{cell}_nets.txt").write_text(
            f"# Generated by python3 -m {GENERATOR} from {netlist} ({source})\n"
            + "".join(f"{net} {extracted:.6g}\n" for _, net, _, extracted in per_net(sizes, netlist)))
        for corner in corners:
            report = run_folder(folder, bench, corner) / "command.log"
            measured = read_report(report)
            rows = compare(known[cell], corner, measured, estimate)
            errors = worst(rows)
            verdict = "held" if not any(misses(model, bench_) for _, model, bench_ in rows) else "missed"
            loop_lines.append(f"   {cell:<16} {corner:<6} {errors['pm'][0]:+7.2f} {errors['pm'][1]:<14} "
                              f"{errors['gm'][0]:+6.2f} {errors['gm'][1]:<14} {errors['fu'][0] * 100:+6.1f} "
                              f"{errors['fu'][1]:<14} {verdict}")
            pm, gm = least(rows)
            leasts.append((cell, corner, pm, gm))
            least_lines.append(f"   {cell:<16} {corner:<6} {pm[0]:6.2f} {pm[1]:6.2f} {pm[0] - pm[1]:+6.2f} "
                               f"{gm[0]:6.2f} {gm[1]:6.2f} {gm[0] - gm[1]:+6.2f}")
            for name, model, bench_ in rows:
                everywhere.append((cell, corner, name, model, bench_))
                point_lines.append(f"   {cell:<16} {corner:<6} {name:<14} {model[1]:6.2f} {bench_[1]:6.2f} "
                                   f"{model[2]:6.2f} {bench_[2]:6.2f} {model[0] / 1e6:7.2f} {bench_[0] / 1e6:7.2f}")
            text = report.read_text()
            (cases / f"{bench}_{corner}.txt").write_text(
                f"# Generated by python3 -m {GENERATOR} from {report} ({source})\n" + text)

    text = [
        f".. Generated by python3 -m {GENERATOR} from the runs in {folder}: {source}. Do not edit.",
        "",
        "Loop model with the drawn wiring",
        "================================",
        "",
        "The common-mode loop model (bidpoly.cm_model) takes the capacitance that the",
        "generator draws on each node of the loop from bidpoly.layout.wiring.estimate,",
        "which reads the section plan: the Z node, the sense line, every pair's",
        "emitter and the error amplifier's nodes. Given drawn wiring, the model takes",
        "the MOS devices as the extracted netlist gives them (pre_layout = 0), without",
        "the kit's own estimate of their overlap and fringe capacitance, because the",
        "drawn wiring holds that capacitance. The npn's own metal is not in the",
        "estimate. The figures below come from the runs of",
        f"{source},",
        f"with the cells drawn from the sizes file kept as {folder}/sizes.toml.",
        "",
        "1. Regeneration",
        "---------------",
        "",
        "The cells must be drawn and their benches committed from one sizes file,",
        f"by default {SIZES} (make sections-views), before the run, which refuses",
        "benches that the sizes file would not render (--sizes gives another file).",
        "The following commands regenerate this page and the",
        "cases in tests/cases/cm_wiring. The run takes a few minutes with three",
        "ngspice processes. A cell that misses its margin rows still gives its figures.",
        "",
        "   ============================================ ==========================================",
        "   command                                      effect",
        "   ============================================ ==========================================",
        "   python3 -m bidpoly.cm_wiring run             every cm_loop bench of the sections at",
        "                                                typ, slow and fast on the extracted cells,",
        "                                                into build/cm_wiring, then the table",
        "   python3 -m bidpoly.cm_wiring table           the table from the runs in build/cm_wiring",
        "   ============================================ ==========================================",
        "",
        "A cell and corner that the table gives as missed must be listed in MISSES of",
        "tests/test_cm_wiring.py with its figure, and a held one must not be.",
        "",
        "2. Wiring per net",
        "-----------------",
        "",
        "The following table gives each loop net of path I with all its capacitors",
        "summed, as estimated from the plan and as extracted by Magic, in fF.",
        "",
        "   ================ ==== ====== ========= ========= =======",
        "   cell             node net     estimate  extracted error %",
        "   ================ ==== ====== ========= ========= =======",
        *net_lines,
        "   ================ ==== ====== ========= ========= =======",
        "",
        "3. Margins against the extracted benches",
        "----------------------------------------",
        "",
        f"The following table gives the model's largest error against the extracted",
        f"loop-gain bench over the points of each cell, model less bench. The model",
        f"must hold PM within {TOLERANCE['pm']:g} deg, GM within {TOLERANCE['gm']:g} dB and the unity-gain",
        f"frequency within {TOLERANCE['fu'] * 100:g} % at every point.",
        "",
        "   ================ ====== ======= ============== ====== ============== ====== ============== =======",
        "   cell             corner PM deg  at             GM dB  at             fu %   at             verdict",
        "   ================ ====== ======= ============== ====== ============== ====== ============== =======",
        *loop_lines,
        "   ================ ====== ======= ============== ====== ============== ====== ============== =======",
        "",
        "The following table gives the largest error of each figure on each side over",
        "every cell, corner and point. A model that reads high overstates the margin.",
        "",
        "   ====== ====== ================ ====== ==============",
        "   figure error  cell             corner point",
        "   ====== ====== ================ ====== ==============",
        *extremes(everywhere),
        "   ====== ====== ================ ====== ==============",
        "",
        "The sizing and the margin rows hold the least margin over the points of",
        "each cell. The following table gives the least phase and gain margin of",
        "each cell and corner, of the model and of the bench, and the model's error.",
        "",
        "   ================ ====== ====== ====== ====== ====== ====== ======",
        "   cell             corner PM     PM     error  GM     GM     error",
        "                           model  bench  deg    model  bench  dB",
        "   ================ ====== ====== ====== ====== ====== ====== ======",
        *least_lines,
        "   ================ ====== ====== ====== ====== ====== ====== ======",
        "",
        "bidpoly/size.py raises the margin rows of each kind of lf4 section by its",
        "own cell's highest error above over the corners, where the model reads",
        "high. The table below gives the highest of every cell.",
        "",
        "   ======== ====== ================ ======",
        "   figure   error  cell             corner",
        "   ======== ====== ================ ======",
        *highest(leasts),
        "   ======== ====== ================ ======",
        "",
        "4. Every point",
        "--------------",
        "",
        "The following table gives the model's and the bench's figures at every point.",
        "",
        "   ================ ====== ============== ====== ====== ====== ====== ======= =======",
        "   cell             corner point          PM     PM     GM     GM     fu MHz  fu MHz",
        "                                          model  bench  model  bench  model   bench",
        "   ================ ====== ============== ====== ====== ====== ====== ======= =======",
        *point_lines,
        "   ================ ====== ============== ====== ====== ====== ====== ======= =======",
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="loop model with the drawn wiring against the extracted benches")
    parser.add_argument("command", choices=("run", "table"),
                        help="run: the benches on the extracted cells, then the table; table: from the last runs")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--sizes", default=str(SIZES), help="lf4 sizes file of the drawn cells (run only)")
    arguments = parser.parse_args(argv)
    from .layout.wiring import WiringError

    try:
        if arguments.command == "run":
            run(arguments.runs, sizes=Path(arguments.sizes))
        print(f"{GENERATOR}: wrote {build_table(arguments.runs, out=arguments.out, cases=arguments.cases)}")
    except (WiringTableError, WiringError, cm_model.CmModelError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
