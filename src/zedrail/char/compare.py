"""Our cells beside the kit's at one grid entry of every corner: Markdown tables for doc/.

Each of our cells stands beside the kit cell of the same function and drive
(sky130_fd_sc_hd__CELL), both characterised here from netlists extracted the same way, with the
same models, thresholds and definitions, so the columns differ only by the cells; the kit's own
Liberty is shown beside them. `signoff extract` gives a kit cell capacitances only, so ours is
extracted likewise for the comparison; a pair extracted differently is refused, since wire
resistance alone moved inv_1's delays by 5 to 8%.
"""

from pathlib import Path

import numpy as np

from zedrail import template as T
from zedrail.char import corners as C
from zedrail.char import kitlib as K
from zedrail.char import libwrite as W
from zedrail.char.kitlib import plain
from zedrail.views.cdl import logical_lines

KIT_PREFIX = "sky130_fd_sc_hd__"
TABLES = [("cell_rise", "rise delay, ps", 1000), ("cell_fall", "fall delay, ps", 1000),
          ("rise_transition", "rise slew (20-80%), ps", 1000),
          ("fall_transition", "fall slew (20-80%), ps", 1000)]
ENERGY = [("rise_power", "rise energy, fJ", 1000), ("fall_power", "fall energy, fJ", 1000)]


def extraction(netlist: Path, cell: str) -> str:
    """"rc" when the cell's .subckt holds a resistor, else "c" (capacitances only)."""
    if not netlist.is_file():
        raise ValueError(f"no netlist {netlist}")
    inside = False
    resistors = capacitors = 0
    for _, line in logical_lines(netlist.read_text(), ValueError):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            resistors += words[0][0] in "rR"
            capacitors += words[0][0] in "cC"
    if not (resistors or capacitors):
        raise ValueError(f"{netlist}: .subckt {cell} holds no parasitic, or is missing")
    return "rc" if resistors else "c"


def same_extraction(ours: Path, ours_cell: str, kit: Path, kit_cell: str) -> str:
    a, b = extraction(ours, ours_cell), extraction(kit, kit_cell)
    if a != b:
        raise ValueError(f"{ours_cell} was extracted with {a!r} and {kit_cell} with {b!r}; "
                         f"compare cells extracted the same way")
    return a


def _cell(lib, name):
    found = [c for c in lib.get_groups("cell") if plain(c.args[0]) == name]
    if not found:
        raise ValueError(f"no cell {name} in the library")
    return found[0]


def figures(cell) -> dict[str, float]:
    """Area, input capacitance, each arc's delays, slews and energies at VERILOG_DELAY_ENTRY, and
    the mean leakage; "_at" holds that entry's slew and load."""
    i, j = T.VERILOG_DELAY_ENTRY
    out = {"area, um2": float(cell["area"])}
    for p in cell.get_groups("pin"):
        name = plain(p.args[0])
        if plain(p.get("direction")) == "input":
            out[f"{name} capacitance (rise, fall mean), fF"] = float(p["capacitance"]) * 1000
        for tg in p.get_groups("timing"):
            arc = f"{plain(tg['related_pin'])}->{name}"
            for key, label, scale in TABLES:
                g = tg.get_group(key)
                out[f"{arc} {label}"] = float(g.get_array("values")[i, j]) * scale
                out["_at"] = (float(g.get_array("index_1").ravel()[i]),
                              float(g.get_array("index_2").ravel()[j]))
        for ip in p.get_groups("internal_power"):
            arc = f"{plain(ip['related_pin'])}->{name}"
            for key, label, scale in ENERGY:
                out[f"{arc} {label}"] = float(ip.get_group(key).get_array("values")[i, j]) * scale
    out["leakage, mean of states, pW"] = float(cell["cell_leakage_power"]) * 1000
    return out


def table(ours: str, lib: Path, corner: str, mode: str) -> str:
    kit = KIT_PREFIX + ours
    a = figures(_cell(W.read(lib), ours))
    b = figures(_cell(W.read(lib), kit))
    c = figures(K.kit_cell(corner, kit))
    i, j = T.VERILOG_DELAY_ENTRY
    slew, load = a["_at"]
    if not (np.isclose(b["_at"], a["_at"]).all() and np.isclose(c["_at"], a["_at"]).all()):
        raise ValueError(f"{corner}: the three tables of {ours} are not on the same grid entry")
    if set(a) != set(b):
        raise ValueError(f"{ours} and {kit} have different figures: {sorted(set(a) ^ set(b))}")
    lines = [f"{ours} and {kit} at {corner}, entry [{i}][{j}] (input slew {slew * 1000:.1f} ps, "
             f"load {load * 1000:.2f} fF); both characterised here from netlists extracted "
             f"with {'capacitances only' if mode == 'c' else 'resistances and capacitances'} "
             f"({mode!r}).", "",
             f"| figure | {ours} (ours) | {kit} (same characteriser) | {kit} (the kit's Liberty) |",
             "|---|---|---|---|"]
    for k in a:
        if not k.startswith("_"):
            kit_lib = f"{c[k]:.4g}" if k in c else "not in it"
            lines.append(f"| {k} | {a[k]:.4g} | {b[k]:.4g} | {kit_lib} |")
    return "\n".join(lines) + "\n"


def tables(cells: list[str], netlists: Path, libs: Path, name: str, run: str) -> str:
    out = [f"Generated by `zedrail compare` ({run}).", ""]
    for ours in cells:
        mode = same_extraction(netlists / f"{ours}.spice", ours,
                               netlists / f"{KIT_PREFIX}{ours}.spice", KIT_PREFIX + ours)
        for corner in C.corners():
            out.append(table(ours, libs / f"{W.lib_name(corner, name)}.lib", corner.name, mode))
    return "\n".join(out)
