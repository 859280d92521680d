# ============================================================================
# tech.py  SG13G2 layers and layout rules
# ============================================================================

DBU = 0.001
GRID_UM = 0.005

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) from the kit's layer map
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "nSD":            (7, 0),
    "Metal1":         (8, 0),
    "Metal2":         (10, 0),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "RES":            (24, 0),
    "TRANS":          (26, 0),
    "SalBlock":       (28, 0),
    "Via2":           (29, 0),
    "Metal3":         (30, 0),
    "NWell":          (31, 0),
    "MIM":            (36, 0),
    "ThickGateOx":    (44, 0),
    "Via3":           (49, 0),
    "Metal4":         (50, 0),
    "TEXT":           (63, 0),
    "Via4":           (66, 0),
    "Metal5":         (67, 0),
    "EXTBlock":       (111, 0),
    "TopVia1":        (125, 0),
    "TopMetal1":      (126, 0),
    "PolyRes":        (128, 0),
    "Vmim":           (129, 0),
    "Activ.pin":      (1, 2),
    "GatPoly.pin":    (5, 2),
    "Metal1.pin":     (8, 2),
    "Metal2.pin":     (10, 2),
    "Metal3.pin":     (30, 2),
    "Metal4.pin":     (50, 2),
    "Metal5.pin":     (67, 2),
    "TopMetal1.pin":  (126, 2),
    "Metal1.text":    (8, 25),
    "Metal2.text":    (10, 25),
    "Metal3.text":    (30, 25),
    "Metal4.text":    (50, 25),
    "Metal5.text":    (67, 25),
    "TopMetal1.text": (126, 25),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# ----------------------------------------------------------------------------
# Rule values in um, named as in the kit's DRC deck
# ----------------------------------------------------------------------------

RULES = {
    "Act.a":   0.15,    # Activ width
    "Act.b":   0.21,    # Activ space
    "Act.c":   0.23,    # source/drain extension beyond the gate
    "Act.d":   0.122,   # Activ area, um2
    "Gat.a3":  0.45,    # 3.3 V NFET channel length
    "Gat.a4":  0.40,    # 3.3 V PFET channel length
    "Gat.b":   0.18,    # GatPoly space
    "Gat.c":   0.18,    # GatPoly end cap over Activ
    "Gat.d":   0.07,    # GatPoly space to Activ
    "Cnt.a":   0.16,    # Cont size
    "Cnt.b":   0.18,    # Cont space
    "Cnt.b1":  0.20,    # Cont space in arrays over 4 x 4
    "Cnt.c":   0.07,    # Activ enclosure of Cont
    "Cnt.d":   0.07,    # GatPoly enclosure of Cont
    "Cnt.e":   0.14,    # Cont on GatPoly to Activ
    "Cnt.f":   0.11,    # Cont on Activ to GatPoly
    "M1.a":    0.16,
    "M1.b":    0.18,
    "M1.c1":   0.05,    # Metal1 end cap over Cont
    "M1.d":    0.09,    # Metal1 area, um2
    "M1.e":    0.22,    # Metal1 space beside lines over 0.3 um wide
    "Mn.a":    0.20,    # Metal2 to Metal5 width
    "Mn.b":    0.21,
    "Mn.d":    0.144,   # Metal2 to Metal5 area, um2
    "Vn.a":    0.19,    # Via1 to Via4 size
    "Vn.b":    0.22,
    "Vn.b1":   0.29,    # Via space in arrays over 3 x 3
    "Vn.c1":   0.05,    # metal end cap over Via1 to Via4
    "TV1.a":   0.42,
    "TV1.b":   0.42,
    "TV1.c":   0.10,    # Metal5 enclosure of TopVia1
    "TV1.d":   0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a":   1.64,
    "TM1.b":   1.64,
    "TGO.a":   0.27,    # ThickGateOx over Activ
    "TGO.b":   0.27,    # ThickGateOx space to outside Activ
    "TGO.c":   0.34,    # ThickGateOx over gate
    "NW.a":    0.62,
    "NW.c1":   0.62,    # NWell enclosure of thick-oxide P+Activ
    "NW.e":    0.24,    # NWell enclosure of thin-oxide N+ tie
    "pSD.c1":  0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.d1":  0.03,    # pSD space to N+Activ in NWell
    "pSD.i1":  0.40,    # pSD enclosure of thick-oxide PFET gate
    "pSD.j1":  0.40,    # pSD space to thick-oxide NFET gate
    "pSD.k":   0.25,    # pSD area, um2
    "Sal.c":   0.20,    # SalBlock over GatPoly
    "EXTB.c":  0.31,    # EXTBlock space to pSD
    "Rppd.a":  0.50,    # rppd width
    "Rppd.b":  0.18,    # pSD enclosure of rppd poly
    "Rppd.c":  0.20,    # SalBlock to Cont, exact
    "Rppd.d":  0.18,    # EXTBlock enclosure of rppd poly
    "Rppd.e":  0.50,    # rppd body length
    "MIM.a":   1.14,
    "MIM.c":   0.60,    # Metal5 enclosure of MIM
    "MIM.d":   0.36,    # MIM enclosure of Vmim
    "MIM.f":   1.30,    # MIM area, um2
    "MIM.g":   5625.0,  # MIM area, um2
    "npnG2.e": 0.27,    # unrelated Cont space to TRANS
}

# Vmim cuts take the TopVia1 size on a 1.26 um pitch, the pitch of the
# kit's own cap_cmim, which is wider than TV1.b asks.
VMIM_SPACE = 0.84
