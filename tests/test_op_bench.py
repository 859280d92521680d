# ============================================================================
# test_op_bench.py  Figures of the cs1 op testbench against a second run
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bidpoly import benches, cs1
from kit import HEADER, MODELS

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "test" / "op"


def node(net, ports):
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def ngspice(folder, name, text):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    shutil.copy(MODELS / ".spiceinit", folder)
    (folder / name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         timeout=600, env=environment)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def runs():
    """The rendered op bench on the cs1 schematic, and one plain op per point."""
    folder = RUNS
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    circuit = cs1.build()
    benches.render_cs1(folder / "benches")
    bench = (folder / "benches" / "op.sp").read_text().splitlines()
    dut = circuit.spice()
    figures = ngspice(folder, "op.sp", "\n".join([bench[0]] + HEADER + [dut] + bench[1:]) + "\n")

    # second run: the DUT's own tail devices, read by name on the schematic
    context = benches.cs1_context()
    tails = [device for device in circuit.devices if device.model == "sg13_hv_nmos"
             and device.pins["D"].startswith("E")]
    start = bench.index(".control")
    lines = [bench[0]] + HEADER + [dut] + [line for line in bench[1:start] if not line.startswith(("E", "XR"))]
    lines += [".control", "set num_threads = 1"]
    for number, point in enumerate(context["points"]):
        lines += [f"alterparam iba = {point['iba']}", f"alterparam ibb = {point['ibb']}",
                  f"alterparam idc = {point['idc']}", "reset", "op"]
        for device in tails:
            name = device.name.lower()
            lines.append(f"let m_{number}_{name} = v(xdut.{device.pins['D'].lower()})"
                         f" - @n.xdut.x{name}.nsg13_hv_nmos[vdss]")
            lines.append(f"print m_{number}_{name}")
        for device in circuit.devices:
            if device.model == "npn13G2":
                base, collector = (node(device.pins[pin], circuit.ports) for pin in ("B", "C"))
                lines.append(f"let b_{number}_{device.name.lower()} = v({base}) - v({collector})")
                lines.append(f"print b_{number}_{device.name.lower()}")
        for path in ("i", "q"):
            lines.append(f"let e_{number}_{path} = v(xdut.mka{path}) - v(iref)")
            lines.append(f"print e_{number}_{path}")
    lines += [".endc", ".end"]
    direct = ngspice(folder, "direct.sp", "\n".join(lines) + "\n")
    return figures, direct, len(context["points"]) * len(tails)


def test_tail_margin_matches_the_tails_own_operating_points(runs):
    figures, direct, count = runs
    margins = [value for name, value in direct.items() if name.startswith("m_")]
    assert len(margins) == count, "a plain op run gave no margin for some tail"
    least = min(margins) * 1000
    assert figures["tail_margin_mv"] == pytest.approx(least, abs=1.0)
    assert 50 < least < 1500


def test_op_bench_prints_every_figure(runs):
    figures, _, _ = runs
    for name in ("vce_max_v", "vce_min_v", "vbc_max_v", "tail_margin_mv", "z_cm_error_mv", "vz_shift_mv"):
        assert name in figures, name
    assert figures["vce_min_v"] <= figures["vce_max_v"]
    assert figures["vz_shift_mv"] > 0


def test_vbc_and_loop_error_match_the_node_voltages(runs):
    figures, direct, _ = runs
    vbc = [value for name, value in direct.items() if name.startswith("b_")]
    error = [abs(value) * 1000 for name, value in direct.items() if name.startswith("e_")]
    assert len(error) == 2 * len(benches.cs1_context()["points"])
    assert figures["vbc_max_v"] == pytest.approx(max(vbc), abs=1e-6)
    assert figures["z_cm_error_mv"] == pytest.approx(max(error), abs=0.01)
