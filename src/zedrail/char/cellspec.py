"""A cell as the characteriser sees it: ports in netlist order, function of each output, supplies,
drive and area; from these its arcs, each arc's side states and the leakage states.

Our cells take their function and precharge clock from their description (zedrail.library) and
their area from the drawn outline; a kit cell (sky130_fd_sc_hd__*) takes its function and area from
the kit's Liberty of the corner. Either way the netlist is the one `signoff extract` writes,
build/extracted/CELL.spice.
"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from zedrail import library
from zedrail.char import kitlib
from zedrail.netlist import read_ports, read_subckt

# supply ports by the kit's names: Liberty pg_type, and whether it sits at VDD
SUPPLIES = {
    "VPWR": ("primary_power", True),
    "VGND": ("primary_ground", False),
    "VPB": ("nwell", True),
    "VNB": ("pwell", False),
}
EXTRACTED = Path("build/extracted")


class CellError(ValueError):
    """A cell the characteriser can't describe: no netlist, an unknown port, a bad function."""


@dataclass(frozen=True)
class Arc:
    related: str                       # input pin
    pin: str                           # output pin
    sense: str                         # positive_unate, negative_unate or non_unate
    side_states: tuple                 # each a tuple of (input, 0/1) for the other inputs
    edges: tuple = ("rise", "fall")    # edges of the related input that are timed


@dataclass
class CellSpec:
    name: str
    ports: tuple[str, ...]
    functions: dict[str, str]          # output -> Liberty function
    area: float
    netlist: Path
    drive: int = 1
    clock: str | None = None           # a domino cell's precharge clock: low precharges
    legal: str | None = None           # the input states a domino cell may see
    inputs: tuple[str, ...] = field(init=False)

    def __post_init__(self):
        ins = set()
        self._expr = {}
        for out, f in self.functions.items():
            try:
                e = parse_boolean_function(f)
            except Exception as err:
                raise CellError(f"{self.name}: function {f!r} of {out} does not parse: {err}")
            self._expr[out] = e
            ins |= {str(s) for s in e.free_symbols}
        for p in ins | set(self.functions):
            if p not in self.ports:
                raise CellError(f"{self.name}: pin {p} of its function is not a port")
        for p in self.ports:
            if p not in ins and p not in self.functions and p not in SUPPLIES:
                raise CellError(f"{self.name}: port {p} is no input, output or supply")
        self.inputs = tuple(p for p in self.ports if p in ins)
        if self.clock is not None and self.clock not in self.inputs:
            raise CellError(f"{self.name}: precharge clock {self.clock} is not an input")
        self._legal = None
        if self.legal is not None:
            try:
                self._legal = parse_boolean_function(self.legal)
            except Exception as err:
                raise CellError(f"{self.name}: legal {self.legal!r} does not parse: {err}")
            unknown = {str(s) for s in self._legal.free_symbols} - set(self.inputs)
            if unknown:
                raise CellError(f"{self.name}: legal names {', '.join(sorted(unknown))}, no inputs")

    @property
    def supplies(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p in SUPPLIES)

    def value(self, out: str, state: dict[str, int]) -> int:
        e = self._expr[out]
        return int(bool(e.subs({s: bool(state[str(s)]) for s in e.free_symbols})))

    def is_legal(self, state: dict[str, int]) -> bool:
        if self._legal is None:
            return True
        return bool(self._legal.subs({s: bool(state[str(s)]) for s in self._legal.free_symbols}))

    def arcs(self) -> list[Arc]:
        """Every input -> output pair the function makes sensitive, with its side states."""
        if self.clock is not None:
            return self.domino_arcs()
        out = []
        for pin in self.functions:
            for rel in self.inputs:
                others = [p for p in self.inputs if p != rel]
                sides, senses = [], set()
                for vals in itertools.product((0, 1), repeat=len(others)):
                    st = dict(zip(others, vals))
                    lo, hi = self.value(pin, {**st, rel: 0}), self.value(pin, {**st, rel: 1})
                    if lo != hi:
                        sides.append(tuple(zip(others, vals)))
                        senses.add("positive_unate" if hi > lo else "negative_unate")
                if sides:
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    out.append(Arc(rel, pin, sense, tuple(sides)))
        return out

    def domino_arcs(self) -> list[Arc]:
        """A domino cell's arcs. CLK -> each output, both edges (evaluate, precharge), in every
        legal state of the other inputs that evaluates it; each input -> each output whose
        function holds it, its rise alone (no legal sequence shows its fall), with CLK high and
        the other inputs in every legal state in which that rise makes the output rise."""
        out = []
        data = [p for p in self.inputs if p != self.clock]
        for pin in self.functions:
            sides = []
            for vals in itertools.product((0, 1), repeat=len(data)):
                st = dict(zip(data, vals))
                if self.is_legal({**st, self.clock: 1}) and self.value(pin, {**st, self.clock: 1}):
                    sides.append(tuple(zip(data, vals)))
            if sides:
                out.append(Arc(self.clock, pin, "positive_unate", tuple(sides)))
            for rel in data:
                others = [p for p in data if p != rel]
                sides = []
                for vals in itertools.product((0, 1), repeat=len(others)):
                    st = {**dict(zip(others, vals)), self.clock: 1}
                    if self.is_legal({**st, rel: 1}) and self.value(pin, {**st, rel: 1}) \
                            and not self.value(pin, {**st, rel: 0}):
                        sides.append(tuple((p, st[p]) for p in (self.clock, *others)))
                if sides:
                    out.append(Arc(rel, pin, "positive_unate", tuple(sides), ("rise",)))
        return out

    def leakage_states(self) -> list[dict[str, int]]:
        """Every input state; for a domino cell, the precharged state (CLK low, every input low)
        and each evaluated one (CLK high, a legal state that raises an output)."""
        every = [dict(zip(self.inputs, v)) for v in itertools.product((0, 1), repeat=len(self.inputs))]
        if self.clock is None:
            return every
        pre = [st for st in every if not any(st.values())]
        done = [st for st in every if st[self.clock] and self.is_legal(st)
                and any(self.value(pin, st) for pin in self.functions)]
        return pre + done


def when(state: dict[str, int]) -> str:
    """A Liberty `when` for an input state, in the kit's form: "!A&B"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    """The port order of .subckt `name` in a SPICE netlist."""
    if not netlist.is_file():
        raise CellError(f"no netlist {netlist}: run `signoff extract signoff/zedrail.toml {name}`")
    return tuple(read_ports(netlist, name, CellError))


def drive_of(name: str) -> int:
    tail = name.rsplit("_", 1)[-1]
    if not tail.isdigit():
        raise CellError(f"{name}: no drive suffix _N in its name")
    return int(tail)


def own_cell(name: str, netlist_dir: Path = EXTRACTED) -> CellSpec:
    from zedrail.cells import outline_area
    try:
        cell = library.cell(name)
    except library.LibraryError as e:
        raise CellError(str(e)) from None
    path = netlist_dir / f"{name}.spice"
    return CellSpec(name, subckt_ports(path, name), dict(cell.functions), outline_area(name), path,
                    drive_of(name), cell.clock, cell.legal)


def internal_nodes(netlist: Path, name: str) -> list[str]:
    """The nodes of .subckt `name` that are no port, in the order they first appear."""
    sub = read_subckt(netlist, name, CellError)
    written = [n for d in sub.devices for n in d.nets] + \
        [w for line in sub.other for w in line.split()[1:3]]
    return [n for n in dict.fromkeys(written) if n not in sub.ports]


def kit_cell(name: str, corner_name: str, netlist_dir: Path = EXTRACTED) -> CellSpec:
    entry = kitlib.kit_cell(corner_name, name)
    funcs = {}
    for pin in entry.get_groups("pin"):
        if kitlib.plain(pin.get("direction")) == "output":
            if pin.get("function") is None:
                raise CellError(f"{name}: output {kitlib.plain(pin.args[0])} has no function")
            funcs[kitlib.plain(pin.args[0])] = kitlib.plain(pin["function"])
    path = netlist_dir / f"{name}.spice"
    return CellSpec(name, subckt_ports(path, name), funcs, float(entry["area"]), path,
                    drive_of(name))


def cell_spec(name: str, corner_name: str, netlist_dir: Path = EXTRACTED) -> CellSpec:
    if name.startswith(kitlib.KIT_PREFIX):
        return kit_cell(name, corner_name, netlist_dir)
    return own_cell(name, netlist_dir)
