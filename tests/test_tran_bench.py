# ============================================================================
# test_tran_bench.py  Settling figures of the cs1 tran testbench
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bidpoly import settling

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cs1" / "tran.sp"
CONFIG = ROOT / "signoff" / "cs1.toml"
CASES = ROOT / "tests" / "cases" / "tran"
RUNS = ROOT / "build" / "test" / "tran"

# the rows of signoff/cs1.toml
OVERSHOOT_LIMIT = 0.2
RING_LIMIT = 0.01
DRIFT_LIMIT_MV = 1.0

def post_arguments():
    """The settling command of the tran bench, as signoff/cs1.toml gives it."""
    match = re.search(r'name = "tran"\ndeck = "benches/cs1/tran.sp"\npost = "python3 -m bidpoly.settling '
                      r'\$SIGNOFF_DIR ([^"]+)"', CONFIG.read_text())
    assert match, "signoff/cs1.toml has no settling post on the tran bench"
    return match.group(1).split()


def run_bench(name, stand_in, parameters):
    """Run the committed tran bench on a stand-in cs1; return the printed and the settling figures."""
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
    post = subprocess.run(["python3", "-m", "bidpoly.settling", str(folder), *post_arguments()],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    for line in post.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, post


def test_post_windows_match_the_bench():
    from bidpoly import benches
    arguments = post_arguments()
    given = dict(zip(arguments[::2], arguments[1::2]))
    assert given["--cm"] == benches.TRAN["t_cm"]
    assert given["--dm"] == benches.TRAN["t_dm"]
    assert given["--stop"] == benches.TRAN["t_end"]


# ----------------------------------------------------------------------------
# Overshoot and ringing after the steps
# ----------------------------------------------------------------------------
# A tank driven by a current step swings as exp(-t / tau) sin(wd t) about its
# level, with tau = 2 rt ct and wd = sqrt(1 / (lt ct) - 1 / tau^2). Its
# extremes lie pi / wd apart, each exp(-pi / (wd tau)) of the one before, and
# the ringing is the largest swing from 100 ns after the second extreme on:
# the hand values.

TANK_L = 253e-6
TANK_C = 1e-12


def tank_figures(rt):
    tau = 2 * rt * TANK_C
    wd = math.sqrt(1 / (TANK_L * TANK_C) - 1 / tau ** 2)
    first_at = math.atan(wd * tau) / wd
    first = math.exp(-first_at / tau) * math.sin(wd * first_at)
    time = np.linspace(first_at + math.pi / wd + 100e-9, 2e-6, 400001)
    ring = np.max(np.abs(np.exp(-time / tau) * np.sin(wd * time))) / abs(first)
    return math.exp(-math.pi / (wd * tau)), float(ring)


@pytest.mark.parametrize("rt", [15e3, 30e3, 75e3])
def test_figures_follow_the_tank_envelope(rt):
    figures, post = run_bench(f"tank_{rt:g}", "tank_cs1.sp", {"rt": f"{rt:g}"})
    assert post.returncode == 0, post.stderr
    overshoot, ring = tank_figures(rt)
    for mode in ("cm", "dm"):
        for end in ("low", "high"):
            assert figures[f"{mode}_overshoot_{end}"] == pytest.approx(overshoot, rel=0.01), (mode, end)
            assert figures[f"{mode}_ring_{end}"] == pytest.approx(ring, rel=0.02), (mode, end)


# the figure's index in tank_figures: 0 overshoot, 1 ringing
@pytest.mark.parametrize("inside, outside, limit, name, index", [
    (17e3, 18e3, OVERSHOOT_LIMIT, "cm_overshoot_low",  0),
    (17e3, 18e3, OVERSHOOT_LIMIT, "cm_overshoot_high", 0),
    (18e3, 19e3, RING_LIMIT,      "cm_ring_low",       1),
    (18e3, 19e3, RING_LIMIT,      "dm_ring_high",      1),
])
def test_rows_split_either_side_of_the_limit(inside, outside, limit, name, index):
    assert tank_figures(inside)[index] < limit < tank_figures(outside)[index]
    below, _ = run_bench(f"{name}_inside", "tank_cs1.sp", {"rt": f"{inside:g}"})
    above, _ = run_bench(f"{name}_outside", "tank_cs1.sp", {"rt": f"{outside:g}"})
    assert below[name] < limit < above[name]


# ----------------------------------------------------------------------------
# Start-up drift
# ----------------------------------------------------------------------------

def test_slow_start_fails_the_drift_row():
    slow, _ = run_bench("drift_slow", "drift_cs1.sp", {"rt": "200k"})
    fast, _ = run_bench("drift_fast", "drift_cs1.sp", {"rt": "5k"})
    for end in ("low", "high"):
        assert slow[f"start_drift_{end}_mv"] > DRIFT_LIMIT_MV
        assert fast[f"start_drift_{end}_mv"] < DRIFT_LIMIT_MV


def test_shorted_nodes_give_no_settling_figure():
    # A zero inductor shorts every node, so no swing exists to divide by and
    # the settling command fails, which voids the tran rows.
    figures, post = run_bench("shorted", "tank_cs1.sp", {"lt": "0"})
    assert post.returncode == 1
    assert post.stderr.startswith("settling: ") and post.stderr.count("\n") == 1
    assert "cm_overshoot_low" not in figures
    assert "dm_ring_high" not in figures


def test_the_settling_error_names_the_file():
    with pytest.raises(settling.SettlingError) as caught:
        settling.read_waveform(RUNS / "no_such_run" / "tran_low.dat")
    assert "tran_low.dat" in str(caught.value)
