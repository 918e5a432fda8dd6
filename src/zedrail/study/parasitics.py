"""Extracted capacitance and junctions of a domino cell's nets, and the match of the net pairs
whose wiring must be equal for every input pair to draw the same supply charge.
"""

from dataclasses import dataclass
from pathlib import Path

from zedrail import template as T
from zedrail.netlist import Subckt, net_of
from zedrail.study import StudyError
from zedrail.study.bench import dual_rail
from zedrail.study.netlist import read_subckt, spice_number


@dataclass
class NetLoad:
    wire_ff: float = 0.0        # capacitors from any piece of the net to another net
    area_um2: float = 0.0       # AD and AS of the terminals on the net
    perimeter_um: float = 0.0   # PD and PS


@dataclass(frozen=True)
class Match:
    first: str
    second: str
    first_ff: float
    second_ff: float
    bound_ff: float

    @property
    def difference_ff(self) -> float:
        """first - second: positive when the first net holds more."""
        return self.first_ff - self.second_ff

    @property
    def larger(self) -> str | None:
        if self.difference_ff == 0:
            return None
        return self.first if self.difference_ff > 0 else self.second

    @property
    def within(self) -> bool:
        return abs(self.difference_ff) <= self.bound_ff


def _param(device, key: str) -> float:
    for p in device.params:
        k, _, v = p.partition("=")
        if k.lower() == key:
            return spice_number(v)
    raise StudyError(f"{device.name} has no {key}=")


def net_loads(sub: Subckt) -> dict[str, NetLoad]:
    """Wire capacitance and drain/source junctions of every net of `sub`, edits included."""
    loads = {}
    capacitors = [line.split() for line in sub.other + sub.added if line[0].lower() == "c"]
    if not capacitors:
        raise StudyError(f"{sub.name} holds no capacitor: the netlist is not an extracted one")

    # wire capacitance
    for words in capacitors:
        ends = {net_of(words[1]), net_of(words[2])}
        value = spice_number(words[3])
        if value < 0:
            raise StudyError(f"{sub.name}: {words[0]} is negative ({words[3]})")
        # A capacitor between two pieces of one net holds no charge while the net is at one
        # voltage, so it loads no net.
        if len(ends) == 1:
            continue
        for net in ends:
            loads.setdefault(net, NetLoad()).wire_ff += value * 1e15

    # junctions
    for d in sub.devices:
        for terminal, area, perimeter in ((0, "ad", "pd"), (2, "as", "ps")):
            load = loads.setdefault(net_of(d.nets[terminal]), NetLoad())
            load.area_um2 += _param(d, area)
            load.perimeter_um += _param(d, perimeter)
    return loads


def match(sub: Subckt, pairs, bound_ff: float = T.STUDY_MATCH_FF) -> list[Match]:
    """The wire capacitance of each net pair side by side; a net missing from `sub`, or one with
    no wire at all, is refused."""
    loads = net_loads(sub)
    out = []
    for first, second in pairs:
        for net in (first, second):
            if sub.net(net) is None:
                raise StudyError(f"{sub.name} has no net {net}, which must match "
                                 f"{second if net == first else first} (is it labelled in the "
                                 f"layout?)")
            if sub.net(net) not in loads or loads[sub.net(net)].wire_ff == 0:
                raise StudyError(f"{sub.name}: no wire capacitor touches {net}")
        out.append(Match(first, second, loads[sub.net(first)].wire_ff,
                         loads[sub.net(second)].wire_ff, bound_ff))
    return out


def report(cell: str, netlist: Path) -> str:
    """Markdown: every net's wire capacitance and junctions, then each matched pair."""
    sub = read_subckt(netlist, cell)
    matches = match(sub, dual_rail(cell).matched)
    loads = net_loads(sub)
    out = [f"Wire capacitance and junctions of {cell} in {netlist}.", "",
           "| net | wire fF | junction area um2 | junction perimeter um |", "|---|---|---|---|"]
    for net in sorted(set(loads) | sub.nets()):
        n = loads.get(net, NetLoad())
        out.append(f"| {net} | {n.wire_ff:.3f} | {n.area_um2:.4f} | {n.perimeter_um:.3f} |")
    out += ["", "| pair | wire fF | difference fF | larger | bound fF | within |",
            "|---|---|---|---|---|---|"]
    for m in matches:
        out.append(f"| {m.first}, {m.second} | {m.first_ff:.3f}, {m.second_ff:.3f} | "
                   f"{m.difference_ff:+.3f} | {m.larger or 'equal'} | {m.bound_ff:g} | "
                   f"{'yes' if m.within else 'no'} |")
    return "\n".join(out) + "\n"
