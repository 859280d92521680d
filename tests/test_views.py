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

from bidpoly import cs1, lf4, views, xschem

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


def test_netlist_of_an_unknown_library_fails(scratch):
    with pytest.raises(RuntimeError) as caught:
        xschem.netlist(ROOT / "views" / "cs1" / "cs1.sch", scratch / "out", lvs=False, library=[scratch / "none"])
    assert "none" in str(caught.value) and "\n" not in str(caught.value)


def test_main_reports_an_unwritable_folder(scratch, capsys):
    blocker = scratch / "file"
    blocker.write_text("")
    assert views.main([str(blocker / "views")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("views: ") and captured.err.count("\n") == 1


# ----------------------------------------------------------------------------
# Symbols and hierarchical schematics of lf4
# ----------------------------------------------------------------------------

BLOCK_CELLS = ["lf4_s1", "lf4_s2", "lf4_s3", "lf4_s4", "lf4_bias"]
BLOCK_PORTS = "IIP IIN IQP IQN OIP OIN OQP OQN IBA IBB IREF VDD VSS".split()


def symbol_boxes(text):
    """Pin names and centres of a symbol, in file order."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(word) for word in line.split()[2:6])
            pins.append((attributes(line[line.index("{") + 1:line.rindex("}")])["name"], ((x1 + x2) / 2, (y1 + y2) / 2)))
    return pins


def subcircuits(text):
    """Ports and elements by name of every subcircuit of a SPICE netlist."""
    cells, current = {}, None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert words[1] not in cells, f"{words[1]} twice"
            current = cells[words[1]] = {"ports": words[2:], "elements": {}}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            assert words[0] not in current["elements"], f"{words[0]} twice"
            current["elements"][words[0]] = words[1:]
        else:
            assert words[0] in (".end",), f"unparsed line: {line}"
    return cells


def differences(netlist, top):
    """Each subcircuit of a netlist against the circuit: ports, then every
    device and instance with its nets in pin order and its parameters."""
    expected = subcircuits("".join(cell.spice() for cell in [top] + top.cells()))
    found = subcircuits(netlist)
    report = []
    for name in sorted(set(expected) | set(found)):
        if name not in found or name not in expected:
            report.append(f"{name}: {'missing' if name not in found else 'not in the circuit'}")
            continue
        if found[name]["ports"] != expected[name]["ports"]:
            report.append(f"{name}: ports {found[name]['ports']} where {expected[name]['ports']}")
        elements = expected[name]["elements"], found[name]["elements"]
        for element in sorted(set(elements[0]) | set(elements[1])):
            if elements[0].get(element) != elements[1].get(element):
                report.append(f"{name} {element}: {elements[1].get(element)} where {elements[0].get(element)}")
    return report


@pytest.fixture(scope="module")
def block_views():
    """One run of views.write_block on the draft block, shared by the tests below."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=SCRATCH))
    written = views.write_block(folder / "lf4", lf4.draft())
    yield folder / "lf4", written
    shutil.rmtree(folder)


def test_symbol_has_a_pin_per_port_in_order():
    for cell in lf4.build(lf4.draft()).cells():
        text = xschem.symbol(cell, views.GENERATOR)
        lines = text.splitlines()
        assert lines[0].startswith("v {xschem version=3.4")
        assert lines[1] == f"* Generated by {views.GENERATOR}. Do not edit."
        assert 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}' in text
        pins = symbol_boxes(text)
        assert [name for name, _ in pins] == cell.ports
        assert dict(pins) == {port: (float(x), float(y)) for port, (x, y) in xschem.symbol_pins(cell).items()}
        assert len(set(position for _, position in pins)) == len(pins)


def test_one_label_on_every_instance_pin():
    top = lf4.build(lf4.draft())
    placed = instances(xschem.schematic(top, views.GENERATOR))
    assert [attrs["lab"] for symbol, *_, attrs in placed if symbol == "iopin.sym"] == BLOCK_PORTS

    cells = [(symbol, x, y, orientation, attrs) for symbol, x, y, orientation, attrs in placed
             if symbol not in ("iopin.sym", "lab_pin.sym")]
    assert [(symbol, attrs) for symbol, *_, attrs in cells] == \
        [(f"{instance.cell.name}.sym", {"name": instance.name}) for instance in top.instances]

    labels = Counter((x, y, attrs["lab"]) for symbol, x, y, _, attrs in placed if symbol == "lab_pin.sym")
    assert max(labels.values()) == 1
    label_at = {(x, y): net for x, y, net in labels}
    expected = {}
    for (symbol, x, y, orientation, _), instance in zip(cells, top.instances):
        assert orientation == ("0", "0")
        for port, (dx, dy) in xschem.symbol_pins(instance.cell).items():
            expected[(x + dx, y + dy)] = instance.nets[port]
    assert label_at == expected


def test_block_views_written(block_views):
    folder, written = block_views
    names = [path.name for path in written]
    assert sorted(names) == sorted([f"{cell}.sch" for cell in BLOCK_CELLS + ["lf4"]]
                                   + [f"{cell}.sym" for cell in BLOCK_CELLS] + ["lf4.spice"])
    assert all(path.parent == folder and path.is_file() for path in written)
    for path in written:
        lines = path.read_text().splitlines()
        if path.suffix == ".sch":
            assert f"T {{Generated by {views.GENERATOR}. Do not edit.}} 0 -200 0 0 0.4 0.4 {{}}" in lines
        elif path.suffix == ".sym":
            assert lines[1] == f"* Generated by {views.GENERATOR}. Do not edit."

    text = (folder / "lf4.spice").read_text()
    assert text.splitlines()[0] == "** Generated by xschem from lf4.sch, written by bidpoly.views. Do not edit."
    assert str(folder.parent) not in text
    assert subcircuits(text)["lf4"]["ports"] == BLOCK_PORTS


def test_block_netlist_holds_the_circuit(block_views):
    folder, _ = block_views
    text = (folder / "lf4.spice").read_text()
    assert sorted(subcircuits(text)) == sorted(BLOCK_CELLS + ["lf4"])
    assert differences(text, lf4.build(lf4.draft())) == []


def test_block_netlist_couples_the_sections(block_views):
    """Z nodes and coupling pins of every section from the ladder's rule,
    written out apart from lf4.section_nets."""
    folder, _ = block_views
    top = subcircuits((folder / "lf4.spice").read_text())["lf4"]["elements"]
    flip = {"P": "N", "N": "P"}
    for k in range(1, 5):
        cell = f"lf4_s{k}"
        nets = dict(zip(subcircuits((folder / "lf4.spice").read_text())[cell]["ports"], top[f"xs{k}"][:-1]))
        assert top[f"xs{k}"][-1] == cell
        for path in "IQ":
            for side in "PN":
                z = f"I{path}{side}" if k == 1 else f"Z{k}{path}{side}"
                assert nets[f"Z{path}{side}"] == z
                if k < 4:
                    assert nets[f"N{path}{side}"] == f"Z{k + 1}{path}{flip[side]}"
                if k > 1:
                    previous = f"I{path}{side}" if k == 2 else f"Z{k - 1}{path}{side}"
                    assert nets[f"P{path}{side}"] == previous
                if k == 4:
                    assert nets[f"O{path}{side}"] == f"O{path}{side}"
        assert [nets[pin] for pin in ("GA", "GB", "GR", "VREF", "VDD", "VSS")] == \
            ["IBA", "IBB", "NREF", "IREF", "VDD", "VSS"]


def swap_words(line, first, second):
    words = line.split()
    i, j = words.index(first), words.index(second)
    words[i], words[j] = words[j], words[i]
    return " ".join(words)


def test_planted_wrong_net_is_found(block_views):
    folder, _ = block_views
    text = (folder / "lf4.spice").read_text()
    top = lf4.build(lf4.draft())

    # a coupling wire of xs1 swapped
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("xs1 "))
    lines[index] = swap_words(lines[index], "Z2IP", "Z2IN")
    report = differences("\n".join(lines), top)
    assert len(report) == 1 and report[0].startswith("lf4 xs1:"), report

    # the base of one next pair transistor of lf4_s3 moved to the other side
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt lf4_s3 ")))
    index = next(i for i, line in enumerate(lines) if i > start and line.startswith("XQNXIP "))
    lines[index] = lines[index].replace(" ZIP ", " ZIN ", 1)
    report = differences("\n".join(lines), top)
    assert report == [f"lf4_s3 XQNXIP: {lines[index].split()[1:]} where {top.cells()[2].device('QNXIP').spice().split()[1:]}"]

    # two ports of the bias cell in the other order
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(".subckt lf4_bias "))
    lines[index] = swap_words(lines[index], "IBA", "IBB")
    assert differences("\n".join(lines), top) == [
        "lf4_bias: ports ['IBB', 'IBA', 'IREF', 'NREF', 'VSS'] where ['IBA', 'IBB', 'IREF', 'NREF', 'VSS']"]


def test_block_netlist_needs_the_symbol_library(block_views, scratch):
    folder, _ = block_views
    message = refused(folder / "lf4.sch", scratch / "out")
    assert message.endswith("missing symbols in lf4.sch: lf4_bias lf4_s1 lf4_s2 lf4_s3 lf4_s4")


def test_block_netlist_of_a_cell_without_schematic_fails(block_views, scratch):
    folder, _ = block_views
    copy = scratch / "lf4"
    shutil.copytree(folder, copy)
    (copy / "lf4_bias.sch").unlink()
    with pytest.raises(RuntimeError) as caught:
        xschem.netlist(copy / "lf4.sch", scratch / "out", lvs=False, library=[copy])
    assert "empty subcircuit lf4_bias" in str(caught.value) and "\n" not in str(caught.value)
