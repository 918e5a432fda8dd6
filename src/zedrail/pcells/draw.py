"""Small drawing helpers shared by the PCells and the cell generators (um in, nm in the database)."""

import klayout.db as db

from zedrail.tech import LAYERS, nm


def layer(layout: db.Layout, name: str) -> int:
    """Layer index of a kit layer by its name in zedrail.tech.LAYERS."""
    ln, dt = LAYERS[name]
    return layout.layer(ln, dt)


def box(cell: db.Cell, name: str, x0: float, y0: float, x1: float, y1: float) -> db.Box:
    """Draw a rectangle on a kit layer; zero or negative size is a drawing error."""
    b = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    if b.width() <= 0 or b.height() <= 0:
        raise ValueError(f"empty {name} box {x0},{y0},{x1},{y1}")
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def label(cell: db.Cell, name: str, text: str, x: float, y: float) -> None:
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cut_positions(span: float, cut: float, space: float, end: float) -> list[float]:
    """Centres of as many cuts as fit in `span`, each `end` from the span's ends, centred.

    Positions are relative to the span's start and lie on the 5 nm grid where the span allows.
    """
    room = span - 2 * end
    n = int((room + space + 1e-9) // (cut + space))
    if n < 1:
        raise ValueError(f"no {cut} um cut fits in {span} um with {end} um ends")
    used = n * cut + (n - 1) * space
    slack = int((room - used) / 2 / 0.005 + 1e-6) * 0.005   # floored to the grid: ends stay >= end
    first = round(end + slack + cut / 2, 3)
    return [round(first + i * (cut + space), 3) for i in range(n)]
