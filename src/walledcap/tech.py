"""The GDS layers of IHP SG13G2 and the layout-rule values that walledcap draws with, each
named after its rule in the SG13G2 Layout Rules (Rev. 0.4, in the kit's libs.doc). Lengths
are in um and areas in um2."""

KIT = "ihp-sg13g2"

# layer and datatype (section 2 and the kit's sg13g2.map)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2     # Metal1.pin (8/2) and the like, shapes that carry a port label
TEXT_DATATYPE = 25   # Metal1.text (8/25) and the like, net names for the kit's LVS deck

DBU = 0.001          # um per database unit
GRID = 0.005         # manufacturing grid (section 3.1, off-grid rules)

# Activ (section 5.5)
ACT_A = 0.15         # Act.a  min. Activ width
ACT_B = 0.21         # Act.b  min. Activ space
ACT_C = 0.23         # Act.c  min. Activ drain/source extension

# ThickGateOx (section 5.7)
TGO_A = 0.27         # TGO.a  min. ThickGateOx extension over Activ
TGO_B = 0.27         # TGO.b  min. space ThickGateOx to Activ outside it
TGO_C = 0.34         # TGO.c  min. ThickGateOx extension over GatPoly over Activ
TGO_F = 0.86         # TGO.f  min. ThickGateOx width

# GatPoly (section 5.8)
GAT_A = 0.13         # Gat.a  min. GatPoly width
GAT_A3 = 0.45        # Gat.a3 min. gate length of the 3.3 V nFET
GAT_A4 = 0.40        # Gat.a4 min. gate length of the 3.3 V pFET
GAT_B = 0.18         # Gat.b  min. GatPoly space
GAT_C = 0.18         # Gat.c  min. GatPoly extension over Activ (end cap)
GAT_D = 0.07         # Gat.d  min. GatPoly space to Activ

# pSD (section 5.10)
PSD_A = 0.31         # pSD.a  min. pSD width
PSD_C1 = 0.03        # pSD.c1 min. pSD enclosure of P+Activ in PWell
PSD_D = 0.18         # pSD.d  min. pSD space to unrelated N+Activ in PWell
PSD_D1 = 0.03        # pSD.d1 min. pSD space to N+Activ in NWell
PSD_I1 = 0.40        # pSD.i1 min. pSD enclosure of a PFET gate inside ThickGateOx
PSD_J1 = 0.40        # pSD.j1 min. pSD space to an NFET gate inside ThickGateOx

# NWell (section 5.1)
NW_C1 = 0.62         # NW.c1  min. NWell enclosure of P+Activ inside ThickGateOx
NW_D1 = 0.62         # NW.d1  min. NWell space to external N+Activ inside ThickGateOx
NW_E = 0.24          # NW.e   min. NWell enclosure of an NWell tie not inside ThickGateOx
NW_F = 0.24          # NW.f   min. NWell space to a substrate tie not inside ThickGateOx

# Cont (section 5.14)
CNT_A = 0.16         # Cnt.a  min. and max. Cont width
CNT_B = 0.18         # Cnt.b  min. Cont space
CNT_C = 0.07         # Cnt.c  min. Activ enclosure of Cont
CNT_D = 0.07         # Cnt.d  min. GatPoly enclosure of Cont
CNT_E = 0.14         # Cnt.e  min. Cont on GatPoly space to Activ
CNT_F = 0.11         # Cnt.f  min. Cont on Activ space to GatPoly

# Metal1 (section 5.16) and Metal2..Metal5 (section 5.17)
M1_A = 0.16          # M1.a   min. Metal1 width
M1_B = 0.18          # M1.b   min. Metal1 space
M1_C1 = 0.05         # M1.c1  min. Metal1 endcap enclosure of Cont
M1_D = 0.09          # M1.d   min. Metal1 area
M1_E = 0.22          # M1.e   min. Metal1 space where one line is wider than 0.3 um
MN_A = 0.20          # Mn.a   min. Metal(n) width
MN_B = 0.21          # Mn.b   min. Metal(n) space
MN_C1 = 0.05         # Mn.c1  min. Metal(n) endcap enclosure of Via(n-1)
MN_D = 0.144         # Mn.d   min. Metal(n) area
MN_E = 0.24          # Mn.e   min. Metal(n) space where one line is wider than 0.39 um

# Via1 (section 5.19), Via2..Via4 (section 5.20)
V1_A = 0.19          # V1.a   min. and max. Via1 width
V1_B = 0.22          # V1.b   min. Via1 space
V1_C = 0.01          # V1.c   min. Metal1 enclosure of Via1
V1_C1 = 0.05         # V1.c1  min. Metal1 endcap enclosure of Via1
VN_A = 0.19          # Vn.a   min. and max. Via(n) width
VN_B = 0.22          # Vn.b   min. Via(n) space
VN_C = 0.005         # Vn.c   min. Metal(n) enclosure of Via(n)
VN_C1 = 0.05         # Vn.c1  min. Metal(n) endcap enclosure of Via(n)

# TopVia1 (section 5.21) and TopMetal1 (section 5.22)
# Vmim is held to the TopVia1 rules, since it stands in for TopVia1 on a MIM (section 6.11).
TV1_A = 0.42         # TV1.a  min. and max. TopVia1 width
TV1_B = 0.42         # TV1.b  min. TopVia1 space
TV1_C = 0.10         # TV1.c  min. Metal5 enclosure of TopVia1
TV1_D = 0.42         # TV1.d  min. TopMetal1 enclosure of TopVia1
TM1_A = 1.64         # TM1.a  min. TopMetal1 width
TM1_B = 1.64         # TM1.b  min. TopMetal1 space

# TopVia2 (section 5.24) and TopMetal2 (section 5.25)
TV2_A = 0.90         # TV2.a  min. and max. TopVia2 width
TV2_C = 0.50         # TV2.c  min. TopMetal1 enclosure of TopVia2
TV2_D = 0.50         # TV2.d  min. TopMetal2 enclosure of TopVia2
TM2_A = 2.00         # TM2.a  min. TopMetal2 width
TM2_B = 2.00         # TM2.b  min. TopMetal2 space

# MIM (section 6.11)
MIM_A = 1.14         # MIM.a  min. MIM width
MIM_B = 0.60         # MIM.b  min. MIM space
MIM_C = 0.60         # MIM.c  min. Metal5 enclosure of MIM
MIM_D = 0.36         # MIM.d  min. MIM enclosure of TopVia1
MIM_E = 0.60         # MIM.e  min. TopMetal1 space to MIM
MIM_F = 1.30         # MIM.f  min. MIM area per device
MIM_G = 5625.0       # MIM.g  max. MIM area per device


def require_kit(name: str) -> str:
    """The kit name if it is this kit. Any other kit is refused."""
    if name != KIT:
        raise ValueError(f"walledcap draws only for {KIT}; kit {name!r} is refused")
    return name


def layer(layout, name: str, datatype: int | None = None) -> int:
    """The layout's layer index for a named SG13G2 layer (drawing, or the given datatype)."""
    if name not in LAYERS:
        raise KeyError(f"no SG13G2 layer named {name!r}")
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)
