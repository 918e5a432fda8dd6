"""fill_1: one site of rails, nwell, implant and hvtp bands and markers, with no devices.

The flow fills every gap of a row with it (LEF CLASS CORE SPACER): without it a routed block has
nwell slivers, floating wells and untapped islands (design review P-3). No gate contacts, so no
npc band. Ports as the kit's fill cells: VGND VNB VPB VPWR.
"""

import klayout.db as db

from zedrail.cells.frame import new_cell


def draw_fill(layout: db.Layout, name: str = "fill_1") -> db.Cell:
    return new_cell(layout, name, 1, implants="logic", gate_contacts=False, body_labels=True)
