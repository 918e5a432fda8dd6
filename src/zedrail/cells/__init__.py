"""Cell generators by name, and the flat GDS writer (`zedrail gds`)."""

from importlib import import_module
from pathlib import Path

import klayout.db as db

from zedrail import library
from zedrail.cells.frame import check_frame, outline
from zedrail.tech import DBU

# every described cell, drawn by draw_<family> of zedrail.cells.<family>
GENERATORS = {name: getattr(import_module(f"zedrail.cells.{c.family}"), f"draw_{c.family}")
              for name, c in library.CELLS.items()}

# drawn, but no Liberty or Verilog delays yet, so liberty, verilog and the test block skip them
AWAITING_TIMING_VIEWS = ("dr_xor2_1",)

# Liberty function of each output; physical cells (tap, fill) have none and no arcs.
FUNCTIONS = {name: dict(c.functions) for name, c in library.CELLS.items()}


def draw(name: str) -> db.Layout:
    """A layout holding the flat cell `name` as its only top cell, as its generator draws it."""
    if name not in GENERATORS:
        raise KeyError(f"no cell {name!r}; cells: {', '.join(sorted(GENERATORS))}")
    layout = db.Layout()
    layout.dbu = DBU
    cell = GENERATORS[name](layout, name)
    cell.flatten(True)
    # drop the PCell variants that flattening left behind, so the GDS holds one cell
    for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other.cell_index())
    return layout


def build(name: str) -> db.Layout:
    """draw(name), refused when its frame breaks the template (check_frame)."""
    layout = draw(name)
    errs = check_frame(layout.cell(name))
    if errs:
        raise ValueError("; ".join(errs))
    return layout


def write_gds(name: str, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    build(name).write(str(path))
    return path


def outline_area(name: str) -> float:
    """Area of the cell's prBoundary outline, um2: the LEF SIZE and the Liberty area."""
    layout = draw(name)                  # held: a cell's box needs its layout alive
    box = outline(layout.top_cell())
    if box.empty():
        raise ValueError(f"{name} has no prBoundary outline")
    return round(box.width() * box.height() * DBU * DBU, 6)
