# ============================================================================
# test_cm_loop_method.py  Loop margins held against a transient step
# ============================================================================

import math
import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bidpoly import cm_loop, section
from kit import HEADER, MODELS

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "test" / "cm_loop_method"

NETS = {"i": "MKAI", "q": "MKAQ"}

# cs1's common-mode loop as it stood before the compensation
UNCOMPENSATED = replace(section.CS1_DRAFT, load_w=16e-6, load_l=2e-6, cm_pair_w=40e-6, cm_pair_l=1e-6,
                        cm_pair_ng=8, cm_mirror_w=4e-6, cm_mirror_l=2e-6, cm_mirror_ng=1, cm_pmos_w=8e-6)

# a 1 mV step in the I path's sense line, at 1 us
STEP_AT = 1e-6
STEP = 1e-3

# tolerances of the second-order relation
OVERSHOOT_TOLERANCE = 0.08
RING_TOLERANCE = 0.10


# ----------------------------------------------------------------------------
# Second-order relation
# ----------------------------------------------------------------------------
# A loop gain with two poles closes into a second-order response of damping
# zeta, whose phase margin is atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
# Its step response overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) and rings
# at fu sqrt(1 - zeta^2) / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2).

def crossing_ratio(zeta):
    return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


def damping(margin_deg):
    """zeta of the second-order loop with this phase margin, negative for a negative margin."""
    target = math.radians(abs(margin_deg))
    low, high = 0.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.atan(2 * middle / crossing_ratio(middle)) < target:
            low = middle
        else:
            high = middle
    return math.copysign(middle, margin_deg)


def predicted(margin_deg, unity_hz):
    zeta = damping(margin_deg)
    if zeta >= 1:
        return 0.0, None
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    return overshoot, unity_hz * math.sqrt(1 - zeta ** 2) / crossing_ratio(abs(zeta))


def test_relation_gives_the_textbook_points():
    # 45 degrees is zeta = 0.42 and 23 % overshoot, 60 degrees about 9 %
    assert damping(45.0) == pytest.approx(0.42, abs=0.005)
    assert predicted(45.0, 1.0)[0] == pytest.approx(0.23, abs=0.01)
    assert predicted(60.0, 1.0)[0] == pytest.approx(0.09, abs=0.01)


# ----------------------------------------------------------------------------
# Runs on the cs1 schematic at typ
# ----------------------------------------------------------------------------

def ngspice(folder, name):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def measure(record, name):
    """Margins of the I path at the nominal point, and the transient step response."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(MODELS / ".spiceinit", folder)
    netlist = section.build_block(record).spice()
    (folder / "cs1.spice").write_text(netlist)
    (folder / "header.spice").write_text("\n".join(HEADER) + "\n")
    deck = cm_loop.render(record)
    (folder / "deck.sp").write_text(deck)
    margins = cm_loop.run(folder / "deck.sp", "cs1", NETS, folder / "cs1.spice",
                          folder / "header.spice", folder / "ac")[("nom_nodc", "i")]

    # the same cut, with the step on the I path's voltage source
    step = f"PWL(0 0 {STEP_AT} 0 {STEP_AT + 0.1e-9} {STEP})"
    (folder / "probed.spice").write_text(cm_loop.probe(netlist, "cs1", NETS, waveform=step))
    circuit = deck[:deck.index(".control")]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.05n {STEP_AT + 0.6e-6} 0 0.05n", "let va = v(xdut.mkai)",
               "wrdata step.dat va", ".endc", ".end"]
    (folder / "step.sp").write_text(circuit + "\n".join(control) + "\n")
    ngspice(folder, "step.sp")
    table = np.loadtxt(folder / "step.dat", skiprows=1)
    return margins, table[:, 0], table[:, 1]


def step_figures(time, va):
    """Overshoot and ring frequency of the closed loop, -T / (1 + T), from the sense node."""
    before = (time > STEP_AT - 0.1e-6) & (time < STEP_AT)
    response = -(va - np.mean(va[before])) / STEP
    after = time > STEP_AT
    time, response = time[after] - STEP_AT, response[after]
    final = np.mean(response[time > 0.4e-6])
    overshoot = np.max(response) / final - 1
    above = response > final
    maxima = [index for index in range(1, len(response) - 1)
              if above[index] and response[index] >= response[index - 1] and response[index] > response[index + 1]]
    ring = 1 / (time[maxima[1]] - time[maxima[0]]) if len(maxima) >= 2 else None
    return overshoot, ring


@pytest.fixture(scope="module")
def uncompensated():
    return measure(UNCOMPENSATED, "uncompensated")


@pytest.fixture(scope="module")
def compensated():
    return measure(section.CS1, "compensated")


def test_poorly_damped_loop_agrees_with_its_margin(uncompensated):
    margins, time, va = uncompensated
    overshoot, ring = step_figures(time, va)
    expected_overshoot, expected_ring = predicted(margins.phase_deg, margins.unity_hz)
    assert margins.phase_deg < 30
    assert overshoot == pytest.approx(expected_overshoot, abs=OVERSHOOT_TOLERANCE)
    assert ring == pytest.approx(expected_ring, rel=RING_TOLERANCE)

    # a factor of 2 in frequency or a phase of the wrong sign would show
    for wrong in (2 * margins.unity_hz, margins.unity_hz / 2):
        assert ring != pytest.approx(predicted(margins.phase_deg, wrong)[1], rel=RING_TOLERANCE)
    for wrong in (-margins.phase_deg, 180 - margins.phase_deg):
        assert overshoot != pytest.approx(predicted(wrong, margins.unity_hz)[0], abs=OVERSHOOT_TOLERANCE)


def test_compensated_loop_agrees_with_its_margin(compensated):
    margins, time, va = compensated
    overshoot, _ = step_figures(time, va)
    expected_overshoot, _ = predicted(margins.phase_deg, margins.unity_hz)
    assert margins.phase_deg > 45
    assert overshoot == pytest.approx(expected_overshoot, abs=OVERSHOOT_TOLERANCE)
    assert overshoot != pytest.approx(predicted(-margins.phase_deg, margins.unity_hz)[0],
                                      abs=OVERSHOOT_TOLERANCE)


# ----------------------------------------------------------------------------
# EKV fit of the error pair against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, current", [(1.5e-6, 2e-6), (9.18e-6, 23.5e-6), (48e-6, 50e-6)])
def test_error_pair_fit_agrees_with_ngspice(width, current):
    folder = RUNS / f"fit_{width * 1e6:g}_{current * 1e6:g}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(MODELS / ".spiceinit", folder)
    deck = ["* sg13_hv_pmos gm at typ", *HEADER,
            f"IS vdd s {current}", "VDD vdd 0 3.3", "VG g 0 1.0", "VD d 0 1.0",
            f"XM d g s vdd sg13_hv_pmos w={width} l={section.CM_PAIR_L} ng=1",
            ".control", "op", "let gm = @n.xm.nsg13_hv_pmos[gm]", "echo gm_value $&gm", ".endc", ".end"]
    (folder / "fit.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("gm_value")]
    assert found, result.stdout[-2000:]
    assert section.pmos_gm(current, width) == pytest.approx(float(found[0]), rel=0.05)
