"""Inverter family: inv_1 (one finger a device).

Sources on the left of the gate strap to the rails; drains on the right join in the output li1
column, which is widened to cover the right-hand track crossing; the gate contact sits on the
left track crossing of the gate contact row.
"""

import klayout.db as db

from zedrail import template as T
from zedrail.cells.frame import new_cell, pin
from zedrail.pcells import place
from zedrail.pcells.contacts import row_extent
from zedrail.pcells.draw import box
from zedrail.pcells.mos import kind_and_vt, mos_geometry
from zedrail.tech import rule

# Sizes as the kit's inv_1 (nfet 0.65, pfet 1.0), so drive and input load compare one to one;
# device models by the template's roles static_n and static_p.
SIZES = {"inv_1": {"sites": 3, "wn": 0.65, "wp": 1.0}}


def draw_inv(layout: db.Layout, name: str) -> db.Cell:
    size = SIZES[name]
    cell = new_cell(layout, name, size["sites"])
    w = round(size["sites"] * T.SITE_WIDTH, 3)
    l = T.L_MIN
    gn = mos_geometry(size["wn"], l, "cc")
    gp = mos_geometry(size["wp"], l, "cc")

    # devices, right-aligned so the drain column meets the right-hand pin track; implants, nwell
    # and hvtp come from the frame's bands
    x0 = round(w - T.DIFF_SIDE - gn.width, 3)
    yn = T.N_DIFF_Y0
    yp = round(T.P_DIFF_Y1 - size["wp"], 3)
    for role, wd, y in (("static_n", size["wn"], yn), ("static_p", size["wp"], yp)):
        kind, vt = kind_and_vt(T.DEVICE_ROLES[role])
        place(cell, "Mos", {"kind": kind, "vt": vt, "w": wd, "l": l, "sd": "cc", "implant": False},
              x0, y)

    # sources to the rails
    half = rule("licon.1") / 2
    xs = x0 + gn.contact_x(0)
    box(cell, "li1", xs - half, 0, xs + half, yn + gn.li_span()[1])
    box(cell, "li1", xs - half, yp + gp.li_span()[0], xs + half, T.HEIGHT)

    # drains: one li1 column, widened right to the pin track
    xd = x0 + gn.contact_x(1)
    x_out = T.PIN_X0 + (size["sites"] - 1) * T.PIN_DX
    box(cell, "li1", xd - half, yn + gn.li_span()[0], x_out + T.PIN_MCON / 2, yp + gp.li_span()[1])

    # gate contact on the left crossing; its li1 covers the crossing's mcon square and its poly
    # pad keeps POLY_SIDE from the left edge
    pad = row_extent("poly", 1, "below")
    xa = T.PIN_X0
    xpc = max(round(T.POLY_SIDE - pad[0], 3), xa)
    lie = row_extent("poly", 1, "above")
    if xpc + lie[0] > xa - T.PIN_MCON / 2 + 1e-9 or xpc + lie[2] < xa + T.PIN_MCON / 2 - 1e-9:
        raise ValueError("gate contact li1 does not reach the input pin crossing")
    place(cell, "ContactRow", {"kind": "poly", "n": 1}, xpc, T.PC_Y)

    # gate straps
    gate_x0 = x0 + gn.gates[0]
    box(cell, "poly", gate_x0, yn + size["wn"], gate_x0 + l, yp)      # n gate to p gate
    box(cell, "poly", xpc, T.PC_Y + pad[1], gate_x0 + l, T.PC_Y + pad[3])

    # A's li1 runs over the crossings above and below too, so that the router reaches it on
    # three met1 tracks
    box(cell, "li1", xa - T.PIN_MCON / 2, T.PC_Y - T.PIN_DY - T.PIN_MCON / 2,
        xa + T.PIN_MCON / 2, T.PC_Y + T.PIN_DY + T.PIN_MCON / 2)

    # pins
    pin(cell, "A", xa, T.PC_Y)
    pin(cell, "Y", x_out, T.PC_Y)
    return cell
