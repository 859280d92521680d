# ============================================================================
# test_balance.py  Tests of the Z-node parasitic balance
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bidpoly import balance
from bidpoly.balance import BalanceError
from bidpoly.layout import cs1 as layout
from bidpoly.layout.draw import WIRE

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "balance"
STANDIN = CASES / "kit_standin"
MAGIC_TECH = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic"
              / "ihp-sg13g2-extract.tech")

# C(IIN, IQN) of the extracted cs1, from signoff run signoff/cs1.toml at
# commit 9ea8924, 2026-12-23
EXTRACTED_IIN_IQN = 3.09972e-15


def figures_of(name, models=None):
    kit = balance.read_kit(models)
    return balance.balance(balance.read_netlist(CASES / f"{name}.spice", "cs1", kit))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "bidpoly.balance", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Values and kit model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("0.015284p", 15.284e-15), ("15284E-18", 15.284e-15), ("12.9u", 12.9e-6),
    ("3n", 3e-9), ("2m", 2e-3), (".5", 0.5), ("1e-15", 1e-15), ("26F", 26e-15), ("-2f", -2e-15)])
def test_values(text, value):
    assert balance.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1meg", "1.5x", "", "f", "nan", "inf", "1e999", "1.5 f"])
def test_bad_values_fail(text):
    with pytest.raises(BalanceError):
        balance.number(text)


def test_kit_values_are_read_from_the_files():
    kit = balance.read_kit(STANDIN)
    assert (kit.area, kit.perimeter, kit.unit) == (2.0e-15, 50e-18, 1e-6)
    assert kit.capacitance(12.9e-6, 12.9e-6) == pytest.approx(2.0e-15 * 12.9 ** 2 + 2 * 50e-18 * 25.8)


@pytest.mark.parametrize("folder", ["kit_expression", "kit_extra_key", "kit_no_corner", "kit_scaled"])
def test_unreadable_kit_fails(folder):
    with pytest.raises(BalanceError):
        balance.read_kit(CASES / folder)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BalanceError, match="cannot read"):
        balance.read_kit(tmp_path)
    result = run(CASES / "balanced.spice", "--models", tmp_path)
    assert result.returncode != 0


def test_cmim_formula_matches_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = balance.read_kit()
    sizes = {"a": (12.9e-6, 12.9e-6), "b": (4e-6, 39.7e-6)}
    deck = [f"* cap_cmim at {balance.CORNER}",
            f".lib {balance.models_folder() / balance.CORNER_FILE} {balance.CORNER}"]
    for node, (width, length) in sizes.items():
        deck += [f"I{node} 0 {node} dc 0 ac 1", f"X{node} {node} 0 cap_cmim w={width:g} l={length:g}"]
    deck += [".control", "ac lin 1 1meg 1meg"]
    deck += [f"let c{node} = imag(1 / v({node})) / (2 * pi * 1e6)" for node in sizes]
    deck += [f"print {' '.join('c' + node for node in sizes)}", ".endc", ".end"]
    (tmp_path / "cmim.sp").write_text("\n".join(deck) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    spice = subprocess.run(["ngspice", "-b", "cmim.sp"], cwd=tmp_path, env=environment,
                           capture_output=True, text=True, timeout=120)
    for node, (width, length) in sizes.items():
        found = re.search(rf"^c{node}\s*=\s*(\S+)", spice.stdout, re.MULTILINE)
        assert found, spice.stdout + spice.stderr
        assert float(found[1]) == pytest.approx(kit.capacitance(width, length), rel=1e-5)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_balanced_case_reads_zero():
    result = figures_of("balanced")
    for name in balance.FIGURES:
        assert result.figures[name] == pytest.approx(0.0, abs=1e-9)
    assert result.total["IQN"] == pytest.approx(result.total["IIP"], rel=1e-12)


@pytest.mark.parametrize("name, worse, other, value", [
    ("side_plus_i", "I", "Q", 1.0101),
    ("side_minus_i", "I", "Q", 1.0101),
    ("side_worse_q", "Q", "I", 1.0101),
])
def test_side_past_limit(name, worse, other, value):
    result = figures_of(name)
    assert result.side[worse] > result.side[other]
    assert result.figures["z_side_pct"] == result.side[worse]
    assert result.figures["z_side_pct"] == pytest.approx(value, abs=1e-4)
    assert result.figures["z_side_pct"] > 1.0


def test_side_inside_limit():
    assert figures_of("side_inside").figures["z_side_pct"] == pytest.approx(0.9894, abs=1e-4)


@pytest.mark.parametrize("name, heavy, light", [("path_i_heavy", "I", "Q"), ("path_q_heavy", "Q", "I")])
def test_path_past_limit(name, heavy, light):
    result = figures_of(name)
    assert result.cdm[heavy] > result.cdm[light]
    assert result.figures["z_path_pct"] == pytest.approx(1.0107, abs=1e-4)
    assert result.figures["z_side_pct"] == pytest.approx(0.0, abs=1e-9)


def test_path_inside_limit():
    assert figures_of("path_inside").figures["z_path_pct"] == pytest.approx(0.9803, abs=1e-4)


@pytest.mark.parametrize("name, sign", [("feed_positive", 1), ("feed_negative", -1)])
def test_feed_past_limit_either_sign(name, sign):
    result = figures_of(name)
    assert result.cx * sign == pytest.approx(10.72e-15, rel=1e-9)
    assert result.figures["kb_feed_pct"] == pytest.approx(1.0106, abs=1e-4)
    assert result.figures["z_side_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result.figures["z_path_pct"] == pytest.approx(0.0, abs=1e-9)


def test_feed_inside_limit():
    assert figures_of("feed_inside").figures["kb_feed_pct"] == pytest.approx(0.9808, abs=1e-4)


def test_figures_by_hand():
    # stand-in kit: 2.0 fF/um2 and 50 aF/um, four 12.9 um units per node
    unit = 2.0e-15 * 12.9 * 12.9 + 2 * 50e-18 * (12.9 + 12.9)
    femto = 1e-15

    plus = 4 * unit + (15.284 + 26 + 1 + 1 + 10.66) * femto
    minus = 4 * unit + (15.284 + 26 + 1 + 1) * femto
    side = 100 * (plus - minus) / ((plus + minus) / 2)
    assert figures_of("side_plus_i", STANDIN).figures["z_side_pct"] == pytest.approx(side, rel=1e-9)

    node = 4 * unit + (15.284 + 26 + 1 + 11.72) * femto
    cx = (1 + 1 - 11.72 - 11.72) / 2 * femto
    feed = figures_of("feed_negative", STANDIN)
    assert feed.cx == pytest.approx(cx, rel=1e-9)
    assert feed.figures["kb_feed_pct"] == pytest.approx(100 * 10.72 * femto / node, rel=1e-9)


# ----------------------------------------------------------------------------
# Weight of each figure in image rejection
# ----------------------------------------------------------------------------
# One section at fc = 50 MHz, bw = 22 MHz, as four grounded Z nodes with
# split G elements and a common-mode loop. Each figure at 1 % is held
# against the leak that one Kb pair off by d gives, IRR = 4 / d.

def section_leak_db(capacitance, coupling=None):
    wc, wm0 = 2 * np.pi * 50e6, np.pi * 22e6
    gm, s = wm0, 1j * wc
    ip, in_, qp, qn = range(4)
    matrix = np.diag(s * np.asarray(capacitance, dtype=complex))

    def pair(out_plus, out_minus, in_plus, in_minus, g):
        for row, sign in ((out_plus, 1), (out_minus, -1)):
            matrix[row, in_plus] -= sign * g / 2
            matrix[row, in_minus] += sign * g / 2

    pair(ip, in_, ip, in_, -gm)
    pair(qp, qn, qp, qn, -gm)
    pair(ip, in_, qp, qn, -wc)
    pair(qp, qn, ip, in_, wc)
    for plus, minus in ((ip, in_), (qp, qn)):
        for row in (plus, minus):
            matrix[row, plus] += 50 * gm
            matrix[row, minus] += 50 * gm
    for (first, second), value in (coupling or {}).items():
        matrix[first, first] += s * value
        matrix[second, second] += s * value
        matrix[first, second] -= s * value
        matrix[second, first] -= s * value

    def outputs(q_phase):
        v = np.linalg.solve(matrix, [0.5, -0.5, q_phase / 2, -q_phase / 2])
        return v[0] - v[1], v[2] - v[3]

    yi_a, yq_a = outputs(-1j)
    yi_b, yq_b = outputs(1j)
    return 20 * np.log10(abs(yi_a + 1j * yq_a) / abs(yi_b + 1j * yq_b))


@pytest.mark.parametrize("capacitance, coupling, pair_error", [
    ([1.01, 1, 1, 1], None, 0.005),                  # z_side_pct 1 %
    ([1.01, 1.01, 1, 1], None, 0.01),                # z_path_pct 1 %
    ([1, 1, 1, 1], {(0, 2): 0.01, (1, 3): 0.01}, 0.02),   # kb_feed_pct 1 %
])
def test_figure_weight_in_image_rejection(capacitance, coupling, pair_error):
    expected = 20 * np.log10(4 / pair_error)
    assert section_leak_db(capacitance, coupling) == pytest.approx(expected, abs=0.2)


# ----------------------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled_value", "not a number"),
    ("garbled_mega", "not a number"),
    ("garbled_line", "capacitor line not understood"),
    ("garbled_cmim", "not a number"),
    ("garbled_cmim_parameter", "cap_cmim line not understood"),
    ("garbled_cmim_twice", "sets w twice"),
    ("other_capacitor", "cap_rfcmim is not counted"),
    ("negative", "negative"),
    ("nonfinite", "not a finite number"),
    ("missing_net", "IQN is absent"),
    ("no_cmim", "IQN has no cap_cmim"),
    ("no_subckt", "no .subckt cs1"),
    ("no_ends", "no .ends"),
    ("two_subckt", "appears 2 times"),
    ("include", "not handled"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(BalanceError, match=re.escape(message)):
        figures_of(name)
    result = run(CASES / f"{name}.spice")
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_other_cell_is_not_found():
    result = run(CASES / "balanced.spice", "--cell", "cs2")
    assert result.returncode == 1
    assert "no .subckt cs2" in result.stderr


# ----------------------------------------------------------------------------
# Command output
# ----------------------------------------------------------------------------

def test_only_figures_read_as_name_equals_number():
    result = run(CASES / "side_plus_i.spice", "--cell", "cs1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    figures = [line for line in lines if re.fullmatch(r"\w+ = [-+.\deE]+", line)]
    assert [line.split()[0] for line in figures] == list(balance.FIGURES)
    assert all(line.startswith("balance: ") for line in lines if line not in figures)
    assert not any("=" in line for line in lines if line not in figures)
    assert float(figures[0].split()[-1]) == pytest.approx(1.0101, abs=1e-4)


# ----------------------------------------------------------------------------
# Crossover links, hand estimate against the extraction
# ----------------------------------------------------------------------------
# Magic gives two facing edges on one metal c L / s of sidewall coupling
# (c from defaultsidewall, L the common run, s the gap). The IIN and IQN
# links are neighbours on Metal4, so their run sets most of C(IIN, IQN).

def sidewall_coefficient(plane):
    for line in MAGIC_TECH.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "defaultsidewall" and words[2] == plane:
            return float(words[3]) * 1e-18
    pytest.fail(f"{MAGIC_TECH}: no defaultsidewall on {plane}")


def crossover_links():
    links = {}
    for left_y, left_net, right_y, _, x, _, right_layer in layout.XOVER:
        metal = "Metal2" if right_layer == "Metal2" else "Metal4"
        low, high = sorted((left_y, right_y))
        links[layout.SCHEMATIC_NETS[left_net]] = (metal, x, low - WIRE / 2, high + WIRE / 2)
    return links


def test_crossover_estimate_holds_against_extraction():
    links = crossover_links()
    metal_a, x_a, low_a, high_a = links["IIN"]
    metal_b, x_b, low_b, high_b = links["IQN"]
    assert metal_a == metal_b == "Metal4"
    between = [x for metal, x, _, _ in links.values()
               if metal == "Metal4" and min(x_a, x_b) < x < max(x_a, x_b)]
    assert not between

    gap = abs(x_b - x_a) - WIRE
    run_length = min(high_a, high_b) - max(low_a, low_b)
    estimate = sidewall_coefficient("metal4") * run_length / gap
    assert estimate == pytest.approx(2.745e-15, rel=0.01)
    assert 0.75 < estimate / EXTRACTED_IIN_IQN < 1.33
