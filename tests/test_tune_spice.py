# ============================================================================
# test_tune_spice.py  ngspice search of the tuning currents against tune
# ============================================================================

import shutil
from pathlib import Path

import pytest

from bidpoly import record, spice_tune, tune
from bidpoly.spice_tune import SpiceTuneError
from kit import HEADER

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views" / "lf4"
NETLIST = VIEWS / "lf4.spice"
FC50 = ROOT / "benches" / "lf4" / "fc50.sp"

WIDE_IF = (57.3e6, 22.4e6)
AGREEMENT = 0.05


@pytest.fixture(scope="module")
def block_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune_spice") / "lf4"
    folder.mkdir()
    for name in ("sizes.toml", "synthesis.toml"):
        shutil.copy(VIEWS / name, folder)
    return folder


@pytest.fixture(scope="module")
def block(block_folder):
    return record.folder_block(block_folder)


@pytest.fixture(scope="module")
def wide_if_model(block_folder):
    path = block_folder.parent / "wide_if.toml"
    path.write_text(f'[case]\nblock  = "{block_folder}"\nirr_db = 35\nview   = "schematic"\n')
    return tune.tune(tune.read_case(path), *WIDE_IF)[1]


@pytest.fixture(scope="module")
def wide_if_search(block, tmp_path_factory):
    return spice_tune.search(NETLIST, block, *WIDE_IF, tmp_path_factory.mktemp("wide_if_runs"))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit_lines(text):
    lines = text.split("\n.control")[0].splitlines()
    return [line for line in lines if line.strip() and not line.startswith(("*", ".param", ".lib", ".temp",
                                                                             ".include"))]


def test_deck_drives_the_block_as_the_fc50_bench(block):
    sweep = spice_tune.sweep_of(*WIDE_IF)
    text = spice_tune.deck(block, HEADER, block.iba_nom, block.ibb_nom, sweep)
    assert circuit_lines(text) == circuit_lines(FC50.read_text())
    assert "  set num_threads = 1" in text.splitlines()


def test_deck_reads_the_typical_kit_lines():
    assert spice_tune.kit_lines()[1] == HEADER


def test_sweep_holds_the_band_on_a_fine_grid():
    sweep = spice_tune.sweep_of(*WIDE_IF)
    assert (sweep.start, sweep.stop) == pytest.approx((12.5e6, 102.1e6))
    assert (sweep.stop - sweep.start) / (sweep.points - 1) <= spice_tune.SPACING
    assert spice_tune.sweep_of(5e6, 10e6).start == spice_tune.FLOOR


# ----------------------------------------------------------------------------
# Wide-IF request against the tune command
# ----------------------------------------------------------------------------

def test_search_meets_the_request(wide_if_search):
    fc, bw = WIDE_IF
    assert wide_if_search.fc == pytest.approx(fc, rel=spice_tune.TOLERANCE)
    assert wide_if_search.bw == pytest.approx(bw, rel=spice_tune.TOLERANCE)
    assert wide_if_search.runs == 3 * (wide_if_search.steps + 1)


def test_search_agrees_with_the_tune_command(wide_if_search, wide_if_model):
    ratios = (wide_if_search.iba / wide_if_model.iba, wide_if_search.ibb / wide_if_model.ibb)
    print(f"\nwide IF, fc {WIDE_IF[0] / 1e6:g} MHz, bw {WIDE_IF[1] / 1e6:g} MHz")
    print(f"  tune command    IBA {wide_if_model.iba * 1e6:8.4f} uA   IBB {wide_if_model.ibb * 1e6:8.4f} uA")
    print(f"  ngspice search  IBA {wide_if_search.iba * 1e6:8.4f} uA   IBB {wide_if_search.ibb * 1e6:8.4f} uA"
          f"   ({wide_if_search.steps} steps, {wide_if_search.runs} runs)")
    print(f"  ratio           IBA {ratios[0]:8.4f}      IBB {ratios[1]:8.4f}")
    assert abs(ratios[0] - 1.0) <= AGREEMENT
    assert abs(ratios[1] - 1.0) <= AGREEMENT


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def garbled(path):
    path.write_text("this is not a netlist\n")


def wrong_ports(path):
    text = NETLIST.read_text().replace(".subckt lf4 IIP IIN IQP IQN", ".subckt lf4 IIN IIP IQP IQN", 1)
    path.write_text(text)


def unknown_model(path):
    path.write_text(NETLIST.read_text().replace("npn13G2", "npn13G9", 1))


@pytest.mark.parametrize("write, match", [
    (None,          "no such netlist"),
    (garbled,       "no .subckt lf4 in the netlist"),
    (wrong_ports,   "has the ports IIN IIP"),
    (unknown_model, "ngspice: .*see .*run.log"),
])
def test_bad_netlist_is_refused(block, tmp_path, write, match):
    path = tmp_path / "lf4.spice"
    if write:
        write(path)
    with pytest.raises(SpiceTuneError, match=match) as error:
        spice_tune.search(path, block, *WIDE_IF, tmp_path / "runs")
    assert "\n" not in str(error.value)


def test_too_few_steps_raise(block, tmp_path):
    with pytest.raises(SpiceTuneError, match=r"does not close .* after 1 steps: fc \S+ MHz, bw \S+ MHz"):
        spice_tune.search(NETLIST, block, *WIDE_IF, tmp_path, steps=1)


def test_unwritten_response_fails(block, tmp_path, monkeypatch):
    deck = spice_tune.deck
    monkeypatch.setattr(spice_tune, "deck", lambda *arguments: deck(*arguments).replace("  wrdata", "  * wrdata"))
    with pytest.raises(SpiceTuneError, match="ac_a.dat: cannot read"):
        spice_tune.search(NETLIST, block, *WIDE_IF, tmp_path, steps=0)


def test_band_outside_the_sweep_fails(block, tmp_path):
    with pytest.raises(SpiceTuneError, match="no -3 dB edges within 180 to 220 MHz"):
        spice_tune.search(NETLIST, block, 200e6, 10e6, tmp_path, steps=0)


def test_missing_ngspice_fails(block, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceTuneError, match="ngspice is not on PATH"):
        spice_tune.search(NETLIST, block, *WIDE_IF, tmp_path)
