"""Reader of our hand-written CDL: a cell's port order, pin directions (*.PININFO) and devices.

Only what the views need. Anything it does not understand is an error with the file and line,
never a guess: a missing file, a missing .SUBCKT or .ENDS, a pin without a direction, a device
line that is not an X instance of a kit device.
"""

from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT"}
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


class CdlError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict = field(default_factory=dict)     # port -> I, O, B or P (a supply)
    devices: list = field(default_factory=list)     # (instance, nets, model, params)

    def direction(self, port: str) -> str:
        return DIRECTIONS[self.pininfo[port]]


def logical_lines(text: str, error=CdlError):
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


def read_cdl(path, cell: str) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    sub = None
    for n, line in logical_lines(path.read_text()):
        words = line.split()
        key = words[0].upper()
        where = f"{path}:{n}"
        if key == ".SUBCKT":
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            if sub is not None:
                raise CdlError(f"{where}: .SUBCKT inside .SUBCKT {cell}")
            if words[1] == cell:
                sub = Subckt(cell, words[2:])
            continue
        if sub is None:
            continue
        if key.startswith("*.PININFO"):
            for item in words[1:]:
                pin, sep, d = item.partition(":")
                if not sep or d not in DIRECTIONS or pin not in sub.ports:
                    raise CdlError(f"{where}: bad .PININFO entry {item!r}")
                sub.pininfo[pin] = d
        elif key.startswith("*"):
            continue
        elif key == ".ENDS":
            missing = [p for p in sub.ports if p not in sub.pininfo]
            if missing:
                raise CdlError(f"{where}: no .PININFO direction for {', '.join(missing)}")
            return sub
        elif key[0] == "X":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nets) != 5 or nets[-1] not in KIT_DEVICES:
                raise CdlError(f"{where}: not a four-terminal kit device: {line}")
            try:
                params = {k: float(v) for k, v in params.items()}
            except ValueError:
                raise CdlError(f"{where}: a device size is not a number: {line}") from None
            sub.devices.append((words[0], nets[:4], nets[4], params))
        else:
            raise CdlError(f"{where}: cannot read {line!r}")
    if sub is None:
        raise CdlError(f"{path}: no .SUBCKT {cell}")
    raise CdlError(f"{path}: .SUBCKT {cell} has no .ENDS")
