# ------------------------------------------------------------------------------
# template.py     Prelix row template: coordinates and layers
# ------------------------------------------------------------------------------
"""Every layer number and fixed coordinate of the 2.04 um row template.

Lengths are in um, measured from the cell's lower left corner. No other
module holds a layer number or a template coordinate.
"""

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of sky130A
# ------------------------------------------------------------------------------

NWELL        = (64, 20)
NWELL_LABEL  = (64, 5)
PWELL_LABEL  = (64, 59)
DIFF         = (65, 20)
TAP          = (65, 44)
POLY         = (66, 20)
LICON        = (66, 44)
NPC          = (95, 20)
NSDM         = (93, 44)
PSDM         = (94, 20)
HVTP         = (78, 44)
LI1          = (67, 20)
LI1_PIN      = (67, 16)
LI1_LABEL    = (67, 5)
MCON         = (67, 44)
MET1         = (68, 20)
MET1_PIN     = (68, 16)
MET1_LABEL   = (68, 5)
AREAID_SC    = (81, 4)
PR_BOUNDARY  = (235, 4)

# ------------------------------------------------------------------------------
# Grid and site
# ------------------------------------------------------------------------------

DBU           = 0.005          # manufacturing grid
SIZE_GRID     = 0.01           # device width snapping
SITE_NAME     = "prelix_core"
SITE_WIDTH    = 0.46
CELL_HEIGHT   = 2.04

TRACK_PITCH_Y  = 0.34          # met1, horizontal
TRACK_OFFSET_Y = 0.17
TRACK_PITCH_X  = 0.46          # met2, vertical
TRACK_OFFSET_X = 0.23
TRACK_COUNT_Y  = 6
PIN_TRACKS     = (1, 2, 3, 4)  # tracks 0 and 5 lie under the rails

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

MET1_RAIL_WIDTH = 0.48
LI1_RAIL_WIDTH  = 0.17
RAIL_MCON_PITCH = 0.46
RAIL_MCON_X0    = 0.23         # first rail mcon centre

# ------------------------------------------------------------------------------
# Diffusion bands
# ------------------------------------------------------------------------------

N_BAND_BOTTOM = 0.235          # poly end cap 0.13 plus half of poly spacing 0.21
N_BAND_TOP    = 0.655
P_BAND_BOTTOM = 1.255
P_BAND_TOP    = 1.805          # mirror of the N margin at the top edge
N_FINGER_MAX  = N_BAND_TOP - N_BAND_BOTTOM     # 0.42
P_FINGER_MAX  = P_BAND_TOP - P_BAND_BOTTOM     # 0.55

# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

NWELL_BOTTOM       = 1.02
NWELL_TOP          = 2.23
NWELL_SIDE_OVERLAP = 0.19      # past each side, so a lone cell encloses its pdiff
IMPLANT_EDGE       = 1.125     # nsdm below, psdm above; 0.13 from P diffusion (nsd.7)
IMPLANT_OVERHANG   = 0.19      # past each rail, half of nsdm.2, so rows share one band
HVTP_BOTTOM        = 1.02      # nwell edge, 0.235 around every pfet (hvtp.3, 0.18)
HVTP_TOP           = 2.23

# ------------------------------------------------------------------------------
# Gate-contact row
# ------------------------------------------------------------------------------

GATE_ROW_Y        = 0.93       # poly licon centre
NPC_BOTTOM        = 0.745      # poly licon enclosed by 0.1
NPC_TOP           = 1.115
POLY_BAR_WIDTH    = 0.15       # joins the fingers of one device

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

GATE_LENGTH         = 0.15
KEEPER_LENGTH_MAX   = 1.0
NFET_MIN_WIDTH      = 0.42     # first nfet_01v8 bin at L = 0.15
SPECIAL_NFET_MIN    = 0.36     # special_nfet_01v8 under areaid.sc
PFET_MIN_WIDTH      = 0.42     # first pfet_01v8_hvt bin
NFET_MODEL          = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET_MODEL  = "sky130_fd_pr__special_nfet_01v8"
PFET_MODEL          = "sky130_fd_pr__pfet_01v8_hvt"

# ------------------------------------------------------------------------------
# Design rules used by the stick step (sky130 periphery, standard-cell values)
# ------------------------------------------------------------------------------

POLY_WIDTH          = 0.15     # poly.1a
POLY_SPACE          = 0.21     # poly.2
POLY_END_CAP        = 0.13     # poly.8
POLY_TO_DIFF        = 0.075    # poly.4
DIFF_PAST_GATE      = 0.25     # poly.7
DIFF_SPACE          = 0.27     # difftap.3
DIFF_MIN_WIDTH      = 0.15     # difftap.1
LICON_SIZE          = 0.17     # licon.1
LICON_SPACE         = 0.17     # licon.2
LICON_TO_GATE       = 0.05     # licon.11, standard-cell gate
DIFF_LICON_END      = 0.04     # licon.5a
DIFF_LICON_SIDE     = 0.06     # licon.5c, in the other direction
POLY_LICON_SIDE     = 0.05     # licon.8
POLY_LICON_END      = 0.08     # licon.8a
POLY_LICON_TO_DIFF  = 0.19     # licon.14
POLY_LICON_TO_PDIFF = 0.235    # licon.9 with psdm.5a
POLY_LICON_TO_PSDM  = 0.11     # licon.9
NPC_ENCLOSURE       = 0.10     # npc grown around a poly licon
LICON_TO_NPC        = 0.09     # licon.4
LI1_WIDTH           = 0.17     # li.1
LI1_SPACE           = 0.17     # li.3
LI1_LICON_END       = 0.08     # li.5, in one direction
LI1_MIN_AREA        = 0.0561   # li.6
MCON_SIZE           = 0.17     # ct.1
MCON_SPACE          = 0.19     # ct.2
MET1_MCON_ENCLOSURE = 0.03     # m1.4
MET1_MCON_END       = 0.06     # m1.5, in one direction
MET1_WIDTH          = 0.14     # m1.1
MET1_SPACE          = 0.14     # m1.2
MET1_MIN_AREA       = 0.083    # m1.6
NWELL_PDIFF         = 0.18     # difftap.8
NWELL_NDIFF         = 0.34     # difftap.9
NWELL_NTAP          = 0.18     # difftap.10
NWELL_PTAP          = 0.13     # difftap.11
IMPLANT_DIFF        = 0.125    # nsd.5a, psd.5a
IMPLANT_OPPOSITE    = 0.13     # nsd.7, psd.7: implant to diffusion of the other type
HVTP_PFET           = 0.18     # hvtp.3
TAP_LICON_END       = 0.12     # licon.7
TAP_MIN_AREA        = 0.07011  # nsd.10b, psd.10b
IMPLANT_SPACE       = 0.38     # nsdm.1, psdm.1

# ------------------------------------------------------------------------------
# Stick placement
# ------------------------------------------------------------------------------

CONTACTED_PITCH   = POLY_WIDTH + 2 * LICON_TO_GATE + LICON_SIZE      # 0.42
SHARED_PITCH      = POLY_WIDTH + POLY_SPACE                          # 0.36
HEAD_WIDTH        = LICON_SIZE + 2 * POLY_LICON_SIDE                 # 0.27
HEAD_HEIGHT       = LICON_SIZE + 2 * POLY_LICON_END                  # 0.33
HEAD_PITCH_MIN    = HEAD_WIDTH + POLY_SPACE                          # 0.48
HEAD_TO_POLY_MIN  = HEAD_WIDTH / 2 + POLY_SPACE + POLY_WIDTH / 2     # 0.42
DIFF_END          = LICON_TO_GATE + LICON_SIZE + DIFF_LICON_END      # 0.26
STEP_GAP          = POLY_TO_DIFF + DIFF_PAST_GATE                    # 0.325, gates at a width step
CELL_EDGE_DIFF    = DIFF_SPACE / 2                                   # 0.135
JOG_MAX           = 0.30       # longest head jog past a group's outer line

# signal contacts sit so that their li1 ends on track 1 or 4 and clears the heads
N_SIGNAL_LICON_Y  = 0.43
P_SIGNAL_LICON_Y  = 1.61
N_SUPPLY_LICON_Y  = N_BAND_BOTTOM + DIFF_LICON_SIDE + LICON_SIZE / 2   # 0.38
P_SUPPLY_LICON_Y  = P_BAND_TOP - DIFF_LICON_SIDE - LICON_SIZE / 2      # 1.66

# ------------------------------------------------------------------------------
# Router grid and pins
# ------------------------------------------------------------------------------

HEAD_LI1_BOTTOM   = GATE_ROW_Y - LICON_SIZE / 2 - LI1_LICON_END        # 0.765
HEAD_LI1_TOP      = GATE_ROW_Y + LICON_SIZE / 2 + LI1_LICON_END        # 1.095
MET1_PAD_LONG     = LICON_SIZE + 2 * MET1_MCON_END                     # 0.29, along the track
MET1_PAD_SHORT    = LICON_SIZE + 2 * MET1_MCON_ENCLOSURE               # 0.23, across it
PIN_KEEPOUT       = 0.46       # other nets' mcon and met1 from a pin's grid line
LINE_BESIDE       = 0.14       # router lines each side of a contact, to step round a head
PIN_TRACK_PAIRS   = ((1, 2), (2, 3), (3, 4))


def snap(value, grid=DBU):
    """Round a length to the grid, in um."""
    return round(round(value / grid) * grid, 6)


def track_y(index):
    """Centre of horizontal met1 track INDEX."""
    return snap(TRACK_OFFSET_Y + index * TRACK_PITCH_Y)


def grid_x(index):
    """Centre of vertical grid line INDEX (met2 track, pin column)."""
    return snap(TRACK_OFFSET_X + index * TRACK_PITCH_X)


def sites_for(width):
    """Whole sites needed for a drawn width."""
    import math
    return max(1, math.ceil(round(width / SITE_WIDTH, 6)))


# ------------------------------------------------------------------------------
# Template margins
# ------------------------------------------------------------------------------

def _constants():
    return {name: value for name, value in globals().items()
            if name.isupper() and isinstance(value, (int, float))}


# name, rule, least value, margin from constants, constant that closes it, sense
MARGINS = [
    ("poly end to bottom edge", "poly.2 / 2", POLY_SPACE / 2,
     lambda c: c["N_BAND_BOTTOM"] - c["POLY_END_CAP"], "N_BAND_BOTTOM", -1),
    ("poly end to top edge", "poly.2 / 2", POLY_SPACE / 2,
     lambda c: c["CELL_HEIGHT"] - c["P_BAND_TOP"] - c["POLY_END_CAP"], "P_BAND_TOP", +1),
    ("gate licon to N diffusion", "licon.14", POLY_LICON_TO_DIFF,
     lambda c: c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2 - c["N_BAND_TOP"], "N_BAND_TOP", +1),
    ("gate licon to P diffusion", "licon.9 + psdm.5a", POLY_LICON_TO_PDIFF,
     lambda c: c["P_BAND_BOTTOM"] - c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2, "P_BAND_BOTTOM", -1),
    ("gate licon to psdm", "licon.9", POLY_LICON_TO_PSDM,
     lambda c: c["IMPLANT_EDGE"] - c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2, "IMPLANT_EDGE", -1),
    ("nwell to N diffusion", "difftap.9", NWELL_NDIFF,
     lambda c: c["NWELL_BOTTOM"] - c["N_BAND_TOP"], "NWELL_BOTTOM", -1),
    ("nwell around P diffusion, bottom", "difftap.8", NWELL_PDIFF,
     lambda c: c["P_BAND_BOTTOM"] - c["NWELL_BOTTOM"], "NWELL_BOTTOM", +1),
    ("nwell around P diffusion, top", "difftap.8", NWELL_PDIFF,
     lambda c: c["NWELL_TOP"] - c["P_BAND_TOP"], "NWELL_TOP", -1),
    ("nwell around P diffusion, side", "difftap.8", NWELL_PDIFF,
     lambda c: c["NWELL_SIDE_OVERLAP"] + c["CELL_EDGE_DIFF"], "NWELL_SIDE_OVERLAP", -1),
    ("implant edge to P diffusion", "psdm.5a, nsd.7", max(IMPLANT_DIFF, IMPLANT_OPPOSITE),
     lambda c: c["P_BAND_BOTTOM"] - c["IMPLANT_EDGE"], "IMPLANT_EDGE", +1),
    ("implant edge to N diffusion", "nsdm.5a, psd.7", max(IMPLANT_DIFF, IMPLANT_OPPOSITE),
     lambda c: c["IMPLANT_EDGE"] - c["N_BAND_TOP"], "IMPLANT_EDGE", -1),
    ("hvtp around pfet, bottom", "hvtp.3", HVTP_PFET,
     lambda c: c["P_BAND_BOTTOM"] - c["HVTP_BOTTOM"], "HVTP_BOTTOM", +1),
    ("hvtp around pfet, top", "hvtp.3", HVTP_PFET,
     lambda c: c["HVTP_TOP"] - c["P_BAND_TOP"], "HVTP_TOP", -1),
    ("contact head to N diffusion", "poly.4", POLY_TO_DIFF,
     lambda c: c["GATE_ROW_Y"] - c["HEAD_HEIGHT"] / 2 - c["N_BAND_TOP"], "GATE_ROW_Y", -1),
    ("contact head to P diffusion", "poly.4", POLY_TO_DIFF,
     lambda c: c["P_BAND_BOTTOM"] - c["GATE_ROW_Y"] - c["HEAD_HEIGHT"] / 2, "GATE_ROW_Y", +1),
    ("npc around gate licon, bottom", "npc over licon", NPC_ENCLOSURE,
     lambda c: c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2 - c["NPC_BOTTOM"], "NPC_BOTTOM", +1),
    ("npc around gate licon, top", "npc over licon", NPC_ENCLOSURE,
     lambda c: c["NPC_TOP"] - c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2, "NPC_TOP", -1),
    ("npc to N diffusion licon", "licon.4", LICON_TO_NPC,
     lambda c: c["NPC_BOTTOM"] - (c["N_BAND_TOP"] - c["DIFF_LICON_SIDE"]), "NPC_BOTTOM", -1),
    ("npc to P diffusion licon", "licon.4", LICON_TO_NPC,
     lambda c: c["P_BAND_BOTTOM"] + c["DIFF_LICON_SIDE"] - c["NPC_TOP"], "NPC_TOP", +1),
    ("track 1 to VGND rail", "m1.2", 0.14,
     lambda c: c["TRACK_OFFSET_Y"] + c["TRACK_PITCH_Y"] - c["MET1_WIDTH"] / 2
     - c["MET1_RAIL_WIDTH"] / 2, "TRACK_OFFSET_Y", -1),
    ("track 4 to VPWR rail", "m1.2", 0.14,
     lambda c: c["CELL_HEIGHT"] - c["MET1_RAIL_WIDTH"] / 2 - c["TRACK_OFFSET_Y"]
     - 4 * c["TRACK_PITCH_Y"] - c["MET1_WIDTH"] / 2, "TRACK_OFFSET_Y", +1),
    ("hvtp height", "hvtp.1", 0.38,
     lambda c: c["HVTP_TOP"] - c["HVTP_BOTTOM"], "HVTP_TOP", -1),
    ("N band for a contacted finger", "licon.5c", LICON_SIZE + 2 * DIFF_LICON_SIDE,
     lambda c: c["N_BAND_TOP"] - c["N_BAND_BOTTOM"], "N_BAND_TOP", -1),
    ("diffusion past the last gate", "poly.7", DIFF_PAST_GATE,
     lambda c: c["LICON_TO_GATE"] + c["LICON_SIZE"] + c["DIFF_LICON_END"], "DIFF_LICON_END", -1),
    ("diffusion step past the wider gate", "poly.7", DIFF_PAST_GATE,
     lambda c: c["STEP_GAP"] - c["POLY_TO_DIFF"], "STEP_GAP", -1),
    ("diffusion to cell side", "difftap.3 / 2", DIFF_SPACE / 2,
     lambda c: c["CELL_EDGE_DIFF"], "CELL_EDGE_DIFF", -1),
    ("N signal contact li1 to head li1", "li.3", LI1_SPACE,
     lambda c: c["GATE_ROW_Y"] - c["LICON_SIZE"] / 2 - c["LI1_LICON_END"]
     - c["N_SIGNAL_LICON_Y"] - c["LICON_SIZE"] / 2 - c["LI1_LICON_END"], "N_SIGNAL_LICON_Y", +1),
    ("N signal contact li1 over track 1", "router terminal", 0.0,
     lambda c: c["N_SIGNAL_LICON_Y"] + c["LICON_SIZE"] / 2 + c["LI1_LICON_END"]
     - c["TRACK_OFFSET_Y"] - c["TRACK_PITCH_Y"] - c["LI1_WIDTH"] / 2, "N_SIGNAL_LICON_Y", -1),
    ("N signal licon in the narrowest finger", "licon.5c", DIFF_LICON_SIDE,
     lambda c: c["N_BAND_BOTTOM"] + c["SPECIAL_NFET_MIN"] - c["N_SIGNAL_LICON_Y"]
     - c["LICON_SIZE"] / 2, "N_SIGNAL_LICON_Y", +1),
    ("P signal contact li1 to track 3 li1", "li.3", LI1_SPACE,
     lambda c: c["P_SIGNAL_LICON_Y"] - c["LICON_SIZE"] / 2 - c["LI1_LICON_END"]
     - c["TRACK_OFFSET_Y"] - 3 * c["TRACK_PITCH_Y"] - c["LI1_WIDTH"] / 2, "P_SIGNAL_LICON_Y", -1),
    ("P signal contact li1 to li1 rail", "li.3", LI1_SPACE,
     lambda c: c["CELL_HEIGHT"] - c["LI1_RAIL_WIDTH"] / 2 - c["P_SIGNAL_LICON_Y"]
     - c["LICON_SIZE"] / 2 - c["LI1_LICON_END"], "P_SIGNAL_LICON_Y", +1),
    ("P signal licon in the narrowest finger", "licon.5c", DIFF_LICON_SIDE,
     lambda c: c["P_SIGNAL_LICON_Y"] - c["LICON_SIZE"] / 2 - c["P_BAND_TOP"]
     + c["PFET_MIN_WIDTH"], "P_SIGNAL_LICON_Y", -1),
    ("cell height in met1 pitches", "six tracks", 6 * TRACK_PITCH_Y,
     lambda c: c["CELL_HEIGHT"], "CELL_HEIGHT", -1),
]


def margins(**overrides):
    """Each template margin as (name, rule, value, least), from the constants."""
    constants = _constants()
    unknown = set(overrides) - set(constants)
    if unknown:
        raise KeyError(f"no template constant {sorted(unknown)}")
    constants.update(overrides)
    return [(name, rule, round(value(constants), 6), round(least, 6))
            for name, rule, least, value, _, _ in MARGINS]


def violations(**overrides):
    return [(name, rule, value, least) for name, rule, value, least in margins(**overrides)
            if value < least - 1e-9]
