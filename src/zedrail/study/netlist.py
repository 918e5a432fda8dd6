"""A domino cell's netlist as the benches simulate it, and the edits a bench applies at run time.

The netlist is either the hand-written CDL or the one `signoff extract` writes; the benches find
the cell's .subckt in it and leave the file itself alone. An edit is one line of text:

    cap NET VALUE          a capacitance from NET to ground (F, SPICE suffixes allowed)
    couple NET NET VALUE   a capacitance between two nets
    leak NET VALUE         a current drawn from NET to ground (A)
    keeper w|l FACTOR      every keeper's W or L times FACTOR
    cut_keeper NODE        the keeper of dynamic node NODE no longer reaches it
    tie NET SUPPLY         every gate on NET driven from SUPPLY instead

A keeper is a pfet from VPWR to a precharged node whose gate is not CLK. Edits name nets as the
schematic does. An "rc" extraction splits a net NET into a node of that very name and pieces
NET__*, joined by wire resistors, with the devices' terminals on the pieces: a device is on NET
when its terminal is on any piece of it, and an added element goes on the node NET itself, which
exists only for a net labelled in the layout (the dynamic nodes dT and dF are).
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from zedrail.views.cdl import logical_lines

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
PFETS = MOS_MODELS[1:]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StudyError(RuntimeError):
    """A netlist, edit, simulation or waveform the benches can't use; the message says why."""


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise StudyError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def net_of(node: str) -> str:
    """The net a node of an rc extraction belongs to (NET for NET and every piece NET__*)."""
    return node.split("__", 1)[0]


def same(a: str, b: str) -> bool:
    """SPICE names ignore case, and the extraction writes inner labels in lower case (dt for dT)."""
    return a.lower() == b.lower()


@dataclass
class Device:
    name: str
    nets: list                  # drain, gate, source, body
    model: str
    params: list                # "key=value" words, in order

    def line(self) -> str:
        return " ".join([self.name, *self.nets, self.model, *self.params])

    def scale(self, key: str, factor: float) -> None:
        for i, p in enumerate(self.params):
            k, _, v = p.partition("=")
            if k.lower() == key:
                m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(.*)", v)
                if not m:
                    raise StudyError(f"{self.name}: {p} is not a number")
                self.params[i] = f"{k}={float(m.group(1)) * factor:.6g}{m.group(2)}"
                return
        raise StudyError(f"{self.name} has no {key}= to scale")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    other: list = field(default_factory=list)       # lines that are no transistor (R, C)
    added: list = field(default_factory=list)       # lines the edits add

    def text(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.line() for d in self.devices] + self.other + self.added
        return "\n".join(lines + [f".ends {self.name}", ""])

    def nodes(self) -> set:
        """Every node as written: ports, device terminals and the ends of R and C elements."""
        ends = {w for line in self.other for w in line.split()[1:3]}
        return {n for d in self.devices for n in d.nets} | set(self.ports) | ends

    def nets(self) -> set:
        return {net_of(n) for n in self.nodes()}

    def net(self, name: str) -> str | None:
        """The net `name` as this netlist writes it, or None."""
        return next((n for n in sorted(self.nets()) if same(n, name)), None)

    def node(self, name: str) -> str | None:
        """The node `name` itself (not one of its pieces) as this netlist writes it, or None."""
        return next((n for n in sorted(self.nodes()) if same(n, name)), None)

    def _channel(self, d: Device, node: str) -> bool:
        return {net_of(d.nets[0]).lower(), net_of(d.nets[2]).lower()} == {node.lower(), "vpwr"}

    def precharged(self, node: str) -> bool:
        return any(d.model in PFETS and same(net_of(d.nets[1]), "CLK") and self._channel(d, node)
                   for d in self.devices)

    def keepers(self, node: str) -> list:
        """pfets from VPWR to a precharged node whose gate is not CLK (an output inverter's pfet
        also runs from VPWR to a node in a loop, but its node has no precharge pfet)."""
        if not self.precharged(node):
            return []
        return [d for d in self.devices if d.model in PFETS and not same(net_of(d.nets[1]), "CLK")
                and self._channel(d, node)]


def read_subckt(path: Path, cell: str) -> Subckt:
    """The .subckt `cell` of a CDL or SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such netlist")
    sub = None
    for n, line in logical_lines(path.read_text(), error=StudyError):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            sub = Subckt(cell, words[2:])
            continue
        if sub is None or key.startswith("*"):
            continue
        if key == ".ends":
            if not sub.devices:
                raise StudyError(f"{path}: .subckt {cell} holds no transistor")
            return sub
        nets = [w for w in words[1:] if "=" not in w]
        if key[0] in "xm" and len(nets) == 5 and nets[4] in MOS_MODELS:
            sub.devices.append(Device(words[0], nets[:4], nets[4],
                                      [w for w in words[1:] if "=" in w]))
        elif key[0] in "rc" and len(nets) == 3 and _is_number(nets[2]):
            sub.other.append(line)
        else:
            raise StudyError(f"{path}:{n}: cannot read {line!r}")
    raise StudyError(f"{path}: no complete .subckt {cell}")


def _is_number(text: str) -> bool:
    try:
        spice_number(text)
    except StudyError:
        return False
    return True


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
                d.scale(args[0], spice_number(args[1]))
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
