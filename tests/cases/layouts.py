"""Test inputs: variants of our drawn cells, written for the tests (not product layouts).

Each returns a flat layout as zedrail.cells.draw gives it (no frame check), changed in the one way
its name says. `old_edges_generator` is a cell generator that draws inv_1 with the old edges.
"""

import klayout.db as db

from zedrail import template as T
from zedrail.cells import GENERATORS, draw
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
    """`name` with both implants stopping at the outline, as the template drew them before P-2."""
    return implants_at(name, 0.0, 0.0)


def old_edges_generator(layout: db.Layout, name: str) -> db.Cell:
    """A generator for zedrail.cells.GENERATORS: inv_1, named `name`, with the old edges."""
    cell = GENERATORS["inv_1"](layout, "inv_1")
    cell.name = name
    cell.flatten(True)
    for implant in ("nsdm", "psdm"):
        _clip(cell, implant, 0.0, T.HEIGHT)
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
    layout = draw(name)
    cell = layout.top_cell()
    for li in layout.layer_indexes():
        doomed = [s for s in cell.shapes(li).each() if s.is_text() and s.text_string == text]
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


def dr_and2_1_at_met1_labelled_nt() -> db.Layout:
    """aT's met1 labelled nT, a net of its own elsewhere."""
    return relabelled("dr_and2_1", "met1.label", "aT", "nT")
