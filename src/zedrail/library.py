"""The description of every cell of the library, in one place for every tool that reads it. It
imports no layout tool.
"""

import itertools
from dataclasses import dataclass, field
from functools import cached_property

KINDS = ("static", "domino", "register", "tap", "fill")


class LibraryError(ValueError):
    """A cell the library does not describe, or a description that contradicts itself."""


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    family: str                         # generator: draw_<family> in zedrail.cells.<family>
    ports: tuple                        # in netlist order
    functions: dict = field(default_factory=dict)   # output -> Liberty function
    clock: str | None = None            # precharge clock of a domino cell: low precharges
    pairs: tuple = ()                   # input rail pairs: a stands for aT and aF
    out: str | None = None              # output rail pair
    dynamic: tuple = ()                 # dynamic node of the true rail, then of the false rail
    matched: tuple = ()                 # net pairs whose wiring must match
    kit_twin: str | None = None         # kit cell of the same function and drive
    study: tuple = ()                   # (name, netlist) of each topology candidate, chosen first

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LibraryError(f"{self.name}: kind {self.kind!r} is none of {', '.join(KINDS)}")
        railed = [*self.rails(), *(self.outputs() if self.out else ())]
        named = [*self.functions, *railed, *([self.clock] if self.clock else [])]
        stray = [p for p in named if p not in self.ports]
        if stray:
            raise LibraryError(f"{self.name}: {', '.join(stray)} not among its ports")
        if self.out and set(self.outputs()) != set(self.functions):
            raise LibraryError(f"{self.name}: outputs {', '.join(self.functions)} are not the "
                               f"rails of {self.out}")

    @property
    def precharge(self) -> str | None:
        """The precharge condition as signoff's configuration writes it."""
        return f"!{self.clock}" if self.clock else None

    def rails(self, pair: str | None = None) -> tuple:
        """(pT, pF) of one input pair, or every input rail in pair order."""
        if pair is not None:
            return f"{pair}T", f"{pair}F"
        return tuple(r for p in self.pairs for r in self.rails(p))

    def outputs(self) -> tuple:
        return self.rails(self.out)

    # ---- the two input sets ----
    @property
    def legal(self) -> str | None:
        """signoff's legal set: no pair with both rails high, so the spacer (both low) is legal and
        an input's rise can be timed from it."""
        if not self.pairs:
            return None
        return " & ".join(f"!({t} & {f})" for t, f in map(self.rails, self.pairs))

    def legal_states(self) -> list[dict]:
        """Every state of the input rails that the legal set admits."""
        each = [((0, 0), (1, 0), (0, 1)) for _ in self.pairs]
        return [self._state(levels) for levels in itertools.product(*each)]

    def valid_states(self) -> list[dict]:
        """The benches' valid set: exactly one rail of each pair high, by the pairs' values in
        counting order (aT = a, aF = !a)."""
        return [self._state(tuple((v, 1 - v) for v in values)) for values in self.valid_values()]

    def valid_values(self) -> list[tuple]:
        return list(itertools.product((0, 1), repeat=len(self.pairs)))

    def _state(self, levels: tuple) -> dict:
        return {r: v for p, lv in zip(self.pairs, levels) for r, v in zip(self.rails(p), lv)}

    # ---- function ----
    @cached_property
    def _expressions(self) -> dict:
        from liberty.boolean_functions import parse_boolean_function
        return {out: parse_boolean_function(f) for out, f in self.functions.items()}

    def evaluate(self, output: str, state: dict) -> int:
        """The output's Liberty function at an input state (every input it names, 0 or 1)."""
        e = self._expressions[output]
        return int(bool(e.subs({s: bool(state[str(s)]) for s in e.free_symbols})))

    def pair_value(self, values: tuple) -> int:
        """The output pair's value for valid input pair values: its true rail with the clock
        high."""
        return self._pair_values[tuple(values)]

    @cached_property
    def _pair_values(self) -> dict:
        clock = {self.clock: 1} if self.clock else {}
        return {values: self.evaluate(self.outputs()[0], {**state, **clock})
                for values, state in zip(self.valid_values(), self.valid_states())}


SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")

CELLS = {c.name: c for c in (
    Cell("inv_1", "static", "inv", ("A", *SUPPLY_PORTS, "Y"), {"Y": "!A"},
         kit_twin="sky130_fd_sc_hd__inv_1"),
    Cell("tap_1", "tap", "tap", ("VGND", "VPWR")),
    Cell("fill_1", "fill", "fill", SUPPLY_PORTS),
    # CLK low holds both output rails low (precharge)
    Cell("dr_and2_1", "domino", "dr_and2", ("CLK", "aF", "aT", "bF", "bT", *SUPPLY_PORTS, "yF", "yT"),
         {"yT": "CLK & aT & bT", "yF": "CLK & ((aF & bF) | (aF & bT) | (aT & bF))"},
         clock="CLK", pairs=("a", "b"), out="y", dynamic=("dT", "dF"),
         matched=(("dT", "dF"), ("nT", "y")), kit_twin="sky130_fd_sc_hd__and2_1",
         study=(("precharged", "cells/dr_and2_1/dr_and2_1.cdl"),
                ("first_sizes", "benches/dr_and2_1/precharged_first_sizes.cdl"),
                ("svt_outputs", "benches/dr_and2_1/precharged_svt_outputs.cdl"),
                ("independent", "benches/dr_and2_1/independent.cdl"),
                ("tree", "benches/dr_and2_1/tree.cdl"))),
    Cell("dr_xor2_1", "domino", "dr_xor2", ("CLK", "aF", "aT", "bF", "bT", *SUPPLY_PORTS, "yF", "yT"),
         {"yT": "CLK & ((aT & bF) | (aF & bT))", "yF": "CLK & ((aT & bT) | (aF & bF))"},
         clock="CLK", pairs=("a", "b"), out="y", dynamic=("dT", "dF"),
         matched=(("dT", "dF"), ("xT", "xF")), kit_twin="sky130_fd_sc_hd__xor2_1",
         study=(("crossed", "cells/dr_xor2_1/dr_xor2_1.cdl"),
                ("precharged_foot", "benches/dr_xor2_1/crossed_precharged_foot.cdl"),
                ("crossed_floating", "benches/dr_xor2_1/crossed_floating.cdl"),
                ("precharged_stacks", "benches/dr_xor2_1/precharged_stacks.cdl"),
                ("independent", "benches/dr_xor2_1/independent.cdl"))),
)}


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise LibraryError(f"no cell {name!r} in the library; cells: {', '.join(CELLS)}")
    return CELLS[name]


def names(*kinds: str) -> list[str]:
    """The cells of the given kinds (every cell without one), in the library's order."""
    return [n for n, c in CELLS.items() if not kinds or c.kind in kinds]


def kit_twin(name: str) -> str:
    twin = cell(name).kit_twin
    if twin is None:
        raise LibraryError(f"{name} has no kit cell to be compared with (its kit_twin in "
                           f"zedrail.library)")
    return twin
