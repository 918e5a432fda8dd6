"""Test inputs, not product layouts: variants of our drawn cells, each changed in the one way its
name says, and bare frames that hold only pins for the pin access tests."""

import klayout.db as db

from zedrail import template as T
from zedrail.cells import GENERATORS, draw
from zedrail.cells.frame import new_cell
from zedrail.pcells.draw import box, label, layer
from zedrail.tech import DBU, nm


def _clip(cell: db.Cell, name: str, y0: float, y1: float) -> None:
    li = layer(cell.layout(), name)
    keep = db.Region(cell.shapes(li)) & db.Region(db.Box(-10**6, nm(y0), 10**6, nm(y1)))
    cell.shapes(li).clear()
    cell.shapes(li).insert(keep)


def implants_at(name: str, below: float, above: float) -> db.Layout:
    """`name` with nsdm cut off `below` um under VGND and psdm `above` um over VPWR."""
    layout = draw(name)
    _clip(layout.top_cell(), "nsdm", -below, T.HEIGHT + 1)
    _clip(layout.top_cell(), "psdm", -1, T.HEIGHT + above)
    return layout


def old_edges(name: str) -> db.Layout:
    """`name` with both implants stopping at the outline, as the template once drew them."""
    return implants_at(name, 0.0, 0.0)


def old_edges_generator(layout: db.Layout, name: str) -> db.Cell:
    """A generator for zedrail.cells.GENERATORS: inv_1, named `name`, with the old edges."""
    cell = GENERATORS["inv_1"](layout, "inv_1")
    cell.name = name
    cell.flatten(True)
    for implant in ("nsdm", "psdm"):
        _clip(cell, implant, 0.0, T.HEIGHT)
    return cell


_INV_1 = GENERATORS["inv_1"]      # held: tests swap the entry for the generators below


def inv_1_a_on_one_track_generator(layout: db.Layout, name: str) -> db.Cell:
    """A generator for zedrail.cells.GENERATORS: inv_1 whose pin A keeps only the gate
    contact's li1 on its crossing of the gate contact row, as inv_1 was first drawn."""
    cell = _INV_1(layout, name)
    cell.flatten(True)
    li1 = layer(layout, "li1")
    keep = db.Region(cell.begin_shapes_rec(li1))
    a_column = db.Region(db.Box(0, nm(T.PC_Y - 1.5 * T.PIN_DY), nm(T.PIN_X0 + T.PIN_MCON / 2),
                                nm(T.PC_Y + 1.5 * T.PIN_DY)))
    row = db.Region(db.Box(0, nm(T.PC_Y - T.PIN_MCON / 2), nm(T.PIN_X0 + T.PIN_DX),
                           nm(T.PC_Y + T.PIN_MCON / 2)))
    clipped = ((keep - a_column) + (keep & a_column & row)).merged()
    polygons = [p for p in clipped.each()]
    cell.shapes(li1).clear()
    for p in polygons:
        cell.shapes(li1).insert(p)
    return cell


def tap_without_strips() -> db.Layout:
    """tap_1 whose own implants run to the edges over its rails (no row implant in the strips)."""
    layout = draw("tap_1")
    cell = layout.top_cell()
    w = cell.bbox_per_layer(layer(layout, "prBoundary")).width() * DBU
    for name in ("nsdm", "psdm"):
        cell.shapes(layer(layout, name)).clear()
    box(cell, "psdm", 0, T.NSDM_Y0, w, T.TAP_PSDM_Y1)
    box(cell, "nsdm", 0, T.TAP_NSDM_Y0, w, T.PSDM_Y1)
    return layout


def hvtp_to(name: str, top: float) -> db.Layout:
    """`name` with its hvtp band cut off at y = top um (the kit's cells stop it at the edge)."""
    layout = draw(name)
    _clip(layout.top_cell(), "hvtp", -1, top)
    return layout


def without_hvtp(name: str) -> db.Layout:
    layout = draw(name)
    layout.top_cell().shapes(layer(layout, "hvtp")).clear()
    return layout


def inv_1_with_inner_label() -> db.Layout:
    """inv_1 with one more li1 shape, clear of its other li1, labelled dT (no port of its CDL)."""
    layout = draw("inv_1")
    cell = layout.top_cell()
    box(cell, "li1", 0.10, 2.50, 0.30, 3.00)
    label(cell, "li1.label", "dT", 0.20, 2.75)
    return layout


def without_label(name: str, text: str) -> db.Layout:
    """`name` with every label `text` deleted, on whatever layer it stands."""
    return without_labels(name, (text,))


def without_labels(name: str, texts) -> db.Layout:
    """`name` with every label of `texts` deleted, on whatever layer it stands."""
    layout = draw(name)
    cell = layout.top_cell()
    for li in layout.layer_indexes():
        doomed = [s for s in cell.shapes(li).each() if s.is_text() and s.text_string in texts]
        for s in doomed:
            cell.shapes(li).erase(s)
    return layout


def clipped(name: str, drawn: str, y0: float, y1: float) -> db.Layout:
    """`name` with its `drawn` layer kept only from y0 to y1 um."""
    layout = draw(name)
    _clip(layout.top_cell(), drawn, y0, y1)
    return layout


def relabelled(name: str, label_layer: str, text: str, new: str) -> db.Layout:
    """`name` with its one text `text` on `label_layer` reading `new`."""
    layout = draw(name)
    shapes = layout.top_cell().shapes(layer(layout, label_layer))
    hits = [s for s in shapes.each() if s.is_text() and s.text_string == text]
    if len(hits) != 1:
        raise ValueError(f"{name} has {len(hits)} texts {text} on {label_layer}, not one")
    hits[0].text_string = new
    return layout


def dr_and2_1_df_labelled_x() -> db.Layout:
    """The dynamic node dF labelled x, so that two nets read x and dF none."""
    return relabelled("dr_and2_1", "li1.label", "dF", "x")


def dr_and2_1_bt_met1_labelled_nt() -> db.Layout:
    """bT's met1, an input's, labelled nT, a net of its own elsewhere."""
    return relabelled("dr_and2_1", "met1.label", "bT", "nT")


# ---- pin access cases: a bare frame with li1 pins and met1 straps only -------------------------

PIN_CASE = "pin_case"


def crossing(i: int, j: int) -> tuple[float, float]:
    """Track crossing i (x) and j (y) of the li1 grid, um."""
    return round(T.PIN_X0 + i * T.PIN_DX, 3), round(T.PIN_Y0 + j * T.PIN_DY, 3)


def li1_between(a: tuple, b: tuple) -> tuple:
    """The li1 rectangle that holds exactly the mcon squares of crossings a and b."""
    half = T.PIN_MCON / 2
    return (round(min(a[0], b[0]) - half, 3), round(min(a[1], b[1]) - half, 3),
            round(max(a[0], b[0]) + half, 3), round(max(a[1], b[1]) + half, 3))


def pin_case(sites: int, pins: dict, straps=(), strap_label: str | None = None) -> db.Layout:
    """A cell PIN_CASE of `sites` sites in the template's frame (rails, wells, implants), holding
    only li1 pins {name: [rectangle um]}, each labelled at its first rectangle's centre, and met1
    straps [rectangle um], each labelled `strap_label` on met1 when one is given."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = new_cell(layout, PIN_CASE, sites)
    for name, rects in pins.items():
        for r in rects:
            box(cell, "li1", *r)
        x0, y0, x1, y1 = rects[0]
        label(cell, "li1.label", name, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))
    for x0, y0, x1, y1 in straps:
        box(cell, "met1", x0, y0, x1, y1)
        if strap_label:
            label(cell, "met1.label", strap_label, round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3))
    cell.flatten(True)
    return layout


def column_under_strap(bottom: float, strap_label: str | None = None) -> db.Layout:
    """Pin A on the crossings of column 1, rows 1 to 3, and a met1 strap across the cell from
    `bottom` um up over row 3, labelled `strap_label` when one is given."""
    top = round(crossing(1, 3)[1] + T.PIN_DY / 2, 3)
    w = round(3 * T.SITE_WIDTH, 3)
    return pin_case(3, {"A": [li1_between(crossing(1, 1), crossing(1, 3))]},
                    [(0, bottom, w, top)], strap_label)


def stacked_pins(rows_between: int) -> db.Layout:
    """Pins A on rows 1 and 2 and B on two rows further up, all in column 1, with
    `rows_between` rows from A's upper crossing to B's lower one."""
    b0 = 2 + rows_between
    return pin_case(3, {"A": [li1_between(crossing(1, 1), crossing(1, 2))],
                        "B": [li1_between(crossing(1, b0), crossing(1, b0 + 1))]})


def column_with_mcon(dy: float) -> db.Layout:
    """Pin A on the crossings of column 1, rows 1 to 3, with a cut of the cell's own mcon layer
    `dy` um above row 3's crossing and no met1 over it, so that only the cut stands in the way."""
    layout = pin_case(3, {"A": [li1_between(crossing(1, 1), crossing(1, 3))]})
    cell = layout.cell(PIN_CASE)
    x, y = crossing(1, 3)
    y = round(y + dy, 3)
    half = T.PIN_MCON / 2
    box(cell, "mcon", x - half, y - half, x + half, y + half)
    return layout


def bar_pin() -> db.Layout:
    """Pin A along row 3 over the crossings of columns 0 and 1: two landings on one track."""
    return pin_case(3, {"A": [li1_between(crossing(0, 3), crossing(1, 3))]})
