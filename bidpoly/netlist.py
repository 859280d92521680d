# ============================================================================
# netlist.py  Flat device netlists and their SPICE form
# ============================================================================

from dataclasses import dataclass, field

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Pin order of each kit subcircuit, with the xschem symbol and the pin names
# that the symbol uses.

PIN_ORDER = {
    "npn13G2":      ("C", "B", "E", "S"),
    "sg13_hv_nmos": ("D", "G", "S", "B"),
    "sg13_hv_pmos": ("D", "G", "S", "B"),
    "rppd":         ("P", "M"),
    "cap_cmim":     ("c0", "c1"),
}

PREFIX = {
    "npn13G2":      "Q",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "rppd":         "R",
    "cap_cmim":     "C",
}


def spice_number(value):
    """Engineering notation as xschem writes it, 2e-06 -> 2u."""
    if isinstance(value, str):
        return value
    if value == 0:
        return "0"
    for scale, suffix in ((1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
                          (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        scaled = round(value / scale, 6)
        if abs(scaled) >= 1:
            return f"{scaled:.6g}{suffix}"
    return f"{value:g}"


@dataclass
class Device:
    name:   str
    model:  str
    pins:   dict
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.model not in PIN_ORDER:
            raise ValueError(f"{self.name}: unknown device {self.model}")
        missing = set(PIN_ORDER[self.model]) - set(self.pins)
        extra = set(self.pins) - set(PIN_ORDER[self.model])
        if missing or extra:
            raise ValueError(f"{self.name}: pins {sorted(missing)} missing, {sorted(extra)} unknown")
        if not self.name.startswith(PREFIX[self.model]):
            raise ValueError(f"{self.name}: a {self.model} name starts with {PREFIX[self.model]}")

    def spice(self):
        nets = " ".join(self.pins[pin] for pin in PIN_ORDER[self.model])
        if self.model == "npn13G2":
            args = f"Nx={self.params['Nx']}"
        elif self.model == "rppd":
            args = (f"{self.params['body']} rppd w={spice_number(self.params['w'])} "
                    f"l={spice_number(self.params['l'])} m=1 b=0")
            return f"X{self.name} {nets} {args}"
        elif self.model == "cap_cmim":
            args = f"w={spice_number(self.params['w'])} l={spice_number(self.params['l'])} m=1"
        else:
            args = (f"w={spice_number(self.params['w'])} l={spice_number(self.params['l'])} "
                    f"ng={self.params['ng']} m=1")
        return f"X{self.name} {nets} {self.model} {args}"


@dataclass
class Instance:
    """One instance of a subcircuit of our own, nets by the cell's ports."""

    name: str
    cell: "Circuit"
    nets: dict

    def __post_init__(self):
        if not self.name.startswith("x"):
            raise ValueError(f"{self.name}: a subcircuit instance name starts with x")
        missing = [port for port in self.cell.ports if port not in self.nets]
        extra = sorted(set(self.nets) - set(self.cell.ports))
        if missing or extra:
            raise ValueError(f"{self.name}: ports {missing} unconnected, {extra} unknown on {self.cell.name}")

    def spice(self):
        return f"{self.name} {' '.join(self.nets[port] for port in self.cell.ports)} {self.cell.name}"


@dataclass
class Circuit:
    name:      str
    ports:     list
    devices:   list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, model, pins, **params):
        if any(device.name == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} twice")
        device = Device(name, model, pins, params)
        self.devices.append(device)
        return device

    def place(self, name, cell, nets):
        if any(instance.name == name for instance in self.instances):
            raise ValueError(f"{self.name}: instance {name} twice")
        instance = Instance(name, cell, dict(nets))
        self.instances.append(instance)
        return instance

    def cells(self):
        """Subcircuits below this one, each once, leaves first."""
        found = []
        for instance in self.instances:
            for cell in instance.cell.cells() + [instance.cell]:
                if all(cell.name != known.name for known in found):
                    found.append(cell)
        return found

    def nets(self):
        nets = {net for device in self.devices for net in device.pins.values()}
        nets |= {net for instance in self.instances for net in instance.nets.values()}
        return sorted(nets)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.spice() for instance in self.instances]
        lines += [device.spice() for device in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"
