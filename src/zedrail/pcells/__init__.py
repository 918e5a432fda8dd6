"""zedrail's own PCell library on klayout.db (no kit PCells): devices, series stacks, keepers,
contact rows, taps, wells.

`library()` registers it once per process under the name 'zedrail'; `place()` instantiates a PCell
in a cell. Cell generators flatten their cells before writing GDS.
"""

import klayout.db as db

from zedrail.pcells.checked import errors
from zedrail.pcells.contacts import ContactRow
from zedrail.pcells.mos import Keeper, Mos, Row, Stack
from zedrail.pcells.wells import TapBlock, WellBlock

LIB_NAME = "zedrail"
_lib = None


class ZedrailLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "zedrail 12-track PCells"
        self.layout().dbu = 0.001
        self.layout().register_pcell("Mos", Mos())
        self.layout().register_pcell("Stack", Stack())
        self.layout().register_pcell("Keeper", Keeper())
        self.layout().register_pcell("Row", Row())
        self.layout().register_pcell("ContactRow", ContactRow())
        self.layout().register_pcell("TapBlock", TapBlock())
        self.layout().register_pcell("WellBlock", WellBlock())
        self.register(LIB_NAME)


def library() -> db.Library:
    global _lib
    if _lib is None:
        _lib = ZedrailLibrary()
    return _lib


def place(cell: db.Cell, pcell: str, params: dict, x: float = 0.0, y: float = 0.0,
          turns: int = 0) -> db.Instance:
    """Instantiate one of our PCells in `cell` with its origin at (x, y) um, turned by `turns`
    quarter turns anticlockwise about that origin."""
    library()
    layout = cell.layout()
    errors.clear()
    sub = layout.create_cell(pcell, LIB_NAME, params)
    if sub is None:
        raise ValueError(f"no PCell {pcell!r} in library {LIB_NAME!r}")
    # KLayout reports a failing produce on stderr and leaves the variant empty: make it an error
    if errors or sub.bbox().empty():
        why = errors[-1] if errors else "it drew nothing"
        raise ValueError(f"PCell {pcell} {params}: {why}")
    at = db.Vector(round(x * 1000), round(y * 1000))
    return cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(turns % 4, False, at)))
