"""Contact rows: licon1 on poly (a gate contact, with its npc), mcon (li1 to met1), via (met1 to met2).

Origin at the centre of the first cut; cuts run in +x. Each layer encloses the row by its rule,
with the larger 'one direction' enclosure along the row, and grows along the row until it meets
its minimum area.
"""

from dataclasses import dataclass

import klayout.db as db

from zedrail.pcells.checked import record

from zedrail.pcells.draw import box
from zedrail.tech import rule, snap_up


@dataclass(frozen=True)
class ContactKind:
    cut_layer: str
    cut: str            # rule of the exact cut size
    space: str          # rule of the cut spacing
    below: str          # layer under the cut
    below_run: str      # enclosure along the row
    below_side: str     # enclosure across the row (None: 0)
    below_area: str     # min area rule of the layer below (None: none)
    above: str
    above_run: str
    above_side: str
    above_area: str


KINDS = {
    "poly": ContactKind("licon1", "licon.1", "licon.2", "poly", "licon.8a", "licon.8", None,
                        "li1", "li.5", None, "li.6"),
    "mcon": ContactKind("mcon", "ct.1", "ct.2", "li1", "li.5", None, "li.6",
                        "met1", "m1.5", "m1.4", "m1.6"),
    "via": ContactKind("via", "via.1a", "via.2", "met1", "via.5a", "via.4a", "m1.6",
                       "met2", "m2.5", "m2.4", "m2.6"),
}


def _enclosure(n: int, cut: float, step: float, run: str, side: str, area: str):
    """(run, side) enclosure of a row of n cuts: the rules', grown along the row to meet area."""
    e_run = rule(run)
    e_side = rule(side) if side else 0.0
    length = cut + (n - 1) * step
    if area:
        height = cut + 2 * e_side
        need = rule(area) / height
        if length + 2 * e_run < need:
            e_run = snap_up((need - length) / 2)
    return e_run, e_side


def row_extent(kind: str, n: int, layer: str, pitch: float = 0.0) -> tuple:
    """(x0, y0, x1, y1) of the 'below' or 'above' layer of a row, relative to its origin."""
    k = KINDS[kind]
    cut, space = rule(k.cut), rule(k.space)
    step = pitch or cut + space
    if layer == "below":
        e_run, e_side = _enclosure(n, cut, step, k.below_run, k.below_side, k.below_area)
    else:
        e_run, e_side = _enclosure(n, cut, step, k.above_run, k.above_side, k.above_area)
    half = cut / 2
    x1 = (n - 1) * step + half
    return (round(-half - e_run, 3), round(-half - e_side, 3), round(x1 + e_run, 3),
            round(half + e_side, 3))


def draw_contact_row(cell: db.Cell, kind: str, n: int = 1, x: float = 0, y: float = 0,
                     below: bool = True, above: bool = True, pitch: float = 0.0) -> None:
    """Draw n cuts of `kind` with the first centred at (x, y), and the layers they join.

    pitch 0 packs the cuts at their spacing rule; a larger pitch spreads them (rail mcons sit one
    a site). below/above False leave out a layer that the caller draws as a wire already.
    """
    if kind not in KINDS:
        raise ValueError(f"contact kind must be one of {sorted(KINDS)}, not {kind!r}")
    if n < 1:
        raise ValueError("a contact row holds at least one cut")
    k = KINDS[kind]
    cut, space = rule(k.cut), rule(k.space)
    if pitch and pitch < cut + space - 1e-9:
        raise ValueError(f"pitch {pitch} closer than {k.space}")
    step = pitch or cut + space
    half = cut / 2
    for i in range(n):
        cx = x + i * step
        box(cell, k.cut_layer, cx - half, y - half, cx + half, y + half)
    for which, lay, on in (("below", k.below, below), ("above", k.above, above)):
        if on:
            x0, y0, x1, y1 = row_extent(kind, n, which, pitch)
            box(cell, lay, x + x0, y + y0, x + x1, y + y1)
    if kind == "poly":
        e = rule("licon.15")
        x1 = x + (n - 1) * step + half
        box(cell, "npc", x - half - e, y - half - e, x1 + e, y + half + e)


class ContactRow(db.PCellDeclarationHelper):
    """PCell: a row of licon1-on-poly, mcon or via cuts with their enclosing layers."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "poly, mcon or via", default="mcon")
        self.param("n", self.TypeInt, "cuts", default=1)
        self.param("pitch", self.TypeDouble, "cut pitch (um), 0 for the rule's", default=0.0)
        self.param("below", self.TypeBoolean, "draw the layer below", default=True)
        self.param("above", self.TypeBoolean, "draw the layer above", default=True)

    def display_text_impl(self):
        return f"{self.kind} x{self.n}"

    @record
    def produce_impl(self):
        draw_contact_row(self.cell, self.kind, self.n, below=self.below, above=self.above,
                         pitch=self.pitch)
