"""li1 and met1 wiring that the cell generators share, and the pin tracks of the li1 grid."""

import math

from zedrail import template as T
from zedrail.pcells import place
from zedrail.pcells.contacts import row_extent
from zedrail.pcells.mos import row_geometry
from zedrail.pcells.draw import box
from zedrail.tech import rule

HALF_LI = rule("li.1") / 2
HALF_CUT = rule("ct.1") / 2


def column(cell, x, y0, y1):
    """A li1 strip li.1 wide centred on x."""
    box(cell, "li1", x - HALF_LI, y0, x + HALF_LI, y1)


def mcon(cell, x, y, along="x"):
    """An mcon with its met1 pad: m1.5 past the cut along `along`, m1.4 across it."""
    box(cell, "mcon", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
    run, side = HALF_CUT + rule("m1.5"), HALF_CUT + rule("m1.4")
    dx, dy = (run, side) if along == "x" else (side, run)
    box(cell, "met1", x - dx, y - dy, x + dx, y + dy)


def hwire(cell, x0, x1, y):
    """A met1 wire between two points on a row; its square ends cover the corners it turns."""
    h = rule("m1.1") / 2
    box(cell, "met1", min(x0, x1) - h, y - h, max(x0, x1) + h, y + h)


def vwire(cell, x, y0, y1):
    h = rule("m1.1") / 2
    box(cell, "met1", x - h, min(y0, y1) - h, x + h, max(y0, y1) + h)


def gate_pad(cell, x, y, upright=True):
    """A poly contact centred at (x, y): upright, its poly and li1 run in y (0.27 of poly across);
    otherwise as the ContactRow draws it, running in x."""
    place(cell, "ContactRow", {"kind": "poly", "n": 1}, x, y, turns=1 if upright else 0)


def pad_extent(upright=True):
    """(half width in x, half height in y) of a gate pad's poly and of its li1."""
    p, li = row_extent("poly", 1, "below"), row_extent("poly", 1, "above")
    if upright:
        return (p[3], p[2]), (li[3], li[2])
    return (p[2], p[3]), (li[2], li[3])


def nearest_crossing(x, side):
    """The li1 track x on `side` ('left' or 'right') of x, nearest to it."""
    k = (x - T.PIN_X0) / T.PIN_DX
    k = math.floor(k + 1e-9) if side == "left" else math.ceil(k - 1e-9)
    return round(T.PIN_X0 + k * T.PIN_DX, 3)


# ---- rows of devices ----
def place_row(cell, kind, vt, x, ls, ws, ys, contacts, widths):
    """A Row PCell at (x, 0), its implants left to the frame, and its geometry."""
    place(cell, "Row", {"kind": kind, "vt": vt, "implant": False,
                        "ls": ",".join(f"{v:g}" for v in ls), "ws": ",".join(f"{v:g}" for v in ws),
                        "ys": ",".join(f"{v:g}" for v in ys), "contacts": ",".join(contacts),
                        "widths": ",".join(f"{v:g}" for v in widths)}, x, 0)
    return row_geometry(ls, ws, ys, contacts, widths)


def row_cut(g, x0, i):
    """x of region i's cuts, for a row placed at x0."""
    return round(x0 + g.contact_x(i), 3)


def row_gate(g, x0, i):
    """x of gate i's centre."""
    return round(x0 + (g.gates[i][0] + g.gates[i][2]) / 2, 3)


def row_li(g, x0, i):
    """(x0, y0, x1, y1) of the li1 over region i's cuts."""
    x_a, y_a, x_b, y_b = g.li[i]
    return round(x0 + x_a, 3), y_a, round(x0 + x_b, 3), y_b
