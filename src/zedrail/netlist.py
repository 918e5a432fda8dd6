"""The reader of a cell's .subckt in a hand-written CDL or in the SPICE netlist that `signoff
extract` writes, for the views, the characteriser and the benches alike.

An "rc" extraction splits a net NET into a node of that very name and pieces NET__*, joined by
wire resistors, with the devices' terminals on the pieces: a device is on NET when its terminal is
on any piece of it. The node NET itself exists only for a net labelled in the layout.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
PFETS = MOS_MODELS[1:]
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT"}    # of *.PININFO
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A netlist that can't be read; the message names the file, the line and why."""


def spice_number(text: str, error=NetlistError) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise error(f"not a number: {text!r}")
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


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    other: list = field(default_factory=list)       # lines that are no transistor (R, C)
    added: list = field(default_factory=list)       # lines the benches' edits add
    pininfo: dict = field(default_factory=dict)     # port -> I, O, B or P (a supply), from a CDL
    lines: dict = field(default_factory=dict)       # element name -> its line in the file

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


def logical_lines(text: str, error=NetlistError):
    """Logical lines with their first physical line number; '+' continues the previous line."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not out:
                raise error(f"line {n}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        elif line:
            out.append((n, line))
    return out


def _lines(path: Path, error) -> list:
    if not path.is_file():
        raise error(f"{path}: no such netlist")
    return logical_lines(path.read_text(), error)


def _header(path: Path, n: int, words: list, error) -> str:
    if len(words) < 2:
        raise error(f"{path}:{n}: .subckt without a name")
    return words[1]


def read_ports(path, cell: str, error=NetlistError) -> list:
    """The port order of .subckt `cell`, read from its first line alone, so the devices of a
    netlist this reader does not know can't stop it."""
    path = Path(path)
    for n, line in _lines(path, error):
        words = line.split()
        if words[0].lower() == ".subckt" and _header(path, n, words, error) == cell:
            return [w for w in words[2:] if "=" not in w]
    raise error(f"{path}: no .subckt {cell}")


def read_subckt(path, cell: str, error=NetlistError) -> Subckt:
    """The .subckt `cell`: its ports, its transistors (X or M instances of a kit device), its R and
    C elements and the directions of its *.PININFO comment."""
    path = Path(path)
    sub = None
    for n, line in _lines(path, error):
        words = line.split()
        key, where = words[0].lower(), f"{path}:{n}"
        if key == ".subckt":
            name = _header(path, n, words, error)
            if sub is not None:
                raise error(f"{where}: .subckt {name} inside .subckt {cell}")
            if name == cell:
                sub = Subckt(cell, [w for w in words[2:] if "=" not in w])
            continue
        if sub is None:
            continue
        if key.startswith("*.pininfo"):
            for item in words[1:]:
                pin, sep, d = item.partition(":")
                if not sep or d not in DIRECTIONS or pin not in sub.ports:
                    raise error(f"{where}: bad .PININFO entry {item!r}")
                sub.pininfo[pin] = d
            continue
        if key.startswith("*"):
            continue
        if key == ".ends":
            return sub
        nets = [w for w in words[1:] if "=" not in w]
        if key[0] in "xm":
            if len(nets) != 5 or nets[4] not in MOS_MODELS:
                raise error(f"{where}: not a four-terminal kit device: {line}")
            sub.devices.append(Device(words[0], nets[:4], nets[4],
                                      [w for w in words[1:] if "=" in w]))
        elif key[0] in "rc" and len(nets) == 3 and _is_number(nets[2]):
            sub.other.append(line)
        else:
            raise error(f"{where}: cannot read {line!r}")
        sub.lines[words[0]] = n
    if sub is None:
        raise error(f"{path}: no .subckt {cell}")
    raise error(f"{path}: .subckt {cell} has no .ends")


def _is_number(text: str) -> bool:
    try:
        spice_number(text)
    except NetlistError:
        return False
    return True
