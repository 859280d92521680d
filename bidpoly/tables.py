# ============================================================================
# tables.py  Device tables from ngspice, cached per corner
# ============================================================================

import argparse
import concurrent.futures
import fcntl
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cs1.limits.toml"
CROSSINGS = ROOT / "signoff" / "cs1_crossings.toml"
OUT = ROOT / "build" / "tables"

# Raised when the deck generator or the extraction changes, so that tables
# built by older code are not taken for current ones.
FORMAT = 1

TIMEOUT = 300

# ----------------------------------------------------------------------------
# Sweep definition
# ----------------------------------------------------------------------------
# Small-signal values are terminal Y parameters at one frequency, low enough
# that series resistances and transit times play no part. The npn thermal node
# is held at AC ground, so gm and go are isothermal at the self-heated bias.
# The npn's ccs is the collector's capacitance to emitter and substrate, which
# above about 100 uA also holds the collector-emitter transcapacitance. For the
# MOS devices, with source and bulk tied, cdd is the whole drain capacitance
# and cdb the drain junction alone (PSP's cjd). PMOS voltages and currents are
# magnitudes.

SWEEP = {
    "frequency": 1e6,
    "npn": {
        "model": "npn13G2",
        "ic":    [0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6,
                  100e-6, 200e-6, 500e-6, 1e-3],
        "vce":   [0.4, 0.7, 1.0, 1.5],
        "nx":    [1, 2, 3, 4],
    },
    "nmos": {
        "model": "sg13_hv_nmos",
        "w":     [1e-6, 2e-6, 4e-6, 8e-6, 16e-6],
        "l":     [0.45e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6],
        "vgs":   [0.5, 0.7, 0.9, 1.1, 1.4, 1.8, 2.4],
        "vds":   [0.1, 0.3, 0.6, 1.0, 1.6, 2.4],
    },
}
SWEEP["pmos"] = dict(SWEEP["nmos"], model="sg13_hv_pmos")

KINDS = ("npn", "nmos", "pmos")
AXES = {
    "npn":  ("ic", "vce", "nx"),
    "nmos": ("w", "l", "vgs", "vds"),
    "pmos": ("w", "l", "vgs", "vds"),
}
QUANTITIES = {
    "npn":  ("ic", "ib", "vbe", "beta", "gm", "go", "cbe", "cbc", "ccs"),
    "nmos": ("id", "gm", "gds", "cgg", "cgd", "cdd", "cdb", "vth", "vdsat"),
    "pmos": ("id", "gm", "gds", "cgg", "cgd", "cdd", "cdb", "vth", "vdsat"),
}

# interpolated in the logarithm of the value where the bracket allows it
GROWING = {"ic", "ib", "id", "gm", "go", "gds"}

# scaled by the width before interpolation in W
EXTENSIVE = {"id", "gm", "gds", "cgg", "cgd", "cdd", "cdb"}

# the bias steps must land this close to the requested Ic
BIAS_TOLERANCE = 1e-3

# bias steps of the npn points, with the kit's nf and RE of one emitter
ITERATIONS = 20
NF = 1.018
RE_NX1 = 28.52

MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DIO_PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")


class TablesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def kit_name(kit=None):
    name = kit if kit is not None else os.environ.get("PDK", KIT)
    if name != KIT:
        raise TablesError(f"kit {name!r} is not supported; the tables are built for {KIT} (set PDK={KIT})")
    return name


def kit_root(kit=None):
    name = kit_name(kit)
    if not os.environ.get("PDK_ROOT"):
        raise TablesError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / name
    models = root / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerHBT.lib").is_file():
        raise TablesError(f"kit {name} not found under PDK_ROOT={root.parent} (no {models / 'cornerHBT.lib'})")
    return root


def kit_version(root):
    """Release heading of the kit's change log and a digest of its ngspice models."""
    changelog = root / "CHANGELOG.md"
    try:
        text = changelog.read_text()
    except OSError:
        raise TablesError(f"kit at {root} has no readable CHANGELOG.md to take its version from") from None
    match = re.search(r"^## \[([^\]]+)\][ \t]*-?[ \t]*(\S*)", text, re.MULTILINE)
    if not match:
        raise TablesError(f"{changelog}: no release heading to take the kit version from")
    release = " ".join(part for part in match.groups() if part)

    digest = hashlib.sha256()
    ngspice = root / "libs.tech" / "ngspice"
    files = sorted([*ngspice.glob("models/*.lib"), *ngspice.glob("osdi/*.osdi"), ngspice / ".spiceinit"])
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return f"{release} models:{digest.hexdigest()[:16]}"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"

    def definition(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "res": self.res, "cap": self.cap, "hbt": self.hbt, "sections": self.sections()}

    def sections(self):
        dio = self.process if self.process in DIO_PROCESSES else "tt"
        return [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerMOShv.lib", f"mos_{self.process}"),
            ("cornerRES.lib",   f"res_{self.res}"),
            ("cornerCAP.lib",   f"cap_{self.cap}"),
            ("cornerHBT.lib",   f"hbt_{self.hbt}"),
            ("cornerDIO.lib",   f"dio_{dio}"),
        ]


def _corner(entry, source):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise TablesError(f"{source}: a corner has no name")
    process = entry.get("process")
    if process not in MOS_PROCESSES:
        raise TablesError(f"{source}: corner {name} has process {process!r}, not one of {', '.join(MOS_PROCESSES)}")
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TablesError(f"{source}: corner {name} has no number for {key}")
    passives = {}
    for key in ("res", "cap", "hbt"):
        value = entry.get(key, "typ")
        if value not in PASSIVE_CORNERS:
            raise TablesError(f"{source}: corner {name} has {key} = {value!r}, not one of {', '.join(PASSIVE_CORNERS)}")
        passives[key] = value
    return Corner(name, process, float(entry["vdd"]), float(entry["temp"]), **passives)


def read_corners(files=(LIMITS, CROSSINGS)):
    """Corners of the locked limits and the crossings, in file order, each once."""
    corners = {}
    for path in files:
        try:
            with open(path, "rb") as handle:
                document = tomllib.load(handle)
        except OSError as error:
            raise TablesError(f"{path}: cannot read ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise TablesError(f"{path}: {error}") from None
        entries = document.get("corner")
        if not entries:
            raise TablesError(f"{path}: no [[corner]] entries")
        for entry in entries:
            corner = _corner(entry, path)
            if corner.name in corners and corners[corner.name] != corner:
                raise TablesError(f"{path}: corner {corner.name} differs from its earlier definition")
            corners[corner.name] = corner
    return corners


def pick(corners, names):
    if names is None:
        return list(corners.values())
    chosen = []
    for name in names:
        if name not in corners:
            raise TablesError(f"unknown corner {name!r}; corners are {', '.join(corners)}")
        if corners[name] not in chosen:
            chosen.append(corners[name])
    return chosen


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def digest(value):
    return hashlib.sha256(json.dumps(value, sort_keys=True).encode()).hexdigest()


def points(sweep, kind):
    grids = [sweep[kind][axis] for axis in AXES[kind]]
    return [dict(zip(AXES[kind], values)) for values in itertools.product(*grids)]


def header(corner, models):
    lines = [f".lib {models}/{library} {section}" for library, section in corner.sections()]
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def vbe_guess(ic, nx, temp):
    """Ideal-diode Vbe of npn13G2 from its model card, the start of the bias steps."""
    kelvin, nominal = temp + 273.15, 300.15
    vt = 8.617333e-5 * kelvin
    saturation = 4.81e-17 * nx / 4 * (kelvin / nominal) ** (2.3 / 1.018) \
        * math.exp(1.056 / (1.018 * vt) * (kelvin / nominal - 1))
    return 1.018 * vt * math.log(ic / saturation)


def npn_deck(corner, sweep, models):
    """Each point is two copies on voltage sources, one with the AC drive on
    the base and one on the collector. Vbe is moved onto the requested Ic by
    ITERATIONS steps of Vbe += (n VT + 0.8 RE Ic) ln(Ic_wanted / Ic).

    The steps start 0.1 V below the ideal-diode Vbe. From below, a step never
    exceeds the Newton step, because degeneration, high injection and
    saturation only lower d ln(Ic) / dVbe, and ln(Ic) is concave in Vbe, so the
    steps close in on Ic from one side and cannot swing past it.
    """
    model = sweep["npn"]["model"]
    # At 85 C the operating point can end with the thermal nodes at NaN. A
    # 1 Tohm shunt on every node (1 pS, below 0.1 % of the least go) lets
    # gmin stepping recover.
    lines = [f"* npn13G2 table, corner {corner.name}"] + header(corner, models) + [".option rshunt=1e12"]
    vt = 8.617333e-5 * (corner.temp + 273.15)
    steps = []
    for number, point in enumerate(points(sweep, "npn")):
        ic, vce, nx = point["ic"], point["vce"], point["nx"]
        guess = vbe_guess(ic, nx, corner.temp) - 0.1
        k = f"p{number}"
        for drive in ("b", "c"):
            lines += [
                f"vb{drive}{k} b{drive}{k} 0 dc {guess:.4f} ac {1 if drive == 'b' else 0}",
                f"vc{drive}{k} c{drive}{k} 0 dc {vce!r} ac {1 if drive == 'c' else 0}",
                f"ct{drive}{k} t{drive}{k} 0 1",
                f"x{drive}{k} c{drive}{k} b{drive}{k} 0 0 t{drive}{k} {model}_5t Nx={nx}",
            ]
        current = f"(-i(vcb{k}))"
        slope = f"({NF * vt!r} + {0.8 * RE_NX1 / nx!r} * {current})"
        steps += [f"let x{k} = @vbb{k}[dc] + {slope} * ln({ic!r} / {current})",
                  f"alter vbb{k} dc = x{k}", f"alter vbc{k} dc = x{k}"]
    control = [".control", "set num_threads = 1", "set filetype = ascii"]
    for _ in range(ITERATIONS):
        control += ["op", *steps, "destroy all"]
    frequency = sweep["frequency"]
    control += ["op", "write op.raw", f"ac lin 1 {frequency!r} {frequency!r}", "write ac.raw",
                "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def mos_deck(corner, sweep, kind, models):
    model = sweep[kind]["model"]
    sign = 1 if kind == "nmos" else -1
    lines = [f"* {model} table, corner {corner.name}"] + header(corner, models)
    names = []
    for number, point in enumerate(points(sweep, kind)):
        k = f"p{number}"
        names.append(k)
        for drive in ("g", "d"):
            lines += [
                f"vg{drive}{k} g{drive}{k} 0 dc {sign * point['vgs']!r} ac {1 if drive == 'g' else 0}",
                f"vd{drive}{k} d{drive}{k} 0 dc {sign * point['vds']!r} ac {1 if drive == 'd' else 0}",
                f"x{drive}{k} d{drive}{k} g{drive}{k} 0 0 {model} "
                f"w={point['w']!r} l={point['l']!r} ng=1 m=1",
            ]
    # operating-point values of the model go into the plots only when saved
    control = [".control", "set num_threads = 1", "set filetype = ascii", "save all"]
    for k in names:
        control += [f"save @n.xg{k}.n{model}[{name}]" for name in ("vth", "vdss", "cjd")]
    frequency = sweep["frequency"]
    control += ["op", "write op.raw", f"ac lin 1 {frequency!r} {frequency!r}", "write ac.raw",
                "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_raw(path):
    """Variables of a one-point ASCII raw file by name, complex where flagged."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise TablesError(f"ngspice wrote no {Path(path).name}") from None
    fields = {}
    for number, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:")):
            fields.setdefault(line.rstrip(":"), number)
        elif ":" in line and "Variables" not in fields:
            name, _, value = line.partition(":")
            fields[name.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        if int(fields["No. Points"]) != 1:
            raise ValueError
        complex_values = fields["Flags"] == "complex"
        names = [lines[fields["Variables"] + 1 + index].split()[1].lower() for index in range(count)]
        tokens = " ".join(lines[fields["Values"] + 1:]).split()
        if len(tokens) != count + 1:
            raise ValueError
        values = {}
        for name, token in zip(names, tokens[1:]):
            if name.startswith("v(@"):
                name = name[2:-1]
            if complex_values:
                real, imaginary = token.split(",")
                values[name] = complex(float(real), float(imaginary))
            else:
                values[name] = float(token)
    except (KeyError, IndexError, ValueError, TypeError):
        raise TablesError(f"cannot read {Path(path).name}, not a whole one-point ASCII raw file") from None
    return values


def run_ngspice(folder, deck, environment):
    """One batch run in its own folder; its operating point and AC plots."""
    log = folder / "run.log"
    for name in ("op.raw", "ac.raw"):
        (folder / name).unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise TablesError(f"ngspice ran past {TIMEOUT} s (see {log})") from None
    except OSError as error:
        raise TablesError(f"ngspice did not start ({error.strerror})") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TablesError(f"ngspice exited with {run.returncode} (see {log})")
    try:
        return Plots(read_raw(folder / "op.raw"), read_raw(folder / "ac.raw"), log)
    except TablesError as error:
        raise TablesError(f"{error} (see {log})") from None


class Plots:
    """Values of one run, each read once and refused when missing or not finite."""

    def __init__(self, op, ac, log):
        self.op = op
        self.ac = ac
        self.log = log

    def _take(self, plot, name):
        value = plot.get(name.lower())
        if value is None:
            raise TablesError(f"no value for {name} in ngspice output (see {self.log})")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise TablesError(f"{name} = {value} in ngspice output (see {self.log})")
        return value

    def dc(self, name):
        return self._take(self.op, name)

    def small(self, name):
        return self._take(self.ac, name)


def npn_values(plots, sweep):
    omega = 2 * math.pi * sweep["frequency"]
    rows = []
    for number, point in enumerate(points(sweep, "npn")):
        k = f"p{number}"
        vbe = plots.dc(f"v(bb{k})")
        ic = -plots.dc(f"i(vcb{k})")
        ib = -plots.dc(f"i(vbb{k})")
        if abs(ic / point["ic"] - 1) > BIAS_TOLERANCE:
            raise TablesError(f"npn point Ic = {point['ic']:g} A, Vce = {point['vce']:g} V, Nx = {point['nx']}: "
                              f"bias steps ended at Ic = {ic:g} A (see {plots.log})")
        y11 = -plots.small(f"i(vbb{k})")
        y21 = -plots.small(f"i(vcb{k})")
        y12 = -plots.small(f"i(vbc{k})")
        y22 = -plots.small(f"i(vcc{k})")
        rows.append({"ic": ic, "ib": ib, "vbe": vbe, "beta": ic / ib, "gm": y21.real, "go": y22.real,
                     "cbe": (y11.imag + y12.imag) / omega, "cbc": -y12.imag / omega,
                     "ccs": (y22.imag + y12.imag) / omega})
    return rows


def mos_values(plots, sweep, kind):
    omega = 2 * math.pi * sweep["frequency"]
    sign = 1 if kind == "nmos" else -1
    model = sweep[kind]["model"]
    rows = []
    for number in range(len(points(sweep, kind))):
        k = f"p{number}"
        device = f"@n.xg{k}.n{model}"
        y11 = -plots.small(f"i(vgg{k})")
        y21 = -plots.small(f"i(vdg{k})")
        y12 = -plots.small(f"i(vgd{k})")
        y22 = -plots.small(f"i(vdd{k})")
        rows.append({"id": -sign * plots.dc(f"i(vdg{k})"), "vth": plots.dc(f"{device}[vth]"),
                     "vdsat": plots.dc(f"{device}[vdss]"), "cdb": plots.dc(f"{device}[cjd]"),
                     "gm": y21.real, "gds": y22.real, "cgg": y11.imag / omega, "cgd": -y12.imag / omega,
                     "cdd": y22.imag / omega})
    return rows


def build_kind(corner, kind, sweep, root, out):
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on PATH")
    models = root / "libs.tech" / "ngspice" / "models"
    folder = Path(out) / "runs" / f"{corner.name}_{kind}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(root / "libs.tech" / "ngspice" / ".spiceinit", folder)
    deck = folder / f"{kind}.sp"
    if kind == "npn":
        deck.write_text(npn_deck(corner, sweep, models))
    else:
        deck.write_text(mos_deck(corner, sweep, kind, models))
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")

    start = time.perf_counter()
    try:
        plots = run_ngspice(folder, deck, environment)
        elapsed = time.perf_counter() - start
        rows = npn_values(plots, sweep) if kind == "npn" else mos_values(plots, sweep, kind)
    except TablesError as error:
        raise TablesError(f"{corner.name} {kind}: {error}") from None
    shape = [len(sweep[kind][axis]) for axis in AXES[kind]]
    table = {quantity: np.array([row[quantity] for row in rows]).reshape(shape).tolist()
             for quantity in QUANTITIES[kind]}
    return table, elapsed


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def cache_key(corner, sweep, version):
    return {"format": FORMAT, "kit": version, "sweep": digest(sweep), "corner": digest(corner.definition())}


def cache_path(out, corner):
    return Path(out) / f"{corner.name}.json"


def lock_path(out, corner):
    return Path(out) / f"{corner.name}.lock"


def damaged(path, reason):
    return TablesError(f"{path}: damaged table ({reason}); delete it to rebuild")


def read_cache(path, key, sweep):
    """The cached data if the file was made under this key, None if it is
    missing or stale. A damaged file is refused, not rebuilt."""
    try:
        text = Path(path).read_bytes()
    except FileNotFoundError:
        return None
    except OSError as error:
        raise TablesError(f"{path}: cannot read ({error.strerror})") from None
    try:
        document = json.loads(text)
    except ValueError:
        raise damaged(path, "not whole JSON") from None
    if not isinstance(document, dict) or "key" not in document:
        raise damaged(path, "no key")
    if document["key"] != key:
        return None

    for name in ("checksum", "data"):
        if name not in document:
            raise damaged(path, f"no {name}")
    data = document["data"]
    if digest(data) != document["checksum"]:
        raise damaged(path, "checksum does not match its data")
    for kind in KINDS:
        shape = tuple(len(sweep[kind][axis]) for axis in AXES[kind])
        for quantity in QUANTITIES[kind]:
            try:
                values = np.asarray(data[kind][quantity], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise damaged(path, f"no {kind} {quantity}") from None
            if values.shape != shape:
                raise damaged(path, f"{kind} {quantity} is not {'x'.join(map(str, shape))}")
    return data


def write_cache(path, key, corner, sweep, data):
    document = {"key": key, "corner": corner.definition(), "sweep": sweep,
                "checksum": digest(data), "data": data}
    temporary = Path(f"{path}.tmp{os.getpid()}.{threading.get_ident()}")
    try:
        # flushed to disk before the rename, so that a crash leaves the old table or the new one whole
        with open(temporary, "w") as handle:
            handle.write(json.dumps(document))
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise TablesError(f"{path}: cannot write ({error.strerror})") from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def take_lock(path, wait):
    """An open lock file holding its exclusive flock, or None if another
    build holds it and wait is false."""
    try:
        handle = open(path, "a")
    except OSError as error:
        raise TablesError(f"{path}: cannot open the lock ({error.strerror})") from None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    except BaseException:
        handle.close()
        raise
    return handle


# Progress goes to the stderr of the moment by default, not to the stream
# that was open at import, which pytest's capture may since have closed.
STDERR = object()


def take_locks(out, missing, progress):
    """The locks of the missing corners that no other build holds; when all
    are held elsewhere, the first of them, waited for."""
    locks = {}
    for corner, _ in missing:
        handle = take_lock(lock_path(out, corner), wait=False)
        if handle is not None:
            locks[corner.name] = handle
    if not locks:
        corner = missing[0][0]
        _report(progress, f"{corner.name:<16} waiting for another build ({lock_path(out, corner)})")
        locks[corner.name] = take_lock(lock_path(out, corner), wait=True)
    return locks


def default_jobs():
    """Cores that this process may run on."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def build(corners=None, out=OUT, sweep=SWEEP, jobs=None, kit=None, progress=STDERR):
    """Tables of the named corners, from the cache where its key still holds."""
    root = kit_root(kit)
    version = kit_version(root)
    chosen = pick(read_corners(), corners)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    tables, missing = {}, []
    for corner in chosen:
        key = cache_key(corner, sweep, version)
        data = read_cache(cache_path(out, corner), key, sweep)
        if data is None:
            missing.append((corner, key))
        else:
            tables[corner.name] = Table(corner, sweep, data)
            _report(progress, f"{corner.name:<16} cached")
    if not missing:
        return tables
    if shutil.which("ngspice") is None:
        raise TablesError("ngspice is not on PATH")

    # Each round builds the corners whose locks it could take and leaves the
    # rest to a later round. A round waits for a lock only while it holds
    # none, so two builds can never wait on each other.
    workers = jobs or default_jobs()
    while missing:
        locks = take_locks(out, missing, progress)
        try:
            todo = []
            for corner, key in missing:
                if corner.name not in locks:
                    continue
                data = read_cache(cache_path(out, corner), key, sweep)
                if data is None:
                    todo.append((corner, key))
                else:
                    locks.pop(corner.name).close()
                    tables[corner.name] = Table(corner, sweep, data)
                    _report(progress, f"{corner.name:<16} cached")
            if todo:
                build_corners(todo, locks, sweep, root, out, workers, tables, progress)
        finally:
            for handle in locks.values():
                handle.close()
        missing = [(corner, key) for corner, key in missing if corner.name not in tables]
    return {corner.name: tables[corner.name] for corner in chosen}


def build_corners(todo, locks, sweep, root, out, workers, tables, progress):
    """ngspice runs of the corners in todo, each corner's lock let go once
    its table is in place."""
    results = {corner.name: {} for corner, _ in todo}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build_kind, corner, kind, sweep, root, out): (corner, key, kind)
                   for corner, key in todo for kind in KINDS}
        try:
            for future in concurrent.futures.as_completed(futures):
                corner, key, kind = futures[future]
                results[corner.name][kind] = future.result()
                if len(results[corner.name]) == len(KINDS):
                    data = {name: table for name, (table, _) in results[corner.name].items()}
                    write_cache(cache_path(out, corner), key, corner, sweep, data)
                    locks.pop(corner.name).close()
                    tables[corner.name] = Table(corner, sweep, data)
                    times = ", ".join(f"{name} {results[corner.name][name][1]:.1f} s" for name in KINDS)
                    _report(progress, f"{corner.name:<16} built ({times})")
        except BaseException:
            for pending in futures:
                pending.cancel()
            raise


def _report(stream, line):
    if stream is STDERR:
        stream = sys.stderr
    if stream is not None:
        print(f"tables: {line}", file=stream, flush=True)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def _bracket(grid, value, what, transform=lambda x: x):
    low, high = grid[0], grid[-1]
    span = abs(high - low) * 1e-9
    if not (low - span <= value <= high + span):
        raise TablesError(f"{what} = {value:g} is outside the table, {low:g} to {high:g}")
    if len(grid) == 1:
        return [(0, 1.0)]
    index = min(max(np.searchsorted(grid, value) - 1, 0), len(grid) - 2)
    left, right = transform(grid[index]), transform(grid[index + 1])
    fraction = min(max((transform(value) - left) / (right - left), 0.0), 1.0)
    return [(index, 1 - fraction), (index + 1, fraction)]


def _cells(brackets):
    """Grid points around a look-up and their weights, those of weight zero left out."""
    cells = [([], 1.0)]
    for bracket in brackets:
        cells = [(indices + [index], weight * part) for indices, weight in cells for index, part in bracket]
    return [(tuple(indices), weight) for indices, weight in cells if weight > 0]


def _blend(array, cells, logarithmic):
    values = [(array[indices], weight) for indices, weight in cells]
    if logarithmic and all(value > 0 for value, _ in values):
        return math.exp(sum(weight * math.log(value) for value, weight in values))
    return float(sum(weight * value for value, weight in values))


class Table:
    """The tables of one corner."""

    def __init__(self, corner, sweep, data):
        self.corner = corner
        self.sweep = sweep
        self.data = {kind: {name: np.asarray(values, dtype=float) for name, values in data[kind].items()}
                     for kind in KINDS}
        # grids as arrays, and the extensive quantities per unit width, made
        # once here rather than at every look-up
        self.grids = {kind: {name: np.asarray(values, dtype=float) if isinstance(values, list) else values
                             for name, values in sweep[kind].items()} for kind in ("nmos", "pmos", "npn")}
        self.per_width = {}
        for kind in ("nmos", "pmos"):
            widths = np.asarray(sweep[kind]["w"], dtype=float).reshape(-1, 1, 1, 1)
            self.per_width[kind] = {name: array / widths if name in EXTENSIVE else array
                                    for name, array in self.data[kind].items()}

    def npn(self, ic, vce, nx):
        grid = self.sweep["npn"]
        if nx not in grid["nx"]:
            raise TablesError(f"npn Nx = {nx} is not in the table, {grid['nx']}")
        if not ic > 0:
            raise TablesError(f"npn Ic = {ic:g} must be positive")
        arrays = self.grids["npn"]
        brackets = [_bracket(arrays["ic"], ic, "npn Ic", math.log), _bracket(arrays["vce"], vce, "npn Vce"),
                    [(grid["nx"].index(nx), 1.0)]]
        cells = _cells(brackets)
        return {name: _blend(array, cells, name in GROWING) for name, array in self.data["npn"].items()}

    def mos(self, kind, w, l, vgs, vds):
        if kind not in ("nmos", "pmos"):
            raise TablesError(f"no MOS kind {kind!r}; kinds are nmos, pmos")
        grid = self.sweep[kind]
        if not (w > 0 and l > 0):
            raise TablesError(f"{kind} W = {w:g}, L = {l:g} must be positive")
        arrays = self.grids[kind]
        brackets = [_bracket(arrays["w"], w, f"{kind} W", math.log), _bracket(arrays["l"], l, f"{kind} L", math.log),
                    _bracket(arrays["vgs"], vgs, f"{kind} Vgs"), _bracket(arrays["vds"], vds, f"{kind} Vds")]
        cells = _cells(brackets)
        values = {}
        for name, array in self.per_width[kind].items():
            if name in EXTENSIVE:
                values[name] = _blend(array, cells, name in GROWING) * w
            else:
                values[name] = _blend(array, cells, name in GROWING)
        return values


_LOADED = {}


def load(corners=None, out=OUT, **options):
    """Tables of the named corners (all corners by default), built where missing."""
    tables = build(corners, out=out, **options)
    for name, table in tables.items():
        _LOADED[(str(Path(out)), name)] = table
    return tables


def _table(corner, out):
    if isinstance(corner, Table):
        return corner
    key = (str(Path(out)), corner)
    if key not in _LOADED:
        load([corner], out=out)
    return _LOADED[key]


def npn(corner, ic, vce, nx, out=OUT):
    return _table(corner, out).npn(ic, vce, nx)


def mos(corner, kind, w, l, vgs, vds, out=OUT):
    return _table(corner, out).mos(kind, w, l, vgs, vds)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TablesError(message)


def positive_jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"-j {text} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"-j {text} must be at least 1")
    return value


def main(argv=None):
    parser = Parser(prog="python3 -m bidpoly.tables")
    parser.add_argument("--corners", help="comma-separated corner names, default all")
    parser.add_argument("-j", "--jobs", dest="jobs", type=positive_jobs,
                        help="parallel ngspice runs, default the cores this process may run on")
    parser.add_argument("--out", default=str(OUT), help="cache folder, default build/tables")
    try:
        arguments = parser.parse_args(argv)
        names = None
        if arguments.corners is not None:
            names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
            if not names:
                raise TablesError("--corners names no corner")
        start = time.perf_counter()
        tables = build(names, out=arguments.out, jobs=arguments.jobs)
        for name in tables:
            print(cache_path(arguments.out, tables[name].corner))
        _report(sys.stderr, f"{len(tables)} corners in {time.perf_counter() - start:.1f} s")
    except TablesError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
