"""Corners of the locked sign-off configuration, and the kit's model library for each.

The specification's part of the configuration (signoff/zedrail.limits.toml) names the kit and the
corners (process section, VDD, temperature); the characteriser and the benches take them from there
and type none.
"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zedrail import template as T

LIMITS = Path("signoff/zedrail.limits.toml")
# kits this characteriser can simulate: name -> folder under $PDK_ROOT, and its ngspice library
KIT_MODELS = {"sky130": ("sky130A", "libs.tech/combined/sky130.lib.spice")}


class CornerError(ValueError):
    """A corner or kit that the configuration or this machine does not have."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_config(path: Path = LIMITS) -> dict:
    if not path.is_file():
        raise CornerError(f"no configuration {path}")
    with open(path, "rb") as f:
        return tomllib.load(f)


def corners(path: Path = LIMITS) -> list[Corner]:
    """Every [[corner]] of the configuration, in its order."""
    cfg = read_config(path)
    out = []
    for c in cfg.get("corner", []):
        try:
            out.append(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])))
        except KeyError as e:
            raise CornerError(f"{path}: corner {c.get('name', '?')} has no {e.args[0]}") from None
    if not out:
        raise CornerError(f"{path}: no [[corner]]")
    return out


def corner(name: str, path: Path = LIMITS) -> Corner:
    found = [c for c in corners(path) if c.name == name]
    if not found:
        names = ", ".join(c.name for c in corners(path))
        raise CornerError(f"no corner {name!r} in {path}; corners: {names}")
    return found[0]


def model_library(path: Path = LIMITS) -> Path:
    """The kit's ngspice model library for the configuration's kit, which must be on this machine."""
    kit = read_config(path).get("kit")
    if kit not in KIT_MODELS:
        raise CornerError(f"kit {kit!r} of {path} is not one this characteriser simulates "
                          f"({', '.join(KIT_MODELS)})")
    folder, lib = KIT_MODELS[kit]
    root = os.environ.get("PDK_ROOT", "")
    p = Path(root) / folder / lib
    if not root or not p.is_file():
        raise CornerError(f"kit {kit!r}: no model library {p} on this machine (PDK_ROOT={root!r})")
    return p


def library_section(library: Path, section: str) -> list[str]:
    """The lines of one .lib section of the kit's model library, with its includes made absolute.

    ngspice takes some 6 s to load the models through `.lib FILE SECTION` and a quarter of a
    second through the same section's includes, which every ngspice process pays once."""
    lines, inside = [], False
    for raw in library.read_text().splitlines():
        words = raw.split()
        if words[:1] == [".lib"] and words[1:2] == [section]:
            inside = True
        elif words[:1] == [".endl"] and inside:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f'.include "{(library.parent / words[1].strip(chr(34))).resolve()}"')
        elif inside and words[:1] == [".param"]:
            lines.append(raw.strip())
    raise CornerError(f"{library}: no complete section .lib {section}")


def lib_name(corner: Corner, base: str = T.LIB_NAME) -> str:
    """The Liberty file's name of a corner, without .lib."""
    return f"{base}__{corner.name}"
