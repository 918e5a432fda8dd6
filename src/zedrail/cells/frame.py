"""The frame every zedrail cell shares: outline, rails, nwell, implant bands, markers, port labels.

Everything here comes from zedrail.template. A logic cell gets nsdm under its n band and psdm
over its p band; a tap cell turns them round around its taps (template TAP_* values).
"""

import klayout.db as db

from zedrail import template as T
from zedrail.pcells import place
from zedrail.pcells.draw import box, label
from zedrail.tech import rule


def new_cell(layout: db.Layout, name: str, sites: int, implants: str = "logic",
             gate_contacts: bool = True, body_labels: bool = True) -> db.Cell:
    """Create `name`, `sites` sites wide, with its frame drawn.

    implants: 'logic' (n band nsdm, p band psdm), 'tap' (the tap cell's reversed bands) or 'none'.
    gate_contacts: draw the npc band of the gate contact row. body_labels: label VPB and VNB
    (tapless cells; the tap cell ties its wells inside and has no body ports, as the kit's).
    """
    if sites < 1:
        raise ValueError("a cell is at least one site wide")
    cell = layout.create_cell(name)
    w = round(sites * T.SITE_WIDTH, 3)
    h = T.HEIGHT
    for marker in T.MARKERS:
        box(cell, marker, 0, 0, w, h)
    # rails: met1 over li1, one mcon a site
    for net, y in (("VGND", 0.0), ("VPWR", h)):
        box(cell, "met1", 0, y - T.RAIL_MET1_WIDTH / 2, w, y + T.RAIL_MET1_WIDTH / 2)
        box(cell, "met1.pin", 0, y - T.RAIL_MET1_WIDTH / 2, w, y + T.RAIL_MET1_WIDTH / 2)
        box(cell, "li1", 0, y - T.RAIL_LI1_WIDTH / 2, w, y + T.RAIL_LI1_WIDTH / 2)
        place(cell, "ContactRow", {"kind": "mcon", "n": sites, "pitch": T.RAIL_MCON_PITCH,
                                   "below": False, "above": False}, T.RAIL_MCON_X0, y)
        label(cell, "met1.label", net, T.RAIL_MCON_X0, y)
    # nwell over the p band, past the top edge and both sides
    ov = T.NWELL_OVERHANG
    place(cell, "WellBlock", {"w": round(w + 2 * ov, 3), "h": round(h + ov - T.NWELL_Y0, 3)},
          -ov, T.NWELL_Y0)
    if implants == "logic":
        box(cell, "nsdm", 0, 0, w, T.NSDM_Y1)
        box(cell, "psdm", 0, T.PSDM_Y0, w, h)
    elif implants == "tap":
        box(cell, "psdm", 0, 0, w, T.TAP_PSDM_Y1)
        box(cell, "nsdm", 0, T.TAP_NSDM_Y0, w, h)
    elif implants != "none":
        raise ValueError(f"implants must be logic, tap or none, not {implants!r}")
    if gate_contacts:
        box(cell, "npc", 0, T.NPC_Y0, w, T.NPC_Y1)
    if body_labels:
        half = rule("li.1") / 2
        x = T.RAIL_MCON_X0
        label(cell, "nwell.label", "VPB", x, h)
        box(cell, "nwell.pin", x - half, h - half, x + half, h + half)
        label(cell, "pwell.label", "VNB", x, 0)
        box(cell, "pwell.pin", x - half, -half, x + half, half)
    return cell


def pin(cell: db.Cell, name: str, x: float, y: float) -> None:
    """Label a signal pin on li1 at a track crossing, with a pin square the size of an mcon."""
    half = T.PIN_MCON / 2
    label(cell, "li1.label", name, x, y)
    box(cell, "li1.pin", x - half, y - half, x + half, y + half)

