"""SKY130 layer numbers and the design rules the PCells draw to, each under the kit's rule name.

Values are in um, as the SkyWater periphery rules state them (the kit's KLayout deck
libs.tech/klayout/drc/sky130A_mr.drc and Magic's libs.tech/magic/sky130A.tech use the same
names and numbers). Layout code reads rules only from here; template.py derives the cell
template from them.
"""

import math

DBU = 0.001  # um per database unit: the kit's GDS grid is 1 nm
GRID = 0.005  # um; the kit's manufacturing grid (x.1), every drawn edge lies on it

# (layer, datatype) by the kit's layer names (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44), "met2": (69, 20),
    "areaid.sc": (81, 4),
    "prBoundary": (235, 4),
}

# Design rules, um. Keys are the kit's rule names.
RULES = {
    # diffusion and tap
    "difftap.1": 0.15,     # min width of diff or tap
    "difftap.2": 0.42,     # min transistor width
    "difftap.2.sc": 0.36,  # min transistor width inside areaid.sc (the rule's standard-cell exception)
    "difftap.3": 0.27,     # min spacing of diff/tap to diff/tap
    "difftap.8": 0.18,     # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,     # n+ diffusion to nwell spacing
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to nwell spacing
    "nsd.10b": 0.07011,    # min area of a tap, um2 (psd.10b the same)
    # poly
    "poly.1a": 0.15,       # min poly width (= min L of the 1.8 V devices)
    "poly.2": 0.21,        # min poly spacing
    "poly.4": 0.075,       # poly (not gate) to diffusion spacing
    "poly.5": 0.055,       # poly to tap spacing
    "poly.7": 0.25,        # diffusion extension past a gate (source/drain)
    "poly.8": 0.13,        # poly extension past diffusion (endcap)
    # local interconnect contact (licon1)
    "licon.1": 0.17,       # exact licon size
    "licon.2": 0.17,       # licon spacing
    "licon.4": 0.09,       # licon on diff to npc spacing
    "licon.5a": 0.04,      # diffusion enclosure of licon
    "licon.5c": 0.06,      # diffusion enclosure of licon, both sides in one direction
    "licon.7": 0.12,       # tap enclosure of licon, both sides in one direction
    "licon.8": 0.05,       # poly enclosure of poly licon
    "licon.8a": 0.08,      # poly enclosure of poly licon, both sides in one direction
    "licon.11": 0.055,     # licon on diffusion to gate spacing
    "licon.14": 0.19,      # poly licon to diffusion spacing
    "licon.9+psd.5a": 0.235,  # poly licon to p+ diffusion (Magic's combined rule)
    "licon.15": 0.10,      # npc enclosure of poly licon
    "npc.1": 0.27,         # npc min width
    "npc.2": 0.27,         # npc min spacing
    # implants
    "nsd.1": 0.38,         # nsdm/psdm min width
    "nsd.2": 0.38,         # nsdm/psdm min spacing
    "nsd.5a": 0.125,       # implant enclosure of diffusion or tap
    # wells
    "nwell.1": 0.84,       # nwell min width
    "nwell.2a": 1.27,      # nwell min spacing
    "hvtp.1": 0.38,        # hvtp min width
    "hvtp.2": 0.38,        # hvtp min spacing
    "hvtp.3": 0.18,        # hvtp enclosure of a pfet gate
    "hvtp.4": 0.18,        # hvtp spacing to a pfet gate outside it
    # li1
    "li.1": 0.17,          # li1 min width
    "li.3": 0.17,          # li1 min spacing
    "li.5": 0.08,          # li1 enclosure of licon, both sides in one direction
    "li.6": 0.0561,        # li1 min area, um2
    # mcon and met1
    "ct.1": 0.17,          # exact mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 min width
    "m1.2": 0.14,          # met1 min spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, both sides in one direction
    "m1.6": 0.083,         # met1 min area, um2
    # via and met2
    "via.1a": 0.15,        # exact via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via, both sides in one direction
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via, both sides in one direction
    "m2.6": 0.0676,        # met2 min area, um2
    # latch-up
    "LU.2": 15.0,          # p+ diffusion in nwell to an n+ tap of that well, max
    "LU.3": 15.0,          # n+ diffusion in p-well to a p+ tap of that well, max
}

# Kit routing grid (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, LAYER li1/met1)
LI1_PITCH_X = 0.46
LI1_OFFSET_X = 0.23
LI1_PITCH_Y = 0.34
LI1_OFFSET_Y = 0.17
MET1_PITCH = 0.34

# Device model names (libs.tech/combined/sky130.lib.spice)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"


def rule(name: str) -> float:
    """A rule value by its kit name; an unknown name is an error, never a default."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule {name!r} in zedrail.tech.RULES") from None


def nm(um: float) -> int:
    """um to database units (1 nm), rounded to the nearest unit."""
    return int(round(um / DBU))


def snap_up(um: float) -> float:
    """Round up to the manufacturing grid (a value already on it stays)."""
    return round(math.ceil(um / GRID - 1e-6) * GRID, 3)


def snap_down(um: float) -> float:
    """Round down to the manufacturing grid (a value already on it stays)."""
    return round(math.floor(um / GRID + 1e-6) * GRID, 3)
