"""The zedrail 12-track cell template: every number a cell, its LEF or the flow platform uses.

Each value says the rule or reason behind it. Rule values come from zedrail.tech by the kit's rule
name; nothing else in the project types these numbers. All lengths in um. Cell coordinates: origin
at the lower left of the outline, VGND rail centred on y = 0, VPWR on y = HEIGHT, n devices in the
lower half, p devices in the upper half under the nwell.
"""

from zedrail.tech import (LI1_OFFSET_X, LI1_OFFSET_Y, LI1_PITCH_X, LI1_PITCH_Y, MET1_PITCH, NFET,
                          PFET_HVT, rule, snap_down, snap_up)

# ---- outline -------------------------------------------------------------------------------
TRACKS = 12                                  # request: a 12-track library
HEIGHT = round(TRACKS * MET1_PITCH, 3)       # 4.08: twelve met1 tracks of the kit's tech LEF
SITE_NAME = "zr12t"
SITE_WIDTH = LI1_PITCH_X                     # 0.46: the li1/met2 x pitch, so cells sit on tracks

# ---- supply rails ---------------------------------------------------------------------------
RAIL_MET1_WIDTH = 0.48                       # request; centred on y = 0 (VGND) and y = HEIGHT (VPWR)
RAIL_LI1_WIDTH = rule("li.1")                # li1 under the met1 rail, as narrow as li.1 allows
RAIL_MCON_PITCH = SITE_WIDTH                 # one mcon a site, on the site's centre line, so rails of
RAIL_MCON_X0 = SITE_WIDTH / 2                # abutted cells carry one unbroken mcon row (ct.2 holds)

# ---- pin access ----------------------------------------------------------------------------
# A pin covers at least one li1 track crossing with room for an mcon on it. The crossings form
# the kit's li1 grid; it survives placement on the 0.46 site and flipping because SITE_WIDTH and
# HEIGHT are whole multiples of its pitches (met1's 0.34 x grid does not survive it).
PIN_X0 = LI1_OFFSET_X                        # 0.23
PIN_DX = LI1_PITCH_X                         # 0.46
PIN_Y0 = LI1_OFFSET_Y                        # 0.17
PIN_DY = LI1_PITCH_Y                         # 0.34
PIN_MCON = rule("ct.1")                      # the square a pin must hold around a crossing

# ---- side keep-outs: half of each spacing rule, so any two cells abut cleanly ----------------
DIFF_SIDE = rule("difftap.3") / 2            # 0.135
POLY_SIDE = snap_up(rule("poly.2") / 2)      # 0.105
LI1_SIDE = snap_up(rule("li.3") / 2)         # 0.085
MET1_SIDE = rule("m1.2") / 2                 # 0.07

# ---- device bands ---------------------------------------------------------------------------
# Gate contacts sit on the li1 pin row in the middle of the cell (row 5), between the bands.
PC_Y = round(PIN_Y0 + 5 * PIN_DY, 3)         # 1.87
# The n band starts where its lowest diffusion contact (licon.5c above the diffusion edge), with
# its li1 (li.5), keeps li.3 from the VGND rail's li1; that also leaves a gate's endcap (poly.8)
# more than half of poly.2 from the edge that the flipped row below shares. The p band mirrors it.
N_DIFF_Y0 = round(RAIL_LI1_WIDTH / 2 + rule("li.3") + rule("li.5") - rule("licon.5c"), 3)  # 0.275
P_DIFF_Y1 = round(HEIGHT - N_DIFF_Y0, 3)                           # 3.805
# The bands end where the gate contact row keeps licon.14 from n diffusion and licon.9+psd.5a
# from p diffusion.
N_DIFF_Y1 = round(PC_Y - rule("licon.1") / 2 - rule("licon.14"), 3)         # 1.595
P_DIFF_Y0 = round(PC_Y + rule("licon.1") / 2 + rule("licon.9+psd.5a"), 3)   # 2.19
N_WIDTH_MAX = round(N_DIFF_Y1 - N_DIFF_Y0, 3)                      # 1.32 one finger
P_WIDTH_MAX = round(P_DIFF_Y1 - P_DIFF_Y0, 3)                      # 1.615 one finger

# ---- nwell ----------------------------------------------------------------------------------
# Lower edge: at least difftap.9 above n diffusion and difftap.8 below p diffusion; midway
# between the two bounds (1.935 and 2.01), on the manufacturing grid.
NWELL_Y0_MIN = round(N_DIFF_Y1 + rule("difftap.9"), 3)
NWELL_Y0_MAX = round(P_DIFF_Y0 - rule("difftap.8"), 3)
NWELL_Y0 = snap_down((NWELL_Y0_MIN + NWELL_Y0_MAX) / 2)            # 1.97
# Overhang past the top edge and both sides: a one-site cell's nwell is then nwell.1 wide, and
# flipped rows, which share the top edge, share one well.
NWELL_OVERHANG = round((rule("nwell.1") - SITE_WIDTH) / 2, 3)     # 0.19

# ---- implants -------------------------------------------------------------------------------
# nsdm from below the bottom edge to nsd.5a past the n band; psdm from nsd.5a below the p band to
# above the top edge. The gap between them (0.345) carries the gate contacts and their npc.
NSDM_Y1 = round(N_DIFF_Y1 + rule("nsd.5a"), 3)                     # 1.72
PSDM_Y0 = round(P_DIFF_Y0 - rule("nsd.5a"), 3)                     # 2.065
# Both implants run half of nsd.1 past the rail edges, as the kit's cells do: a cell then carries
# the row's implant (nsdm at VGND, psdm at VPWR) in a strip nsd.1 wide centred on each rail. Where
# two cells of adjacent rows meet at one corner (a gap between them), their implants then share an
# edge nsd.1 long; implants that stopped at the edge would touch at a single point (nsdm.1, nsdm.2,
# psdm.1 and psdm.2 errors in a routed block).
IMPLANT_PAST_EDGE = round(rule("nsd.1") / 2, 3)                    # 0.19
NSDM_Y0 = -IMPLANT_PAST_EDGE                                       # -0.19
PSDM_Y1 = round(HEIGHT + IMPLANT_PAST_EDGE, 3)                     # 4.27
# A tap cell turns the implants round between the strips (psdm over its p+ tap in the n band,
# nsdm over its n+ tap in the p band); each keeps nsd.2 from the same implant of a neighbour at
# the other band, and each tap starts nsd.5a inside its own implant, past the strip.
TAP_PSDM_Y0 = IMPLANT_PAST_EDGE                                    # 0.19
TAP_PSDM_Y1 = round(PSDM_Y0 - rule("nsd.2"), 3)                    # 1.685
TAP_NSDM_Y0 = round(NSDM_Y1 + rule("nsd.2"), 3)                    # 2.10
TAP_NSDM_Y1 = round(HEIGHT - IMPLANT_PAST_EDGE, 3)                 # 3.89
PTAP_Y0_MIN = round(TAP_PSDM_Y0 + rule("nsd.5a"), 3)               # 0.315
PTAP_Y1_MAX = round(TAP_PSDM_Y1 - rule("nsd.5a"), 3)               # 1.56
NTAP_Y0_MIN = round(max(TAP_NSDM_Y0 + rule("nsd.5a"), NWELL_Y0 + rule("difftap.10")), 3)  # 2.225
NTAP_Y1_MAX = round(TAP_NSDM_Y1 - rule("nsd.5a"), 3)               # 3.765

# ---- gate contact row -----------------------------------------------------------------------
NPC_Y0 = round(PC_Y - rule("licon.1") / 2 - rule("licon.15"), 3)  # 1.685
NPC_Y1 = round(PC_Y + rule("licon.1") / 2 + rule("licon.15"), 3)  # 2.055

# ---- markers --------------------------------------------------------------------------------
MARKERS = ("areaid.sc", "prBoundary")        # 81/4 and 235/4 over every cell's outline

# ---- devices --------------------------------------------------------------------------------
L_MIN = rule("poly.1a")                      # 0.15
# Least drawn W: the models have no bin below 0.42 for nfet_01v8 and pfet_01v8_hvt (ngspice: 'could
# not find a valid modelname' for nfet_01v8 at W 0.36), although difftap.2
# allows 0.36 inside areaid.sc. Mos refuses less.
W_MIN = 0.42

# Vt of each device role (model names of zedrail.tech). The kit's hd cells use pfet_01v8_hvt for
# every pfet; the static cells do the same, so their drive, input load and leakage compare one to
# one with the kit's cells (the kit's Liberty is the reference of every comparison), and the off
# pfets leak less. One hvtp band then covers the whole p band of every cell (below), so no pfet
# ever sits within hvtp.4 of an hvtp edge at a cell side, whatever abuts it.
DEVICE_ROLES = {
    "static_n": NFET,         # nfet_01v8: the kit's hd cells use it (a few use special_nfet_01v8)
    "static_p": PFET_HVT,     # pfet_01v8_hvt: as the kit's hd cells, reason above
    "keeper": PFET_HVT,       # hvt and a long L: a weak keeper the pull-down overcomes easily
}
# The domino roles (precharge pfet, foot and pull-down nfets, output inverter) are fixed with
# dr_and2_1's circuit study; any pfet among them is hvt while the band covers the p band.
# Keeper size from that study (its Sizing section): at L 1.5 the keeper trips below 50% of VDD at
# ss with room and still holds its node at 2.2e5 times the node's own leakage.
KEEPER_W = W_MIN
KEEPER_L = 1.5

# hvtp band: from the nwell's lower edge to half of hvtp.1 past the top edge, the full width of
# every cell (tap and fill included), so abutted and flipped rows form one band. It encloses every
# pfet gate by P_DIFF_Y0 - NWELL_Y0 = 0.22 >= hvtp.3. It runs past the top edge for the reason the
# implants do: a band that stopped at the edge met a diagonal neighbour in the next row at a single
# point (hvtp.1 and hvtp.2 errors, seen in a probe of cells placed with gaps in flipped rows).
HVTP_PAST_EDGE = round(rule("hvtp.1") / 2, 3)                      # 0.19
HVTP_Y0 = NWELL_Y0                                                 # 1.97
HVTP_Y1 = round(HEIGHT + HVTP_PAST_EDGE, 3)                        # 4.27

# ---- tap pitch (latch-up) -------------------------------------------------------------------
# The flow places tap_1 with OpenROAD's `tapcell -distance D -tapcell_master tap_1 -endcap_master
# tap_1`. Measured here on OpenROAD 26Q2 (a 14-row floorplan, D = 14 and D = 7): D is first
# rounded down to whole sites, D' = floor(D / SITE_WIDTH) * SITE_WIDTH; inner rows hold a tap
# every 2 D', alternate rows offset by D'; the endcap puts a tap at both ends of every row.
# Along its own row no point is then farther than D' from a tap's centre (rows that share its
# well only bring taps nearer). Without the endcap a row end lies up to 2 D' from a tap, so the
# endcap is part of the rule.
LATCHUP_MAX = min(rule("LU.2"), rule("LU.3"))   # 15: diffusion to a tap of the same well, < 15 um
TAP_DISTANCE = 14.0                          # D for `tapcell -distance`
TAP_ENDCAP = True                            # tap_1 is also the endcap


def tap_distance_sites(distance: float = TAP_DISTANCE) -> float:
    """D' of OpenROAD's tapcell: D rounded down to whole sites, um."""
    return round(int(round(distance * 1000)) // int(round(SITE_WIDTH * 1000)) * SITE_WIDTH, 3)


def worst_tap_distance(distance: float = TAP_DISTANCE, endcap: bool = TAP_ENDCAP) -> float:
    """Largest distance, um, from a point of a row to the centre of a tap in that row."""
    d = tap_distance_sites(distance)
    return d if endcap else round(2 * d, 3)


def tap_pitch_ok(distance: float = TAP_DISTANCE, endcap: bool = TAP_ENDCAP) -> bool:
    """True when every diffusion stays under the latch-up limit (LU.2, LU.3)."""
    return worst_tap_distance(distance, endcap) < LATCHUP_MAX


TAP_MARGIN = round(LATCHUP_MAX - worst_tap_distance(), 3)   # 1.2 um left under LU.2/LU.3

# ---- characterisation ----------------------------------------------------------------------
# Thresholds (delay at 50%, slew 20-80%, derate 1.0) and each drive's grid of input slew and output
# load are read from the kit's Liberty of the same corner, from the kit inverter of that drive, so
# that our tables and the kit's sit on the same points; none is typed here.
LIB_NAME = "zedrail_12t"                     # lib/zedrail_12t__<corner>.lib
CHAR_GRID_CELL = "sky130_fd_sc_hd__inv_{drive}"
CHAR_MAX_PROCESSES = 100                     # ngspice processes a corner; each loads the models
# The input edge starts this long after the operating point at t = 0, so the run opens flat.
CHAR_T0_NS = 0.05
# A run lasts the input ramp, then CHAR_SETTLE_NS plus CHAR_SETTLE_NS_PER_PF for each pF of load.
# The kit's inv_1 at ss (its Liberty) makes a 20-80% output transition of about 12 ns a pF; from
# 50% to within 1% of the rail takes about 2.8 of those (ln 50 / ln 4 for an RC edge), 34 ns a pF;
# the run allows 60. A run whose output ends more than CHAR_SETTLED x VDD from its rail is refused,
# never measured.
CHAR_SETTLE_NS = 2.0
# A domino input's run also waits CHAR_SETTLE_NS after CLK rises before its recorded window opens:
# the keeper restores the dynamic node after the side input's charge sharing only slowly. At tt,
# waiting 0.5 ns left dr_and2_1's input-arc energy at the slowest slew about 4% high, and 4 ns
# moved it by no more than 0.1% below the largest load (runs of the characteriser outside CI).
CHAR_SETTLE_NS_PER_PF = 60.0
CHAR_SETTLED = 0.01
# A run that has not settled runs again, in a further ngspice process of its job, its settling time
# CHAR_RERUN_FACTOR times longer each time, at most CHAR_RERUNS times; then it is refused. The last
# window allows 240 ns a pF, past the 200 or so that the kit's slowest drive-1 cell at ss needs
# (a2111oi_1: about 70 ns a pF 20-80% in its Liberty, times 2.8).
CHAR_RERUNS = 2
CHAR_RERUN_FACTOR = 2.0     # a run just short of settling costs twice its window again, not four
# Largest time step of a run: CHAR_STEP_EDGE_SHARE of the output edge that the kit inverter of
# the cell's drive makes into the run's load from the least input slew (the faster of its rise and
# fall transitions), and never below CHAR_STEP_PS_MIN. ngspice takes about the largest step
# through a run, and a 20-80% slew read between its steps errs by some step^2 / (4 x edge), so the
# share keeps slow edges within 0.5% and the floor fast ones within 0.5 ps. Against a tenth of
# the step, at tt over the whole grid (the characteriser's decks, one ngspice a folder), inv_1
# A->Y and dr_and2_1 CLK->yT and aT->yT kept every delay and slew within 0.5% or 0.5 ps and every
# energy within 1% or 0.1 fJ, using at most 85% of either (inv_1's delay at (2, 5), CLK->yT's
# energy at (4, 6)). Twice the step moved 14 of inv_1's figures and 3 of CLK->yT's past them.
CHAR_STEP_EDGE_SHARE = 0.08
CHAR_STEP_PS_MIN = 2.5
# Charge tolerance of ngspice's step control, C. Its default, 1e-14, exceeds the charge of a
# cell's internal node (a few fF at VDD), so the step ignored how fast those nodes moved. Against
# a tenth of the step, dr_and2_1's CLK->yT moved by 3.1 ps (0.56%) in its precharge delay at
# (1, 5) and 0.21 fJ (1.5%) in its evaluate energy at (1, 6); at 1e-16, by 0.46 ps and 0.016 fJ,
# for some 4% more steps.
CHAR_CHGTOL = 1e-16
# The static power of the state after an edge is the mean supply power over this share of the
# run's recorded window, at its end; that of the state before, over the flat CHAR_T0_NS opening.
CHAR_STATIC_SHARE = 0.1
# Leakage operating points run with gmin at most this, S: ngspice's default 1e-12 S across every
# junction adds about VDD x 1e-12 A a node, more than the devices' own leakage (inv_1 at tt with A
# low: 3.4 pW at the default, 0.21 pW at 1e-15, in signoff's arcs check of this characteriser).
CHAR_LEAKAGE_GMIN = 1e-15
# The Verilog specify delays are the tt Liberty's cell_rise and cell_fall at this grid entry
# (input slew index, load index): the middle of the 7 x 7 grid.
VERILOG_DELAY_ENTRY = (3, 3)
# A domino arc with several side states sweeps its grid in the slowest of them only, for each
# output edge (as the kit's tables without a `when` hold the slowest side state): the one whose
# delay is the largest at this entry, the middle of the grid.
CHAR_PICK_ENTRY = VERILOG_DELAY_ENTRY

# ---- domino benches: dynamic margins, one rail, supply charge ---------------------------------
# Every bench drives ideal straight edges of STUDY_EDGE_PS (0 to 100%) and loads each output rail
# with STUDY_LOAD_FF, the load at which the kit's and2_1 is compared (about two domino inputs
# and their wire). A cycle is a precharge half (CLK low) then an evaluate half, each
# STUDY_HALF_NS: long enough for the slow-fall output stages to reach 10% of VDD at ss.
STUDY_EDGE_PS = 50.0
STUDY_LOAD_FF = 5.0
STUDY_HALF_NS = 2.0
# Domino input timing: the valid rail rises STUDY_INPUT_DELAY_NS after CLK rises, as the output
# of a driving domino stage does, and falls back to the spacer as long after CLK falls. In the
# charge-sharing sequences the inputs fall STUDY_INPUT_DELAY_NS before CLK falls instead, so the
# internal nodes they discharged stay discharged into the next evaluation. Where an order puts one
# input first, the other follows STUDY_SKEW_NS later.
STUDY_INPUT_DELAY_NS = 0.3
STUDY_SKEW_NS = 0.3
# Largest time step of the cycle-by-cycle runs: a fifth of an edge.
STUDY_TMAX_PS = 10.0
# Thresholds, share of VDD: a rail has risen above RAIL_HIGH, stays low below RAIL_LOW; a held
# node fails below HOLD_LEVEL; the keeper trips when the dynamic node crosses KEEPER_TRIP_LEVEL.
RAIL_HIGH = 0.9
RAIL_LOW = 0.1
HOLD_LEVEL = 0.9
KEEPER_TRIP_LEVEL = 0.5
# Keeper contention: the last input ramps from 0 to VDD over KEEPER_RAMP_NS, twenty thousand
# edges, so the trip level is within a fraction of a percent of the DC one (a test compares it
# with a .dc sweep; over 100 ns the node lagged the DC fold by 1% of VDD).
KEEPER_RAMP_NS = 1000.0
# Hold, with CLK stopped high: the node must stay above HOLD_LEVEL for HOLD_WINDOW_MS under an
# added leak; hold_ms is read over HOLD_TIME_WINDOW_MS. The window starts HOLD_SETTLE_NS after
# the inputs arrive, so a charge-sharing dip that the keeper restores is not read as a leak. Time
# steps are at most HOLD_TMAX_US (a 10 ms run is then some 1000 points, not a million), and gmin is
# CHAR_LEAKAGE_GMIN, so the node's own leakage is the devices' and not gmin's.
HOLD_WINDOW_MS = 10.0
HOLD_TIME_WINDOW_MS = 20.0
HOLD_SETTLE_NS = 5.0
HOLD_TMAX_US = 10.0
# The survived leak is found by one run whose added leak sweeps from HOLD_SCAN_FROM to HOLD_SCAN_TO
# times the node's own leakage, then runs with a constant leak a factor HOLD_BRACKET apart, one
# that holds and one that does not.
HOLD_SCAN_FROM = 1e-2
HOLD_SCAN_TO = 1e9
HOLD_BRACKET = 1.01
# Layout match of the wiring: 1 fF at dT or dF alone moves 1.76 fC of supply charge between input
# pairs, 1.86 fC at nT or y, out of about 43 fC a cycle (dr_and2_1 circuit study, Layout match,
# make study at af8527c, tt with domino inputs). The pairs dT, dF and nT, y must match within
# STUDY_MATCH_FF so that the charge spread stays near 1% of the largest charge.
STUDY_MATCH_FF = 0.25

# ---- ORFS platform and routed test block -------------------------------------------------------
PLATFORM_NAME = "zedrail12t"                 # platform/zedrail12t, PLATFORM for ORFS
TAP_CELL = "tap_1"                           # the flow's tap and endcap (tapcell.tcl)
FILL_CELLS = ("fill_1",)                     # the flow's FILL_CELLS
# The test block: BLOCK_INPUTS trunks of BLOCK_TRUNK_STAGES cells, each trunk's end fanning out to
# BLOCK_FANOUT branches of BLOCK_BRANCH_STAGES cells, each branch ending at an output port, so
# no instance is dead logic (the flow's floorplan removes dead logic). 2 x (20 + 4 x 40) = 360
# inverters, about the 376 that the first routing probe placed at 83% without a violation.
BLOCK_NAME = "zedrail_block"
BLOCK_INPUTS = 2
BLOCK_TRUNK_STAGES = 20
BLOCK_FANOUT = 4
BLOCK_BRANCH_STAGES = 40
# The domino chain: dr_and2_1 stages chained rail to rail, each input pair that does not come from
# the stage before driven by a static pair of three inv_1. Six stages route every pin of the cell
# six times, and with their 21 inverters take 165 of the block's 1245 logic sites.
BLOCK_DOMINO_STAGES = 6
# Ports stay few: a small die has a few hundred pin slots and the flow stops with PPL-0024 when
# they run out (216 slots on this block's die in its first run).
BLOCK_MAX_PORTS = 16
BLOCK_CORE_UTILIZATION = 70                  # %, cell area over core area, taps and fill aside
BLOCK_CORE_MARGIN = 2.0                      # um from die to core; the flow snaps it to sites and rows
BLOCK_ASPECT_RATIO = 1.0                     # core height over width
# A combinational block: a virtual clock of this period times its port-to-port paths.
BLOCK_PERIOD_NS = 10.0
# The detailed router must finish the block within this many iterations, the last clean: a cell
# whose pins it reaches only by trial (dr_and2_1 as first drawn cost 31) would not route in a
# denser block. The block of inv_1 alone took 2.
BLOCK_ROUTE_ITERATIONS_MAX = 5


def check_template() -> list[str]:
    """Consistency of the numbers above with the rules they cite; empty when all hold."""
    errs = []
    if abs(HEIGHT / MET1_PITCH - TRACKS) > 1e-9:
        errs.append("height is not a whole number of met1 tracks")
    if not NWELL_Y0_MIN <= NWELL_Y0 <= NWELL_Y0_MAX:
        errs.append("nwell edge outside its rule bounds")
    if PSDM_Y0 - NSDM_Y1 < 0:
        errs.append("nsdm and psdm overlap")
    if NPC_Y1 - NPC_Y0 < rule("npc.1"):
        errs.append("npc band narrower than npc.1")
    if NPC_Y0 - (N_DIFF_Y1 - rule("licon.5c")) < rule("licon.4"):
        errs.append("npc too near the top n diffusion contact (licon.4)")
    if (P_DIFF_Y0 + rule("licon.5c")) - NPC_Y1 < rule("licon.4"):
        errs.append("npc too near the lowest p diffusion contact (licon.4)")
    if W_MIN < rule("difftap.2.sc") - 1e-9:
        errs.append("least W below difftap.2 inside areaid.sc")
    if 2 * IMPLANT_PAST_EDGE < rule("nsd.1") - 1e-9:
        errs.append("implant strip across a rail narrower than nsd.1")
    if P_DIFF_Y0 - HVTP_Y0 < rule("hvtp.3") - 1e-9:
        errs.append("hvtp band encloses the pfet gates by less than hvtp.3")
    if HVTP_Y1 - HVTP_Y0 < rule("hvtp.1") - 1e-9 or 2 * HVTP_PAST_EDGE < rule("hvtp.1") - 1e-9:
        errs.append("hvtp band, or its strip across VPWR, narrower than hvtp.1")
    for name, (y0, y1) in {"p+ tap": (PTAP_Y0_MIN, PTAP_Y1_MAX),
                           "n+ tap": (NTAP_Y0_MIN, NTAP_Y1_MAX)}.items():
        if y1 - y0 < rule("licon.1") + 2 * rule("licon.7") - 1e-9:
            errs.append(f"{name} band too short for a contacted tap")
    if PTAP_Y1_MAX > NWELL_Y0 - rule("difftap.11"):
        errs.append("p+ tap too near the nwell (difftap.11)")
    if N_DIFF_Y0 - rule("poly.8") < rule("poly.2") / 2:
        errs.append("gate endcap too near the bottom edge (poly.2 across the flipped row)")
    if not tap_pitch_ok():
        errs.append("tap distance breaks LU.2/LU.3")
    rows = (HEIGHT - 2 * PIN_Y0) / PIN_DY
    if abs(rows - round(rows)) > 1e-9:
        errs.append("pin rows do not map onto themselves when the cell flips in y")
    return errs
