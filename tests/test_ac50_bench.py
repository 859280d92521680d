# ============================================================================
# test_ac50_bench.py  Tuning search of the cs1 ac50 testbench
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cs1" / "ac50.sp"
STAND_IN = ROOT / "tests" / "cases" / "ac50" / "gsection_cs1.sp"
RUNS = ROOT / "build" / "test" / "ac50"


def run_bench(name, **parameters):
    """Run the committed ac50 bench and bidpoly.measure on the stand-in section."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = STAND_IN.read_text()
    for key, value in parameters.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text)
        assert count == 1, f"stand-in has no parameter {key}"
    (folder / "dut.sp").write_text(text)
    lines = BENCH.read_text().splitlines()
    (folder / "ac50.sp").write_text("\n".join([lines[0], ".param vdd=3.3", ".include dut.sp"]
                                              + lines[1:]) + "\n")
    deck = subprocess.run(["ngspice", "-b", "ac50.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    post = subprocess.run([sys.executable, "-m", "bidpoly.measure", str(folder),
                           "--fc", "50", "--bw", "22", "=ac"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in deck.stdout.splitlines() + post.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, post.returncode


def test_search_closes_on_50_mhz():
    figures, status = run_bench("nominal")
    assert status == 0
    assert 49.5 <= figures["fc_mhz"] <= 50.5
    assert figures["bw_mhz"] == pytest.approx(22.0, rel=0.02)
    assert figures["irr_form_error_db"] < 0.1
    assert figures["edges_found"] == 1


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_search_follows_a_shifted_tuning_law(scale):
    # IBB found scales inversely with the Kb gain of the section
    figures, status = run_bench(f"scale_{scale}", kb=f"{1.428e-3 * scale:.6g}")
    assert status == 0
    assert 49.5 <= figures["fc_mhz"] <= 50.5
    assert figures["ibb_ua"] == pytest.approx(22.0 / scale, rel=0.02)


def test_inverted_coupling_still_prints_every_figure():
    # The passband moves to -50 MHz: no lower edge is found, the run still
    # ends, and the figures fail their rows instead of voiding the run.
    figures, status = run_bench("inverted", sign=-1)
    assert status == 0
    assert figures["edges_found"] == 0
    assert figures["irr_min_db"] < 0
    assert not 49.5 <= figures["fc_mhz"] <= 50.5
    assert not math.isfinite(figures["irr_form_error_db"])
