"""SKY130 layers and the layout rule values the generators use, in integer nanometres (grid 5 nm).

Layer/datatype pairs are those of the `calma` lines of the kit's Magic technology file (KLayout reads the same);
the rule values are those of the DRC section of that file and of the kit's KLayout deck (rule names in comments).
"""
from __future__ import annotations

GRID = 5  # nm: every vertex is a multiple of this

# (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL_PURPOSE = 5     # text purpose: names a net, makes no pin

LAYER_NAMES = {NWELL: "nwell", DIFF: "diff", TAP: "tap", POLY: "poly", LICON: "licon", LI: "li1", MCON: "mcon",
               MET1: "met1", MET1_PIN: "met1.pin", VIA: "via", MET2: "met2", NSDM: "nsdm", PSDM: "psdm",
               NPC: "npc"}

# Rule values (nm)
DIFF_W = 150          # difftap.1
DIFF_S = 270          # difftap.3 (diff/tap to diff/tap)
POLY_W = 150          # poly.1a
POLY_S = 210          # poly.2
POLY_DIFF_S = 75      # poly.4
POLY_ENDCAP = 130     # poly.8
DIFF_PAST_POLY = 250  # poly.7
LICON_W = 170         # licon.1 (square)
LICON_S = 170         # licon.2
LICON_GATE_S = 55     # licon.11
DIFF_ENC_LICON = 40   # licon.5a
DIFF_ENC_LICON_1D = 60  # licon.5c
TAP_ENC_LICON_1D = 120  # licon.7
POLY_ENC_LICON = 50   # licon.8
POLY_ENC_LICON_1D = 80  # licon.8a
PC_NDIFF_S = 190      # licon.14
PC_PDIFF_S = 235      # licon.9 + psdm.5a
NPC_ENC_PC = 100      # npc around a poly contact
NPC_W = 270           # npc.1
NPC_S = 270           # npc.2
IMP_ENC = 125         # nsdm/psdm enclosure of diff/tap
IMP_W = 380           # nsdm.2 / psdm.2
IMP_S = 380           # nsdm.1 / psdm.1
NWELL_ENC_PDIFF = 180  # diff/tap.8
NWELL_ENC_NTAP = 180  # diff/tap.10
NDIFF_NWELL_S = 340   # diff/tap.9
PTAP_NWELL_S = 130    # diff/tap.11
NWELL_W = 840         # nwell.1
LI_W = 170            # li.1
LI_S = 170            # li.3
LI_ENC_LICON_1D = 80  # li.5
LI_AREA = 56100       # li.6: 0.0561 um^2 in nm^2
MCON_W = 170          # ct.1
MCON_S = 190          # ct.2
M1_W = 140            # m1.1
M1_S = 140            # m1.2
M1_ENC_MCON = 30      # m1.4
M1_ENC_MCON_1D = 60   # m1.5
M1_AREA = 83000       # m1.6: 0.083 um^2 in nm^2
VIA_W = 150           # via.1a
VIA_S = 170           # via.2
M1_ENC_VIA = 55       # via.4a
M1_ENC_VIA_1D = 85    # via.5a
M2_W = 140            # m2.1
M2_S = 140            # m2.2
M2_ENC_VIA = 55       # m2.4
M2_ENC_VIA_1D = 85    # m2.5
M2_AREA = 67600       # m2.6: 0.0676 um^2 in nm^2

# Source/drain extension of a one-finger device (gate edge to diffusion edge): contact-to-gate + contact +
# the one-direction diffusion enclosure + one grid step; the same value the schematic netlist assumes.
SD_EXT = LICON_GATE_S + LICON_W + DIFF_ENC_LICON_1D + GRID  # 290
