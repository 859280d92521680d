# ============================================================================
# cs1.py  First-order complex section as a block
# ============================================================================

from dataclasses import dataclass

from . import section

PORTS = list(section.BLOCK_PORTS)

PATHS = ("I", "Q")
SIDES = ("P", "N")


def z_node(path, side):
    """Pin of a Z node of the block."""
    return f"I{path}{side}"


def build(sizes=None):
    """cs1's flat circuit: the section of the sizes record with the bias masters."""
    return section.build_block(sizes or section.CS1)


# ----------------------------------------------------------------------------
# Bias and datasheet ranges
# ----------------------------------------------------------------------------
# Pin currents in amperes. The ranges are the datasheet's: fc and bandwidth
# rows are held at their ends at every corner.

@dataclass
class Bias:
    iba_nom:       float = section.NOMINAL_IBA
    ibb_nom:       float = section.NOMINAL_IBB
    iref:          float = section.Bias.iref
    iba_min:       float = 3e-6
    iba_max:       float = 60e-6
    ibb_min:       float = 5e-6
    ibb_max:       float = 80e-6
    idc_max:       float = 10e-6
    vout:          float = 1.6
    ibb_search_lo: float = 3e-6
    ibb_search_hi: float = 150e-6
    search_steps:  int   = 9
