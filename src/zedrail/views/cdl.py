"""Our hand-written CDL as the views read it: a cell's port order, pin directions (*.PININFO) and
devices. Beyond what the netlist reader refuses, a CDL must give every port a direction and hold
nothing but X instances of kit devices, each size a number.
"""

from dataclasses import dataclass, field

from zedrail.netlist import DIRECTIONS, NetlistError, read_subckt


class CdlError(NetlistError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict = field(default_factory=dict)     # port -> I, O, B or P (a supply)
    devices: list = field(default_factory=list)     # (instance, nets, model, params)

    def direction(self, port: str) -> str:
        return DIRECTIONS[self.pininfo[port]]


def read_cdl(path, cell: str) -> Subckt:
    sub = read_subckt(path, cell, CdlError)
    missing = [p for p in sub.ports if p not in sub.pininfo]
    if missing:
        raise CdlError(f"{path}: no .PININFO direction for {', '.join(missing)}")
    for line in sub.other:
        raise CdlError(f"{path}:{sub.lines[line.split()[0]]}: cannot read {line!r}")
    devices = []
    for d in sub.devices:
        where = f"{path}:{sub.lines[d.name]}"
        if d.name[0].upper() != "X":
            raise CdlError(f"{where}: not an X instance of a kit device: {d.line()}")
        try:
            params = {k: float(v) for k, v in (p.split("=", 1) for p in d.params)}
        except ValueError:
            raise CdlError(f"{where}: a device size is not a number: {d.line()}") from None
        devices.append((d.name, d.nets, d.model, params))
    return Subckt(sub.name, sub.ports, sub.pininfo, devices)
