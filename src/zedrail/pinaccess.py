"""Pin access on the li1 track grid in placed coordinates (design review DR-5).

A pin is reachable when, after the cell is placed on a site and oriented as the row wants, its
li1 holds a whole mcon square centred on a crossing of the kit's li1 tracks. Rows start on the
grid (the platform keeps the core origin on whole sites and rows), so placed coordinates are the
cell's x + site * SITE_WIDTH and y + row * HEIGHT.
"""

import klayout.db as db

from zedrail import template as T

ORIENTS = ("R0", "MX", "MY", "R180")   # DEF N, FS, FN, S


def _nm(v: float) -> int:
    return int(round(v * 1000))


def placed(rects_um, width: float, site: int, row: int, orient: str) -> db.Region:
    """The pin's rectangles (cell um) as a Region in placed database units (nm)."""
    if orient not in ORIENTS:
        raise ValueError(f"orientation must be one of {ORIENTS}, not {orient!r}")
    w, h = _nm(width), _nm(T.HEIGHT)
    mirror_x = orient in ("MY", "R180")     # flipped left-right
    mirror_y = orient in ("MX", "R180")     # flipped top-bottom
    ox, oy = _nm(site * T.SITE_WIDTH), _nm(row * T.HEIGHT)
    reg = db.Region()
    for x0, y0, x1, y1 in rects_um:
        a, b = (w - _nm(x1), w - _nm(x0)) if mirror_x else (_nm(x0), _nm(x1))
        c, d = (h - _nm(y1), h - _nm(y0)) if mirror_y else (_nm(y0), _nm(y1))
        reg.insert(db.Box(ox + a, oy + c, ox + b, oy + d))
    return reg.merged()


def access_points(rects_um, width: float, site: int = 0, row: int = 0, orient: str = "R0"):
    """Crossings (x, y) in placed um whose mcon square lies wholly inside the placed pin."""
    reg = placed(rects_um, width, site, row, orient)
    if reg.is_empty():
        return []
    bb = reg.bbox()
    half = _nm(T.PIN_MCON / 2)
    dx, dy, x0, y0 = _nm(T.PIN_DX), _nm(T.PIN_DY), _nm(T.PIN_X0), _nm(T.PIN_Y0)
    out = []
    i0 = max(0, (bb.left - x0) // dx - 1)
    j0 = max(0, (bb.bottom - y0) // dy - 1)
    i = i0
    while x0 + i * dx - half <= bb.right:
        j = j0
        while y0 + j * dy - half <= bb.top:
            cx, cy = x0 + i * dx, y0 + j * dy
            square = db.Region(db.Box(cx - half, cy - half, cx + half, cy + half))
            if (square - reg).is_empty():
                out.append((cx / 1000, cy / 1000))
            j += 1
        i += 1
    return out
