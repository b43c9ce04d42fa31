"""SG13G2 layers, rules and current limits used by the library."""

KIT = "ihp-sg13g2"
DBU = 0.001

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "prBoundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# SG13G2 Layout Rules, Rev. 0.4, sections 5 and 6.5 (um)
RULES = {
    "contact_size": 0.16,            # Cnt.a
    "contact_space": 0.18,           # Cnt.b
    "activ_contact_enclosure": 0.07,  # Cnt.c
    "poly_contact_enclosure": 0.07,  # Cnt.d
    "poly_contact_to_activ": 0.14,   # Cnt.e
    "psd_contact_overlap": 0.09,     # Cnt.g2
    "activ_space": 0.21,             # Act.b
    "poly_space": 0.18,              # Gat.b
    "poly_endcap": 0.18,             # Gat.c
    "poly_to_activ": 0.07,           # Gat.d
    "psd_to_nfet_gate": 0.30,        # pSD.j
    "psd_to_nactiv": 0.18,           # pSD.d
    "psd_activ_enclosure": 0.03,     # pSD.c1
    "metal1_width": 0.16,            # M1.a
    "metal1_space": 0.18,            # M1.b
    "metal1_wide_space": 0.22,       # M1.e
    "metal1_min_area": 0.09,         # M1.d
    "metal_width": 0.20,             # Mn.a
    "metal_space": 0.21,             # Mn.b
    "metal_wide_space": 0.24,        # Mn.e
    "metal_min_area": 0.144,         # Mn.d
    "via_size": 0.19,                # V1.a, Vn.a
    "via_space": 0.22,               # V1.b, Vn.b
    "via_array_space": 0.29,         # V1.b1, Vn.b1, more than 3 by 3
    "via_endcap": 0.05,              # V1.c1, Vn.c1
    "nwell_width": 0.62,             # NW.a
    "nwell_tie_enclosure": 0.24,     # NW.e
    "nwell_to_ptap": 0.24,           # NW.f
    "nbulay_to_ptap": 0.50,          # NBL.f
    "nbulay_isolated_activ_enclosure": 1.24,  # nmosi.b
    "nwell_to_isolated_activ": 0.39,  # nmosi.c
    "isolation_ring_width": 0.62,    # nmosi.d
}

# contact pitch of the kit's ptap1 and ntap1 cells
CONTACT_PITCH = 0.34
VIA_PITCH = 0.41

# SG13G2 Process Specification, Rev. 1.2, section 2.15 (11 years at 105 C)
CURRENT_LIMITS = {
    "Metal1": {"narrow_ma": 0.36, "narrow_max_um": 0.36, "ma_per_um": 1.0},
    "Metal2": {"narrow_ma": 0.6, "narrow_max_um": 0.3, "ma_per_um": 2.0},
    "Metal3": {"narrow_ma": 0.6, "narrow_max_um": 0.3, "ma_per_um": 2.0},
    "Metal4": {"narrow_ma": 0.6, "narrow_max_um": 0.3, "ma_per_um": 2.0},
    "Metal5": {"narrow_ma": 0.6, "narrow_max_um": 0.3, "ma_per_um": 2.0},
    # no narrow figure is given; TopMetal1 is at least 1.64 um wide (TM1.a)
    "TopMetal1": {"narrow_ma": 0.0, "narrow_max_um": 0.0, "ma_per_um": 15.0},
    # nor for TopMetal2, which is at least 2.0 um wide (TM2.a)
    "TopMetal2": {"narrow_ma": 0.0, "narrow_max_um": 0.0, "ma_per_um": 16.0},
}
CUT_LIMITS_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# SG13G2 Process Specification, Rev. 1.2, section 2.8
RPPD_MA_PER_UM = 1.2
RPPD_SHEET = 260.0
# metal-to-body resistance at each end, ohm um
RPPD_END = 35.0
# the kit model's width delta, um: 6 nm in its rppd subcircuit and 6 nm more
# (xw) in its res_rppd model, where section 2.8 gives 6 nm
RPPD_WIDTH_DELTA = 0.012
# SG13G2 Process Specification, Rev. 1.2, section 2.12, typical
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
# typical sheet resistance in ohm per square,
# SG13G2 Process Specification, Rev. 1.2, section 2.13
SHEET_RESISTANCE = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}
CURRENT_SOURCE = "SG13G2 Process Specification, Rev. 1.2, section 2.15"

# width of each source and drain stripe that sg13_lv_nmos draws
PCELL_STRIPE_WIDTH = 0.16

# nmos_minL of the SG13_dev nmos PCell
GATE_LENGTH_MIN = 0.13
# the narrowest finger that holds a contact row, Cnt.a plus twice Cnt.c
FINGER_WIDTH_MIN = 0.30
GRID = 0.01

# SG13G2 Process Specification, Rev. 1.2, section 1.1, figure 1.1.1: relative permittivity
# of the inter-metal oxide and of the field oxide
OXIDE_PERMITTIVITY = 4.1
FIELD_OXIDE_PERMITTIVITY = 3.95
SILICON_PERMITTIVITY = 11.9
# section 1.2: electrical parameters are measured at 27 C
REFERENCE_TEMPERATURE_C = 27.0
# section 2.13, typical: top metal sheet resistance in ohm per square, line width delta in um
# and temperature coefficient of the sheet resistance in 1/K
TOP_SHEET_RESISTANCE = {"TopMetal1": 0.018, "TopMetal2": 0.011}
TOP_WIDTH_DELTA = {"TopMetal1": -0.100, "TopMetal2": -0.140}
TOP_TEMPERATURE_COEFFICIENT = {"TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
# section 2.13, typical and range, ohm cm
SUBSTRATE_RESISTIVITY = 50.0
SUBSTRATE_RESISTIVITY_RANGE = (37.5, 62.5)
# section 2.14, typical, ohm for one TopVia2
TOPVIA2_RESISTANCE = 1.1
# section 2.16, typical thickness in um
TOP_METAL_THICKNESS = {"TopMetal1": 2.0, "TopMetal2": 3.0}
# every row from the underside of TopMetal2 down to the silicon, top first; under an inductor no
# metal is drawn, so each metal level is oxide there
STACK_UNDER_TOPMETAL2 = (
    ("TILTM2", 2.80, "isolator"),
    ("TTM1", 2.00, "metal"),
    ("TILDTM1", 0.85, "isolator"),
    ("TMET5", 0.49, "metal"),
    ("TILD4", 0.54, "isolator"),
    ("TMET4", 0.49, "metal"),
    ("TILD3", 0.54, "isolator"),
    ("TMET3", 0.49, "metal"),
    ("TILD2", 0.54, "isolator"),
    ("TMET2", 0.49, "metal"),
    ("TILD1", 0.54, "isolator"),
    ("TMET1", 0.42, "metal"),
    ("TILD0", 0.64, "isolator"),
    ("TSTI", 0.40, "field oxide"),
)
