# ============================================================================
# spice_tune.py  Tuning currents of an lf4 netlist searched in ngspice
# ============================================================================

import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lf4, measure, record, tables
from .cm_loop import NGSPICE_ERRORS
from .cs1 import Bias

CORNER = "typ"
NETLIST = Path(__file__).resolve().parents[1] / "views" / "lf4" / "lf4.spice"

# Newton steps on the logarithms of IBA and IBB
STEPS           = 8
TOLERANCE       = 1e-3
DERIVATIVE_STEP = 1e-2
LARGEST_STEP    = math.log(2.0)

# The sweep is fixed by the request, so that every point of a search is
# measured on one grid. At 100 kHz the edge interpolation is good to about
# 0.005 % of bw, against 0.06 % on the benches' 500 points over 1 to 250 MHz.
SPAN    = 2.0
SPACING = 100e3
FLOOR   = 1e6

# parallel ngspice runs, each with one thread in its own folder
WORKERS     = 3
MAX_WORKERS = 4
RUN_SECONDS = 120

DECK     = "tune.sp"
DATA     = "ac_a.dat"
LOG      = "run.log"
INCLUDED = "netlist.spice"


class SpiceTuneError(Exception):
    """A search that cannot run or does not close, with a one-line message."""


@dataclass(frozen=True)
class Sweep:
    points: int
    start:  float
    stop:   float


@dataclass(frozen=True)
class Point:
    iba: float
    ibb: float
    fc:  float
    bw:  float


@dataclass(frozen=True)
class Result:
    iba:   float
    ibb:   float
    fc:    float
    bw:    float
    steps: int
    runs:  int


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sweep_of(fc, bw):
    """Linear sweep of SPAN bandwidths each side of the requested fc."""
    start = max(FLOOR, fc - SPAN * bw)
    stop = fc + SPAN * bw
    return Sweep(math.ceil((stop - start) / SPACING) + 1, start, stop)


def read_netlist(netlist, block):
    """The netlist text, refused unless it defines the block with the lf4 ports."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceTuneError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceTuneError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    wanted = [block.name.lower()] + [port.lower() for port in lf4.PORTS]
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == wanted[0]:
            if [word.lower() for word in words[1:]] != wanted:
                raise SpiceTuneError(f"{path}: .subckt {block.name} has the ports {' '.join(words[2:])}, "
                                     f"not {' '.join(lf4.PORTS)}")
            return text
    raise SpiceTuneError(f"{path}: no .subckt {block.name} in the netlist")


def kit_lines():
    try:
        root = tables.kit_root()
        corner = tables.read_corners()[CORNER]
    except (tables.TablesError, KeyError) as error:
        raise SpiceTuneError(f"kit: {error}") from None
    return root, tables.header(corner, root / "libs.tech" / "ngspice" / "models")


def nodesets(block):
    if len(block.vz) != block.order:
        raise SpiceTuneError(f"{block.name}: no Z common mode per section for the nodesets")
    items = []
    for k in range(1, block.order + 1):
        for path in lf4.PATHS:
            for side in lf4.SIDES:
                net = lf4.z_net(k, path, side)
                node = net.lower() if net in lf4.PORTS else f"xdut.{net.lower()}"
                items.append(f"v({node})={block.vz[k - 1]:g}")
    return items


def deck(block, header, iba, ibb, sweep):
    """One positive-frequency AC sweep of the block at IBA and IBB."""
    bias = Bias()
    ports = " ".join("0" if port == "VSS" else port.lower() for port in lf4.PORTS)
    lines = [
        f"* {block.name} tune search: positive-frequency response at IBA {iba * 1e6:.6g} uA, "
        f"IBB {ibb * 1e6:.6g} uA",
        *header,
        f".include {INCLUDED}",
        "",
        f".param iba={iba:.12g} ibb={ibb:.12g} iref={bias.iref:g} qph=-90 idc=0",
        "",
        "* supply and bias",
        "VDD   vdd   0 {vdd}",
        "VBIAS vbias 0 {vdd}",
        "IBA   vbias iba  {iba}",
        "IBB   vbias ibb  {ibb}",
        "IREF  vbias iref {iref}",
        "",
        "* output ammeters",
        *(f"V{name} {name.lower()} 0 {bias.vout:g}" for name in ("OIP", "OIN", "OQP", "OQN")),
        "",
        "* inputs, Q 90 degrees behind I",
        "IIP iip 0 dc {idc} ac 0.5 0",
        "IIN iin 0 dc {idc} ac 0.5 180",
        "IQP iqp 0 dc {idc} ac 0.5 {qph}",
        "IQN iqn 0 dc {idc} ac 0.5 {qph+180}",
        "",
        f"XDUT {ports} {block.name}",
        "",
        ".nodeset " + " ".join(nodesets(block)),
        "",
        ".control",
        "  set num_threads = 1",
        "  set wr_singlescale",
        "  set wr_vecnames",
        "  option numdgt = 10",
        f"  ac lin {sweep.points} {sweep.start:.10g} {sweep.stop:.10g}",
        "  let yi = i(voip) - i(voin)",
        "  let yq = i(voqp) - i(voqn)",
        f"  wrdata {DATA} yi yq",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

def run_point(folder, text, netlist_text, spiceinit, sweep, iba, ibb):
    """Run one deck in a fresh folder and measure fc and bw of its response."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / INCLUDED).write_text(netlist_text)
    (folder / DECK).write_text(text)
    log = folder / LOG
    environment = dict(os.environ, PDK=tables.KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceTuneError(f"{folder}: ngspice ran past {RUN_SECONDS} s") from None
    except OSError as error:
        raise SpiceTuneError(f"{folder}: ngspice did not start ({error.strerror})") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    error = NGSPICE_ERRORS.search(output)
    if done.returncode or error:
        if error:
            start = output.rfind("\n", 0, error.start()) + 1
            end = output.find("\n", error.end())
            reason = output[start:end if end >= 0 else None].strip()
        else:
            reason = f"exit status {done.returncode}"
        raise SpiceTuneError(f"ngspice: {reason}; see {log}")

    try:
        frequency, yi, yq = measure.read_table(folder / DATA)
    except measure.MeasureError as reason:
        raise SpiceTuneError(f"{reason}; see {log}") from None
    grid = np.linspace(sweep.start, sweep.stop, sweep.points)
    if frequency.size != sweep.points or not np.allclose(frequency, grid, rtol=1e-8, atol=0.0):
        raise SpiceTuneError(f"{folder / DATA}: {frequency.size} points, not the {sweep.points} of the sweep")

    edges = measure.band_edges(frequency, measure.to_db(measure.positive_response(yi, yq)))
    if edges is None:
        raise SpiceTuneError(f"IBA {iba * 1e6:.6g} uA, IBB {ibb * 1e6:.6g} uA: no -3 dB edges within "
                             f"{sweep.start / 1e6:g} to {sweep.stop / 1e6:g} MHz; see {folder / DATA}")
    low, high = edges
    return Point(iba, ibb, (low + high) / 2.0, high - low)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def check_request(fc, bw, steps, tolerance, workers):
    for name, value in (("fc", fc), ("bw", bw), ("tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0.0:
            raise SpiceTuneError(f"{name} = {value!r} must be a number above 0")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise SpiceTuneError(f"steps = {steps!r} must be a whole number, 0 or more")
    if isinstance(workers, bool) or not isinstance(workers, int) or not 1 <= workers <= MAX_WORKERS:
        raise SpiceTuneError(f"workers = {workers!r} must be 1 to {MAX_WORKERS}")


def read_block(block):
    """A Block as it is, or the Block of a sized folder."""
    if isinstance(block, lf4.Block):
        return block
    try:
        return record.folder_block(block)
    except record.RecordError as error:
        raise SpiceTuneError(str(error)) from None


def search(netlist, block, fc, bw, folder, steps=STEPS, tolerance=TOLERANCE, workers=WORKERS):
    """IBA and IBB at which the netlist's fc and -3 dB bandwidth meet the request at typ.

    netlist is the block's netlist (None for the committed schematic), block
    a Block or its sized folder, and folder the root of the run folders.
    Newton steps on (ln IBA, ln IBB) from the block's nominal currents. Each
    point is one ngspice run, and the two derivative points of a step run
    beside it. A search that has not closed within tolerance after the given
    steps raises SpiceTuneError.
    """
    check_request(fc, bw, steps, tolerance, workers)
    block = read_block(block)
    netlist = NETLIST if netlist is None else netlist
    if shutil.which("ngspice") is None:
        raise SpiceTuneError("ngspice is not on PATH")
    netlist_text = read_netlist(netlist, block)
    root, header = kit_lines()
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceTuneError(f"{spiceinit}: no such file")
    sweep = sweep_of(fc, bw)
    folder = Path(folder)
    runs = 0

    def measure_points(step, values):
        nonlocal runs
        names = ("centre", "iba", "ibb")[:len(values)]
        jobs = []
        for name, (log_iba, log_ibb) in zip(names, values):
            iba, ibb = math.exp(log_iba), math.exp(log_ibb)
            text = deck(block, header, iba, ibb, sweep)
            jobs.append((folder / f"step{step}" / name, text, netlist_text, spiceinit, sweep, iba, ibb))
        runs += len(jobs)
        with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            return list(pool.map(lambda job: run_point(*job), jobs))

    x = [math.log(block.iba_nom), math.log(block.ibb_nom)]
    for step in range(steps + 1):
        last = step == steps
        moved = [] if last else [[x[0] + DERIVATIVE_STEP, x[1]], [x[0], x[1] + DERIVATIVE_STEP]]
        points = measure_points(step, [x] + moved)
        centre = points[0]
        if abs(centre.fc / fc - 1.0) <= tolerance and abs(centre.bw / bw - 1.0) <= tolerance:
            return Result(centre.iba, centre.ibb, centre.fc, centre.bw, step, runs)
        if last:
            break

        error = (math.log(centre.fc / fc), math.log(centre.bw / bw))
        # columns are d/d ln IBA and d/d ln IBB
        (a, c), (b, d) = [(math.log(point.fc / centre.fc) / DERIVATIVE_STEP,
                           math.log(point.bw / centre.bw) / DERIVATIVE_STEP) for point in points[1:]]
        determinant = a * d - b * c
        if not math.isfinite(determinant) or abs(determinant) < 1e-12:
            raise SpiceTuneError(f"fc and bw do not move apart with IBA and IBB at IBA {centre.iba * 1e6:.6g} uA, "
                                 f"IBB {centre.ibb * 1e6:.6g} uA")
        delta = ((d * error[0] - b * error[1]) / determinant, (a * error[1] - c * error[0]) / determinant)

        # steps of more than a factor of 2 in a current are cut
        largest = max(abs(value) for value in delta)
        cut = min(1.0, LARGEST_STEP / largest) if largest > 0 else 1.0
        x = [value - cut * change for value, change in zip(x, delta)]

    raise SpiceTuneError(f"the search does not close on fc {fc / 1e6:g} MHz and bw {bw / 1e6:g} MHz within "
                         f"{tolerance:.3g} after {steps} steps: fc {centre.fc / 1e6:.6g} MHz, "
                         f"bw {centre.bw / 1e6:.6g} MHz at IBA {centre.iba * 1e6:.6g} uA, "
                         f"IBB {centre.ibb * 1e6:.6g} uA")
