"""Cell generators by name, their Liberty functions and outline areas, and the flat GDS writer
(`zedrail gds`)."""

from pathlib import Path

import klayout.db as db

from zedrail.cells.dr_and2 import FUNCTIONS as DR_AND2_FUNCTIONS
from zedrail.cells.dr_and2 import draw_dr_and2
from zedrail.cells.fill import draw_fill
from zedrail.cells.frame import check_frame, outline
from zedrail.cells.inv import FUNCTIONS as INV_FUNCTIONS
from zedrail.cells.inv import draw_inv
from zedrail.cells.tap import draw_tap
from zedrail.tech import DBU

GENERATORS = {
    "inv_1": draw_inv,
    "tap_1": draw_tap,
    "fill_1": draw_fill,
    "dr_and2_1": draw_dr_and2,
}

# drawn, but no Liberty or Verilog delays yet, so liberty, verilog and the test block skip them
AWAITING_TIMING_VIEWS = ()

# Liberty function of each output; physical cells (tap, fill) have none and no arcs.
FUNCTIONS = {**INV_FUNCTIONS, **DR_AND2_FUNCTIONS, "tap_1": {}, "fill_1": {}}

# kit cell of the same function and drive that each logic cell is compared with (make compare)
KIT_TWINS = {"inv_1": "sky130_fd_sc_hd__inv_1", "dr_and2_1": "sky130_fd_sc_hd__and2_1"}


def kit_twin(name: str) -> str:
    if name not in KIT_TWINS:
        raise ValueError(f"{name} has no kit cell to be compared with (zedrail.cells.KIT_TWINS)")
    return KIT_TWINS[name]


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
