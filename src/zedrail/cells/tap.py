"""tap_1: one site that ties the nwell (VPB) to VPWR and the substrate (VNB) to VGND.

A p+ tap fills the n band from the template's PTAP_Y0_MIN to PTAP_Y1_MAX and an n+ tap the p band
from NTAP_Y0_MIN to NTAP_Y1_MAX, each nsd.5a inside its own implant, clear of the row's implant
strips across the rails; each keeps DIFF_SIDE from the cell sides. Ports as the kit's tap cell:
VPWR and VGND only, the wells being tied inside.
"""

import klayout.db as db

from zedrail import template as T
from zedrail.cells.frame import new_cell
from zedrail.pcells import place
from zedrail.pcells.draw import box
from zedrail.tech import rule


def draw_tap(layout: db.Layout, name: str = "tap_1") -> db.Cell:
    sites = 1
    cell = new_cell(layout, name, sites, implants="tap", gate_contacts=False, body_labels=False)
    w = round(sites * T.SITE_WIDTH - 2 * T.DIFF_SIDE, 3)
    x = T.DIFF_SIDE
    half = rule("licon.1") / 2
    xc = round(x + w / 2, 3)
    for kind, y0, y1, rail in (("ptap", T.PTAP_Y0_MIN, T.PTAP_Y1_MAX, 0.0),
                               ("ntap", T.NTAP_Y0_MIN, T.NTAP_Y1_MAX, T.HEIGHT)):
        place(cell, "TapBlock", {"kind": kind, "w": w, "h": round(y1 - y0, 3)}, x, y0)
        # strap the tap's li1 column to its rail
        box(cell, "li1", xc - half, min(rail, y0), xc + half, max(rail, y1))
    return cell
