"""Pin access on the li1 track grid in placed coordinates.

A pin lands at a crossing of the kit's li1 tracks where, after the cell is placed on a site and
oriented as the row wants, its li1 holds a whole mcon square and the router's met1 pad over that
mcon keeps m1.2 from the cell's met1 and from the other pins' landings. A pin needs landings on
two met1 tracks. Rows start on the grid (the platform keeps the core origin on whole sites and
rows), so placed coordinates are the cell's x + site * SITE_WIDTH and y + row * HEIGHT.
"""

import os
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

from zedrail import library
from zedrail import template as T
from zedrail.cells.frame import outline
from zedrail.pcells.draw import layer
from zedrail.tech import rule
from zedrail.views.lef import labelled_shapes, rectangles

ORIENTS = ("R0", "MX", "MY", "R180")   # DEF N, FS, FN, S
# A pin reached on one met1 track only is lost as soon as a neighbour's wire takes that track.
TRACKS_NEEDED = 2
LI1_MET1_VIA = "L1M1_PR"               # the kit's li1 to met1 via in its tech LEF
TECH_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"   # under $FLOW_HOME, as the platform reads it


class PinAccessError(ValueError):
    pass


def _nm(v: float) -> int:
    return int(round(v * 1000))


def placement(width: float, site: int = 0, row: int = 0, orient: str = "R0") -> db.Trans:
    """Cell to placed coordinates (nm) of a cell `width` um wide."""
    if orient not in ORIENTS:
        raise ValueError(f"orientation must be one of {ORIENTS}, not {orient!r}")
    w, h = _nm(width), _nm(T.HEIGHT)
    ox, oy = _nm(site * T.SITE_WIDTH), _nm(row * T.HEIGHT)
    return {"R0": db.Trans(db.Trans.R0, ox, oy),
            "MX": db.Trans(db.Trans.M0, ox, oy + h),          # flipped top-bottom
            "MY": db.Trans(db.Trans.M90, ox + w, oy),         # flipped left-right
            "R180": db.Trans(db.Trans.R180, ox + w, oy + h)}[orient]


def placed(rects_um, width: float, site: int, row: int, orient: str) -> db.Region:
    """The pin's rectangles (cell um) as a Region in placed database units (nm)."""
    trans = placement(width, site, row, orient)
    reg = db.Region()
    for x0, y0, x1, y1 in rects_um:
        reg.insert(db.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)).transformed(trans))
    return reg.merged()


def crossings(reg: db.Region) -> list[tuple[int, int]]:
    """Crossings (x, y) in nm whose mcon square lies wholly inside the region."""
    if reg.is_empty():
        return []
    bb = reg.bbox()
    half = _nm(T.PIN_MCON / 2)
    dx, dy, x0, y0 = _nm(T.PIN_DX), _nm(T.PIN_DY), _nm(T.PIN_X0), _nm(T.PIN_Y0)
    out = []
    i = max(0, (bb.left - x0) // dx - 1)
    while x0 + i * dx - half <= bb.right:
        j = max(0, (bb.bottom - y0) // dy - 1)
        while y0 + j * dy - half <= bb.top:
            cx, cy = x0 + i * dx, y0 + j * dy
            square = db.Region(db.Box(cx - half, cy - half, cx + half, cy + half))
            if (square - reg).is_empty():
                out.append((cx, cy))
            j += 1
        i += 1
    return out


def access_points(rects_um, width: float, site: int = 0, row: int = 0, orient: str = "R0"):
    """Crossings (x, y) in placed um whose mcon square lies wholly inside the placed pin."""
    reg = placed(rects_um, width, site, row, orient)
    return [(x / 1000, y / 1000) for x, y in crossings(reg)]


# ---- landings: an mcon on a crossing and the router's met1 pad over it ------------------------

def tech_lef(flow_home: str | None = None) -> Path:
    """The kit's tech LEF that the platform reads from $FLOW_HOME's sky130hd platform."""
    home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set: the kit's tech LEF lies in its sky130hd platform")
    path = Path(home) / TECH_LEF
    if not path.is_file():
        raise PinAccessError(f"no tech LEF {path}")
    return path


@cache
def li1_met1_pads(tlef: Path | None = None) -> tuple[db.Box, ...]:
    """The met1 pads (nm, centred on the crossing) that the router may drop on an mcon: the
    L1M1_PR via's own and the same turned by 90 degrees.

    The tech LEF defines the turned pad too (L1M1_PR_R and L1M1_PR_M, also DEFAULT), and the
    detailed router's pin access tries each default via of the cut layer and keeps the first one
    that is clean, so a crossing is reached when either pad fits. The square L1M1_PR_C pad covers
    both, so it is clean only where they are and adds no landing.
    """
    tlef = tlef or tech_lef()
    text = Path(tlef).read_text()
    via = re.search(rf"^VIA {LI1_MET1_VIA}(?: DEFAULT)? *\n(.*?)^END {LI1_MET1_VIA} *$", text,
                    re.S | re.M)
    if not via:
        raise PinAccessError(f"{tlef}: no VIA {LI1_MET1_VIA}")
    rects = {}
    for name, body in re.findall(r"^\s*LAYER (\S+) ;\n((?:\s*RECT [^;\n]* ;\n)+)", via[1], re.M):
        found = re.findall(r"RECT (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ;", body)
        if len(found) != 1 or name in rects:
            raise PinAccessError(f"{tlef}: VIA {LI1_MET1_VIA} has not one RECT on {name}")
        rects[name] = db.Box(*(_nm(float(v)) for v in found[0]))
    if set(rects) != {"li1", "mcon", "met1"}:
        raise PinAccessError(f"{tlef}: VIA {LI1_MET1_VIA} has layers {', '.join(rects) or 'none'}, "
                             "not li1, mcon and met1")
    half = _nm(T.PIN_MCON / 2)
    if rects["mcon"] != db.Box(-half, -half, half, half):
        raise PinAccessError(f"{tlef}: VIA {LI1_MET1_VIA}'s mcon {rects['mcon']} is not the "
                             f"{T.PIN_MCON} um square of ct.1 centred on the via")
    pad = rects["met1"]
    if not pad.contains(db.Point(0, 0)):
        raise PinAccessError(f"{tlef}: VIA {LI1_MET1_VIA}'s met1 {pad} does not cover its cut")
    turned = db.Box(-pad.top, pad.left, -pad.bottom, pad.right)
    return (pad,) if turned == pad else (pad, turned)


def apart(a: db.Box, b: db.Box, space: int) -> bool:
    """True when a and b keep `space` (nm) apart, corner to corner measured straight."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy >= space * space


@dataclass(frozen=True)
class PinLandings:
    pin: str
    crossings: tuple      # (x, y) placed um whose mcon square lies inside the pin's li1
    landings: tuple       # those counted: a pad fits there (x, y)

    @property
    def tracks(self) -> tuple:
        """The met1 tracks (y, um) of the counted landings."""
        return tuple(sorted({y for _, y in self.landings}))

    @property
    def passes(self) -> bool:
        return len(self.tracks) >= TRACKS_NEEDED


def signal_pins(name: str) -> list[str]:
    """The cell's ports other than supplies, from its description in zedrail.library."""
    return [p for p in library.cell(name).ports if p not in library.SUPPLY_PORTS]


def pin_landings(layout: db.Layout, name: str, site: int = 0, row: int = 0, orient: str = "R0",
                 signals=None, pads=None) -> dict[str, PinLandings]:
    """Each signal pin's landings in the built cell `name`, placed and oriented.

    A crossing counts for a pin when its mcon square lies inside the pin's li1, is one of the
    cell's own mcons or keeps ct.2 from them, and one of the pads keeps m1.2 from the cell's own
    met1 and from every candidate landing of another pin.
    signals: the pins (default: the library's ports of `name` but the supplies); each needs a
    label on the pin's li1. pads: met1 pads in nm (default: li1_met1_pads()).
    """
    signals = signal_pins(name) if signals is None else list(signals)
    pads = li1_met1_pads() if pads is None else tuple(pads)
    top = layout.cell(name)
    if top is None:
        raise PinAccessError(f"the layout holds no cell {name}")
    box = outline(top)
    if box.empty():
        raise PinAccessError(f"{name} has no prBoundary outline")
    li1, _ = labelled_shapes(top, "li1.label", "li1")
    unlabelled = [p for p in signals if p not in li1]
    if unlabelled:
        raise PinAccessError(f"{name}: no li1 label for pin {', '.join(unlabelled)}")
    trans = placement(box.width() * layout.dbu, site, row, orient)
    met1 = db.Region(top.begin_shapes_rec(layer(layout, "met1"))).merged().transformed(trans)
    mcons = [b.bbox() for b in db.Region(top.begin_shapes_rec(layer(layout, "mcon")))
             .transformed(trans).each()]
    cut_space, half = _nm(rule("ct.2")), _nm(T.PIN_MCON / 2)
    own_met1, _ = labelled_shapes(top, "met1.label", "met1")
    space = _nm(rule("m1.2"))

    # candidates: mcon inside the pin's li1, pad clear of the cell's met1
    # A pad that touches the pin's own met1 joins it, so that metal is no obstacle there; every
    # other met1 of the cell (rails, inner nodes, other pins) must keep m1.2.
    found, candidates = {}, {}
    for pin in signals:
        points = crossings(li1[pin].transformed(trans))
        own = own_met1.get(pin, db.Region()).transformed(trans)
        others = rectangles(met1 - own)
        own_parts = [(db.Region(poly), rectangles(db.Region(poly))) for poly in own.each_merged()]
        found[pin] = points
        candidates[pin] = []
        for x, y in points:
            # the router's mcon is the cell's own there, or keeps ct.2 from every mcon of the cell
            cut = db.Box(x - half, y - half, x + half, y + half)
            if not all(m == cut or apart(cut, m, cut_space) for m in mcons):
                continue
            for pad in pads:
                placed_pad = pad.moved(x, y)
                apart_from_own = [boxes for part, boxes in own_parts
                                  if part.interacting(db.Region(placed_pad)).is_empty()]
                near = others + [b for boxes in apart_from_own for b in boxes]
                if all(apart(placed_pad, b, space) for b in near):
                    candidates[pin].append(((x, y), placed_pad))

    # landings: candidates clear of every other pin's candidates
    # This is the strict reading: a pad that would clash with any candidate landing of another
    # pin is counted for neither pin, even where the other pin could land elsewhere.
    result = {}
    for pin in signals:
        rivals = [p for other in signals if other != pin for _, p in candidates[other]]
        kept = sorted({point for point, p in candidates[pin]
                       if all(apart(p, r, space) for r in rivals)})
        result[pin] = PinLandings(pin, tuple((x / 1000, y / 1000) for x, y in found[pin]),
                                  tuple((x / 1000, y / 1000) for x, y in kept))
    return result


def failing(found: dict[str, PinLandings]) -> list[str]:
    return [pin for pin, access in found.items() if not access.passes]


def table(name: str, found: dict[str, PinLandings]) -> str:
    """A short text table of one cell's pins: crossings, landings, tracks and the verdict."""
    if not found:
        return f"{name}: no signal pins\n"
    lines = [f"{name}", f"  {'pin':<6} {'crossings':>9} {'landings':>8} {'tracks':>6}  verdict"]
    for pin, access in found.items():
        lines.append(f"  {pin:<6} {len(access.crossings):>9} {len(access.landings):>8} "
                     f"{len(access.tracks):>6}  {'pass' if access.passes else 'FAIL'}")
    return "\n".join(lines) + "\n"
