# ============================================================================
# test_balance.py  Tests of the Z-node parasitic balance
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from bidpoly import balance
from bidpoly import section as sizes
from bidpoly.balance import BalanceError
from bidpoly.layout import floorplan, routing
from bidpoly.layout import section as layout
from bidpoly.layout.draw import PAD, WIRE

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "balance"
STANDIN = CASES / "kit_standin"
MAGIC_TECH = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic"
              / "ihp-sg13g2-extract.tech")

# Cross couplings of the crossover cell cs1_xover alone, extracted by Magic
# 8.3.629 from build/gds/cs1.gds of the working tree after commit dbe6502
XOVER_EXTRACTED = {
    ("IIN", "IQP"): 0.7227e-15,
    ("IIN", "IQN"): 0.5468e-15,
    ("IIP", "IQN"): 0.31342e-15,
    ("IIP", "IQP"): 0.21099e-15,
}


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


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BalanceError, match="PDK_ROOT is not set"):
        balance.read_kit()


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


@pytest.mark.parametrize("name, worse, other", [("side_inside", "I", "Q"), ("side_inside_q", "Q", "I")])
def test_side_inside_limit(name, worse, other):
    result = figures_of(name)
    assert result.side[worse] > result.side[other]
    assert result.figures["z_side_pct"] == pytest.approx(0.9894, abs=1e-4)


@pytest.mark.parametrize("name, heavy, light", [("path_i_heavy", "I", "Q"), ("path_q_heavy", "Q", "I")])
def test_path_past_limit(name, heavy, light):
    result = figures_of(name)
    assert result.cdm[heavy] > result.cdm[light]
    assert result.figures["z_path_pct"] == pytest.approx(1.0107, abs=1e-4)
    assert result.figures["z_side_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, heavy, light", [("path_inside", "I", "Q"), ("path_inside_q", "Q", "I")])
def test_path_inside_limit(name, heavy, light):
    result = figures_of(name)
    assert result.cdm[heavy] > result.cdm[light]
    assert result.figures["z_path_pct"] == pytest.approx(0.9803, abs=1e-4)


@pytest.mark.parametrize("name, sign, value", [
    ("feed_positive", 1, 1.0106),
    ("feed_negative", -1, 1.0106),
    ("feed_past_positive", 1, 0.5051),
    ("feed_past_negative", -1, 0.5051),
])
def test_feed_past_limit_either_sign(name, sign, value):
    result = figures_of(name)
    assert result.cx * sign > 0
    assert result.figures["kb_feed_pct"] == pytest.approx(value, abs=1e-4)
    assert result.figures["kb_feed_pct"] > balance.LIMITS["kb_feed_pct"]
    assert result.figures["z_side_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result.figures["z_path_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, sign", [("feed_within_positive", 1), ("feed_within_negative", -1)])
def test_feed_inside_limit(name, sign):
    result = figures_of(name)
    assert result.cx * sign == pytest.approx(5.22e-15, rel=1e-9)
    assert result.figures["kb_feed_pct"] == pytest.approx(0.4947, abs=1e-4)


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
# Bounds with --hold
# ----------------------------------------------------------------------------

def figure_lines(stdout):
    return [line for line in stdout.splitlines() if re.fullmatch(r"\w+ = [-+.\deE]+", line)]


@pytest.mark.parametrize("name, over", [
    ("side_plus_i", ["z_side_pct"]),
    ("side_minus_i", ["z_side_pct"]),
    ("side_worse_q", ["z_side_pct"]),
    ("path_i_heavy", ["z_path_pct"]),
    ("path_q_heavy", ["z_path_pct"]),
    ("feed_past_positive", ["kb_feed_pct"]),
    ("feed_past_negative", ["kb_feed_pct"]),
    ("feed_inside", ["kb_feed_pct"]),
    ("side_and_feed_past", ["z_side_pct", "kb_feed_pct"]),
])
def test_hold_fails_past_a_bound(name, over):
    result = run(CASES / f"{name}.spice", "--hold")
    assert result.returncode == 1
    assert [line.split()[0] for line in figure_lines(result.stdout)] == list(balance.FIGURES)
    errors = result.stderr.strip().splitlines()
    assert len(errors) == 1
    assert [figure for figure in balance.FIGURES if figure in errors[0]] == over


@pytest.mark.parametrize("name", [
    "balanced", "side_inside", "side_inside_q", "path_inside", "path_inside_q",
    "feed_within_positive", "feed_within_negative",
])
def test_hold_passes_inside_the_bounds(name):
    result = run(CASES / f"{name}.spice", "--hold")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert len(figure_lines(result.stdout)) == len(balance.FIGURES)


def test_figures_past_a_bound_pass_without_hold():
    result = run(CASES / "side_and_feed_past.spice")
    assert result.returncode == 0
    assert result.stderr == ""


@pytest.mark.parametrize("figure", balance.FIGURES)
def test_hold_bound_itself_passes(figure):
    figures = dict.fromkeys(balance.FIGURES, 0.0)
    figures[figure] = balance.LIMITS[figure]
    assert balance.exceeded(figures) == []
    figures[figure] = balance.LIMITS[figure] * (1 + 1e-9)
    assert balance.exceeded(figures) == [figure]


def test_bounds_match_the_signoff_rows():
    rows = {"z_side_balance": "z_side_pct", "z_path_balance": "z_path_pct", "kb_feed_balance": "kb_feed_pct"}
    text = (ROOT / "signoff" / "cs1.toml").read_text()
    for row, figure in rows.items():
        found = re.search(rf'name\s*=\s*"{row}"\s*\nfigure\s*=\s*"balance\.{figure}"\s*\nmax\s*=\s*(\S+)', text)
        assert found, row
        assert float(found[1]) == balance.LIMITS[figure]


# ----------------------------------------------------------------------------
# Z net names
# ----------------------------------------------------------------------------
# section_names is side_plus_i with the Z nets named as in the lf4 sections

SECTION = CASES / "section_names.spice"
SECTION_NETS = "ZIP,ZIN,ZQP,ZQN"


def test_section_nets_are_read_by_name():
    result = run(SECTION, "--cell", "sec_lf4_first", "--z-nets", SECTION_NETS)
    assert result.returncode == 0, result.stderr
    reference = run(CASES / "side_plus_i.spice")
    assert result.stdout == re.sub(r"\bI([IQ][PN])\b", r"Z\1", reference.stdout)


def test_section_nets_without_names_fail():
    result = run(SECTION, "--cell", "sec_lf4_first")
    assert result.returncode == 1
    assert "net IIP is absent" in result.stderr


def test_z_net_order_sets_the_paths():
    kit = balance.read_kit()
    extraction = balance.read_netlist(SECTION, "sec_lf4_first", kit)
    given = balance.balance(extraction, ("ZIP", "ZIN", "ZQP", "ZQN"))
    swapped = balance.balance(extraction, ("ZQP", "ZQN", "ZIP", "ZIN"))
    assert given.side["I"] > given.side["Q"]
    assert swapped.side["Q"] > swapped.side["I"]
    assert swapped.side["Q"] == given.side["I"]
    assert given.figures["z_side_pct"] == pytest.approx(1.0101, abs=1e-4)
    assert balance.balance(extraction, ("zip", "zin", "zqp", "zqn")).figures == given.figures


@pytest.mark.parametrize("nets, message", [
    ("ZIP,ZIN,ZQP", "takes four nets"),
    ("ZIP,ZIN,ZQP,ZQN,VSS", "takes four nets"),
    ("ZIP,,ZQP,ZQN", "takes four nets"),
    ("ZIP,ZIN,ZQP,ZQN,", "takes four nets"),
    ("", "takes four nets"),
    ("ZIP ZIN ZQP ZQN", "takes four nets"),
    ("ZIP,ZIN,ZQP,ZQ N", "'ZQ N' is not a net name"),
    ("ZIP,ZIN,ZQP,Z=N", "'Z=N' is not a net name"),
    ("ZIP,ZIP,ZQP,ZQN", "names ZIP twice"),
    ("ZIP,zip,ZQP,ZQN", "names ZIP twice"),
    ("ZIP,ZIN,ZQP,NQN", "net NQN has no cap_cmim"),
    ("ZIP,ZIN,ZQP,IQN", "net IQN is absent"),
])
def test_bad_z_nets_fail(nets, message):
    result = run(SECTION, "--cell", "sec_lf4_first", "--z-nets", nets)
    assert result.returncode == 1
    assert result.stdout == ""
    errors = result.stderr.strip().splitlines()
    assert len(errors) == 1
    assert message in errors[0]


# ----------------------------------------------------------------------------
# Crossover, hand estimate against its extraction
# ----------------------------------------------------------------------------
# Magic couples an edge to the nearest facing edge on its own metal by
# c L / (s + offset), with c and offset from defaultsidewall, L the common run
# and s the gap. In the whole cs1 each Z track runs beside a track of the
# other path across both halves, which sets about 10 fF of every cross
# coupling, so the crossover is held against its own extraction.

def sidewall(plane):
    for line in MAGIC_TECH.read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[0] == "defaultsidewall" and words[2] == plane:
            return float(words[3]) * 1e-18, float(words[4])
    pytest.fail(f"{MAGIC_TECH}: no defaultsidewall on {plane}")


def crossover_boxes():
    """(metal, net, x0, y0, x1, y1) of the links, jogs and via pads, in um."""
    tracks = routing.plan(sizes.CS1).bands["z"].tracks
    naming = layout.section_naming(sizes.CS1, True)
    end = floorplan.EDGE_RESERVE
    boxes = []

    def wire(metal, net, x0, y0, x1, y1):
        boxes.append((metal, net, min(x0, x1) - WIRE / 2, min(y0, y1) - WIRE / 2,
                      max(x0, x1) + WIRE / 2, max(y0, y1) + WIRE / 2))

    def pads(metals, net, x, y):
        boxes.extend((metal, net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2) for metal in metals)

    for left, right, x, jog in layout.XOVER_LINKS:
        net = naming("I", left)
        left_y, right_y = tracks[left], tracks[right]
        wire("Metal2", net, -end, left_y, x, left_y)
        pads(("Metal2", "Metal3"), net, x, left_y)
        wire("Metal3", net, x, left_y, x, right_y)
        wire(jog, net, x, right_y, end, right_y)
        pads(("Metal3", jog), net, x, right_y)
        if jog != "Metal2":
            pads(("Metal2", "Metal3", "Metal4"), net, end, right_y)
    return boxes


def facing(boxes, metal, horizontal):
    """C of each net pair from edges that face across neighbouring lanes."""
    c, offset = sidewall(metal.lower())
    along = (lambda box: (box[2], box[4])) if horizontal else (lambda box: (box[3], box[5]))
    across = (lambda box: (box[3], box[5])) if horizontal else (lambda box: (box[2], box[4]))
    mine = [box for box in boxes if box[0] == metal]
    lanes = sorted({round(sum(across(box)) / 2, 3) for box in mine})
    found = {}
    for low_lane, high_lane in zip(lanes, lanes[1:]):
        low = [box for box in mine if across(box)[0] < low_lane < across(box)[1]]
        high = [box for box in mine if across(box)[0] < high_lane < across(box)[1]]
        cuts = sorted({value for box in low + high for value in along(box)})
        for start, stop in zip(cuts, cuts[1:]):
            middle = (start + stop) / 2
            below = [box for box in low if along(box)[0] < middle < along(box)[1]]
            above = [box for box in high if along(box)[0] < middle < along(box)[1]]
            if not below or not above:
                continue
            nets = {box[1] for box in below}, {box[1] for box in above}
            assert all(len(each) == 1 for each in nets), f"two nets share a lane on {metal}"
            pair = tuple(sorted(each.pop() for each in nets))
            if pair[0] == pair[1]:
                continue
            gap = min(across(box)[0] for box in above) - max(across(box)[1] for box in below)
            found[pair] = found.get(pair, 0.0) + c * (stop - start) / (gap + offset)
    return found


def crossover_estimate():
    total = {}
    for metal, horizontal in (("Metal2", True), ("Metal3", False), ("Metal4", True)):
        for pair, value in facing(crossover_boxes(), metal, horizontal).items():
            total[pair] = total.get(pair, 0.0) + value
    return total


def test_crossover_boxes_are_the_drawn_ones():
    drawing = db.Layout()
    drawing.dbu = 0.001
    naming = layout.section_naming(sizes.CS1, True)
    canvas = layout.crossover(drawing, routing.plan(sizes.CS1), "xover", naming)
    drawn, derived = {}, {}
    for metal, box, net in canvas.tagged:
        if metal.startswith("Metal"):
            drawn.setdefault((metal, net), db.Region()).insert(box)
    for metal, net, x0, y0, x1, y1 in crossover_boxes():
        box = db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1)))
        derived.setdefault((metal, net), db.Region()).insert(box)
    assert drawn.keys() == derived.keys()
    for key in drawn:
        assert (drawn[key] ^ derived[key]).is_empty(), key


def test_crossover_estimate_holds_against_extraction():
    i_path = {net.lower() for net in balance.Z_NETS[:2]}
    estimate = {pair: value for pair, value in crossover_estimate().items()
                if (pair[0].lower() in i_path) != (pair[1].lower() in i_path)}
    assert estimate.keys() == XOVER_EXTRACTED.keys()

    picked = max(estimate, key=estimate.get)
    assert picked == max(XOVER_EXTRACTED, key=XOVER_EXTRACTED.get) == ("IIN", "IQP")
    assert estimate[picked] == pytest.approx(634.8e-18, rel=0.01)
    assert 0.75 < estimate[picked] / XOVER_EXTRACTED[picked] < 1.33
