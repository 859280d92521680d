# ============================================================================
# benches.py  Testbench decks rendered from templates
# ============================================================================

from pathlib import Path

import jinja2

from . import cm_loop, cs1, section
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


def render_cs1(out_dir, bias=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    templates = environment()
    context = cs1_context(bias)
    written = []
    for bench in CS1_BENCHES:
        text = templates.get_template(f"cs1_{bench}.sp.j2").render(context)
        path = out_dir / f"{bench}.sp"
        path.write_text(text)
        written.append(path)
    path = out_dir / "cm_loop.sp"
    path.write_text(cm_loop.render(section.CS1, bias))
    written.append(path)
    return written
