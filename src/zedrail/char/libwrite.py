"""The Liberty library of a corner, built as liberty-parser groups and written by its formatter.

Units, thresholds and the transition limit are the kit library's (kitlib); each table carries the
grid of its drive; cells are sorted by name and every figure is printed with a fixed number of
decimals, so a rebuild from the same runs is the same file.
"""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from zedrail.char.cellspec import SUPPLIES, CellSpec, when
from zedrail.char.jobs import CellResult
from zedrail.char.limits import output_limits
from zedrail.corners import Corner, lib_name

DIGITS = 10
UNITS = [("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
         ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm")]
# Liberty names the input slew differently in timing and power templates; OpenSTA's report_power
# stops (STA-0226, unsupported table axes) on a power table indexed by input_net_transition.
TEMPLATE_VARS = {"lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
                 "power_lut_template": ("input_transition_time", "total_output_net_capacitance")}


def num(x: float) -> float:
    return float(f"{x:.{DIGITS}f}")


def row(values) -> str:
    return '"' + ", ".join(f"{x:.{DIGITS}f}" for x in values) + '"'


def table(kind: str, template: str, slews, loads, values: np.ndarray) -> Group:
    g = Group(kind, [EscapedString(template)])
    g.attributes += [Attribute("index_1", [row(slews)]), Attribute("index_2", [row(loads)])]
    g.attributes.append(Attribute("values", [EscapedString(row(r).strip('"')) for r in values]))
    return g


def lut_template(kind: str, name: str, n1: int, n2: int) -> Group:
    g = Group(kind, [EscapedString(name)])
    var1, var2 = TEMPLATE_VARS[kind]
    g.attributes += [Attribute("variable_1", var1),
                     Attribute("variable_2", var2),
                     Attribute("index_1", [row(range(1, n1 + 1))]),
                     Attribute("index_2", [row(range(1, n2 + 1))])]
    return g


def pg_pins(cell: CellSpec) -> list[Group]:
    out = []
    for p in cell.supplies:
        kind, _ = SUPPLIES[p]
        g = Group("pg_pin", [EscapedString(p)])
        g.attributes.append(Attribute("pg_type", kind))
        if kind in ("nwell", "pwell"):
            g.attributes.append(Attribute("physical_connection", "device_layer"))
        bias = {"primary_power": "VPB", "primary_ground": "VNB"}.get(kind)
        if bias in cell.supplies:
            g.attributes.append(Attribute("related_bias_pin", EscapedString(bias)))
        g.attributes.append(Attribute("voltage_name", EscapedString(p)))
        out.append(g)
    return out


def related_supplies(cell: CellSpec) -> list[Attribute]:
    out = []
    if "VPWR" in cell.supplies:
        out.append(Attribute("related_power_pin", EscapedString("VPWR")))
    if "VGND" in cell.supplies:
        out.append(Attribute("related_ground_pin", EscapedString("VGND")))
    return out


def cell_group(res: CellResult, limit: float, templates: tuple[str, str]) -> Group:
    cell = res.cell
    g = Group("cell", [EscapedString(cell.name)])
    g.attributes.append(Attribute("area", num(cell.area)))

    # leakage: the mean over the states, then each state
    if res.leakage_nw:
        g.attributes.append(Attribute("cell_leakage_power",
                                      num(float(np.mean([v for _, v in res.leakage_nw])))))
        for st, v in res.leakage_nw:
            lk = Group("leakage_power", [])
            lk.attributes.append(Attribute("value", num(v)))
            if st:
                lk.attributes.append(Attribute("when", EscapedString(when(st))))
            g.groups.append(lk)
    g.groups += pg_pins(cell)

    # inputs: the larger capacitance over the arcs each drives
    for p in cell.inputs:
        caps = [a.cap_pf for a in res.arcs if a.arc.related == p]
        if not caps:
            raise ValueError(f"{cell.name}: input {p} has no arc, so no capacitance")
        rise = max(c["rise"] for c in caps)
        falls = [c["fall"] for c in caps if "fall" in c]
        pin = Group("pin", [EscapedString(p)])
        # a domino input never falls in a timed arc: its capacitance is its rise's
        pin.attributes += [Attribute("capacitance", num((rise + max(falls)) / 2 if falls else rise)),
                           Attribute("direction", "input")]
        if falls:
            pin.attributes.append(Attribute("fall_capacitance", num(max(falls))))
        pin.attributes += [Attribute("max_transition", num(limit)),
                           Attribute("rise_capacitance", num(rise))] + related_supplies(cell)
        g.groups.append(pin)

    # outputs: limits, then each arc's timing and internal power
    for p, f in cell.functions.items():
        arcs = [a for a in res.arcs if a.arc.pin == p]
        slews, loads = res.grid.slews, res.grid.loads
        trans = [a.tables[k] for a in arcs for k in ("rise_transition", "fall_transition")
                 if k in a.tables]
        max_cap, max_tr = output_limits(trans, slews, loads, limit)
        pin = Group("pin", [EscapedString(p)])
        pin.attributes += [Attribute("direction", "output"),
                           Attribute("function", EscapedString(f)),
                           Attribute("max_capacitance", num(max_cap)),
                           Attribute("max_transition", num(max_tr))] + related_supplies(cell)
        for a in arcs:
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", EscapedString(a.arc.related)),
                              Attribute("timing_sense", a.arc.sense),
                              Attribute("timing_type", "combinational")]
            tg.groups += [table(k, templates[0], slews, loads, a.tables[k])
                          for k in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
                          if k in a.tables]
            pin.groups.append(tg)
            ip = Group("internal_power", [])
            ip.attributes.append(Attribute("related_pin", EscapedString(a.arc.related)))
            ip.groups += [table(k, templates[1], slews, loads, a.tables[k])
                          for k in ("fall_power", "rise_power") if k in a.tables]
            pin.groups.append(ip)
        g.groups.append(pin)
    return g


def library(results: dict[str, CellResult], corner: Corner, th: dict, limit: float,
            name: str) -> Group:
    lib = Group("library", [EscapedString(name)])

    # header: units, defaults, thresholds, supplies
    a = lib.attributes
    a += [Attribute("technology", ['"cmos"']), Attribute("delay_model", "table_lookup")]
    a += [Attribute(k, EscapedString(v)) for k, v in UNITS]
    a += [Attribute("capacitive_load_unit", [1.0, '"pf"'])]
    a += [Attribute("default_max_transition", num(limit)),
          Attribute("default_operating_conditions", EscapedString(corner.name)),
          Attribute("nom_process", 1.0), Attribute("nom_temperature", num(corner.temp)),
          Attribute("nom_voltage", num(corner.vdd))]
    a += [Attribute(k, num(v)) for k, v in sorted(th.items())]
    a += [Attribute("voltage_map", [f'"{p}"', num(corner.vdd if hi else 0.0)])
          for p, (_, hi) in SUPPLIES.items()]

    oc = Group("operating_conditions", [EscapedString(corner.name)])
    oc.attributes += [Attribute("process", 1.0), Attribute("temperature", num(corner.temp)),
                      Attribute("voltage", num(corner.vdd)),
                      Attribute("tree_type", EscapedString("balanced_tree"))]
    lib.groups.append(oc)

    # one template pair, as every cell sits on a grid of the same size
    sizes = {(len(r.grid.slews), len(r.grid.loads)) for r in results.values() if r.grid and r.arcs}
    if len(sizes) > 1:
        raise ValueError(f"grids of different sizes {sorted(sizes)} in one library")
    if sizes:
        n1, n2 = sizes.pop()
        templates = (f"del_1_{n1}_{n2}", f"power_outputs_{n1}_{n2}")
        lib.groups.append(lut_template("lu_table_template", templates[0], n1, n2))
        lib.groups.append(lut_template("power_lut_template", templates[1], n1, n2))
    else:
        templates = ("", "")

    # cells in name order, so the file does not depend on the plan's order
    lib.groups += [cell_group(results[n], limit, templates) for n in sorted(results)]
    return lib


def write(lib: Group, path: Path, generator: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    head = "\n".join(f"/* {ln} */" for ln in generator.splitlines())
    path.write_text(head + "\n" + str(lib) + "\n")
    return path


def read(path: Path) -> Group:
    """A Liberty file read back through the parser; a file that does not parse raises."""
    if not path.is_file():
        raise FileNotFoundError(f"no Liberty {path}")
    return parse_liberty(path.read_text())
