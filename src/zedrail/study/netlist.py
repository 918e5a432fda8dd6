"""The edits a bench applies to a cell's netlist at run time, each one line of text:

    cap NET VALUE          a capacitance from NET to ground (F, SPICE suffixes allowed)
    couple NET NET VALUE   a capacitance between two nets
    leak NET VALUE         a current drawn from NET to ground (A)
    keeper w|l FACTOR      every keeper's W or L times FACTOR
    cut_keeper NODE        the keeper of dynamic node NODE no longer reaches it
    tie NET SUPPLY         every gate on NET driven from SUPPLY instead

A keeper is a pfet from VPWR to a precharged node whose gate is not CLK. Edits name nets as the
schematic does. On an rc extraction an added element goes on the node NET itself, which exists
only for a net labelled in the layout (the dynamic nodes dT and dF are).
"""

import re
from pathlib import Path

from zedrail import netlist
from zedrail.netlist import Device, Subckt, net_of, same
from zedrail.study import StudyError


def read_subckt(path: Path, cell: str) -> Subckt:
    """The .subckt `cell` of a CDL or SPICE file, which must hold a transistor."""
    sub = netlist.read_subckt(path, cell, StudyError)
    if not sub.devices:
        raise StudyError(f"{path}: .subckt {cell} holds no transistor")
    return sub


def spice_number(text: str) -> float:
    return netlist.spice_number(text, StudyError)


def scale(device: Device, key: str, factor: float) -> None:
    for i, p in enumerate(device.params):
        k, _, v = p.partition("=")
        if k.lower() == key:
            m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(.*)", v)
            if not m:
                raise StudyError(f"{device.name}: {p} is not a number")
            device.params[i] = f"{k}={float(m.group(1)) * factor:.6g}{m.group(2)}"
            return
    raise StudyError(f"{device.name} has no {key}= to scale")


def fresh_node(sub: Subckt, base: str) -> str:
    taken, name, k = {n.lower() for n in sub.nodes()}, base, 0
    while name.lower() in taken:
        k += 1
        name = f"{base}{k}"
    return name


def apply_edits(sub: Subckt, edits: list[str]) -> Subckt:
    """A copy of `sub` with each edit applied in order; an edit naming no net of it is refused."""
    out = Subckt(sub.name, list(sub.ports),
                 [Device(d.name, list(d.nets), d.model, list(d.params)) for d in sub.devices],
                 list(sub.other), list(sub.added))
    for k, edit in enumerate(edits):
        words = edit.split()
        if not words:
            raise StudyError("an empty edit")
        op, args = words[0], words[1:]
        nets = out.nets()

        def net(name):
            if out.net(name) is None:
                raise StudyError(f"edit {edit!r}: no net {name} in {sub.name}")
            return out.net(name)

        def node(name):
            net(name)
            if out.node(name) is None:
                raise StudyError(f"edit {edit!r}: {sub.name} has pieces of {name} but no node of "
                                 f"that name (is {name} labelled in the layout?)")
            return out.node(name)

        if op == "cap" and len(args) == 2:
            out.added.append(f"c_edit{k} {node(args[0])} 0 {spice_number(args[1]):.6e}")
        elif op == "couple" and len(args) == 3:
            out.added.append(f"c_edit{k} {node(args[0])} {node(args[1])} "
                             f"{spice_number(args[2]):.6e}")
        elif op == "leak" and len(args) == 2:
            out.added.append(f"i_edit{k} {node(args[0])} 0 {spice_number(args[1]):.6e}")
        elif op == "keeper" and len(args) == 2 and args[0] in ("w", "l"):
            found = [d for n in nets for d in out.keepers(n)]
            if not found:
                raise StudyError(f"edit {edit!r}: {sub.name} has no keeper")
            for d in found:
                scale(d, args[0], spice_number(args[1]))
        elif op == "cut_keeper" and len(args) == 1:
            found = out.keepers(net(args[0]))
            if not found:
                raise StudyError(f"edit {edit!r}: no keeper on {args[0]}")
            # Only the keeper's own terminal moves: on an rc netlist its piece may be shared with
            # the precharge pfet's drain, which must stay on the node.
            cut = fresh_node(out, f"{args[0]}_cut")
            for d in found:
                for i in (0, 2):
                    if same(net_of(d.nets[i]), args[0]):
                        d.nets[i] = cut
        elif op == "tie" and len(args) == 2:
            gates = [d for d in out.devices if same(net_of(d.nets[1]), net(args[0]))]
            if not gates:
                raise StudyError(f"edit {edit!r}: no gate on {args[0]}")
            supply = node(args[1])
            for d in gates:
                d.nets[1] = supply
        else:
            raise StudyError(f"cannot read edit {edit!r}")
    return out
