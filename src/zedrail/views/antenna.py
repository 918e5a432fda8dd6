"""Antenna areas of a cell's pins for its LEF, as the kit's LEF carries them (design review P-4).

ANTENNAGATEAREA of an input: the sum of W x L (times m) of the gates on its net, from the CDL.
ANTENNADIFFAREA of an output: the drawn source/drain diffusion (diff not under poly) on its net,
from the GDS, the net traced from the port's label through li1, licon1, mcon and met1 by KLayout's
LayoutToNetlist. OpenROAD's antenna check and repair read both; a pin with neither gets no line.
"""

import klayout.db as db

from zedrail.pcells.draw import layer
from zedrail.views.cdl import CdlError, Subckt


def gate_areas(sub: Subckt) -> dict:
    """{net: um2 of gate on it} over the subcircuit's devices (d g s b order of the CDL)."""
    areas = {}
    for name, nets, _model, params in sub.devices:
        missing = [k for k in ("w", "l") if k not in params]
        if missing:
            raise CdlError(f"{sub.name}: device {name} has no {' or '.join(missing)}, so its gate "
                           f"area is unknown")
        gate = nets[1]
        areas[gate] = areas.get(gate, 0.0) + params["w"] * params["l"] * params.get("m", 1.0)
    return {net: round(a, 6) for net, a in areas.items()}


def diff_areas(top: db.Cell, nets: list) -> dict:
    """{net: um2 of source/drain diffusion on it} for the labelled nets named."""
    if not nets:
        return {}
    layout = top.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def grab(name):
        return l2n.make_layer(layer(layout, name), name)

    diff, poly, licon, li1, mcon, met1 = (grab(n) for n in
                                          ("diff", "poly", "licon1", "li1", "mcon", "met1"))
    li1_text = l2n.make_text_layer(layer(layout, "li1.label"), "li1.label")
    met1_text = l2n.make_text_layer(layer(layout, "met1.label"), "met1.label")
    sd = diff - poly
    l2n.register(sd, "sd")
    for a, b in ((sd, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1),
                 (li1, li1_text), (met1, met1_text)):
        l2n.connect(a, b)
    for lay in (sd, poly, licon, li1, mcon, met1):
        l2n.connect(lay)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    out = {}
    dbu2 = layout.dbu ** 2
    for name in nets:
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise ValueError(f"{top.name}: no net {name} in the drawn layout")
        out[name] = round(l2n.shapes_of_net(net, sd, True).area() * dbu2, 6)
    return out
