# ============================================================================
# test_g_section.py  G-element hand check of one complex section
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "g_section.sp"
RUN = ROOT / "build" / "test" / "g_section"

# ----------------------------------------------------------------------------
# Section values of the deck
# ----------------------------------------------------------------------------
C        = 1e-12
FC       = 50e6
BW       = 22e6
KBG      = 2 * math.pi * FC * C
KAG      = math.pi * BW * C
MISMATCH = 0.1


def hand_figures(frequency, mismatch):
    """IRR and leak in dB from the section's state equations at one frequency."""
    s = 2j * math.pi * frequency
    matrix = np.array([[s * C + KAG, KBG],
                       [-(1 + mismatch) * KBG, s * C + KAG]])
    x_a = np.linalg.solve(matrix, np.array([1.0, -1j]))
    x_b = np.linalg.solve(matrix, np.array([1.0, 1j]))

    irr = min(abs(x_a[0]) / abs(x_b[0]), abs(x_a[1]) / abs(x_b[1]))
    with np.errstate(divide="ignore"):
        leak = abs(x_a[0] + 1j * x_a[1]) / abs(x_b[0] + 1j * x_b[1])
    return 20 * math.log10(irr), 20 * math.log10(leak)


@pytest.fixture(scope="module")
def figures():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    shutil.copy(DECK, RUN)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    spice = subprocess.run(["ngspice", "-b", DECK.name], cwd=RUN, env=environment,
                           capture_output=True, text=True, timeout=120)
    (RUN / "ngspice.out").write_text(spice.stdout + spice.stderr)
    assert spice.returncode == 0, spice.stderr

    # The single-frequency files must be there, so that IRR(fc) is not interpolated
    for stem in ("ac", "mm"):
        for run in ("a", "b", "fa", "fb"):
            assert (RUN / f"{stem}_{run}.dat").is_file(), f"{stem}_{run}.dat missing"

    result = subprocess.run(
        [sys.executable, "-m", "bidpoly.measure", str(RUN.relative_to(ROOT)),
         "--fc", "50", "--bw", "22", "=ac", "_mm=mm"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Matched section
# ----------------------------------------------------------------------------

def test_matched_passband(figures):
    assert figures["edges_found"] == 1
    assert figures["fc_mhz"] == pytest.approx(50.0, rel=0.005)
    assert figures["bw_mhz"] == pytest.approx(22.0, rel=0.01)


def test_matched_irr_against_closed_form(figures):
    fm0 = BW / 2
    closed = 20 * math.log10(math.sqrt(1 + 4 * (FC / fm0) ** 2))
    assert figures["irr_fc_db"] == pytest.approx(closed, abs=0.1)
    assert figures["irr_form_error_db"] < 0.1


# ----------------------------------------------------------------------------
# Q-path Kb 10 % high
# ----------------------------------------------------------------------------

def test_mismatch_against_state_equations(figures):
    irr, leak = hand_figures(figures["fc_mm_mhz"] * 1e6, MISMATCH)
    assert figures["irr_fc_mm_db"] == pytest.approx(irr, abs=0.2)
    assert figures["leak_mm_db"] == pytest.approx(leak, abs=0.2)


def test_mismatch_lowers_irr_and_leak(figures):
    assert figures["irr_fc_mm_db"] < figures["irr_fc_db"]
    assert figures["irr_min_mm_db"] < figures["irr_min_db"]
    assert figures["leak_mm_db"] < figures["leak_db"]


def test_mismatch_leak_near_rough_estimate(figures):
    rough = 20 * math.log10(4 / MISMATCH)
    assert figures["leak_mm_db"] == pytest.approx(rough, abs=1.0)
