# ============================================================================
# test_settling.py  Tests of the overshoot and ringing figures
# ============================================================================

import math

import numpy as np
import pytest

from bidpoly.settling import SettlingError, main, read_waveform, settling

# Divide rather than multiply so that the step times fall exactly on samples,
# as they do in the bench's file; 4000 * 0.5n lands one ulp past 2u.
SAMPLE    = 0.5e-9
TIME      = np.arange(8001) / 2e9
CM_AT     = 2e-6
DM_AT     = 3e-6
STOP      = 4e-6
DELAY     = 100e-9
ARGUMENTS = ["--cm", "2u", "--dm", "3u", "--stop", "4u", "--ring-delay", "100n"]


def zeta_for(overshoot):
    """Damping of the second-order step that overshoots by this share."""
    log = math.log(overshoot)
    return -log / math.hypot(math.pi, log)


def decay_rate(zeta, fd):
    return zeta * 2 * math.pi * fd / math.sqrt(1 - zeta ** 2)


def second_order(zeta, fd=8e6, start=CM_AT, level=0.6, step=5e-3):
    """A level shift at start through a second-order response ringing at fd."""
    wd = 2 * math.pi * fd
    sigma = decay_rate(zeta, fd)
    t = np.clip(TIME - start, 0.0, None)
    return level + step * (1 - np.exp(-sigma * t) * (np.cos(wd * t) + sigma / wd * np.sin(wd * t)))


def second_order_ring(zeta, fd=8e6):
    """Largest swing from DELAY after the overshoot on, over the first swing."""
    wd = 2 * math.pi * fd
    sigma = decay_rate(zeta, fd)
    opens = math.pi / wd + DELAY
    next_peak = math.ceil(opens * wd / math.pi) * math.pi / wd
    at_open = math.exp(-sigma * opens) * abs(math.cos(wd * opens) + sigma / wd * math.sin(wd * opens))
    return max(at_open, math.exp(-sigma * next_peak))


def damped_sine(decay, fc=50e6, start=DM_AT, final=1e-3, amplitude=20e-3):
    """The differential section's answer to a step, ringing at fc about a small final value."""
    t = np.clip(TIME - start, 0.0, None)
    return final + amplitude * np.exp(-decay * t) * np.sin(2 * np.pi * fc * t)


def write_waveform(path, vcm, vdm):
    # Seventeen digits so that the file reads back to the same floats.
    rows = (f" {t:.16e}  {c:.16e}  {d:.16e}" for t, c, d in zip(TIME, vcm, vdm))
    path.write_text("\n".join([" time  vcm  vdm", *rows]) + "\n")


GOOD = {
    "low":  (second_order(0.4),           damped_sine(2e7)),
    "high": (second_order(0.3, fd=10e6),  damped_sine(1.5e7, fc=40e6)),
}


def write_good(folder):
    for end, (vcm, vdm) in GOOD.items():
        write_waveform(folder / f"tran_{end}.dat", vcm, vdm)


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.2, 0.4, 0.6])
def test_second_order_step(zeta):
    found = settling(TIME, second_order(zeta), CM_AT, DM_AT, DELAY)

    assert found.first == pytest.approx(-5e-3, rel=1e-3)
    assert found.over_at == pytest.approx(CM_AT + 1 / (2 * 8e6), abs=SAMPLE)
    assert found.overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.02)
    assert found.ring == pytest.approx(second_order_ring(zeta), rel=0.03)


@pytest.mark.parametrize("tau", [20e-9, 100e-9])
def test_first_order_settling_has_no_overshoot(tau):
    t = np.clip(TIME - CM_AT, 0.0, None)
    found = settling(TIME, 0.6 + 5e-3 * (1 - np.exp(-t / tau)), CM_AT, DM_AT, DELAY)

    assert found.overshoot == pytest.approx(0.0, abs=1e-4)
    assert found.over_at == found.first_at
    assert found.ring == pytest.approx(math.exp(-DELAY / tau), rel=0.02)


def test_sustained_oscillation_rings_at_one():
    # The run ends on a crest, where a level taken from the last point would
    # sit a whole amplitude above the tail mean.
    t = np.clip(TIME - CM_AT, 0.0, None)
    value = np.where(TIME > CM_AT, 0.605 + 2e-3 * np.cos(2 * np.pi * 10e6 * t), 0.6)
    found = settling(TIME, value, CM_AT, DM_AT, DELAY)

    assert found.first == pytest.approx(2e-3, rel=1e-3)
    assert found.overshoot == pytest.approx(1.0, rel=0.01)
    assert found.ring == pytest.approx(1.0, rel=0.01)


# ----------------------------------------------------------------------------
# Either side of the signoff bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overshoot", [0.19, 0.21])
def test_cm_overshoot_around_bound(overshoot):
    found = settling(TIME, second_order(zeta_for(overshoot)), CM_AT, DM_AT, DELAY)

    assert found.overshoot == pytest.approx(overshoot, rel=0.02)
    assert (found.overshoot <= 0.2) == (overshoot < 0.2)


@pytest.mark.parametrize("overshoot", [0.84, 0.86])
def test_dm_overshoot_around_bound(overshoot):
    # Crests of a damped sine fall half a period apart, so decay over that
    # half period sets the overshoot.
    found = settling(TIME, damped_sine(-2 * 50e6 * math.log(overshoot)), DM_AT, STOP, DELAY)

    assert found.overshoot == pytest.approx(overshoot, rel=0.02)
    assert (found.overshoot <= 0.85) == (overshoot < 0.85)


@pytest.mark.parametrize("ring", [0.009, 0.011])
def test_cm_ring_around_bound(ring):
    # At 10 MHz the ring window opens on the third crest after the step, so
    # the ringing is the overshoot cubed.
    found = settling(TIME, second_order(zeta_for(ring ** (1 / 3)), fd=10e6), CM_AT, DM_AT, DELAY)

    assert found.ring == pytest.approx(ring, rel=0.03)
    assert (found.ring <= 0.01) == (ring < 0.01)


@pytest.mark.parametrize("ring", [0.009, 0.011])
def test_dm_ring_around_bound(ring):
    # At 50 MHz the ring window opens on the crest 110 ns after the first.
    found = settling(TIME, damped_sine(-math.log(ring) / 110e-9), DM_AT, STOP, DELAY)

    assert found.ring == pytest.approx(ring, rel=0.03)
    assert (found.ring <= 0.01) == (ring < 0.01)


# ----------------------------------------------------------------------------
# Windows that give no figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, start, end, delay, match", [
    (np.full(TIME.size, 0.6), CM_AT,  DM_AT,         DELAY, "no swing"),
    (second_order(0.4),       -1e-6,  1e-6,          DELAY, "does not hold"),
    (second_order(0.4),       3.5e-6, 4.5e-6,        DELAY, "does not hold"),
    (second_order(0.4),       CM_AT,  CM_AT + 4e-9,  DELAY, "fewer than ten"),
    (second_order(0.4),       CM_AT,  DM_AT,         1e-6,  "ringing window"),
], ids=["flat", "before run", "after run", "short", "ring past end"])
def test_window_errors(value, start, end, delay, match):
    with pytest.raises(SettlingError, match=match):
        settling(TIME, value, start, end, delay)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

BROKEN = [
    ("missing",      None,                                                "cannot read"),
    ("empty",        "",                                                  "empty file"),
    ("header",       "time v(cm) v(dm)\n0 0.6 0\n1e-9 0.6 0\n",           "header"),
    ("columns",      "time vcm vdm\n0 0.6 0\n1e-9 0.6\n",                 "2 columns, expected 3"),
    ("not a number", "time vcm vdm\n0 0.6 0\n1e-9 0.6 x\n",               "not a number"),
    ("nan",          "time vcm vdm\n0 0.6 0\n1e-9 nan 0\n",               "not a finite number"),
    ("backwards",    "time vcm vdm\n1e-9 0.6 0\n0 0.6 0\n",               "backwards"),
    ("one row",      "time vcm vdm\n0 0.6 0\n",                           "fewer than two"),
]


@pytest.mark.parametrize("text, match", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_file_is_refused(tmp_path, text, match):
    path = tmp_path / "tran_low.dat"
    if text is not None:
        path.write_text(text)

    with pytest.raises(SettlingError, match=match):
        read_waveform(path)


@pytest.mark.parametrize("text", [case[1] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_file_fails_the_command(tmp_path, capsys, text):
    write_good(tmp_path)
    path = tmp_path / "tran_low.dat"
    path.unlink()
    if text is not None:
        path.write_text(text)

    assert main([str(tmp_path), *ARGUMENTS]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settling: ") and captured.err.count("\n") == 1
    assert "tran_low.dat" in captured.err


def test_good_files_give_eight_figures(tmp_path, capsys):
    write_good(tmp_path)

    assert main([str(tmp_path), *ARGUMENTS]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("* "))
    assert list(figures) == [f"{mode}_{figure}_{end}" for end in ("low", "high")
                             for mode in ("cm", "dm") for figure in ("overshoot", "ring")]

    for end, (vcm, vdm) in GOOD.items():
        for mode, value, start, stop in (("cm", vcm, CM_AT, DM_AT), ("dm", vdm, DM_AT, STOP)):
            found = settling(TIME, value, start, stop, DELAY)
            assert float(figures[f"{mode}_overshoot_{end}"]) == pytest.approx(found.overshoot, rel=1e-5)
            assert float(figures[f"{mode}_ring_{end}"]) == pytest.approx(found.ring, rel=1e-5)


def test_order_of_ends_orders_the_lines(tmp_path, capsys):
    write_good(tmp_path)

    assert main([str(tmp_path), *ARGUMENTS]) == 0
    forward = capsys.readouterr().out.splitlines()
    assert main([str(tmp_path), *ARGUMENTS, "--ends", "high,low"]) == 0
    backward = capsys.readouterr().out.splitlines()

    assert len(forward) == 12
    assert backward == forward[6:] + forward[:6]
