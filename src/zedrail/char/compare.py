"""Our cell beside the kit's at one grid entry: a short Markdown table for doc/.

Three columns: our Liberty, the kit's own Liberty, and the kit cell characterised by this
characteriser on its `signoff extract` netlist (same models, thresholds and definitions as ours,
so that column and ours differ only by the cells). Figures at template.VERILOG_DELAY_ENTRY.
"""

from pathlib import Path

import numpy as np

from zedrail import template as T
from zedrail.char import kitlib as K
from zedrail.char import libwrite as W
from zedrail.char.kitlib import plain

ROWS = [("cell_rise", "timing", "A->Y rise delay, ps", 1000),
        ("cell_fall", "timing", "A->Y fall delay, ps", 1000),
        ("rise_transition", "timing", "Y rise slew (20-80%), ps", 1000),
        ("fall_transition", "timing", "Y fall slew (20-80%), ps", 1000)]


def _cell(lib, name):
    found = [c for c in lib.get_groups("cell") if plain(c.args[0]) == name]
    if not found:
        raise ValueError(f"no cell {name} in the library")
    return found[0]


def figures(cell) -> dict[str, float]:
    i, j = T.VERILOG_DELAY_ENTRY
    out = {"area, um2": float(cell["area"])}
    for p in cell.get_groups("pin"):
        if plain(p.get("direction")) == "input":
            out["A capacitance (rise, fall mean), fF"] = float(p["capacitance"]) * 1000
        for tg in p.get_groups("timing"):
            for key, _, label, scale in ROWS:
                g = tg.get_group(key)
                out[label] = float(g.get_array("values")[i, j]) * scale
                out["_at"] = (float(g.get_array("index_1").ravel()[i]),
                              float(g.get_array("index_2").ravel()[j]))
    out["leakage, mean of states, pW"] = float(cell["cell_leakage_power"]) * 1000
    return out


def table(ours: str, kit: str, ours_lib: Path, kit_by_us_lib: Path, corner: str) -> str:
    a = figures(_cell(W.read(ours_lib), ours))
    b = figures(K.kit_cell(corner, kit))
    c = figures(_cell(W.read(kit_by_us_lib), kit))
    i, j = T.VERILOG_DELAY_ENTRY
    slew, load = a["_at"]
    if not (np.isclose(b["_at"], a["_at"]).all() and np.isclose(c["_at"], a["_at"]).all()):
        raise ValueError("the three tables are not on the same grid entry")
    lines = [f"| {corner}, entry [{i}][{j}]: slew {slew * 1000:.1f} ps, load {load * 1000:.2f} fF "
             f"| {ours} (ours) | {kit} (kit Liberty) | {kit} (our characteriser) |",
             "|---|---|---|---|"]
    for k in a:
        if k.startswith("_"):
            continue
        lines.append(f"| {k} | {a[k]:.4g} | {b[k]:.4g} | {c[k]:.4g} |")
    return "\n".join(lines) + "\n"
