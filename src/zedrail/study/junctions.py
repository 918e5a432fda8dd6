"""Source and drain junctions (AD, AS, PD, PS) of a schematic device, from the PCells' regions.

A device terminal sits on one of three regions of zedrail.pcells.mos: an outer contacted region
("oc"), half of an inner contacted region shared with the next gate ("ic"), or half of an inner
bare region between two gates of a series stack ("ib"). The models' permod = 1 takes PS and PD
as the whole perimeter and subtracts the gate edge itself (BSIM4: Pseff = PS - Weff), as Magic's
extraction writes them; so an outer region counts its sides, its end and its gate edge, and a
shared region its sides and both gate edges, split with the neighbour.
"""

from zedrail.pcells.mos import mos_geometry

KINDS = ("oc", "ic", "ib")


def region_widths() -> dict[str, float]:
    """Width in x of each region kind, um, as Mos draws it."""
    outer = mos_geometry(1.0, 0.15, "cc").regions[0]
    inner_c = mos_geometry(1.0, 0.15, "ccc").regions[1]
    inner_b = mos_geometry(1.0, 0.15, "cuc").regions[1]
    return {"oc": outer[1] - outer[0], "ic": inner_c[1] - inner_c[0],
            "ib": inner_b[1] - inner_b[0]}


def junction(w: float, kind: str) -> tuple[float, float]:
    """(area um2, perimeter um) that one device takes of a region of `kind`, for width w."""
    if kind not in KINDS:
        raise ValueError(f"region kind {kind!r} is none of {', '.join(KINDS)}")
    x = region_widths()[kind]
    if kind == "oc":
        return round(w * x, 6), round(2 * (x + w), 6)
    return round(w * x / 2, 6), round(x + w, 6)


def matches(w: float, area: float, perimeter: float, tol: float = 1e-4) -> str | None:
    """The region kind whose junction (area, perimeter) for width w is the one given, or None."""
    for kind in KINDS:
        a, p = junction(w, kind)
        if abs(a - area) <= tol and abs(p - perimeter) <= tol:
            return kind
    return None
