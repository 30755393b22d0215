"""Layer numbers and the rule values the generator draws to, from the sky130A layer map and rule decks."""

DBU = 0.001  # um per database unit; every coordinate below is a multiple of 0.005 um

# LAYERS (name: (gds layer, datatype))
LAYERS = {
    "nwell": (64, 20),
    "nwell_pin": (64, 16),
    "nwell_label": (64, 5),
    "pwell_pin": (122, 16),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "boundary": (235, 4),
}

# DEVICES
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIN_WIDTH = 0.42  # no nfet_01v8_lvt model below this
MIN_LENGTH = 0.15
LENGTHS = (0.15, 0.18, 0.20, 0.25, 0.35)  # candidates of the channel-length study

# Widest finger the template holds, per device type: an n-channel finger runs from NDIFF_BOTTOM to 0.19 um
# short of the poly contacts, and a p-channel one from PDIFF_TOP to 0.18 um inside the n-well
FINGER_LIMIT = {"nfet": 0.51, "pfet": 1.00}

# TEMPLATE
SITE = "st_dbl"
SITE_WIDTH = 0.46
CELL_HEIGHT = 5.44
RAIL_WIDTH = 0.48
NWELL_BAND = (1.305, 4.135)
NWELL_OVERHANG = 0.19  # past both cell sides, as the kit's cells draw it
# Implant bands of the bottom half, as in the kit's cells; the top half mirrors them
NSDM_BAND = (-0.19, 1.015)
PSDM_BAND = (1.355, 2.91)
NPC_BAND = (0.975, 1.345)
KIT_HVTP_BAND = (1.25, 4.19)  # hvtp of kit cells beside us, both rows, up to their sides
# Diffusion rows of the bottom half; the top half mirrors them
NDIFF_BOTTOM = 0.37  # n-diffusion grows up from here; lvtn around it then stays 0.19 um off the cell's edge
PDIFF_TOP = 2.485  # p-diffusion grows down from here
LI_TRACK_X = (0.23, 0.46)  # offset, pitch
LI_TRACK_Y = (0.17, 0.34)

# RULES (um)
DIFF_MIN_WIDTH = 0.15
DIFF_SPACE = 0.27
DIFF_EDGE = 0.135  # half of DIFF_SPACE, kept from the cell's sides
POLY_WIDTH = 0.15
POLY_SPACE = 0.21
POLY_EXT = 0.13  # past the diffusion (poly.8)
POLY_DIFF_SPACE = 0.075
DIFF_EXT = 0.25  # diffusion past a gate (poly.7)
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE_SPACE = 0.055  # diffusion contact to gate (licon.11)
LICON_DIFF_ENC = 0.04
LICON_DIFF_ENC_END = 0.06  # in one direction (licon.5c)
LICON_TAP_ENC_END = 0.12  # tap overlap of its contact in one direction (licon.7)
LICON_POLY_ENC = 0.05
LICON_POLY_ENC_END = 0.08  # in one direction (licon.8a)
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 with psdm.5a
NPC_ENC = 0.1
IMPLANT_ENC = 0.125
IMPLANT_WIDTH = 0.38
LVTN_ENC = 0.18
LVTN_WIDTH = 0.38
LVTN_SPACE = 0.38
LVTN_HVTP_SPACE = 0.38  # lvtn.9, in the kit's full deck only
NWELL_PDIFF_ENC = 0.18
NWELL_NDIFF_SPACE = 0.34
LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_LICON_ENC_END = 0.08  # li.5
MCON = 0.17
MCON_SPACE = 0.19
MET1_WIDTH = 0.14
MET1_SPACE = 0.14
MET1_MCON_ENC = 0.03
MET1_MCON_ENC_END = 0.06
