# ============================================================================
# test_views.py  Schematic, netlist and testbench writers
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from bidpoly import cs1, views, xschem

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "test"
CASES = Path(__file__).parent / "cases" / "views"

INSTANCE = re.compile(r"^C \{(\S+)\} (-?[\d.]+) (-?[\d.]+) (\d) (\d) \{(.*)\}$")
VCE = re.compile(r"^\s*let vce = v\((\S+)\) - v\((\S+)\)$")


def attributes(text):
    return dict(item.split("=", 1) for item in text.split())


def instances(text):
    """Symbol, origin and attributes of every C line of an xschem schematic."""
    found = []
    for line in text.splitlines():
        if line.startswith("C "):
            match = INSTANCE.match(line)
            assert match, f"unparsed line: {line}"
            symbol, x, y, rotation, flip, attrs = match.groups()
            found.append((symbol, float(x), float(y), (rotation, flip), attributes(attrs)))
    return found


def kit_pins(model):
    """Pin centres of a kit symbol, read from its B 5 boxes."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "sg13g2_pr" / f"{model}.sym"
    pins = {}
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(word) for word in line.split()[2:6])
            pins[attributes(line[line.index("{") + 1:line.rindex("}")])["name"]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    assert pins, f"no pins in {path}"
    return pins


def device_lines(text):
    return sorted(line for line in text.splitlines()
                  if line.strip() and not line.startswith("*") and line not in (".end", ".ends"))


def node(net, ports):
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


@pytest.fixture
def scratch():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    yield folder
    shutil.rmtree(folder)


@pytest.fixture(scope="module")
def run():
    """One run of python3 -m bidpoly.views, shared by the tests below."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "bidpoly.views", str(folder)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    yield result, folder
    shutil.rmtree(folder)


def written(run):
    result, folder = run
    assert result.returncode == 0, result.stderr
    return folder


# ----------------------------------------------------------------------------
# Schematic labels
# ----------------------------------------------------------------------------

def test_one_label_on_every_device_pin():
    circuit = cs1.build()
    placed = instances(xschem.schematic(circuit, views.GENERATOR))
    labels = Counter((x, y, attrs["lab"]) for symbol, x, y, _, attrs in placed if symbol == "lab_pin.sym")
    assert max(labels.values()) == 1
    label_at = {(x, y): net for x, y, net in labels}
    assert len(label_at) == len(labels)

    devices = [(symbol, x, y, orientation, attrs) for symbol, x, y, orientation, attrs in placed
               if symbol.startswith("sg13g2_pr/")]
    assert [attrs["name"] for *_, attrs in devices] == [device.name for device in circuit.devices]

    expected = {}
    for (symbol, x, y, orientation, attrs), device in zip(devices, circuit.devices):
        assert symbol == f"sg13g2_pr/{device.model}.sym"
        assert orientation == ("0", "0"), device.name
        pins = kit_pins(device.model)
        assert set(pins) == set(device.pins), device.name
        for pin, (dx, dy) in pins.items():
            expected[(x + dx, y + dy)] = device.pins[pin]
    assert label_at == expected

    # a net is exactly the set of labels of its name
    for net in circuit.nets():
        on_net = {position for position, name in expected.items() if name == net}
        assert {position for position, name in label_at.items() if name == net} == on_net, net


def test_ports_are_pins_of_the_schematic():
    circuit = cs1.build()
    placed = instances(xschem.schematic(circuit, views.GENERATOR))
    assert [attrs["lab"] for symbol, *_, attrs in placed if symbol == "iopin.sym"] == circuit.ports


# ----------------------------------------------------------------------------
# Views against the committed files
# ----------------------------------------------------------------------------

def test_views_match_committed(run):
    folder = written(run)
    for name in ("cs1.sch", "cs1.spice"):
        assert (folder / name).read_text() == (ROOT / "views" / "cs1" / name).read_text(), name

    committed = sorted(path.name for path in (ROOT / "benches" / "cs1").glob("*.sp"))
    rendered = sorted(path.name for path in (folder / "benches").glob("*.sp"))
    assert rendered == committed and committed
    for name in committed:
        assert (folder / "benches" / name).read_text() == (ROOT / "benches" / "cs1" / name).read_text(), name


def test_xschem_netlist_holds_the_circuit(run):
    folder = written(run)
    assert device_lines((folder / "cs1.spice").read_text()) == device_lines(cs1.build().spice())


def test_op_bench_reads_every_npn_once(run):
    folder = written(run)
    circuit = cs1.build()
    npns = Counter((node(device.pins["C"], circuit.ports), node(device.pins["E"], circuit.ports))
                   for device in circuit.devices if device.model == "npn13G2")

    # nominal and four range ends, each without and with the DC input current
    points = (folder / "benches" / "op.sp").read_text().split("\n  op\n")[1:]
    assert len(points) == 10
    for point in points:
        read = Counter(match.groups() for match in map(VCE.match, point.splitlines()) if match)
        assert read == npns
        assert max(read.values()) == 1


def test_decks_have_no_jinja_left(run):
    folder = written(run)
    decks = sorted((folder / "benches").glob("*.sp"))
    assert decks
    for deck in decks:
        text = deck.read_text()
        assert not any(mark in text for mark in ("{{", "{%", "{#")), deck.name


# ----------------------------------------------------------------------------
# Missing tools, missing or garbled input
# ----------------------------------------------------------------------------

def refused(schematic, out_dir):
    with pytest.raises(RuntimeError) as caught:
        xschem.netlist(schematic, out_dir, lvs=False)
    message = str(caught.value)
    assert message and "\n" not in message
    return message


def test_netlist_needs_xschem(scratch, monkeypatch):
    monkeypatch.setenv("PATH", str(scratch))
    assert "xschem" in refused(ROOT / "views" / "cs1" / "cs1.sch", scratch / "out")


def test_netlist_needs_pdk_root(scratch, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in refused(ROOT / "views" / "cs1" / "cs1.sch", scratch / "out")


def test_netlist_of_a_missing_schematic_fails(scratch):
    assert "missing.sch" in refused(scratch / "missing.sch", scratch / "out")


def test_netlist_of_a_garbled_schematic_fails(scratch):
    refused(CASES / "garbled.sch", scratch / "out")


def test_main_reports_an_unwritable_folder(scratch, capsys):
    blocker = scratch / "file"
    blocker.write_text("")
    assert views.main([str(blocker / "views")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("views: ") and captured.err.count("\n") == 1
