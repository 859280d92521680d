# ============================================================================
# ideal_gm.py  Ideal-gm netlist writers for the model proof
# ============================================================================

import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PATHS       = ("i", "q")
INPUT       = 1e-6
SPICE_LIMIT = 60


class SpiceError(Exception):
    pass


@dataclass
class Network:
    capacitance: tuple
    gm:          float
    coupling:    np.ndarray
    kb:          tuple
    kb_scale:    dict = field(default_factory=dict)
    gout:        float = None

    @property
    def order(self):
        return len(self.capacitance)


@dataclass
class Sweep:
    stem:   str
    points: int
    start:  float
    stop:   float


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

def check_network(network):
    n = network.order
    values = list(network.capacitance) + list(network.kb) + [network.gm, network.gout]
    if n == 0:
        raise ValueError("network has no sections")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("network values must be finite numbers")
    if min(network.capacitance) <= 0.0 or network.gm <= 0.0 or network.gout <= 0.0:
        raise ValueError("capacitance, gm and gout must be positive")
    if len(network.kb) != n:
        raise ValueError(f"{len(network.kb)} Kb values for {n} sections")
    if network.coupling.shape != (n, n) or not np.all(np.isfinite(network.coupling)):
        raise ValueError(f"coupling must be a finite {n} x {n} matrix")
    for (path, section), scale in network.kb_scale.items():
        if path not in PATHS:
            raise ValueError(f"path '{path}' is not one of {', '.join(PATHS)}")
        if not 1 <= section <= n:
            raise ValueError(f"section {section} is outside 1 to {n}")
        if not (math.isfinite(scale) and scale > 0.0):
            raise ValueError(f"Kb scale {scale} must be a positive number")


def section_network(ka, kb, gm, c, kb_scale=None, gout=None):
    """One complex section: C s X = U - Ka gm X, cross-coupled by Kb gm."""
    network = Network((float(c),), float(gm), np.array([[-float(ka)]]), (float(kb),),
                      dict(kb_scale or {}), float(gm if gout is None else gout))
    check_network(network)
    return network


def ladder_network(capacitance, ka, kb, gm, couplings, kb_scale=None, gout=None):
    """Sections with C_k s X_k = ... - Ka_k gm X_k + sum of sign gm X_j.

    couplings holds (k, j, sign) with sections numbered from 1.
    """
    n = len(capacitance)
    if len(ka) != n:
        raise ValueError(f"{len(ka)} Ka values for {n} sections")

    coupling = np.diag([-float(value) for value in ka])
    for k, j, sign in couplings:
        if not (1 <= k <= n and 1 <= j <= n) or k == j:
            raise ValueError(f"coupling {k} <- {j} is not between two sections")
        coupling[k - 1, j - 1] += float(sign)

    network = Network(tuple(float(value) for value in capacitance), float(gm), coupling,
                      tuple(float(value) for value in kb), dict(kb_scale or {}),
                      float(gm if gout is None else gout))
    check_network(network)
    return network


def mapping_network(mapping, kb_scale=None, gout=None):
    """The deck of a bidpoly.synth Mapping, its output pair at gm by default."""
    couplings = [(coupling.target + 1, coupling.source + 1,
                  coupling.sign * coupling.gm / mapping.gm)
                 for coupling in mapping.couplings]
    return ladder_network(mapping.c, mapping.ka, mapping.kb, mapping.gm, couplings,
                          kb_scale, gout)


def kb_factor(network, path, section):
    return network.kb_scale.get((path, section), 1.0)


# ----------------------------------------------------------------------------
# Model of the deck
# ----------------------------------------------------------------------------

def phasors(network, frequency, qph):
    """Output phasors yi and yq of the deck, solved as 2n real states."""
    n = network.order
    capacitance = np.diag(network.capacitance)
    cross_i = np.diag([kb * kb_factor(network, "i", k + 1) for k, kb in enumerate(network.kb)])
    cross_q = np.diag([kb * kb_factor(network, "q", k + 1) for k, kb in enumerate(network.kb)])
    conductance = network.gm * np.block([[-network.coupling, cross_i],
                                         [-cross_q, -network.coupling]])

    drive = np.zeros(2 * n, dtype=complex)
    drive[0] = INPUT
    drive[n] = INPUT * np.exp(1j * math.radians(qph))

    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    yi = np.empty(frequency.size, dtype=complex)
    yq = np.empty(frequency.size, dtype=complex)
    for index, f in enumerate(frequency):
        s = 2j * math.pi * f
        matrix = s * np.block([[capacitance, np.zeros((n, n))],
                               [np.zeros((n, n)), capacitance]]) + conductance
        state = np.linalg.solve(matrix, drive)
        yi[index] = network.gout * state[n - 1]
        yq[index] = network.gout * state[2 * n - 1]
    return yi, yq


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def node(path, section, side):
    return f"{path}{section}{side}"


def transconductor(name, target, source, value):
    """Lines for value gm feeding target from source, G / 2 on each side.

    A negative value crosses the control wires, as the circuit does.
    """
    source_p, source_n = node(*source, "p"), node(*source, "n")
    if value < 0.0:
        source_p, source_n = source_n, source_p
    half = f"{abs(value) / 2.0:.12g}"
    target_p, target_n = node(*target, "p"), node(*target, "n")
    return [
        f"{name + 'p':<9} {'0':<5} {target_p:<5} {source_p:<5} {source_n:<5} {half}",
        f"{name + 'n':<9} {target_n:<5} {'0':<5} {source_p:<5} {source_n:<5} {half}",
    ]


def sweep_lines(sweep):
    return [f"ac lin {sweep.points} {sweep.start:.12g} {sweep.stop:.12g}",
            "let yi = i(voip) - i(voin)",
            "let yq = i(voqp) - i(voqn)"]


def check_sweeps(sweeps):
    stems = [sweep.stem for sweep in sweeps]
    if not sweeps:
        raise ValueError("no sweeps")
    if len(set(stems)) != len(stems):
        raise ValueError("sweep stems repeat")
    for sweep in sweeps:
        if not sweep.stem.isidentifier():
            raise ValueError(f"stem '{sweep.stem}' is not a plain name")
        if sweep.points < 1 or not 0.0 < sweep.start <= sweep.stop:
            raise ValueError(f"sweep {sweep.stem} is not a positive, rising range")
        if (sweep.points == 1) != (sweep.start == sweep.stop):
            raise ValueError(f"sweep {sweep.stem} mixes one point with a range")


def deck(network, sweeps, title):
    check_network(network)
    check_sweeps(sweeps)
    n = network.order
    gm = network.gm

    lines = [
        title,
        "* Written by tests/ideal_gm.py, test fixture only.",
        "",
        "* No element gives the nodes a DC path, so every node gets a 1e15 ohm",
        "* shunt to keep the operating point solvable.",
        ".option rshunt = 1e15",
        ".param qph = -90",
        "",
        "* inputs into section 1, Q at qph degrees from I",
        f"IIP       0     i1p   dc 0 ac {INPUT / 2:.12g} 0",
        f"IIN       0     i1n   dc 0 ac {INPUT / 2:.12g} 180",
        f"IQP       0     q1p   dc 0 ac {INPUT / 2:.12g} {{qph}}",
        f"IQN       0     q1n   dc 0 ac {INPUT / 2:.12g} {{qph+180}}",
    ]

    for k in range(1, n + 1):
        lines += ["", f"* section {k}"]
        for path in PATHS:
            for side in ("p", "n"):
                name = f"C{path}{k}{side}"
                lines.append(f"{name:<9} {node(path, k, side):<5} {'0':<5} "
                             f"{network.capacitance[k - 1]:.12g}")

        for j in range(1, n + 1):
            value = network.coupling[k - 1, j - 1]
            if value == 0.0:
                continue
            for path in PATHS:
                lines += transconductor(f"G{path}{k}f{j}", (path, k), (path, j), value * gm)

        kb = network.kb[k - 1] * gm
        if kb != 0.0:
            lines += transconductor(f"Gi{k}x", ("i", k), ("q", k),
                                    -kb * kb_factor(network, "i", k))
            lines += transconductor(f"Gq{k}x", ("q", k), ("i", k),
                                    kb * kb_factor(network, "q", k))

    half = f"{network.gout / 2.0:.12g}"
    lines += ["", f"* outputs of section {n} into 0 V ammeters"]
    for path in PATHS:
        source_p, source_n = node(path, n, "p"), node(path, n, "n")
        name = f"GO{path.upper()}"
        lines += [
            f"{name + 'P':<9} {'0':<5} {'o' + path + 'p':<5} {source_p:<5} {source_n:<5} {half}",
            f"{name + 'N':<9} {'o' + path + 'n':<5} {'0':<5} {source_p:<5} {source_n:<5} {half}",
        ]
    for path in PATHS:
        for side in ("p", "n"):
            lines.append(f"{'VO' + path.upper() + side.upper():<9} {'o' + path + side:<5} "
                         f"{'0':<5} 0")
    lines += [
        "",
        "* runs A and B of every sweep",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt = 10",
    ]
    for sweep in sweeps:
        for letter, qph in (("a", -90), ("b", 90)):
            lines += [f"alterparam qph = {qph}", "reset"]
            lines += sweep_lines(sweep)
            lines.append(f"wrdata {sweep.stem}_{letter}.dat yi yq")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def run(text, directory, name="ideal_gm.sp", sweeps=()):
    """Writes the deck into a fresh directory and runs ngspice on it."""
    spice = shutil.which("ngspice")
    if spice is None:
        raise SpiceError("ngspice is not on PATH")

    directory = Path(directory)
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    (directory / name).write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([spice, "-b", name], cwd=directory, env=environment,
                                capture_output=True, text=True, timeout=SPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{directory / name}: ngspice ran past {SPICE_LIMIT} s") from None
    log = result.stdout + result.stderr
    (directory / "ngspice.out").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"{directory / name}: ngspice returned {result.returncode}")
    # ngspice runs on after some bad lines, for example an ac line it cannot
    # read falls back to defaults with only a warning, so both count as failures.
    for line in log.splitlines():
        if line.lower().lstrip().startswith(("error", "warning")):
            raise SpiceError(f"{directory / name}: {line.strip()}")
    for sweep in sweeps:
        for run_name in ("a", "b"):
            if not (directory / f"{sweep.stem}_{run_name}.dat").is_file():
                raise SpiceError(f"{directory / name}: {sweep.stem}_{run_name}.dat missing")
    return log


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def error_db(measured, expected):
    """Largest magnitude error in dB over the points."""
    measured = np.abs(np.atleast_1d(measured))
    expected = np.abs(np.atleast_1d(expected))
    if measured.shape != expected.shape or measured.size == 0:
        raise ValueError("measured and expected differ in length or are empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise ValueError("measured or expected is not finite")
    if np.any(measured == 0.0) or np.any(expected == 0.0):
        raise ValueError("measured or expected holds a zero")
    return float(np.max(np.abs(20.0 * np.log10(measured / expected))))
