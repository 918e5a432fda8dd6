"""Fingered nfet_01v8 / pfet_01v8 / pfet_01v8_hvt: diffusion, gates, source/drain contact columns
and their li1.

Origin at the diffusion's lower left; gates run in y across a diffusion of height W. Each gap
between gates (and each outer end) is a source/drain region, contacted ('c') or not ('u', a
series node). Region widths come from the kit's rules:
  outer contacted  licon.5a + licon.1 + licon.11      inner contacted  2 licon.11 + licon.1
  outer bare       poly.7                              inner bare       poly.2
"""

from dataclasses import dataclass

import klayout.db as db

from zedrail import template as T
from zedrail.pcells.checked import record
from zedrail.pcells.draw import box, cut_positions
from zedrail.tech import NFET, PFET, PFET_HVT, rule

VT_OF_MODEL = {NFET: "std", PFET: "std", PFET_HVT: "hvt"}


def kind_and_vt(model: str) -> tuple:
    """Mos parameters (kind, vt) of a kit model name."""
    if model not in VT_OF_MODEL:
        raise ValueError(f"Mos draws none of {model!r}; it draws {', '.join(VT_OF_MODEL)}")
    return ("p" if model in (PFET, PFET_HVT) else "n"), VT_OF_MODEL[model]


@dataclass(frozen=True)
class MosGeometry:
    w: float
    l: float
    sd: str
    width: float                       # diffusion extent in x
    gates: tuple                       # x of each gate's left edge
    regions: tuple                     # (x0, x1, contacted) of each source/drain region
    contact_y: tuple                   # licon centres in y, shared by every contacted region

    def contact_x(self, i: int) -> float:
        """Centre x of source/drain region i (0 = left end)."""
        x0, x1, c = self.regions[i]
        if not c:
            raise ValueError(f"region {i} of {self.sd!r} is not contacted")
        half = rule("licon.1") / 2
        if i == 0:                          # outer ends keep licon.5a to the diffusion edge
            return round(x0 + rule("licon.5a") + half, 3)
        if i == len(self.regions) - 1:
            return round(x1 - rule("licon.5a") - half, 3)
        return round((x0 + x1) / 2, 3)

    def li_span(self) -> tuple:
        """y range of the li1 strip over a contact column (li.5 past the end licons)."""
        half = rule("licon.1") / 2 + rule("li.5")
        return round(self.contact_y[0] - half, 3), round(self.contact_y[-1] + half, 3)


def mos_geometry(w: float, l: float, sd: str) -> MosGeometry:
    if len(sd) < 2 or set(sd) - {"c", "u"}:
        raise ValueError(f"sd must be 'c'/'u' per region, at least two: {sd!r}")
    if w < T.W_MIN - 1e-9:
        raise ValueError(f"W {w} below {T.W_MIN}, the least width the models have a bin for")
    if l < rule("poly.1a") - 1e-9:
        raise ValueError(f"L {l} below poly.1a")
    lic = rule("licon.1")
    x = 0.0
    gates, regions = [], []
    last = len(sd) - 1
    for i, kind in enumerate(sd):
        outer = i in (0, last)
        if kind == "c":
            width = (rule("licon.5a") + lic + rule("licon.11")) if outer else (2 * rule("licon.11") + lic)
            width = max(width, rule("poly.7")) if outer else width
        else:
            width = rule("poly.7") if outer else rule("poly.2")
        regions.append((round(x, 3), round(x + width, 3), kind == "c"))
        x += width
        if i < last:
            gates.append(round(x, 3))
            x += l
    contact_y = tuple(cut_positions(w, lic, rule("licon.2"), rule("licon.5c"))) if "c" in sd else ()
    return MosGeometry(w, l, sd, round(x, 3), tuple(gates), tuple(regions), contact_y)


def draw_mos(cell: db.Cell, kind: str, w: float, l: float, sd: str, x: float = 0, y: float = 0,
             implant: bool = True, vt: str = "std") -> MosGeometry:
    """Draw one device into `cell` with its diffusion's lower left at (x, y); returns its geometry.

    kind is 'n' (nfet_01v8: nsdm) or 'p' (pfet_01v8: psdm and nwell; with vt 'hvt',
    pfet_01v8_hvt: hvtp too). implant False leaves implants, well and hvtp to the cell's frame.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if vt not in ("std", "hvt") or (vt == "hvt" and kind != "p"):
        raise ValueError(f"vt must be 'std', or 'hvt' for a pfet, not {vt!r} for kind {kind!r}")
    g = mos_geometry(w, l, sd)
    box(cell, "diff", x, y, x + g.width, y + w)
    endcap = rule("poly.8")
    for gx in g.gates:
        box(cell, "poly", x + gx, y - endcap, x + gx + l, y + w + endcap)
    half = rule("licon.1") / 2
    li0, li1 = g.li_span()
    for i, (r0, r1, c) in enumerate(g.regions):
        if not c:
            continue
        cx = x + g.contact_x(i)
        for cy in g.contact_y:
            box(cell, "licon1", cx - half, y + cy - half, cx + half, y + cy + half)
        box(cell, "li1", cx - half, y + li0, cx + half, y + li1)
    if implant:
        e = rule("nsd.5a")
        box(cell, "nsdm" if kind == "n" else "psdm", x - e, y - e, x + g.width + e, y + w + e)
        if kind == "p":
            e = rule("difftap.8")
            box(cell, "nwell", x - e, y - e, x + g.width + e, y + w + e)
        if vt == "hvt":
            e = rule("hvtp.3")
            box(cell, "hvtp", x - e, y - e, x + g.width + e, y + w + e)
    return g


class Mos(db.PCellDeclarationHelper):
    """PCell: a fingered nfet_01v8, pfet_01v8 or pfet_01v8_hvt."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "width (um)", default=0.65)
        self.param("l", self.TypeDouble, "length (um)", default=0.15)
        self.param("sd", self.TypeString, "source/drain regions: c contacted, u bare", default="cc")
        self.param("implant", self.TypeBoolean, "draw implant (and nwell, hvtp)", default=True)
        self.param("vt", self.TypeString, "std, or hvt for a pfet", default="std")

    def display_text_impl(self):
        return f"{self.kind}fet {self.vt} W={self.w} L={self.l} {self.sd}"

    @record
    def produce_impl(self):
        draw_mos(self.cell, self.kind, self.w, self.l, self.sd, implant=self.implant, vt=self.vt)
