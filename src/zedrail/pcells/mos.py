"""Fingered nfet_01v8 / pfet_01v8 / pfet_01v8_hvt and series stacks: diffusion, gates, source/drain
contact columns and their li1.

Origin at the diffusion's lower left; gates run in y across a diffusion of height W. Each gap
between gates (and each outer end) is a source/drain region, contacted ('c') or not ('u', a
series node). Region widths come from the kit's rules:
  outer contacted  licon.5a + licon.1 + licon.11      inner contacted  2 licon.11 + licon.1
  outer bare       poly.7                              inner bare       poly.2
An inner contacted region may be drawn wider (`inner`), so that gate contacts of neighbouring
gates keep poly.2 between their pads; a stack's gates may differ in length (a keeper's long gate
beside a precharge gate).
"""

import math
from dataclasses import dataclass

import klayout.db as db

from zedrail import template as T
from zedrail.pcells.checked import record
from zedrail.pcells.draw import box, cut_positions
from zedrail.tech import GRID, NFET, PFET, PFET_HVT, nm, rule

VT_OF_MODEL = {NFET: "std", PFET: "std", PFET_HVT: "hvt"}


def kind_and_vt(model: str) -> tuple:
    """Mos parameters (kind, vt) of a kit model name."""
    if model not in VT_OF_MODEL:
        raise ValueError(f"Mos draws none of {model!r}; it draws {', '.join(VT_OF_MODEL)}")
    return ("p" if model in (PFET, PFET_HVT) else "n"), VT_OF_MODEL[model]


@dataclass(frozen=True)
class MosGeometry:
    w: float
    ls: tuple                          # length of each gate, left to right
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


def inner_contacted_min() -> float:
    """Least width of a contacted region between two gates (licon.11 both sides of licon.1)."""
    return round(2 * rule("licon.11") + rule("licon.1"), 3)


def stack_geometry(w: float, ls, sd: str, inner: float = 0.0) -> MosGeometry:
    """Geometry of gates of lengths `ls` sharing one diffusion of height w, regions as `sd`.

    inner 0 draws contacted inner regions at their least width; a larger value (on the
    manufacturing grid) widens every contacted inner region to it.
    """
    ls = tuple(float(l) for l in ls)
    if len(sd) < 2 or set(sd) - {"c", "u"}:
        raise ValueError(f"sd must be 'c'/'u' per region, at least two: {sd!r}")
    if len(ls) != len(sd) - 1:
        raise ValueError(f"{len(sd)} regions need {len(sd) - 1} gate lengths, not {len(ls)}")
    if w < T.W_MIN - 1e-9:
        raise ValueError(f"W {w} below {T.W_MIN}, the least width the models have a bin for")
    short = [l for l in ls if l < rule("poly.1a") - 1e-9]
    if short:
        raise ValueError(f"L {short[0]} below poly.1a")
    if inner and inner < inner_contacted_min() - 1e-9:
        raise ValueError(f"inner contacted region {inner} narrower than 2 licon.11 + licon.1 "
                         f"({inner_contacted_min()})")
    off_grid = [v for v in (w, inner, *ls) if abs(v / GRID - round(v / GRID)) > 1e-6]
    if off_grid:
        raise ValueError(f"{off_grid[0]} is off the {GRID} um manufacturing grid")
    lic = rule("licon.1")
    x = 0.0
    gates, regions = [], []
    last = len(sd) - 1
    for i, kind in enumerate(sd):
        outer = i in (0, last)
        if kind == "c":
            width = (rule("licon.5a") + lic + rule("licon.11")) if outer else max(inner, inner_contacted_min())
            width = max(width, rule("poly.7")) if outer else width
        else:
            width = rule("poly.7") if outer else rule("poly.2")
        regions.append((round(x, 3), round(x + width, 3), kind == "c"))
        x += width
        if i < last:
            gates.append(round(x, 3))
            x += ls[i]
    contact_y = tuple(cut_positions(w, lic, rule("licon.2"), rule("licon.5c"))) if "c" in sd else ()
    return MosGeometry(w, ls, sd, round(x, 3), tuple(gates), tuple(regions), contact_y)


def mos_geometry(w: float, l: float, sd: str) -> MosGeometry:
    """Geometry of len(sd) - 1 gates of one length L."""
    return stack_geometry(w, (l,) * (len(sd) - 1), sd)


def draw_mos(cell: db.Cell, kind: str, w: float, l: float, sd: str, x: float = 0, y: float = 0,
             implant: bool = True, vt: str = "std") -> MosGeometry:
    """Draw one device into `cell` with its diffusion's lower left at (x, y); returns its geometry.

    kind is 'n' (nfet_01v8: nsdm) or 'p' (pfet_01v8: psdm and nwell; with vt 'hvt',
    pfet_01v8_hvt: hvtp too). implant False leaves implants, well and hvtp to the cell's frame.
    """
    return draw_stack(cell, kind, w, (l,) * (len(sd) - 1), sd, x, y, implant, vt)


def draw_stack(cell: db.Cell, kind: str, w: float, ls, sd: str, x: float = 0, y: float = 0,
               implant: bool = True, vt: str = "std", inner: float = 0.0) -> MosGeometry:
    """draw_mos with a length for each gate and, optionally, wider contacted inner regions."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if vt not in ("std", "hvt") or (vt == "hvt" and kind != "p"):
        raise ValueError(f"vt must be 'std', or 'hvt' for a pfet, not {vt!r} for kind {kind!r}")
    g = stack_geometry(w, ls, sd, inner)
    box(cell, "diff", x, y, x + g.width, y + w)
    endcap = rule("poly.8")
    for gx, l in zip(g.gates, g.ls):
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


def lengths(text: str) -> tuple:
    """Gate lengths from a PCell string parameter, "0.15,1.5"."""
    try:
        return tuple(float(v) for v in text.split(","))
    except ValueError:
        raise ValueError(f"gate lengths must be numbers separated by commas, not {text!r}") from None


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


class Stack(db.PCellDeclarationHelper):
    """PCell: gates of their own lengths in series on one diffusion. Bare ('u') regions are series
    nodes with no contact; contacted inner regions (precharged nodes, shared drains) may be widened
    so that the gates' poly contacts keep poly.2 between them."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "width (um)", default=0.84)
        self.param("ls", self.TypeString, "gate lengths (um), comma separated", default="0.15,0.15")
        self.param("sd", self.TypeString, "source/drain regions: c contacted, u bare", default="cuc")
        self.param("inner", self.TypeDouble, "contacted inner region width (um), 0 for the rules'",
                   default=0.0)
        self.param("implant", self.TypeBoolean, "draw implant (and nwell, hvtp)", default=True)
        self.param("vt", self.TypeString, "std, or hvt for a pfet", default="std")

    def display_text_impl(self):
        return f"{self.kind} stack W={self.w} L={self.ls} {self.sd}"

    @record
    def produce_impl(self):
        draw_stack(self.cell, self.kind, self.w, lengths(self.ls), self.sd, implant=self.implant,
                   vt=self.vt, inner=self.inner)


class Keeper(db.PCellDeclarationHelper):
    """PCell: a dynamic node's keeper, one long gate of the template's keeper role (pfet_01v8_hvt)
    with both ends contacted."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "width (um)", default=T.KEEPER_W)
        self.param("l", self.TypeDouble, "length (um)", default=T.KEEPER_L)
        self.param("implant", self.TypeBoolean, "draw implant, nwell and hvtp", default=True)

    def display_text_impl(self):
        return f"keeper W={self.w} L={self.l}"

    @record
    def produce_impl(self):
        kind, vt = kind_and_vt(T.DEVICE_ROLES["keeper"])
        draw_stack(self.cell, kind, self.w, (self.l,), "cc", implant=self.implant, vt=vt)


# ---- rows of devices of their own widths on one diffusion ----

@dataclass(frozen=True)
class RowGeometry:
    gates: tuple                       # (x0, y0, x1, y1) of each channel, left to right
    regions: tuple                     # (x0, x1) of each source/drain region
    diffusion: tuple                   # rectangles whose union is the row's diffusion
    cuts: tuple                        # licon centres (x, y) of each region
    li: tuple                          # li1 box (x0, y0, x1, y1) over each region's cuts, or None

    def contact_x(self, i: int) -> float:
        if not self.cuts[i]:
            raise ValueError(f"region {i} has no cut")
        return self.cuts[i][0][0]


def _spans_union(a, b):
    if a[0] > b[1] + 1e-9 or b[0] > a[1] + 1e-9:
        raise ValueError(f"neighbouring gates {a} and {b} share no diffusion height")
    return min(a[0], b[0]), max(a[1], b[1])


def _covers(span, y0, y1):
    return span[0] <= y0 + 1e-9 and y1 <= span[1] + 1e-9


def row_geometry(ls, ws, ys, contacts, widths=()) -> RowGeometry:
    """Gates of lengths ls and widths ws (each channel from ys up) in a row on one diffusion.

    contacts names each region: 'c' cuts over its height, 't<n>' or 'b<n>' n cuts from its top or
    bottom, 'y<centre>' one cut centred there, 'u' bare. Where two neighbouring gates differ in height, the taller part of the region
    between them keeps poly.4 from the shorter gate's poly, so the region widens to keep poly.7 past
    the taller gate; widths may widen any region further (0 keeps the rule's).
    """
    ls, ws, ys = tuple(ls), tuple(ws), tuple(ys)
    n = len(ls)
    if not (n == len(ws) == len(ys)) or n < 1:
        raise ValueError("a row needs one length, width and bottom for each gate")
    if len(contacts) != n + 1:
        raise ValueError(f"{n} gates need {n + 1} regions, not {len(contacts)}")
    widths = tuple(widths) or (0.0,) * (n + 1)
    if len(widths) != n + 1:
        raise ValueError(f"{n} gates need {n + 1} region widths, not {len(widths)}")
    for v in (*ls, *ws, *ys, *widths):
        if abs(v / GRID - round(v / GRID)) > 1e-6:
            raise ValueError(f"{v} is off the {GRID} um manufacturing grid")
    if any(w < T.W_MIN - 1e-9 for w in ws):
        raise ValueError(f"W below {T.W_MIN}, the least width the models have a bin for")
    if any(l < rule("poly.1a") - 1e-9 for l in ls):
        raise ValueError("L below poly.1a")
    spans = [(round(y, 3), round(y + w, 3)) for y, w in zip(ys, ws)]
    setback, lic, half = rule("poly.4"), rule("licon.1"), rule("licon.1") / 2

    def parse(token):
        if token in ("c", "u"):
            return token, 0
        if token[:1] in ("t", "b") and token[1:].isdigit() and int(token[1:]) > 0:
            return token[0], int(token[1:])
        if token[:1] == "y":
            try:
                centre = float(token[1:])
            except ValueError:
                centre = math.nan
            if math.isfinite(centre):
                if abs(centre / GRID - round(centre / GRID)) > 1e-6:
                    raise ValueError(f"cut centre {centre} is off the {GRID} um manufacturing grid")
                return "y", centre
        raise ValueError(f"region contacts are 'c', 'u', 't<n>', 'b<n>' or 'y<centre>', "
                         f"not {token!r}")

    kinds = [parse(t) for t in contacts]
    x, gates, regions, shapes, cuts, lis = 0.0, [], [], [], [], []
    for i, (kind, count) in enumerate(kinds):
        left = spans[i - 1] if i > 0 else None
        right = spans[i] if i < n else None
        span = _spans_union(left, right) if left and right else (left or right)
        uneven = bool(left and right and left != right)
        outer = not (left and right)
        if kind == "u":
            if uneven:
                raise ValueError(f"bare region {i} lies between gates of different heights")
            width = rule("poly.7") if outer else rule("poly.2")
        else:
            width = (rule("licon.5a") + lic + rule("licon.11")) if outer else inner_contacted_min()
            width = max(width, rule("poly.7"))
            if uneven:
                width = max(width, rule("poly.7") + setback)
        width = round(max(width, widths[i]), 3)
        x0, x1 = round(x, 3), round(x + width, 3)
        regions.append((x0, x1))

        # the region's diffusion, band by band between its gates' heights
        cuts_y = sorted({*span, *(left or ()), *(right or ())})
        bands = []
        for y0, y1 in zip(cuts_y, cuts_y[1:]):
            lo = x0 if (left is None or _covers(left, y0, y1)) else x0 + setback
            hi = x1 if (right is None or _covers(right, y0, y1)) else x1 - setback
            bands.append((y0, y1, round(lo, 3), round(hi, 3)))
            shapes.append((round(lo, 3), y0, round(hi, 3), y1))

        # cuts, each licon.5c inside the region's height and licon.11 from a gate
        where = []
        if kind != "u":
            ys_all = cut_positions(span[1] - span[0], lic, rule("licon.2"), rule("licon.5c"))
            ys_all = [round(span[0] + v, 3) for v in ys_all]
            if kind == "y":
                if not (span[0] + rule("licon.5c") + half - 1e-9 <= count
                        <= span[1] - rule("licon.5c") - half + 1e-9):
                    raise ValueError(f"region {i}: a cut at {count} is not licon.5c inside")
                ys_all = [round(count, 3)]
            elif count:
                if count > len(ys_all):
                    raise ValueError(f"region {i}: {count} cuts asked, {len(ys_all)} fit")
                step = lic + rule("licon.2")
                if kind == "t":
                    top = round(span[1] - rule("licon.5c") - half, 3)
                    ys_all = [round(top - k * step, 3) for k in range(count)][::-1]
                else:
                    bottom = round(span[0] + rule("licon.5c") + half, 3)
                    ys_all = [round(bottom + k * step, 3) for k in range(count)]
            # a band whose edge lies within licon.5a of a cut bounds it as well
            lo_x, hi_x, reach = x0, x1, half + rule("licon.5a")
            for y0, y1, lo, hi in bands:
                if y1 <= ys_all[0] - reach + 1e-9 or y0 >= ys_all[-1] + reach - 1e-9:
                    continue
                lo_x = max(lo_x, lo + (rule("licon.11") if lo == x0 and left else
                                       rule("licon.5a")))
                hi_x = min(hi_x, hi - (rule("licon.11") if hi == x1 and right else
                                       rule("licon.5a")))
            if hi_x - lo_x < lic - 1e-9:
                raise ValueError(f"region {i}: no room for a licon between x {lo_x} and {hi_x}")
            if outer and left is None:          # the outer end: cut as far out as licon.5a allows
                cx = lo_x + half
            elif outer:
                cx = hi_x - half
            else:
                cx = (lo_x + hi_x) / 2
            cx = round(round(cx / GRID) * GRID, 3)
            if cx - half < lo_x - 1e-9 or cx + half > hi_x + 1e-9:
                cx = round(cx - GRID if cx + half > hi_x + 1e-9 else cx + GRID, 3)
            where = [(cx, y) for y in ys_all]
            e = rule("li.5")
            lis.append((round(cx - half, 3), round(ys_all[0] - half - e, 3),
                        round(cx + half, 3), round(ys_all[-1] + half + e, 3)))
        else:
            lis.append(None)
        cuts.append(tuple(where))
        x = x1
        if i < n:
            gates.append((round(x, 3), spans[i][0], round(x + ls[i], 3), spans[i][1]))
            shapes.append(gates[-1])
            x += ls[i]
    return RowGeometry(tuple(gates), tuple(regions), tuple(shapes), tuple(cuts), tuple(lis))


def draw_row(cell: db.Cell, kind: str, ls, ws, ys, contacts, widths=(), x: float = 0,
             y: float = 0, implant: bool = True, vt: str = "std") -> RowGeometry:
    """Draw a row (row_geometry) into `cell` with its origin at (x, y)."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if vt not in ("std", "hvt") or (vt == "hvt" and kind != "p"):
        raise ValueError(f"vt must be 'std', or 'hvt' for a pfet, not {vt!r} for kind {kind!r}")
    g = row_geometry(ls, ws, ys, contacts, widths)
    for x0, y0, x1, y1 in g.diffusion:
        box(cell, "diff", x + x0, y + y0, x + x1, y + y1)
    endcap, half = rule("poly.8"), rule("licon.1") / 2
    for x0, y0, x1, y1 in g.gates:
        box(cell, "poly", x + x0, y + y0 - endcap, x + x1, y + y1 + endcap)
    for where, li in zip(g.cuts, g.li):
        for cx, cy in where:
            box(cell, "licon1", x + cx - half, y + cy - half, x + cx + half, y + cy + half)
        if li:
            box(cell, "li1", x + li[0], y + li[1], x + li[2], y + li[3])
    if implant:
        bb = db.Region([db.Box(nm(x + a), nm(y + b), nm(x + c), nm(y + d))
                        for a, b, c, d in g.diffusion]).bbox()
        e = rule("nsd.5a")
        x0, y0, x1, y1 = bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000
        box(cell, "nsdm" if kind == "n" else "psdm", x0 - e, y0 - e, x1 + e, y1 + e)
        if kind == "p":
            e = rule("difftap.8")
            box(cell, "nwell", x0 - e, y0 - e, x1 + e, y1 + e)
        if vt == "hvt":
            e = rule("hvtp.3")
            box(cell, "hvtp", x0 - e, y0 - e, x1 + e, y1 + e)
    return g


def numbers(text: str, what: str) -> tuple:
    try:
        return tuple(float(v) for v in text.split(",")) if text else ()
    except ValueError:
        raise ValueError(f"{what} must be numbers separated by commas, not {text!r}") from None


class Row(db.PCellDeclarationHelper):
    """PCell: gates of their own lengths and widths in a row on one diffusion, each region
    contacted over its height, by a few cuts from its top or bottom, or bare."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("ls", self.TypeString, "gate lengths (um)", default="0.15,0.15")
        self.param("ws", self.TypeString, "gate widths (um)", default="0.42,0.84")
        self.param("ys", self.TypeString, "bottom of each channel (um)", default="0.42,0")
        self.param("contacts", self.TypeString, "regions: c, u, t<n>, b<n>", default="c,c,c")
        self.param("widths", self.TypeString, "least region widths (um), 0 for the rule's",
                   default="")
        self.param("implant", self.TypeBoolean, "draw implant (and nwell, hvtp)", default=True)
        self.param("vt", self.TypeString, "std, or hvt for a pfet", default="std")

    def display_text_impl(self):
        return f"{self.kind} row L={self.ls} W={self.ws}"

    @record
    def produce_impl(self):
        draw_row(self.cell, self.kind, numbers(self.ls, "gate lengths"),
                 numbers(self.ws, "gate widths"), numbers(self.ys, "channel bottoms"),
                 self.contacts.split(","), numbers(self.widths, "region widths"),
                 implant=self.implant, vt=self.vt)
