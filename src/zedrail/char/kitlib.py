"""What the characteriser reads from the kit's Liberty of a corner, through the liberty-parser package.

Thresholds and the transition limit are the kit library's; each drive's grid of input slew and output
load is the one of the kit inverter of that drive (template.CHAR_GRID_CELL), so our tables sit on the
kit's points; a kit cell's pins, function and area come from its own entry.
"""

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import LibertyParser

from zedrail import template as T

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class KitLibError(ValueError):
    """The kit's Liberty is missing, or lacks what the characteriser reads from it."""


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]      # ns, input_net_transition
    loads: tuple[float, ...]      # pF, total_output_net_capacitance
    edges: tuple[float, ...] = ()     # ns a load: the kit inverter's faster output transition at
                                      # the least input slew


def kit_lib_path(corner_name: str) -> Path:
    p = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB.format(corner=corner_name)
    if not p.is_file():
        raise KitLibError(f"the kit has no Liberty for corner {corner_name}: {p}")
    return p


def plain(v) -> str:
    """A Liberty string value without its quotes."""
    return str(v).strip('"')


@lru_cache(maxsize=2)
def read_kit(corner_name: str):
    """The kit library of a corner (every cell: the parse costs seconds, so once a corner)."""
    return LibertyParser().parse_liberty(kit_lib_path(corner_name).read_text())


def kit_cell(corner_name: str, name: str):
    found = [c for c in read_kit(corner_name).get_groups("cell") if plain(c.args[0]) == name]
    if not found:
        raise KitLibError(f"kit Liberty {corner_name} has no cell {name}")
    return found[0]


def thresholds(corner_name: str) -> dict[str, float]:
    lib = read_kit(corner_name)
    out = {}
    for k in THRESHOLD_KEYS:
        if lib.get(k) is None:
            raise KitLibError(f"kit Liberty {corner_name} has no {k}")
        out[k] = float(lib[k])
    return out


def max_transition(corner_name: str) -> float:
    """The kit library's transition limit (default_max_transition), ns."""
    lib = read_kit(corner_name)
    if lib.get("default_max_transition") is None:
        raise KitLibError(f"kit Liberty {corner_name} has no default_max_transition")
    return float(lib["default_max_transition"])


def grid_cell(drive: int) -> str:
    return T.CHAR_GRID_CELL.format(drive=drive)


def grid(corner_name: str, drive: int) -> Grid:
    """The slew x load grid of the kit inverter of this drive at this corner, with the output
    edge it makes into each load from the least slew (the characteriser's time step follows it)."""
    name = grid_cell(drive)
    cell = kit_cell(corner_name, name)
    for pin in cell.get_groups("pin"):
        for tg in pin.get_groups("timing"):
            tables = {g.group_name: g for g in tg.groups}
            if "cell_rise" not in tables:
                continue
            s = tuple(float(x) for x in tables["cell_rise"].get_array("index_1").ravel())
            l = tuple(float(x) for x in tables["cell_rise"].get_array("index_2").ravel())
            edges = []
            for k in ("rise_transition", "fall_transition"):
                if k not in tables:
                    raise KitLibError(f"{name} at {corner_name} has no {k} table")
                v = tables[k].get_array("values")
                if v.shape != (len(s), len(l)):
                    raise KitLibError(f"{name} at {corner_name}: {k} is {v.shape[0]} x "
                                      f"{v.shape[1]}, its cell_rise {len(s)} x {len(l)}")
                edges.append(v[0])
            return Grid(s, l, tuple(float(min(r, f)) for r, f in zip(*edges)))
    raise KitLibError(f"{name} at {corner_name} has no cell_rise table")
