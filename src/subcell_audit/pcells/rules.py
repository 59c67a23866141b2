# GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "boundary": (235, 4),
    "areaid_sc": (81, 4),
}

# TEMPLATE
SITE_W = 480
ROW_H = 3330
GRID = 5
TRACK_X_PITCH = 480        # li1 x tracks and met2
TRACK_X_OFFSET = 240
TRACK_Y_PITCH = 370        # met1 y tracks
TRACK_Y_OFFSET = 185
NWELL_Y0 = 1660            # nwell and psdm start; nsdm ends
WELL_EXT = 190             # nwell past the side edges; nwell and implants past the top and bottom
RAIL_M1_W = 480
RAIL_LI_W = 170
N_DIFF_Y0 = 370            # nfet diffusion starts here and grows up
P_DIFF_Y1 = 2960           # pfet diffusion ends here and grows down
HVTP_Y1 = 3140             # hvtp band top, clear of the next row's band by hvtp.2
GATE_CONTACT_Y = 1500      # poly licons of the gates, clear of pdiff by licon.9 + psdm.5a (Magic)
PIN_Y0 = 1415              # input pin pads reach the met1 y track at 1.665
PIN_Y1 = 1750
TAP_PSDM_Y1 = 1275         # tap cell: psdm over the ptap
TAP_NSDM_Y0 = 2040         # tap cell: nsdm over the ntap

# KEEP-OUTS FROM THE SIDE EDGES
EDGE_DIFF = 145            # keeps n/psdm.5a to a tap cell's opposite implant at the side edge
EDGE_POLY = 105            # half of poly.2
EDGE_LI = 85               # half of li.3

# DIFFUSION AND POLY
DIFF_SPACE = 270           # difftap.3
DIFF_W_MIN = 420           # smallest model bin of nfet_01v8 and the pfets
POLY_W = 150               # poly.1a
POLY_SPACE = 210           # poly.2
POLY_ENDCAP = 130          # poly.8
DIFF_PAST_POLY = 250       # poly.7

# CONTACTS
LICON = 170                # licon.1
LICON_SPACE = 170          # licon.2
LICON_DIFF_ENC = 40        # licon.5
LICON_DIFF_ENC_END = 60    # licon.5c
LICON_GATE_SPACE = 55      # licon.11
LICON_POLY_ENC = 50        # licon.8
LICON_POLY_ENC_END = 80    # licon.8a
LICON_TAP_ENC_END = 120    # licon.7
POLY_LICON_DIFF_SPACE = 190  # licon.14
NPC_ENC = 100              # licon.15
LI_W = 170                 # li.1
LI_SPACE = 170             # li.3
LI_ENC_END = 80            # li.5
MCON = 170                 # ct.1
MCON_SPACE = 190           # ct.2
M1_ENC = 30                # m1.4
M1_ENC_END = 60            # m1.5
M1_W = 140                 # m1.1
M1_SPACE = 140             # m1.2
M1_PAD = 290               # met1 square over an mcon, m1.6 area

# WELLS AND IMPLANTS
NWELL_ENC_PDIFF = 180      # difftap.8
NWELL_SPACE_NDIFF = 340    # difftap.9
IMPLANT_ENC_DIFF = 125     # nsdm.5a, psdm.5a
HVTP_ENC_GATE = 180        # hvtp.3
LVTN_ENC_GATE = 180        # lvtn.4b
LVTN_HVTP_SPACE = 380      # lvtn.9
IMPLANT_W = 380            # nsdm.1, psdm.1, hvtp.1, lvtn.1

# DEVICE FLAVOURS: diffusion implant, well and threshold marker
FLAVOURS = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "marker": None},
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "marker": "lvtn"},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "marker": None},
    "pfet_01v8_hvt": {"implant": "psdm", "well": "nwell", "marker": "hvtp"},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "marker": "lvtn"},
}


def snap(value):
    """Round a coordinate in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def um(value):
    """Microns to integer nm, on the manufacturing grid."""
    return snap(value * 1000)


def track_x(index):
    return TRACK_X_OFFSET + index * TRACK_X_PITCH


def track_y(index):
    return TRACK_Y_OFFSET + index * TRACK_Y_PITCH
