# ============================================================================
# lf4.py  Leapfrog block of complex sections and its circuit
# ============================================================================

from dataclasses import dataclass, field, replace

from . import section
from .netlist import Circuit

PORTS = list(section.BLOCK_PORTS)
PATHS = section.PATHS
SIDES = section.SIDES

# section pins that go to the same block net in every section
SHARED = {"GA": "IBA", "GB": "IBB", "GR": "NREF", "VREF": "IREF", "VDD": "VDD", "VSS": "VSS"}


@dataclass(frozen=True)
class Block:
    """Sections first to last, the bias cell, and the nominal pin currents.

    vz holds the Z common mode of each section that the sizing step
    predicts at typ, which every bench sets as a nodeset.
    """

    name:     str
    sections: tuple
    bias:     section.Bias = field(default_factory=section.Bias)
    iba_nom:  float = section.NOMINAL_IBA
    ibb_nom:  float = section.NOMINAL_IBB
    vz:       tuple = ()

    @property
    def order(self):
        return len(self.sections)


def places(order):
    if order < 2:
        raise ValueError(f"a ladder has 2 sections or more, not {order}")
    return ("first",) + ("inner",) * (order - 2) + ("last",)


def check(block):
    """Refuse a block whose sections do not make a ladder, with one line."""
    if not isinstance(block, Block):
        raise ValueError(f"a block is built from a Block record, not {type(block).__name__}")
    wanted = places(block.order)
    for k, (sizes, place) in enumerate(zip(block.sections, wanted), start=1):
        section.check(sizes)
        if sizes.place != place:
            raise ValueError(f"{block.name}: section {k} ({sizes.name}) is a {sizes.place} section, "
                             f"where the ladder needs a {place} one")
    names = [sizes.name for sizes in block.sections]
    if len(set(names)) != len(names):
        raise ValueError(f"{block.name}: a section name is given twice in {names}")
    if block.vz and len(block.vz) != block.order:
        raise ValueError(f"{block.name}: {len(block.vz)} Z common-mode values for {block.order} sections")
    return block


# ----------------------------------------------------------------------------
# Feedforward of the neighbours' collectors
# ----------------------------------------------------------------------------
# A Z node carries the collectors of the previous section's next pair and of
# the following section's prev pair. Their tails may differ from this
# section's own, so the feedforward counts them by W / L at the length of
# this section's cross tail, which its feedforward devices use.

def incoming_widths(sections):
    """The sections with incoming_w set from their neighbours' coupling tails."""
    result = []
    for k, sizes in enumerate(sections):
        length = sizes.pair("cross").tail_l
        width = 0.0
        if k > 0:
            pair = sections[k - 1].pair("next")
            width += pair.tail_w * length / pair.tail_l
        if k < len(sections) - 1:
            pair = sections[k + 1].pair("prev")
            width += pair.tail_w * length / pair.tail_l
        result.append(replace(sizes, incoming_w=section._grid(width)) if width else sizes)
    return tuple(result)


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def z_net(k, path, side):
    """Block net of a Z node of section k (from 1); section 1's are the input pins."""
    if k == 1:
        return f"I{path}{side}"
    return f"Z{k}{path}{side}"


def z_nets(block):
    return [z_net(k, path, side) for k in range(1, block.order + 1) for path in PATHS for side in SIDES]


def section_nets(block, k):
    """Nets of every pin of section k. A next pair enters the following
    section crossed (+gm) and a prev pair enters the previous one straight
    (-gm), as synth's couplings."""
    sizes = block.sections[k - 1]
    nets = dict(SHARED)
    for path in PATHS:
        for side in SIDES:
            nets[f"Z{path}{side}"] = z_net(k, path, side)
            if "next" in sizes.roles():
                nets[f"N{path}{side}"] = z_net(k + 1, path, section.flip(side))
            if "prev" in sizes.roles():
                nets[f"P{path}{side}"] = z_net(k - 1, path, side)
            if "output" in sizes.roles():
                nets[f"O{path}{side}"] = f"O{path}{side}"
    return {pin: nets[pin] for pin in section.ports(sizes)}


def instance_name(sizes):
    return f"x{sizes.name.rsplit('_', 1)[-1]}"


def build(block):
    """The block's top circuit, with one instance per section and the bias cell."""
    check(block)
    top = Circuit(block.name, list(PORTS))
    for k, sizes in enumerate(block.sections, start=1):
        top.place(instance_name(sizes), section.build(sizes, block.bias), section_nets(block, k))
    bias = section.build_bias(block.bias, Circuit(f"{block.name}_bias", ["IBA", "IBB", "IREF", "NREF", "VSS"]))
    top.place("xbias", bias, {port: port for port in bias.ports})
    return top


# ----------------------------------------------------------------------------
# Draft block
# ----------------------------------------------------------------------------
# The section records of section.lf4_section at C0 = 0.7 pF, IBA at 0.4814
# times IBB, before the sizing step. Benches and writers are built on it.

DRAFT_C0 = 0.7e-12
DRAFT_RATIO = 0.4814


def draft(name="lf4"):
    from . import model, synth

    stages = model.ladder_stages(synth.prototype("butterworth", 4), DRAFT_C0)
    sections = tuple(replace(sizes, name=f"{name}_s{k}") for k, (sizes, _) in enumerate(stages, start=1))
    return Block(name, incoming_widths(sections), iba_nom=DRAFT_RATIO * section.NOMINAL_IBB,
                 ibb_nom=section.NOMINAL_IBB, vz=(1.6,) * len(sections))
