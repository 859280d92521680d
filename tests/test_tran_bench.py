# ============================================================================
# test_tran_bench.py  Settling figures of the cs1 tran testbench
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cs1" / "tran.sp"
CASES = ROOT / "tests" / "cases" / "tran"
RUNS = ROOT / "build" / "test" / "tran"

# the rows of signoff/cs1.toml
DECAY_LIMIT = 0.1
DRIFT_LIMIT_MV = 1.0

# the bench's windows: ringing is read 0.8 us after each step
WINDOW_US = 0.8


def run_bench(name, stand_in, parameters):
    """Run the committed tran bench on a stand-in cs1 and return its figures."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = (CASES / stand_in).read_text()
    for key, value in parameters.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text)
        assert count == 1, f"{stand_in} has no parameter {key}"
    (folder / "dut.sp").write_text(text)
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], ".param vdd=3.3", ".include dut.sp"] + lines[1:]
    (folder / "tran.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env={"PATH": shutil.os.environ["PATH"],
                                                          "OMP_NUM_THREADS": "1"})
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ----------------------------------------------------------------------------
# Ringing after the steps
# ----------------------------------------------------------------------------
# A tank with time constant tau = 2 rt ct keeps exp(-0.8 us / tau) of its
# first swing when the window opens, which is the hand value.

@pytest.mark.parametrize("tau_us", [0.1, 0.3, 0.39, 1.0])
def test_decay_follows_the_tank_envelope(tau_us):
    figures = run_bench(f"tank_{tau_us}", "tank_cs1.sp", {"rt": f"{tau_us * 1e-6 / 2e-12:.6g}"})
    expected = math.exp(-WINDOW_US / tau_us)
    for name in ("cm_decay_low", "dm_decay_low", "cm_decay_high", "dm_decay_high"):
        assert figures[name] == pytest.approx(expected, rel=0.15, abs=1e-3), name


def test_decay_rows_split_either_side_of_the_limit():
    inside = run_bench("tank_inside", "tank_cs1.sp", {"rt": "150k"})
    outside = run_bench("tank_outside", "tank_cs1.sp", {"rt": "195k"})
    for name in ("cm_decay_low", "dm_decay_high"):
        assert inside[name] < DECAY_LIMIT < outside[name], name


# ----------------------------------------------------------------------------
# Start-up drift
# ----------------------------------------------------------------------------

def test_slow_start_fails_the_drift_row():
    slow = run_bench("drift_slow", "drift_cs1.sp", {"rt": "200k"})
    fast = run_bench("drift_fast", "drift_cs1.sp", {"rt": "5k"})
    for end in ("low", "high"):
        assert slow[f"start_drift_{end}_mv"] > DRIFT_LIMIT_MV
        assert fast[f"start_drift_{end}_mv"] < DRIFT_LIMIT_MV


def test_shorted_nodes_give_no_decay_figure():
    # A zero inductor shorts every node, so no swing exists to divide by and
    # the bench prints no decay figure, which fails its row.
    figures = run_bench("shorted", "tank_cs1.sp", {"lt": "0"})
    assert "cm_decay_low" not in figures
    assert "dm_decay_high" not in figures
