"""Tap and well blocks: a contacted n+ tap (in nwell) or p+ tap, and a plain nwell rectangle.

Tap origin at the tap diffusion's lower left. Licons run in a column in y, licon.7 from the tap's
ends; li1 covers each column over the tap's length.
"""

import klayout.db as db

from zedrail.pcells.checked import record

from zedrail.pcells.draw import box, cut_positions
from zedrail.tech import rule


def draw_tap(cell: db.Cell, kind: str, w: float, h: float, x: float = 0, y: float = 0,
             implant: bool = True, well: bool = True) -> list:
    """Draw an 'ntap' or 'ptap' of w x h um at (x, y); returns the licon centres (x, y)."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"kind must be 'ntap' or 'ptap', not {kind!r}")
    lic = rule("licon.1")
    if w < lic - 1e-9:
        raise ValueError(f"tap width {w} cannot hold a licon ({lic})")
    if w * h < rule("nsd.10b") - 1e-9:
        raise ValueError(f"tap area {w * h:.4f} below nsd.10b")
    box(cell, "tap", x, y, x + w, y + h)
    xs = cut_positions(w, lic, rule("licon.2"), 0.0)
    ys = cut_positions(h, lic, rule("licon.2"), rule("licon.7"))
    half = lic / 2
    centres = []
    for cx in xs:
        for cy in ys:
            box(cell, "licon1", x + cx - half, y + cy - half, x + cx + half, y + cy + half)
            centres.append((round(x + cx, 3), round(y + cy, 3)))
        box(cell, "li1", x + cx - half, y + ys[0] - half - rule("li.5"),
            x + cx + half, y + ys[-1] + half + rule("li.5"))
    if implant:
        e = rule("nsd.5a")
        box(cell, "nsdm" if kind == "ntap" else "psdm", x - e, y - e, x + w + e, y + h + e)
    if kind == "ntap" and well:
        e = rule("difftap.10")
        box(cell, "nwell", x - e, y - e, x + w + e, y + h + e)
    return centres


def draw_well(cell: db.Cell, x0: float, y0: float, x1: float, y1: float) -> None:
    """An nwell rectangle, at least nwell.1 wide both ways."""
    if min(x1 - x0, y1 - y0) < rule("nwell.1") - 1e-9:
        raise ValueError(f"nwell {x1 - x0} x {y1 - y0} narrower than nwell.1")
    box(cell, "nwell", x0, y0, x1, y1)


class TapBlock(db.PCellDeclarationHelper):
    """PCell: a contacted n+ tap in its nwell, or a p+ tap."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ntap or ptap", default="ptap")
        self.param("w", self.TypeDouble, "width (um)", default=0.19)
        self.param("h", self.TypeDouble, "height (um)", default=0.41)

    def display_text_impl(self):
        return f"{self.kind} {self.w}x{self.h}"

    @record
    def produce_impl(self):
        draw_tap(self.cell, self.kind, self.w, self.h)


class WellBlock(db.PCellDeclarationHelper):
    """PCell: an nwell rectangle."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "width (um)", default=0.84)
        self.param("h", self.TypeDouble, "height (um)", default=0.84)

    @record
    def produce_impl(self):
        draw_well(self.cell, 0, 0, self.w, self.h)
