"""The frame every zedrail cell shares: outline, rails, nwell, implant and hvtp bands, markers, port
labels; and `check_frame`, which refuses a drawn cell whose frame breaks the template.

Everything here comes from zedrail.template. A logic cell gets nsdm under its n band and psdm
over its p band, each half of nsd.1 past its rail edge; a tap cell turns them round around its
taps and keeps the row's implant in the strip across each rail (template TAP_* values).
"""

import klayout.db as db

from zedrail import template as T
from zedrail.pcells import place
from zedrail.pcells.draw import box, label, layer
from zedrail.tech import nm, rule


def new_cell(layout: db.Layout, name: str, sites: int, implants: str = "logic",
             gate_contacts: bool = True, body_labels: bool = True) -> db.Cell:
    """Create `name`, `sites` sites wide, with its frame drawn.

    implants: 'logic' (n band nsdm, p band psdm) or 'tap' (the tap cell's reversed bands between
    the row's strips). Every cell gets the hvtp band (template: every pfet is hvt).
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
    e0, e1 = T.NSDM_Y0, T.PSDM_Y1
    if implants == "logic":
        box(cell, "nsdm", 0, e0, w, T.NSDM_Y1)
        box(cell, "psdm", 0, T.PSDM_Y0, w, e1)
    elif implants == "tap":
        # the row's implant in the strip across each rail, the tap's own implant between them
        box(cell, "nsdm", 0, e0, w, T.TAP_PSDM_Y0)
        box(cell, "psdm", 0, T.TAP_PSDM_Y0, w, T.TAP_PSDM_Y1)
        box(cell, "nsdm", 0, T.TAP_NSDM_Y0, w, T.TAP_NSDM_Y1)
        box(cell, "psdm", 0, T.TAP_NSDM_Y1, w, e1)
    else:
        raise ValueError(f"implants must be logic or tap, not {implants!r}")
    box(cell, "hvtp", 0, T.HVTP_Y0, w, T.HVTP_Y1)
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


def _covers(outer: db.Region, x0: float, y0: float, x1: float, y1: float) -> bool:
    return (db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1))) - outer).is_empty()


def outline(cell: db.Cell) -> db.Box:
    """The cell's prBoundary box in database units; empty when it has none."""
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), "prBoundary"))).bbox()


def check_frame(cell: db.Cell) -> list:
    """What in a drawn cell's frame breaks the template; empty when it holds.

    Every cell carries the row's implant across each rail (nsdm from NSDM_Y0 to IMPLANT_PAST_EDGE
    at VGND, psdm from HEIGHT - IMPLANT_PAST_EDGE to PSDM_Y1 at VPWR), keeps both implants inside
    its outline widened by those strips, and covers its p band with hvtp up to HVTP_Y1.
    """
    layout = cell.layout()
    box = outline(cell)
    if box.empty():
        return [f"{cell.name}: no prBoundary"]
    w, h, e = box.width() * layout.dbu, T.HEIGHT, T.IMPLANT_PAST_EDGE
    got = {name: db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()
           for name in ("nsdm", "psdm", "hvtp")}
    errs = []
    if not _covers(got["nsdm"], 0, T.NSDM_Y0, w, e):
        errs.append(f"{cell.name}: nsdm does not cover the strip {T.NSDM_Y0} to {e} across VGND")
    if not _covers(got["psdm"], 0, round(h - e, 3), w, T.PSDM_Y1):
        errs.append(f"{cell.name}: psdm does not cover the strip {round(h - e, 3)} to "
                    f"{T.PSDM_Y1} across VPWR")
    room = db.Region(db.Box(0, nm(T.NSDM_Y0), nm(w), nm(T.PSDM_Y1)))
    for name in ("nsdm", "psdm"):
        if not (got[name] - room).is_empty():
            errs.append(f"{cell.name}: {name} reaches past the outline and its rail strips")
    if not _covers(got["hvtp"], 0, T.HVTP_Y0, w, T.HVTP_Y1):
        errs.append(f"{cell.name}: hvtp does not cover the p band {T.HVTP_Y0} to {T.HVTP_Y1}")
    if not (got["hvtp"] - db.Region(db.Box(0, nm(T.NSDM_Y0), nm(w), nm(T.HVTP_Y1)))).is_empty():
        errs.append(f"{cell.name}: hvtp reaches past the outline and its strip across VPWR")
    return errs
