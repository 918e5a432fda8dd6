"""Our cells beside the kit's at one grid entry of every corner: Markdown tables for doc/.

Each of our cells stands beside the kit cell of the same function and drive (its kit twin in
zedrail.library), both characterised here from netlists extracted the same way, with the same
models, thresholds and definitions, so the columns differ only by the cells; the kit's own Liberty
is shown beside them. `signoff extract` gives a kit cell capacitances only, so ours is
extracted likewise for the comparison; a pair extracted differently is refused, since wire
resistance alone moved inv_1's delays by 5 to 8%.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zedrail import corners as C
from zedrail import library
from zedrail import template as T
from zedrail.char import kitlib as K
from zedrail.char import libwrite as W
from zedrail.char.kitlib import plain
from zedrail.corners import Corner
from zedrail.netlist import logical_lines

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


def _cell(lib, name, where="the library"):
    found = [c for c in lib.get_groups("cell") if plain(c.args[0]) == name]
    if not found:
        raise ValueError(f"no cell {name} in {where}")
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
    kit = library.kit_twin(ours)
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
        kit = library.kit_twin(ours)
        mode = same_extraction(netlists / f"{ours}.spice", ours, netlists / f"{kit}.spice", kit)
        clock = library.cell(ours).clock
        for corner in C.corners():
            lib = libs / f"{W.lib_name(corner, name)}.lib"
            if clock is None:
                out.append(table(ours, lib, corner.name, mode))
            else:
                out.append(domino_table(ours, kit, read_lib(lib), K.read_kit(corner.name), corner,
                                        mode, clock))
    return "\n".join(out)


# ---- DOMINO CELLS ----
# A domino cell and a static one share no arcs, so each column lists its own cell's pins and arcs
# ("none" in the other's), and the cells meet in the worst input rise, the energy a cycle and the
# leakage rows.

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


@dataclass
class Column:
    area: float                                  # um2
    caps: dict[str, float]                       # input -> fF
    delays: dict[tuple[str, str, str], float]    # (related, output, edge) -> ps
    energy: dict[tuple[str, str], float]         # (related, output) -> rise + fall internal, fJ
    leakage: float                               # cell_leakage_power, pW
    states: list[tuple[str, float]]              # (when, pW) of each leakage_power


def read_lib(path: Path):
    """A Liberty file parsed; a missing one or one that does not parse is refused."""
    if not path.is_file():
        raise ValueError(f"no Liberty {path}")
    try:
        return W.read(path)
    except Exception as e:  # the parser raises its own classes, and ValueError on bad numbers
        raise ValueError(f"{path} does not parse: {e}") from None


def check_library(lib, vdd: float, where: str):
    for key, unit in UNITS.items():
        if plain(lib.get(key)) != unit:
            raise ValueError(f"{where}: {key} is {plain(lib.get(key))}, not {unit}")
    cap = lib.get("capacitive_load_unit")
    if cap is None or len(cap) != 2 or float(cap[0]) != 1.0 or plain(cap[1]).lower() != "pf":
        raise ValueError(f"{where}: capacitive_load_unit is {cap}, not (1, pf)")
    if lib.get("nom_voltage") is None or not np.isclose(float(lib["nom_voltage"]), vdd):
        raise ValueError(f"{where}: nom_voltage is {lib.get('nom_voltage')}, not {vdd} V")


def number(group, key: str, where: str) -> float:
    try:
        return float(group.get(key))
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {key} is {group.get(key)}, not a number") from None


def grid_table(group, kind: str, where: str):
    found = group.get_groups(kind)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} {kind} tables, not one")
    try:
        slews = found[0].get_array("index_1").ravel()
        loads = found[0].get_array("index_2").ravel()
        values = found[0].get_array("values")
    except (TypeError, ValueError) as e:
        raise ValueError(f"{where}: {kind} is unreadable ({e})") from None
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"{where}: {kind} holds {values.shape} values on a "
                         f"{len(slews)} x {len(loads)} grid")
    if (np.diff(slews) <= 0).any() or (np.diff(loads) <= 0).any():
        raise ValueError(f"{where}: {kind} has an index that does not increase")
    return slews, loads, values


def value_at(group, kind: str, point: tuple[float, float], on_grid: bool, where: str) -> float:
    """A table at (slew, load): its entry VERILOG_DELAY_ENTRY, which must lie at that point, or
    (on_grid False) linear in each index between the table's own points, as a timer reads it."""
    slews, loads, values = grid_table(group, kind, where)
    slew, load = point
    if on_grid:
        i, j = T.VERILOG_DELAY_ENTRY
        if (len(slews) <= i or len(loads) <= j or not np.isclose(slews[i], slew)
                or not np.isclose(loads[j], load)):
            raise ValueError(f"{where}: {kind} entry [{i}][{j}] is not at slew {slew} ns, "
                             f"load {load} pF")
        return float(values[i, j])
    tol = 1e-6
    if not (slews[0] * (1 - tol) <= slew <= slews[-1] * (1 + tol)
            and loads[0] * (1 - tol) <= load <= loads[-1] * (1 + tol)):
        raise ValueError(f"{where}: slew {slew} ns, load {load} pF lies off the {kind} grid")
    along_load = [np.interp(load, loads, row) for row in values]
    return float(np.interp(slew, slews, along_load))


def entry_point(cell, where: str) -> tuple[float, float]:
    """(slew ns, load pF) of entry VERILOG_DELAY_ENTRY of the cell's first delay table."""
    i, j = T.VERILOG_DELAY_ENTRY
    for p in cell.get_groups("pin"):
        for tg in p.get_groups("timing"):
            slews, loads, _ = grid_table(tg, "cell_rise", where)
            if len(slews) <= i or len(loads) <= j:
                raise ValueError(f"{where}: a {len(slews)} x {len(loads)} grid has no "
                                 f"entry [{i}][{j}]")
            return float(slews[i]), float(loads[j])
    raise ValueError(f"{where}: no timing arc")


def column(cell, point, on_grid: bool, where: str) -> Column:
    caps, delays, energy = {}, {}, {}
    for p in cell.get_groups("pin"):
        name = plain(p.args[0])
        direction = plain(p.get("direction"))
        if direction == "input":
            caps[name] = number(p, "capacitance", f"{where} pin {name}") * 1000
        if direction != "output":
            continue
        for tg in p.get_groups("timing"):
            arc = (plain(tg.get("related_pin")), name)
            at = f"{where} {arc[0]}->{name}"
            for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                if not tg.get_groups(kind):
                    continue
                if (*arc, edge) in delays:
                    raise ValueError(f"{at}: two {kind} tables")
                delays[(*arc, edge)] = value_at(tg, kind, point, on_grid, at) * 1000
        for ip in p.get_groups("internal_power"):
            arc = (plain(ip.get("related_pin")), name)
            at = f"{where} {arc[0]}->{name} internal_power"
            if not (ip.get_groups("rise_power") and ip.get_groups("fall_power")):
                continue
            if arc in energy:
                raise ValueError(f"{at}: two groups with rise and fall energy")
            energy[arc] = sum(value_at(ip, k, point, on_grid, at)
                              for k in ("rise_power", "fall_power")) * 1000
    states = [(plain(g.get("when")), number(g, "value", f"{where} leakage_power") * 1000)
              for g in cell.get_groups("leakage_power")]
    if not states:
        raise ValueError(f"{where}: no leakage_power state")
    return Column(number(cell, "area", where), caps, delays, energy,
                  number(cell, "cell_leakage_power", where) * 1000, states)


def cell_text(v) -> str:
    if v is None:
        return "none"
    if isinstance(v, tuple):
        state = v[0].replace("|", r"\|")           # a pipe would end the Markdown cell
        return f"{v[1]:.4g} ({state})"
    return f"{v:.4g}"


def domino_rows(a: Column, b: Column, c: Column, clock: str, load: float, vdd: float) -> list:
    """(figure, ours, the kit cell characterised here, the kit's Liberty); None where a cell has
    no such figure."""
    outputs = list(dict.fromkeys(y for _, y, _ in a.delays))
    inputs = [k for k in a.delays if k[0] != clock]
    if clock not in a.caps or not inputs:
        raise ValueError(f"the domino cell has no {clock} pin or no input arc")
    for y in outputs:
        if {(clock, y, "rise"), (clock, y, "fall")} - set(a.delays) or (clock, y) not in a.energy:
            raise ValueError(f"the domino cell lacks a {clock}->{y} delay or its energy")
    if any(set(getattr(b, k)) != set(getattr(c, k)) for k in ("caps", "delays", "energy")):
        raise ValueError("the kit cell characterised here and the kit's Liberty of it have "
                         "different pins or arcs")
    if not b.energy or {(r, x) for r, x, _ in b.delays} != set(b.energy):
        raise ValueError("the kit cell has an arc without rise and fall energy")

    rows = [("area, um2", a.area, b.area, c.area)]
    rows += [(f"{p} capacitance, fF", a.caps[p], None, None) for p in a.caps]
    rows += [(f"{p} capacitance, fF", None, b.caps[p], c.caps[p]) for p in b.caps]
    for y in outputs:
        rows.append((f"{clock}->{y} rise (evaluate) delay, ps", a.delays[(clock, y, "rise")],
                     None, None))
        rows.append((f"{clock}->{y} fall (precharge) delay, ps", a.delays[(clock, y, "fall")],
                     None, None))
    rows += [(f"{r}->{y} {e} delay, ps", a.delays[(r, y, e)], None, None) for r, y, e in inputs]
    rows += [(f"{r}->{x} {e} delay, ps", None, b.delays[(r, x, e)], c.delays[(r, x, e)])
             for r, x, e in b.delays]
    rises = [[v for (r, _, e), v in col.delays.items() if e == "rise" and r != clock]
             for col in (a, b, c)]
    rows.append(("worst input->output rise delay, ps", *[max(r) for r in rises]))

    # energy a cycle: both edges of one output and its load, and for ours the clock pin too
    swing = load * vdd ** 2 * 1000
    rows.append(("energy a cycle, fJ",
                 max(a.energy[(clock, y)] for y in outputs) + swing + a.caps[clock] * vdd ** 2,
                 max(b.energy.values()) + swing, max(c.energy.values()) + swing))

    rows.append(("leakage, mean of states, pW", a.leakage, b.leakage, c.leakage))
    rows.append(("leakage, least state, pW",
                 *[min(col.states, key=lambda s: s[1]) for col in (a, b, c)]))
    rows.append(("leakage, greatest state, pW",
                 *[max(col.states, key=lambda s: s[1]) for col in (a, b, c)]))
    return rows


def domino_table(ours: str, kit: str, lib, kit_lib, corner: Corner, mode: str, clock: str) -> str:
    check_library(lib, corner.vdd, f"{corner.name}: the compared library")
    check_library(kit_lib, corner.vdd, f"{corner.name}: the kit's Liberty")
    where = f"{corner.name}: {ours}"
    mine = _cell(lib, ours, "the compared library")
    point = entry_point(mine, where)
    a = column(mine, point, True, where)
    b = column(_cell(lib, kit, "the compared library"), point, True, f"{corner.name}: {kit}")
    c = column(_cell(kit_lib, kit, "the kit's Liberty"), point, False,
               f"{corner.name}: the kit's {kit}")
    i, j = T.VERILOG_DELAY_ENTRY
    slew, load = point
    lines = [f"{ours} and {kit} at {corner.name}, entry [{i}][{j}] (input slew "
             f"{slew * 1000:.1f} ps, load {load * 1000:.2f} fF, VDD {corner.vdd:.2f} V); both "
             f"characterised here from netlists extracted with "
             f"{'capacitances only' if mode == 'c' else 'resistances and capacitances'} "
             f"({mode!r}). The kit's Liberty is read at the same slew and load, linearly "
             f"between its own grid points.", "",
             f"| figure | {ours} (ours) | {kit} (same characteriser) | {kit} (the kit's Liberty) |",
             "|---|---|---|---|"]
    for figure, *values in domino_rows(a, b, c, clock, load, corner.vdd):
        lines.append(f"| {figure} | " + " | ".join(cell_text(v) for v in values) + " |")
    return "\n".join(lines) + "\n"
