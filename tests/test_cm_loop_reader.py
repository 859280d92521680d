# ============================================================================
# test_cm_loop_reader.py  Tests of reading the common-mode loop sweeps
# ============================================================================

import math

import numpy as np
import pytest

from bidpoly import cm_loop, section
from bidpoly.cm_loop import LoopError

SWEEP = np.logspace(4, 10, 241)
DENSE = np.logspace(0, 11, 22001)

# 1 kohm on 1.6 pF of gate, so r = 1 at 100 MHz
LOADING_HZ = 100e6

HEADERS = {"v": "frequency va va vb vb", "i": "frequency ib ib"}


def poles(gain, *corners):
    """A loop gain of DC gain and real poles, corners in Hz."""
    def loop(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return gain / np.prod([1 + 1j * frequency / corner for corner in corners], axis=0)
    return loop


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def write_point(folder, stem, loop, loading_hz=LOADING_HZ, frequency=SWEEP):
    """STEM_v.dat and STEM_i.dat of the loop gain behind a loaded break."""
    ratio = 1j * frequency / loading_hz
    gain = loop(frequency)
    t0 = gain * (1 + ratio)
    tv = t0 + ratio
    ti = (t0 + 1) / ratio

    columns = {"v": [-tv, np.ones_like(tv)], "i": [-1 / (1 + ti)]}
    for run, vectors in columns.items():
        lines = [HEADERS[run]]
        for k, f in enumerate(frequency):
            fields = [f"{f:.12e}"] + [f"{part:.12e}" for vector in vectors
                                      for part in (vector[k].real, vector[k].imag)]
            lines.append(" ".join(fields))
        (folder / f"{stem}_{run}.dat").write_text("\n".join(lines) + "\n")


def write_deck(folder, stems):
    lines = [f"  wrdata {point}_{tag}_{run}.dat {'va vb' if run == 'v' else 'ib'}"
             for point, tag in stems for run in "vi"]
    deck = folder / "cm_loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def field(index, value):
    def change(line):
        fields = line.split()
        fields[index] = value
        return " ".join(fields)
    return change


# ----------------------------------------------------------------------------
# Margins by bisection on the analytic loop gain
# ----------------------------------------------------------------------------

def bisect(function, low, high):
    sign = np.sign(function(low))
    for _ in range(60):
        middle = math.sqrt(low * high)
        if np.sign(function(middle)) == sign:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_at(loop, frequency):
    """Phase in degrees, followed up from 1 Hz."""
    grid = np.logspace(0, math.log10(frequency), 2001)
    return np.degrees(np.unwrap(np.angle(loop(grid))))[-1]


def unity(loop):
    """Frequency where |T| falls through 1."""
    magnitude = np.abs(loop(DENSE))
    k = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0][0]
    return bisect(lambda f: abs(loop(f)) - 1, DENSE[k], DENSE[k + 1])


def turn(loop):
    """Frequency where the phase falls through -180 degrees."""
    phase = np.degrees(np.unwrap(np.angle(loop(DENSE))))
    k = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0][0]
    return bisect(lambda f: phase_at(loop, f) + 180, DENSE[k], DENSE[k + 1])


def expected(loop):
    """Unity-gain frequency, phase margin and gain margin of a negative-feedback loop."""
    crossing = unity(loop)
    return crossing, 180 + phase_at(loop, crossing), -20 * math.log10(abs(loop(turn(loop))))


def with_phase_margin(target):
    """Three-pole loop of 60 dB, second pole solved for the phase margin."""
    second = bisect(lambda p2: expected(poles(1000, 100e3, p2, 2e9))[1] - target, 20e6, 500e6)
    return poles(1000, 100e3, second, 2e9)


def with_gain_margin(target):
    """Three-pole loop, DC gain solved for the gain margin."""
    shape = poles(1, 100e3, 300e6, 300e6)
    return poles(10 ** (-target / 20) / abs(shape(turn(shape))), 100e3, 300e6, 300e6)


def read(tmp_path, loop, **options):
    write_point(tmp_path, "nom_nodc_i", loop, **options)
    return cm_loop.read_point(tmp_path, "nom_nodc_i")


# ----------------------------------------------------------------------------
# Loop gain and margins
# ----------------------------------------------------------------------------

def test_double_injection_removes_the_loading(tmp_path):
    loop = poles(1000, 100e3, 100e6, 2e9)
    crossing, phase, gain = expected(loop)

    # 1 kohm on 0.8 pF, so r is 0.4 at the unity-gain frequency
    loading_hz = 200e6
    read_back = read(tmp_path, loop, loading_hz=loading_hz)

    assert read_back.unity_hz == pytest.approx(crossing, rel=1e-3)
    assert read_back.phase_deg == pytest.approx(phase, abs=0.1)
    assert read_back.gain_db == pytest.approx(gain, abs=0.1)
    assert read_back.dc_gain_db == pytest.approx(20 * math.log10(abs(loop(SWEEP[0]))), abs=0.01)

    # Tv alone, as a voltage injection only would read it
    voltage_only = expected(lambda f: loop(f) * (1 + 1j * f / loading_hz) + 1j * f / loading_hz)
    assert abs(voltage_only[1] - read_back.phase_deg) > 10.0
    assert abs(voltage_only[2] - read_back.gain_db) > 5.0


@pytest.mark.parametrize("target", [44.8, 45.2])
def test_phase_margin_either_side_of_the_limit(tmp_path, target):
    phase = read(tmp_path, with_phase_margin(target)).phase_deg
    assert phase == pytest.approx(target, abs=0.05)
    assert (phase >= 45.0) == (target > 45.0)


@pytest.mark.parametrize("target", [9.8, 10.2])
def test_gain_margin_either_side_of_the_limit(tmp_path, target):
    gain = read(tmp_path, with_gain_margin(target)).gain_db
    assert gain == pytest.approx(target, abs=0.05)
    assert (gain >= 10.0) == (target > 10.0)


@pytest.mark.parametrize("loop", [
    poles(-10, 1e6, 1e9),
    # two poles below 10 kHz and a lead zero at 30 kHz: -144 degrees at the first frequency
    lambda frequency: poles(1e4, 100, 3e3, 300e6, 1e9)(frequency) * (1 + 1j * np.asarray(frequency) / 30e3),
], ids=["positive_feedback", "two_poles_below_the_sweep"])
def test_phase_past_90_degrees_at_the_first_frequency_is_undecided(tmp_path, loop):
    # T(0) = -10 and a negative-feedback loop already 144 degrees behind read
    # alike at 10 kHz, so neither gets a margin
    with pytest.raises(LoopError, match="starts too high"):
        read(tmp_path, loop)


@pytest.mark.parametrize("loop, match", [
    (poles(1e6, 100e3),       "never falls through unity"),
    (poles(0.5, 100e3, 1e9),  "never above unity"),
    (poles(1000, 100e3, 1e9), "gain margin is undecided"),
], ids=["above_unity", "below_unity", "no_phase_turn"])
def test_undecided_loop_fails(tmp_path, capsys, loop, match):
    write_point(tmp_path, "nom_nodc_i", loop)
    with pytest.raises(LoopError, match=match):
        cm_loop.read_point(tmp_path, "nom_nodc_i")

    deck = write_deck(tmp_path, [("nom_nodc", "i")])
    assert cm_loop.main(["read", str(deck), str(tmp_path)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("cm_loop: ")


# ----------------------------------------------------------------------------
# Worst path and point
# ----------------------------------------------------------------------------

def figures_of(report):
    return {name: float(value) for name, _, value in
            (line.split() for line in report if " = " in line)}


@pytest.mark.parametrize("worse", ["i", "q"])
def test_worse_path_sets_the_figures(tmp_path, capsys, worse):
    loops = {"i": poles(1000, 100e3, 100e6, 2e9), "q": poles(1000, 100e3, 300e6, 2e9)}
    if worse == "q":
        loops = {"i": loops["q"], "q": loops["i"]}
    for tag, loop in loops.items():
        write_point(tmp_path, f"nom_nodc_{tag}", loop)
    deck = write_deck(tmp_path, [("nom_nodc", "i"), ("nom_nodc", "q")])
    results = cm_loop.read_folder(tmp_path, deck.read_text())
    own = {tag: expected(loop) for tag, loop in loops.items()}
    better = "q" if worse == "i" else "i"

    figures = cm_loop.summarise(results)
    for tag in "iq":
        assert figures[f"pm_{tag}_deg"] == pytest.approx(own[tag][1], abs=0.1)
        assert figures[f"gm_{tag}_db"] == pytest.approx(own[tag][2], abs=0.1)
        assert figures[f"fu_{tag}_mhz"] == pytest.approx(own[tag][0] / 1e6, rel=1e-3)
    assert figures["pm_deg"] == figures[f"pm_{worse}_deg"]
    assert figures["gm_db"] == figures[f"gm_{worse}_db"]
    assert figures["fu_mhz"] == figures[f"fu_{better}_mhz"]
    assert own[worse][1] < own[better][1] - 10

    reported = figures_of(cm_loop.report(results))
    assert reported == pytest.approx(figures, rel=1e-5)

    assert cm_loop.main(["read", str(deck), str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out.splitlines()) == reported


def test_worst_point_decides(tmp_path):
    # the second pole sets each point's phase margin
    seconds = {"nom_nodc": 300e6, "ibbmin_nodc": 100e6, "ibbmax_nodc": 200e6}
    for point, second in seconds.items():
        for tag in "iq":
            write_point(tmp_path, f"{point}_{tag}", poles(1000, 100e3, second, 2e9))
    deck = write_deck(tmp_path, [(point, tag) for point in seconds for tag in "iq"])

    figures = cm_loop.summarise(cm_loop.read_folder(tmp_path, deck.read_text()))
    worst = expected(poles(1000, 100e3, 100e6, 2e9))
    fastest = expected(poles(1000, 100e3, 300e6, 2e9))
    for suffix in ("_i", "_q", ""):
        assert figures[f"pm{suffix}_deg"] == pytest.approx(worst[1], abs=0.1)
        assert figures[f"gm{suffix}_db"] == pytest.approx(worst[2], abs=0.1)
        assert figures[f"fu{suffix}_mhz"] == pytest.approx(fastest[0] / 1e6, rel=1e-3)


def test_summarise_needs_a_result():
    with pytest.raises(LoopError):
        cm_loop.summarise({})


# ----------------------------------------------------------------------------
# Faulty files
# ----------------------------------------------------------------------------

def drop_i_file(folder):
    (folder / "nom_nodc_i_i.dat").unlink()


def keep_one_row(folder):
    path = folder / "nom_nodc_i_v.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")


def spoiled(run, number, change):
    return lambda folder: edit_line(folder / f"nom_nodc_i_{run}.dat", number, change)


FAULTS = {
    "missing":      (drop_i_file,                                          "cannot read"),
    "header":       (spoiled("v", 0, lambda _: "frequency va vb"),         "header is not"),
    "columns":      (spoiled("v", 5, lambda line: line.rsplit(" ", 1)[0]), "4 columns, expected 5"),
    "not_a_number": (spoiled("i", 7, field(1, "1.5e-3x")),                 "not a number"),
    "nan":          (spoiled("v", 9, field(2, "nan")),                     "not a finite number"),
    "inf":          (spoiled("i", 9, field(2, "-inf")),                    "not a finite number"),
    "repeated":     (spoiled("v", 2, field(0, f"{SWEEP[0]:.12e}")),        "not positive and increasing"),
    "falling":      (spoiled("i", 3, field(0, f"{SWEEP[0]:.12e}")),        "not positive and increasing"),
    "one_row":      (keep_one_row,                                         "fewer than two"),
    "grids":        (spoiled("i", 5, field(0, f"{SWEEP[4] * 1.001:.12e}")), "different frequencies"),
}


@pytest.mark.parametrize("name", list(FAULTS))
def test_faulty_sweep_fails_in_one_line(tmp_path, capsys, name):
    spoil, match = FAULTS[name]
    write_point(tmp_path, "nom_nodc_i", poles(1000, 100e3, 100e6, 2e9))
    spoil(tmp_path)

    with pytest.raises(LoopError, match=match) as error:
        cm_loop.read_point(tmp_path, "nom_nodc_i")
    assert "\n" not in str(error.value)

    deck = write_deck(tmp_path, [("nom_nodc", "i")])
    assert cm_loop.main(["read", str(deck), str(tmp_path)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1
    assert errors[0].startswith("cm_loop: ") and match in errors[0]


def test_missing_deck_fails(tmp_path, capsys):
    assert cm_loop.main(["read", str(tmp_path / "none.sp"), str(tmp_path)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("cm_loop: ")


# ----------------------------------------------------------------------------
# Stems of a rendered deck
# ----------------------------------------------------------------------------

def test_stems_of_the_rendered_deck():
    deck = cm_loop.render(section.CS1)
    written = [line.split()[1].removesuffix("_v.dat").rsplit("_", 1) for line in deck.splitlines()
               if line.strip().startswith("wrdata") and "_v.dat" in line]

    assert len(written) == 10 * 2
    assert cm_loop.stems(deck) == [tuple(stem) for stem in written]
    assert {tag for _, tag in written} == {"i", "q"}


def test_variant_decks_take_the_sized_block(tmp_path):
    from bidpoly import record
    from bidpoly.layout import section as drawn

    block = record.read(drawn.COMMITTED_SIZES)[0]
    written = cm_loop.render_variants(tmp_path, drawn.COMMITTED_SIZES)
    assert sorted(deck.name for deck in written) == [
        "sec_cs1_cm_loop.sp", "sec_lf4_first_cm_loop.sp", "sec_lf4_inner_cm_loop.sp", "sec_lf4_last_cm_loop.sp"]

    last = (tmp_path / "sec_lf4_last_cm_loop.sp").read_text()
    assert f"iba={cm_loop.spice_number(block.iba_nom)} ibb={cm_loop.spice_number(block.ibb_nom)}" in last
    master_b = f"w={cm_loop.spice_number(block.bias.master_b_w / 2)} l={cm_loop.spice_number(block.bias.master_l)}"
    assert master_b in last
    assert written[tmp_path / "sec_lf4_last_cm_loop.sp"] == "--sense I:MKAI --sense Q:MKAQ"
    assert "iba=10u ibb=22u" in (tmp_path / "sec_cs1_cm_loop.sp").read_text()


def test_render_refuses_a_missing_sizes_file(tmp_path, capsys):
    assert cm_loop.main(["render", str(tmp_path / "decks"), "--sizes", str(tmp_path / "sizes.toml")]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and "sizes.toml: no such file" in errors[0]


def test_deck_without_sweeps_fails():
    with pytest.raises(LoopError, match="writes no loop-gain sweep"):
        cm_loop.stems("* cm_loop\n.control\n  ac dec 40 10k 10g\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

NETLIST = """\
* cs1 extracted
.subckt cs1 VDD VSS mkai MKAQ ZIP ZIN
XMKAI1 ZIP mkai VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XMKAI2 ZIN MKAI VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XMKAQ1 n1 mkaq VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XMOTHER n2 mkai2 VDD VDD sg13_hv_pmos w=4u l=1u ng=2
XMN n3 mkai VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends cs1
.subckt spare VDD mkai
XMSPARE n4 mkai VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends spare
"""

SENSE = {"i": "MKAI", "q": "MKAQ"}


def test_probe_cuts_every_gate_on_the_sense_net():
    lines = cm_loop.probe(NETLIST, "cs1", SENSE).splitlines()
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("XM")}

    assert gates == {"XMKAI1": "MKAI_G", "XMKAI2": "MKAI_G", "XMKAQ1": "MKAQ_G",
                     "XMOTHER": "mkai2", "XMN": "mkai", "XMSPARE": "mkai"}
    assert all(line in lines for line in NETLIST.splitlines() if not line.startswith("XMKA"))

    ends = lines.index(".ends cs1")
    sources = [line.split() for line in lines[ends - 4:ends]]
    assert lines[ends - 5].startswith("XMN")
    assert [words[:3] for words in sources] == [["VLOOPI", "MKAI_G", "MKAI"], ["ILOOPI", "0", "MKAI"],
                                                ["VLOOPQ", "MKAQ_G", "MKAQ"], ["ILOOPQ", "0", "MKAQ"]]


@pytest.mark.parametrize("netlist, cell, nets, match", [
    (NETLIST,                            "cs2", SENSE,         "0 subcircuits named cs2"),
    (NETLIST + NETLIST,                  "cs1", SENSE,         "2 subcircuits named cs1"),
    (NETLIST.replace(".ends", "* ends"), "cs1", SENSE,         "has no .ends"),
    (NETLIST,                            "cs1", {"i": "MKAX"}, "on MKAX"),
], ids=["missing", "twice", "no_ends", "no_gate"])
def test_probe_refuses(netlist, cell, nets, match):
    with pytest.raises(LoopError, match=match):
        cm_loop.probe(netlist, cell, nets)
