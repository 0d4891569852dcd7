"""Design-rule values the generators use, in um, each named by its rule in the kit's layout rules
(SG13G2 layout rules, section 5; the same names key libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json, which tests/test_rules.py compares with this file).

Where a generator needs more than the minimum, the margin is its own constant, named for why.
"""

GRID = 0.005  # 3.1 offgrid: every feature on a 5 nm grid

# Activ
ACT_A = 0.15  # Act.a   min Activ width
ACT_B = 0.21  # Act.b   min Activ space

# ThickGateOx (hv devices)
TGO_A = 0.27  # TGO.a   min ThickGateOx extension over Activ
TGO_C = 0.34  # TGO.c   min ThickGateOx extension over GatPoly over Activ (taken on the gate ends)
TGO_F = 0.86  # TGO.f   min ThickGateOx width

# GatPoly
GAT_A = 0.13  # Gat.a   min GatPoly width (lv channel length)
GAT_A3 = 0.45  # Gat.a3  min GatPoly width for an hv nMOS channel
GAT_A4 = 0.40  # Gat.a4  min GatPoly width for an hv pMOS channel
GAT_B = 0.18  # Gat.b   min GatPoly space
GAT_B1 = 0.25  # Gat.b1  min space between unrelated 3.3 V GatPoly over Activ (series gates on one strip)
GAT_C = 0.18  # Gat.c   min GatPoly extension over Activ (end cap)
GAT_D = 0.07  # Gat.d   min GatPoly space to Activ
GAT_E = 0.09  # Gat.e   min GatPoly area (um2)

# pSD
PSD_C = 0.18  # pSD.c   min pSD enclosure of P+Activ
PSD_D = 0.18  # pSD.d   min pSD space to N+Activ
PSD_I = 0.30  # pSD.i   min pSD enclosure of a PFET gate (lv)
PSD_I1 = 0.40  # pSD.i1  min pSD enclosure of a PFET gate inside ThickGateOx

# Cont
CNT_A = 0.16  # Cnt.a   Cont width (fixed)
CNT_B = 0.18  # Cnt.b   min Cont space
CNT_C = 0.07  # Cnt.c   min Activ enclosure of Cont
CNT_D = 0.07  # Cnt.d   min GatPoly enclosure of Cont
CNT_E = 0.14  # Cnt.e   min Cont on GatPoly space to Activ
CNT_F = 0.11  # Cnt.f   min Cont on Activ space to GatPoly

# Metal1
M1_A = 0.16  # M1.a    min Metal1 width
M1_B = 0.18  # M1.b    min Metal1 space
M1_C1 = 0.05  # M1.c1   min Metal1 end-of-line enclosure of Cont
M1_D = 0.09  # M1.d    min Metal1 area (um2)

# Via1, Metal2 to Metal5, Via2 to Via4
V1_A = 0.19  # V1.a    Via1 width (fixed)
V1_B = 0.22  # V1.b    min Via1 space
V1_B1 = 0.29  # V1.b1   min Via1 space in an array of more than 3 x 3
V1_C1 = 0.05  # V1.c1   min Metal1 end-of-line enclosure of Via1
VN_A = 0.19  # Vn.a    Via2 to Via4 width (fixed)
VN_B = 0.22  # Vn.b    min Vn space
VN_B1 = 0.29  # Vn.b1   min Vn space in an array of more than 3 x 3
VN_C1 = 0.05  # Vn.c1   min Metal(n) end-of-line enclosure of Vn
MN_A = 0.20  # Mn.a    min Metal2 to Metal5 width
MN_B = 0.21  # Mn.b    min Metal2 to Metal5 space
MN_D = 0.144  # Mn.d    min Metal2 to Metal5 area (um2)

# TopVia1, TopMetal1, TopVia2, TopMetal2
TV1_A = 0.42  # TV1.a   TopVia1 width (fixed)
TV1_B = 0.42  # TV1.b   min TopVia1 space
TV1_C = 0.10  # TV1.c   min Metal5 enclosure of TopVia1
TV1_D = 0.42  # TV1.d   min TopMetal1 enclosure of TopVia1
TM1_A = 1.64  # TM1.a   min TopMetal1 width
TM1_B = 1.64  # TM1.b   min TopMetal1 space
TV2_A = 0.90  # TV2.a   TopVia2 width (fixed)
TV2_B = 1.06  # TV2.b   min TopVia2 space
TV2_C = 0.50  # TV2.c   min TopMetal1 enclosure of TopVia2
TV2_D = 0.50  # TV2.d   min TopMetal2 enclosure of TopVia2
TM2_A = 2.00  # TM2.a   min TopMetal2 width
TM2_B = 2.00  # TM2.b   min TopMetal2 space

# SalBlock, EXTBlock and the rppd poly resistor
SAL_C = 0.20  # Sal.c   min SalBlock extension over GatPoly
EXTB_C = 0.31  # EXTB.c  min EXTBlock space to pSD
RPPD_A = 0.50  # Rppd.a  min GatPoly width (resistor width)
RPPD_B = 0.18  # Rppd.b  min pSD enclosure of GatPoly
RPPD_C = 0.20  # Rppd.c  SalBlock space to Cont, min and max
RPPD_D = 0.18  # Rppd.d  min EXTBlock enclosure of GatPoly
RPPD_E = 0.50  # Rppd.e  min SalBlock length (resistor length)

# NWell
NW_A = 0.62  # NW.a    min NWell width
NW_B = 0.62  # NW.b    min NWell space (same net)
NW_B1 = 1.80  # NW.b1   min PWell width between NWell regions of different nets
NW_C = 0.31  # NW.c    min NWell enclosure of P+Activ (lv)
NW_C1 = 0.62  # NW.c1   min NWell enclosure of P+Activ inside ThickGateOx
NW_D = 0.31  # NW.d    min NWell space to N+Activ (lv)
NW_D1 = 0.62  # NW.d1   min NWell space to N+Activ inside ThickGateOx
NW_E = 0.24  # NW.e    min NWell enclosure of NWell tie (N+Activ)
NW_E1 = 0.62  # NW.e1   min NWell enclosure of NWell tie inside ThickGateOx
NW_F = 0.24  # NW.f    min NWell space to substrate tie (P+Activ)
NW_F1 = 0.62  # NW.f1   min NWell space to substrate tie inside ThickGateOx

# Latch-up
LU_A = 20.0  # LU.a    max space from P+Activ in NWell to an NWell tie
LU_B = 20.0  # LU.b    max space from N+Activ in PWell to a PWell tie

# Kit ranges for the MOS PCell (model validity, SG13G2 process specification)
# hv: the plan's 0.45 um for both kinds (section 2), over Gat.a4's 0.40 um for the pMOS.
MOS_L_MIN = {"lv": GAT_A, "hv": GAT_A3}
MOS_L_MAX = 10.0
MOS_W_MIN = ACT_A  # a finger narrower than Activ's minimum cannot be drawn
MOS_W_MIN_CONTACTED = CNT_A + 2 * CNT_C  # 0.30 um: the narrowest finger that takes a contact row
MOS_W_MAX = 100.0  # per finger
MOS_NF_MAX = 200

# Kit ranges for the rppd PCell (the kit's rppd_maxW and rppd_maxL)
RPPD_W_MAX = 1000.0
RPPD_L_MAX = 1000.0
