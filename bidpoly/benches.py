# ============================================================================
# benches.py  Testbench decks rendered from templates
# ============================================================================

from pathlib import Path

import jinja2

from . import cm_loop, cs1, lf4, section
from .netlist import spice_number

GENERATOR = "bidpoly.benches"

SWEEP = {"points": 500, "start": "1e6", "stop": "250e6"}

TRAN = {
    "step":         "0.5n",
    "t_ramp":       "0.5u",
    "t_start_tail": "1.7u",
    "t_cm":         "2u",
    "t_dm":         "3u",
    "t_end":        "4u",
}

CS1_BENCHES = ("ac50", "range", "bwrange", "op", "tran")

# lf4 runs its steps earlier than cs1, to keep the transient short
LF4_TRAN = {
    "step":         "0.5n",
    "t_ramp":       "0.5u",
    "t_start_tail": "1.2u",
    "t_cm":         "1.5u",
    "t_dm":         "2.2u",
    "t_end":        "2.9u",
}


def environment():
    loader = jinja2.FileSystemLoader(str(Path(__file__).parent / "templates"))
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=False)


def _node(net, ports):
    if net == "VSS":
        return "0"
    if net in ports:
        return net.lower()
    return f"xdut.{net.lower()}"


def cs1_context(bias=None):
    bias = bias or cs1.Bias()
    circuit = cs1.build()
    values = {name: spice_number(value) if isinstance(value, float) else value
              for name, value in vars(bias).items()}
    npns = [{"c": _node(device.pins["C"], circuit.ports), "b": _node(device.pins["B"], circuit.ports),
             "e": _node(device.pins["E"], circuit.ports)}
            for device in circuit.devices if device.model == "npn13G2"]
    tails = _tails(circuit)
    senses = sorted({_node(device.pins["G"], circuit.ports) for device in circuit.devices
                     if device.name.startswith("MPE") and device.pins["G"] != "IREF"})
    nominal = {"iba": values["iba_nom"], "ibb": values["ibb_nom"]}
    points = []
    for idc_name, idc in (("nodc", "0"), ("fulldc", values["idc_max"])):
        for name, iba, ibb in (("nom", nominal["iba"], nominal["ibb"]),
                               ("ibbmin", nominal["iba"], values["ibb_min"]),
                               ("ibbmax", nominal["iba"], values["ibb_max"]),
                               ("ibamin", values["iba_min"], nominal["ibb"]),
                               ("ibamax", values["iba_max"], nominal["ibb"])):
            points.append({"name": f"{name}_{idc_name}", "iba": iba, "ibb": ibb, "idc": idc})
    tran = dict(TRAN, i_cm=values["idc_max"], i_dm=spice_number(bias.idc_max / 10))
    ends = [{"name": "low", "ibb": values["ibb_min"]}, {"name": "high", "ibb": values["ibb_max"]}]
    return {"generator": GENERATOR, "bias": values, "sweep": SWEEP, "npns": npns,
            "tails": tails, "senses": senses, "nominal": "nom_nodc",
            "points": points, "tran": tran, "ends": ends}


def _tails(circuit):
    """Every sg13_hv_nmos whose drain is a pair's emitter, with its size and nodes."""
    emitters = {device.pins["E"] for device in circuit.devices if device.model == "npn13G2"}
    tails = []
    for device in circuit.devices:
        if device.model != "sg13_hv_nmos" or device.pins["D"] not in emitters:
            continue
        if device.pins["S"] != "VSS":
            raise ValueError(f"{device.name}: a tail replica needs the tail's source on VSS")
        name = f"R{device.name}"
        tails.append({"name": name, "replica": f"rep_{device.name.lower()}",
                      "drain": _node(device.pins["D"], circuit.ports),
                      "gate": _node(device.pins["G"], circuit.ports),
                      "w": spice_number(device.params["w"]), "l": spice_number(device.params["l"]),
                      "ng": device.params["ng"]})
    return tails


def _render(out_dir, prefix, names, context):
    """Render PREFIX_NAME.sp.j2 into out_dir/NAME.sp for every name."""
    out_dir.mkdir(parents=True, exist_ok=True)
    templates = environment()
    written = []
    for name in names:
        path = out_dir / f"{name}.sp"
        path.write_text(templates.get_template(f"{prefix}_{name}.sp.j2").render(context))
        written.append(path)
    return written


def render_cs1(out_dir, bias=None):
    out_dir = Path(out_dir)
    written = _render(out_dir, "cs1", CS1_BENCHES, cs1_context(bias))
    path = out_dir / "cm_loop.sp"
    path.write_text(cm_loop.render(section.CS1, bias))
    written.append(path)
    return written


# ----------------------------------------------------------------------------
# lf4 block
# ----------------------------------------------------------------------------
# The block is hierarchical: a net inside section k is xdut.xsK.NET in a
# deck, and a section pin is the block net that lf4.section_nets gives it.

LF4_BENCHES = ("fc50", "range", "op", "tran", "cm_loop", "tuning")

# IBB points of the tuning bench, log-spaced over the datasheet range
TUNING_POINTS = 9

# common scale of a case's currents searched by its bench; the first step is
# the case's own point, and the range covers the slow and fast corners
CASE_SCALE = {"lo": 0.4, "hi": 2.5, "steps": 9}

# the fc searches of the lf4 decks: secant steps, each on a coarse sweep of
# 1 MHz steps around the target, since every step costs an operating point
SECANT = {"steps": 6, "points": 91, "half_span": 45e6, "tolerance": 2e-4}


def _inner(instance, net, flat):
    """Deck node of a net inside a section: x1/n of the extracted netlist is x1_n."""
    return f"xdut.{instance.name}{'_' if flat else '.'}{net.lower()}"


def _block_devices(block, top, flat):
    """Every device of every section, with a deck node for each of its pins."""
    ports = top.ports
    found = []
    for k, instance in enumerate(top.instances[:block.order], start=1):
        pins = lf4.section_nets(block, k)

        def node(net, pins=pins, instance=instance):
            return _node(pins[net], ports) if net in pins else _inner(instance, net, flat)

        for device in instance.cell.devices:
            found.append((k, instance, device, {pin: node(net) for pin, net in device.pins.items()}))
    return found


def _block_tails(devices):
    """Every pair tail of the block: an sg13_hv_nmos whose drain is an npn emitter."""
    emitters = {(k, nodes["E"]) for k, _, device, nodes in devices if device.model == "npn13G2"}
    tails = []
    for k, _, device, nodes in devices:
        if device.model != "sg13_hv_nmos" or (k, nodes["D"]) not in emitters:
            continue
        if nodes["S"] != "0":
            raise ValueError(f"section {k}, {device.name}: a tail replica needs the tail's source on VSS")
        name = f"RS{k}{device.name}"
        tails.append({"name": name, "replica": f"rep_s{k}_{device.name.lower()}",
                      "drain": nodes["D"], "gate": nodes["G"],
                      "w": spice_number(device.params["w"]), "l": spice_number(device.params["l"]),
                      "ng": device.params["ng"]})
    return tails


def lf4_context(block, bias=None, flat=True):
    """Context of every lf4 deck. bias gives the datasheet ranges and the
    search; its nominal currents are the block's own. flat names the nets
    inside a section as the extracted netlist does, which sign-off runs once
    the layout exists; else as in the schematic's subcircuits."""
    lf4.check(block)
    if len(block.vz) != block.order:
        raise ValueError(f"{block.name}: no Z common mode per section for the nodesets")
    bias = cm_loop.block_pins(block, bias)
    top = lf4.build(block)
    values = {name: spice_number(value) if isinstance(value, float) else value
              for name, value in vars(bias).items()}
    ratio = block.iba_nom / block.ibb_nom

    nodesets = [{"node": _node(lf4.z_net(k, path, side), top.ports), "v": spice_number(block.vz[k - 1])}
                for k in range(1, block.order + 1) for path in lf4.PATHS for side in lf4.SIDES]
    nodes = ["0" if port == "VSS" else port.lower() for port in top.ports]

    devices = _block_devices(block, top, flat)
    npns = [{"c": pins["C"], "b": pins["B"], "e": pins["E"]}
            for _, _, device, pins in devices if device.model == "npn13G2"]

    # both ends of the IBB range with the ratio held, as the range bench runs them
    ends = [{"name": name, "iba": spice_number(ratio * ibb), "ibb": spice_number(ibb)}
            for name, ibb in (("low", bias.ibb_min), ("high", bias.ibb_max))]

    sections = []
    for k, (sizes, instance) in enumerate(zip(block.sections, top.instances), start=1):
        tag = f"s{k}"
        probes = [dict(probe, tag=f"{tag}{probe['tag']}", path_tag=probe["tag"],
                       flat_net=f"{instance.name}_{probe['net'].lower()}",
                       node=_inner(instance, probe["net"], flat),
                       gate_node=_inner(instance, probe["gate"], flat),
                       source=(f"v.xdut.vloop{tag}{probe['tag']}" if flat
                               else f"v.xdut.{instance.name}.vloop{tag}{probe['tag']}"))
                  for probe in cm_loop.probes(sizes)]
        z = [_node(lf4.z_net(k, path, side), top.ports) for path in lf4.PATHS for side in lf4.SIDES]
        sections.append({"tag": tag, "cell": sizes.name, "instance": instance.name, "z": z,
                         "probes": probes, "points": cm_loop.points(sizes, bias)})

    nominal = {"iba": values["iba_nom"], "ibb": values["ibb_nom"]}
    points = []
    for idc_name, idc in (("nodc", "0"), ("fulldc", values["idc_max"])):
        for name, iba, ibb in (("nom", nominal["iba"], nominal["ibb"]),
                               ("ibbmin", nominal["iba"], values["ibb_min"]),
                               ("ibbmax", nominal["iba"], values["ibb_max"]),
                               ("ibamin", values["iba_min"], nominal["ibb"]),
                               ("ibamax", values["iba_max"], nominal["ibb"]),
                               ("low", ends[0]["iba"], ends[0]["ibb"]),
                               ("high", ends[1]["iba"], ends[1]["ibb"])):
            points.append({"name": f"{name}_{idc_name}", "iba": iba, "ibb": ibb, "idc": idc})

    tuning = []
    for index in range(TUNING_POINTS):
        ibb = bias.ibb_min * (bias.ibb_max / bias.ibb_min) ** (index / (TUNING_POINTS - 1))
        tuning.append({"name": f"p{index + 1}", "iba": spice_number(ratio * ibb), "ibb": spice_number(ibb),
                       "ibb_value": spice_number(ibb)})

    last = sections[-1]["z"]
    tran = dict(LF4_TRAN, i_cm=values["idc_max"], i_dm=spice_number(bias.idc_max / 10),
                dm=f"v({last[0]}) - v({last[1]})")
    return {"generator": GENERATOR, "cell": block.name, "bias": values, "nominal": nominal,
            "ratio": f"{ratio:.10g}", "sweep": SWEEP, "nodes": nodes, "nodesets": nodesets,
            "npns": npns, "tails": _block_tails(devices), "sections": sections,
            "points": points, "nominal_point": "nom_nodc", "ends": ends, "tran": tran,
            "loop_sweep": cm_loop.SWEEP, "tuning": tuning, "scale": CASE_SCALE, "steps": SECANT, "flat": flat}


def render_lf4(out_dir, block, flat=True):
    """Write the lf4 decks for the block, for the extracted netlist unless
    flat is false; returns their paths."""
    return _render(Path(out_dir), "lf4", LF4_BENCHES, lf4_context(block, flat=flat))


# ----------------------------------------------------------------------------
# Tuning cases
# ----------------------------------------------------------------------------
# A case's bench starts from the currents that the tune command wrote and
# searches a common scale of both for the requested fc, as the
# frequency-tuning loop of the next release will.

def render_case(out_dir, case, block=None):
    """Write CASE_NAME.sp for a tuned case of the tune command; returns its path."""
    from . import record, tune

    values = tune.tuned_currents(case)
    if block is None:
        block = record.read(tune.record_path(case.block))[0]
    context = lf4_context(block)
    context["nominal"] = {"iba": spice_number(values["iba_a"]), "ibb": spice_number(values["ibb_a"])}
    context["case"] = {"name": case.name, "fc_hz": f"{values['fc_hz']:.10g}",
                       "fc_mhz": f"{values['fc_hz'] / 1e6:g}", "ibb": spice_number(values["ibb_a"])}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{case.name}.sp"
    path.write_text(environment().get_template("lf4_case.sp.j2").render(context))
    return path


def main(argv=None):
    import argparse
    import sys

    from . import tune

    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.benches",
                                     description="Render the testbench of each tuned case into a folder.")
    parser.add_argument("cases", nargs="+", help="tuned case files")
    parser.add_argument("--out", required=True, help="folder of the decks")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cases:
            print(f"benches: wrote {render_case(arguments.out, tune.read_case(name))}")
    except (tune.TuneError, ValueError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
