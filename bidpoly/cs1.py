# ============================================================================
# cs1.py  First-order complex section, hand design
# ============================================================================

from dataclasses import dataclass

from .netlist import Circuit

PORTS = ["IIP", "IIN", "IQP", "IQN", "OIP", "OIN", "OQP", "OQN",
         "IBA", "IBB", "IREF", "VDD", "VSS"]

PATHS = ("I", "Q")
SIDES = ("P", "N")


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Lengths and widths in metres. MOS w is the total width of all ng fingers.
# The Kb pair degeneration comes from the slow-corner 70 MHz point, and the
# Ka and output pairs start from RE I = 0.7 VT at the fc = 50 MHz point.

@dataclass
class Sizes:
    # npn13G2 emitters per transistor
    nx:          int   = 1

    # emitter degeneration, one half of RE
    re_ka_w:     float = 1e-6
    re_ka_l:     float = 14e-6
    re_kb_w:     float = 2e-6
    re_kb_l:     float = 6e-6

    # tails (Ka and output share one unit, Kb tails are four units)
    tail_w:      float = 4e-6
    tail_l:      float = 8e-6
    tail_kb_ng:  int   = 4

    # PMOS loads and their master
    load_w:      float = 16e-6
    load_l:      float = 2e-6
    load_ng:     int   = 2

    # common-mode error amplifier
    cm_pair_w:   float = 40e-6
    cm_pair_l:   float = 1e-6
    cm_pair_ng:  int   = 8
    cm_tail_w:   float = 32e-6
    cm_tail_l:   float = 2e-6
    cm_tail_ng:  int   = 4
    cm_mirror_w: float = 4e-6
    cm_mirror_l: float = 2e-6

    # IREF reference
    ref_w:       float = 8e-6
    ref_l:       float = 2e-6
    ref_ng:      int   = 2
    rref_w:      float = 1e-6
    rref_l:      float = 2e-6

    # integrating capacitors, units per Z node
    cap_side:    float = 12.9e-6
    cap_units:   int   = 4


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def z_node(path, side):
    return f"I{path}{side}"


def other(path):
    return "Q" if path == "I" else "I"


def flip(side):
    return "N" if side == "P" else "P"


def build(sizes=None):
    sizes = sizes or Sizes()
    circuit = Circuit("cs1", list(PORTS))
    add = circuit.add
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"

    for path in PATHS:
        for side in SIDES:
            z = z_node(path, side)

            # loss pair, collector on its own base
            add(f"QKA{path}{side}", "npn13G2", {"C": z, "B": z, "E": f"EKA{path}{side}", "S": "VSS"}, Nx=sizes.nx)
            add(f"RKA{path}{side}", "rppd", {"P": f"EKA{path}{side}", "M": f"MKA{path}"},
                w=sizes.re_ka_w, l=sizes.re_ka_l, body="VSS")
            add(f"MKA{path}{side}", nmos, {"D": f"EKA{path}{side}", "G": "IBA", "S": "VSS", "B": "VSS"},
                w=sizes.tail_w, l=sizes.tail_l, ng=1)

            # output pair
            add(f"QOU{path}{side}", "npn13G2", {"C": f"O{path}{side}", "B": z, "E": f"EOU{path}{side}", "S": "VSS"},
                Nx=sizes.nx)
            add(f"ROU{path}{side}", "rppd", {"P": f"EOU{path}{side}", "M": f"MOU{path}"},
                w=sizes.re_ka_w, l=sizes.re_ka_l, body="VSS")
            add(f"MOU{path}{side}", nmos, {"D": f"EOU{path}{side}", "G": "IBA", "S": "VSS", "B": "VSS"},
                w=sizes.tail_w, l=sizes.tail_l, ng=1)

            # cross-coupling pair reads the other path; the Q path's bases cross
            base = z_node(other(path), side if path == "I" else flip(side))
            add(f"QKB{path}{side}", "npn13G2",
                {"C": z, "B": base, "E": f"EKB{path}{side}", "S": "VSS"}, Nx=sizes.nx)
            add(f"RKB{path}{side}", "rppd", {"P": f"EKB{path}{side}", "M": f"MKB{path}"},
                w=sizes.re_kb_w, l=sizes.re_kb_l, body="VSS")
            add(f"MKB{path}{side}", nmos, {"D": f"EKB{path}{side}", "G": "IBB", "S": "VSS", "B": "VSS"},
                w=sizes.tail_w * sizes.tail_kb_ng, l=sizes.tail_l, ng=sizes.tail_kb_ng)

            # load
            add(f"MPL{path}{side}", pmos, {"D": z, "G": f"PG{path}", "S": "VDD", "B": "VDD"},
                w=sizes.load_w, l=sizes.load_l, ng=sizes.load_ng)

            # integrating capacitor units, Metal5 bottom plate on the Z node
            # so that the grounded top plate shields it
            for unit in range(1, sizes.cap_units + 1):
                add(f"C{path}{side}{unit}", "cap_cmim", {"c0": "VSS", "c1": z},
                    w=sizes.cap_side, l=sizes.cap_side)

            # common-mode tail and load master, one half on each side
            add(f"MPT{path}{side}", pmos, {"D": f"CS{path}", "G": "VBP", "S": "VDD", "B": "VDD"},
                w=sizes.cm_tail_w / 2, l=sizes.cm_tail_l, ng=sizes.cm_tail_ng // 2)
            add(f"MP0{path}{side}", pmos, {"D": f"PG{path}", "G": f"PG{path}", "S": "VDD", "B": "VDD"},
                w=sizes.load_w / 2, l=sizes.load_l, ng=sizes.load_ng // 2)

            # shared bias, one quarter on each side of each path
            quarter = f"{path}{side}"
            kb_ng = sizes.tail_kb_ng // 2
            add(f"MNA{quarter}", nmos, {"D": "IBA", "G": "IBA", "S": "VSS", "B": "VSS"},
                w=sizes.tail_w, l=sizes.tail_l, ng=1)
            add(f"MNB{quarter}", nmos, {"D": "IBB", "G": "IBB", "S": "VSS", "B": "VSS"},
                w=kb_ng * sizes.tail_w, l=sizes.tail_l, ng=kb_ng)
            add(f"MNR{quarter}", nmos, {"D": "NREF", "G": "NREF", "S": "VSS", "B": "VSS"},
                w=sizes.ref_w / 4, l=sizes.ref_l, ng=1)
            add(f"MTA{quarter}", nmos, {"D": "VBP", "G": "IBA", "S": "VSS", "B": "VSS"},
                w=sizes.tail_w / 2, l=sizes.tail_l, ng=1)
            add(f"MTB{quarter}", nmos, {"D": "VBP", "G": "IBB", "S": "VSS", "B": "VSS"},
                w=kb_ng * sizes.tail_w, l=sizes.tail_l, ng=kb_ng)
            add(f"MTR{quarter}", nmos, {"D": "VBP", "G": "NREF", "S": "VSS", "B": "VSS"},
                w=sizes.ref_w / 2, l=sizes.ref_l, ng=1)
            add(f"MPC{quarter}", pmos, {"D": "VBP", "G": "VBP", "S": "VDD", "B": "VDD"},
                w=sizes.cm_tail_w / 4, l=sizes.cm_tail_l, ng=1)

        # common-mode amplifier: sense at the loss pair's RE midpoint
        add(f"MPE{path}1", pmos, {"D": f"NE{path}", "G": f"MKA{path}", "S": f"CS{path}", "B": "VDD"},
            w=sizes.cm_pair_w, l=sizes.cm_pair_l, ng=sizes.cm_pair_ng)
        add(f"MPE{path}2", pmos, {"D": "VSS", "G": "IREF", "S": f"CS{path}", "B": "VDD"},
            w=sizes.cm_pair_w, l=sizes.cm_pair_l, ng=sizes.cm_pair_ng)
        add(f"MNE{path}1", nmos, {"D": f"NE{path}", "G": f"NE{path}", "S": "VSS", "B": "VSS"},
            w=sizes.cm_mirror_w, l=sizes.cm_mirror_l, ng=1)
        add(f"MNE{path}2", nmos, {"D": f"PG{path}", "G": f"NE{path}", "S": "VSS", "B": "VSS"},
            w=sizes.cm_mirror_w, l=sizes.cm_mirror_l, ng=1)

    # IREF reference resistor on the block axis
    add("RREFA", "rppd", {"P": "IREF", "M": "RMID"}, w=sizes.rref_w, l=sizes.rref_l, body="VSS")
    add("RREFB", "rppd", {"P": "RMID", "M": "NREF"}, w=sizes.rref_w, l=sizes.rref_l, body="VSS")
    return circuit


# ----------------------------------------------------------------------------
# Bias and datasheet ranges
# ----------------------------------------------------------------------------
# Pin currents in amperes. The ranges are the datasheet's: fc and bandwidth
# rows are held at their ends at every corner.

@dataclass
class Bias:
    iba_nom:       float = 10e-6
    ibb_nom:       float = 22e-6
    iref:          float = 10e-6
    iba_min:       float = 3e-6
    iba_max:       float = 50e-6
    ibb_min:       float = 5e-6
    ibb_max:       float = 80e-6
    idc_max:       float = 10e-6
    vout:          float = 1.6
    ibb_search_lo: float = 3e-6
    ibb_search_hi: float = 150e-6
    search_steps:  int   = 9
