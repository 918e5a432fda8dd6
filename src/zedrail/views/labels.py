"""Whether every label of a drawn cell names its own net.

The nets are matched to the CDL by topology on an extraction that reads no text, so a wrong label
cannot steer the match; only the supplies are pinned, by where the frame draws them.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zedrail import template as T
from zedrail.netlist import MOS_MODELS as KIT_DEVICES
from zedrail.pcells.draw import layer
from zedrail.tech import LAYERS, NFET, PFET, PFET_HVT, nm
from zedrail.views.cdl import read_cdl

# the conductor that a text on each label layer names
LABEL_LAYERS = {"li1.label": "li1", "met1.label": "met1", "nwell.label": "nwell",
                "pwell.label": "substrate"}
RAILS = {"VGND": 0.0, "VPWR": T.HEIGHT}      # met1 rails by their centre line, as the frame draws them
WELLS = {"VPB": "nwell", "VNB": "substrate"}
TERMINALS = ("D", "G", "S", "B")             # the order of a kit device's nets in a CDL call


class LabelError(ValueError):
    pass


@dataclass
class LabelReport:
    cell: str
    labels: list = field(default_factory=list)     # (text, label layer, (x, y) um, schematic net)
    errors: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.errors


# ---- schematic ----
class KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads each X call of a kit device as a MOS4 device named by its model (W, L in um)."""

    def wants_subcircuit(self, name):
        return name.lower() in KIT_DEVICES

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X" or model.lower() not in KIT_DEVICES:
            return super().element(circuit, element, name, model, value, nets, params)
        if len(nets) != len(TERMINALS):
            self.error(f"X{name}: {model} takes {len(TERMINALS)} nets, not {len(nets)}")
        for key in ("W", "L"):
            if key not in params:
                self.error(f"X{name}: {model} has no {key.lower()}")
        netlist = circuit.netlist()
        cls = netlist.device_class_by_name(model.lower())
        if cls is None:
            cls = db.DeviceClassMOS4Transistor()
            cls.name = model.lower()
            netlist.add(cls)
        device = circuit.create_device(cls, name)
        for terminal, net in zip(TERMINALS, nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * params.get("M", 1.0))
        device.set_parameter("L", params["L"])
        return True


def read_schematic(cdl: Path, cell: str):
    """The CDL as KLayout's SPICE reader gives it, and {upper-case net name: the CDL's spelling}.

    The reader folds every name to upper case, so the spelling comes from the project's own CDL
    reader, which also refuses a garbled file before KLayout reads it."""
    sub = read_cdl(cdl, cell)
    spelling = {}
    for name in [*sub.ports, *(net for _, nets, _, _ in sub.devices for net in nets)]:
        if spelling.setdefault(name.upper(), name) != name:
            raise LabelError(f"{cdl}: nets {spelling[name.upper()]} and {name} differ only in case")
    netlist = db.Netlist()
    try:
        netlist.read(str(cdl), db.NetlistSpiceReader(KitDevices()))
    except RuntimeError as err:
        raise LabelError(f"{cdl}: {err}") from None
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise LabelError(f"{cdl}: the SPICE reader found no .SUBCKT {cell}")
    read = {net.name for net in circuit.each_net()}
    if read != set(spelling):
        raise LabelError(f"{cdl}: the SPICE reader found nets {sorted(read)}, the CDL has "
                         f"{sorted(spelling)}")
    return netlist, spelling


# ---- layout ----
class Extraction:
    """The devices and nets of a drawn cell, extracted without its texts."""

    def __init__(self, top: db.Cell):
        layout = top.layout()
        self.top = top
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def grab(name):
            return l2n.make_layer(layer(layout, name), name)

        diff, tap, poly, licon, li1, mcon, met1, via, met2 = (grab(n) for n in (
            "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"))
        nwell, nsdm, psdm, hvtp, boundary = (grab(n) for n in (
            "nwell", "nsdm", "psdm", "hvtp", "prBoundary"))
        if boundary.is_empty():
            raise LabelError(f"{top.name}: no prBoundary outline")
        # substrate: all around the cell but the nwell
        substrate = boundary.sized(nm(T.HEIGHT)) - nwell
        l2n.register(substrate, "substrate")

        # diffusion, taps and gates
        ndiff = (diff & nsdm) - nwell
        pdiff = (diff & psdm) & nwell
        nsd, psd = ndiff - poly, pdiff - poly
        ntap, ptap = (tap & nsdm) & nwell, (tap & psdm) - nwell
        for region, name in ((nsd, "nsd"), (psd, "psd"), (ntap, "ntap"), (ptap, "ptap")):
            l2n.register(region, name)
        ngate, pgate = ndiff & poly, pdiff & poly
        for model, gate, sd, body in ((NFET, ngate, nsd, substrate),
                                      (PFET, pgate - hvtp, psd, nwell),
                                      (PFET_HVT, pgate & hvtp, psd, nwell)):
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                                {"SD": sd, "G": gate, "P": poly, "W": body})

        # connectivity
        for a, b in ((nsd, licon), (psd, licon), (ntap, licon), (ptap, licon), (poly, licon),
                     (licon, li1), (li1, mcon), (mcon, met1), (met1, via), (via, met2),
                     (ntap, nwell), (ptap, substrate)):
            l2n.connect(a, b)
        for region in (nsd, psd, ntap, ptap, poly, licon, li1, mcon, met1, via, met2, nwell,
                       substrate):
            l2n.connect(region)
        l2n.extract_netlist()

        errors = [str(e) for e in l2n.each_error()]
        if errors:
            raise LabelError(f"{top.name}: extraction errors: {'; '.join(errors)}")
        self.conductors = {"li1": li1, "met1": met1, "nwell": nwell, "substrate": substrate}
        self.width = boundary.bbox().width() * layout.dbu
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(top.name)
        if self.circuit is None:
            raise LabelError(f"{top.name}: the extraction holds no circuit of that name")

    def net_at(self, conductor: str, point: db.DPoint):
        """The net of `conductor` under the point, or None."""
        region = self.conductors[conductor]
        net = self.l2n.probe_net(region, point)
        # probe_net also answers from a layer connected to the one asked (a rail's mcon under a
        # met1 label): keep the net only where its own shape on `conductor` covers the point, its
        # edge included
        if net is None:
            return None
        spot = point.to_itype(self.top.layout().dbu)
        own = self.l2n.shapes_of_net(net, region, True)
        return net if any(poly.inside(spot) for poly in own.each()) else None

    @staticmethod
    def ports(schematic: db.Netlist, name: str) -> list:
        """The port names of the schematic's circuit `name`, as its reader spells them."""
        circuit = schematic.circuit_by_name(name)
        return [] if circuit is None else [p.name() for p in circuit.each_pin()]

    def supplies(self) -> dict:
        """{supply: layout net or None} of the rails, the nwell and the substrate, by position."""
        found = {name: self.net_at("met1", db.DPoint(self.width / 2, y))
                 for name, y in RAILS.items()}
        for name, conductor in WELLS.items():
            nets = {}
            for poly in self.conductors[conductor].each_merged():
                inside = poly.decompose_trapezoids()[0].bbox().center()
                net = self.net_at(conductor, inside.to_dtype(self.top.layout().dbu))
                if net is not None:
                    nets[net.expanded_name()] = net
            if len(nets) > 1:
                raise LabelError(f"{self.top.name}: the {conductor} falls into {len(nets)} nets")
            found[name] = next(iter(nets.values()), None)
        return found


# ---- match and judge ----
def match_nets(layout: db.Netlist, circuit: db.Circuit, schematic: db.Netlist, spelling: dict,
               pins: dict):
    """({layout net name: schematic net} of the nets matched without doubt, the reasons the match
    fails). `pins` gives the layout net of each supply, found by position, and of any signal port
    the caller pins; no other name is used.
    A net left unmatched, matched with a warning (as an ambiguity is) or mismatched is a reason."""
    reference = schematic.circuit_by_name(circuit.name)
    if reference is None:
        raise LabelError(f"the schematic has no circuit {circuit.name}")
    # topology only: a size that differs is the sign-off's to find, and the labels are still judged
    topology = (db.EqualDeviceParameters.ignore(db.DeviceClassMOS4Transistor.PARAM_W)
                + db.EqualDeviceParameters.ignore(db.DeviceClassMOS4Transistor.PARAM_L))
    for netlist in (layout, schematic):
        netlist.combine_devices()
        for cls in netlist.each_device_class():
            cls.equal_parameters = topology
    comparer = db.NetlistComparer()
    comparer.dont_consider_net_names = True

    # supplies
    problems = []
    for name, net in pins.items():
        ref_net = reference.net_by_name(name)
        if ref_net is None:
            continue
        if net is None:
            problems.append(f"the schematic has {name}, the layout no {name} where it is drawn")
            continue
        comparer.same_nets(circuit, reference, net, ref_net, True)
        # a top-level pin too, as the schematic's port has one: a net without devices is matched
        # by its pin alone
        circuit.connect_pin(circuit.create_pin(name), net)

    # compare
    xref = db.NetlistCrossReference()
    same = comparer.compare(layout, schematic, xref)
    names = {}
    for pair in xref.each_circuit_pair():
        for net_pair in xref.each_net_pair(pair):
            a, b = net_pair.first(), net_pair.second()
            if net_pair.status() == db.NetlistCrossReference.Match and a and b:
                names[a.expanded_name()] = spelling[b.name]
                continue
            problems.append(f"layout net {a.expanded_name() if a else '-'} and schematic net "
                            f"{spelling.get(b.name, b.name) if b else '-'}: {net_pair.status()}")
        for device_pair in xref.each_device_pair(pair):
            if device_pair.status() != db.NetlistCrossReference.Match:
                a, b = device_pair.first(), device_pair.second()
                problems.append(f"layout device {a.expanded_name() if a else '-'} and schematic "
                                f"device {b.name if b else '-'}: {device_pair.status()}")
    if not same and not problems:
        problems.append("the netlists differ")
    return names, problems


def texts(top: db.Cell):
    """(text, label layer name or None, position um, layer info) of every text under `top`."""
    layout = top.layout()
    by_number = {number: name for name, number in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().dtext.transformed(shapes.dtrans())
            yield text.string, by_number.get((info.layer, info.datatype)), \
                db.DPoint(text.x, text.y), info
            shapes.next()


def check_labels(top: db.Cell, cdl: Path) -> LabelReport:
    """Every text of `top` against the schematic net that the match gives its layout net."""
    schematic, spelling = read_schematic(cdl, top.name)
    extraction = Extraction(top)
    report = LabelReport(top.name)
    pins = extraction.supplies()
    # A cell that is its own mirror image (dr_xor2_1 exchanges aT with aF, xT with xF, dT with
    # dF) matches by topology alone only with a warning on every net: its signal ports are pinned
    # by their own pin labels too, which signoff's lvs checks by name, so the inner labels are
    # still judged by the match alone.
    ports = {spelling[p] for p in extraction.ports(schematic, top.name) if p in spelling}
    for text, kind, at, info in texts(top):
        if text in ports and text not in pins and kind == "li1.label":
            pins[text] = extraction.net_at(LABEL_LAYERS[kind], at)
    names, problems = match_nets(extraction.netlist, extraction.circuit, schematic, spelling, pins)
    report.errors += [f"{top.name}: {p}" for p in problems]

    # each text on its net
    nets_of_text = {}
    for text, kind, at, info in texts(top):
        where = f"{top.name}: label {text} at {at.x:g},{at.y:g}"
        if kind not in LABEL_LAYERS:
            report.errors.append(f"{where} stands on {info.layer}/{info.datatype}, no label layer")
            continue
        net = extraction.net_at(LABEL_LAYERS[kind], at)
        if net is None:
            report.errors.append(f"{where} lies on no {LABEL_LAYERS[kind]} shape")
            continue
        nets_of_text.setdefault(text, set()).add(net.expanded_name())
        matched = names.get(net.expanded_name())
        report.labels.append((text, kind, (at.x, at.y), matched))
        if matched is None:
            report.errors.append(f"{where} sits on a net that matches no schematic net")
        elif matched != text:
            report.errors.append(f"{where} sits on schematic net {matched}")
    for text, nets in sorted(nets_of_text.items()):
        if len(nets) > 1:
            report.errors.append(f"{top.name}: label {text} sits on {len(nets)} layout nets")
    return report
