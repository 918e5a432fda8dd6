"""The domino benches, each one ngspice session at one corner on whichever netlist it is given."""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from zedrail import library
from zedrail import template as T
from zedrail.netlist import Subckt
from zedrail.study import StudyError
from zedrail.study import measure as M
from zedrail.study import stimulus as S
from zedrail.study.netlist import apply_edits, read_subckt
from zedrail.study.sim import Session, Setup
from zedrail.waves import RunError, crossing

SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
HOLD_OHM, OPEN_OHM = 1.0, 1e18      # a resistor that holds a node, and one that is open beside gmin


@dataclass(frozen=True)
class DualRail:
    """A domino cell as the benches drive it, from its description."""
    cell: library.Cell

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def pairs(self) -> tuple:
        """Input pairs, each with rails <pair>T and <pair>F."""
        return self.cell.pairs

    @property
    def out(self) -> str:
        return self.cell.out

    @property
    def matched(self) -> tuple:
        """Net pairs whose wire capacitance must match."""
        return self.cell.matched

    def value(self, values: tuple) -> int:
        """The output pair's value for valid input pair values."""
        return self.cell.pair_value(values)

    def valid(self) -> list[tuple]:
        return self.cell.valid_values()

    def node(self, value: int) -> str:
        """Dynamic node of the output rail that rises for `value`."""
        return self.cell.dynamic[0 if value else 1]

    def rail(self, value: int) -> str:
        return self.cell.outputs()[0 if value else 1]

    def passing_value(self, i: int) -> int:
        """The valid value at which every pair but the i-th makes the cell pass that pair
        through, from the description's function (1 for an AND, 0 for an XOR). A copy of the cell
        with the other pairs held there buffers pair i."""
        for hold in (1, 0):
            if all(self.value(tuple(v if j == i else hold for j in range(len(self.pairs)))) == v
                   for v in (0, 1)):
                return hold
        raise StudyError(f"{self.name} passes pair {self.pairs[i]} through for no held value")


def dual_rail(name: str) -> DualRail:
    domino = library.names("domino")
    if name not in domino:
        raise StudyError(f"no dual-rail cell {name!r}; the benches know {', '.join(domino)}")
    return DualRail(library.cell(name))


def de_bruijn(symbols: list) -> list:
    """A sequence in which every ordered pair of symbols follows each other exactly once."""
    n, seq, a = len(symbols), [], [0] * (2 * len(symbols))

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, n):
                a[t] = j
                db(t + 1, t)

    db(1, 1)
    return [symbols[i] for i in seq + seq[:1]]


class Bench:
    """One session; circuits are loaded into it one after another."""

    def __init__(self, cell: DualRail, netlist: Path, setup: Setup, folder: Path, edits=()):
        self.cell, self.setup, self.folder = cell, setup, Path(folder)
        self.sub = apply_edits(read_subckt(netlist, cell.name), list(edits))
        known = set(SUPPLY_LEVELS) | {"CLK"} | {f"{p}{r}" for p in cell.pairs + (cell.out,)
                                                for r in "TF"}
        if set(self.sub.ports) != known:
            raise StudyError(f"{cell.name} has ports {' '.join(self.sub.ports)}; the benches "
                             f"drive {' '.join(sorted(known))}")
        probed = [cell.node(v) for v in (1, 0)]
        missing = [n for n in probed if self.sub.node(n) is None]
        if missing:
            raise StudyError(f"{netlist}: {cell.name} has no node {', '.join(missing)}, which the "
                             f"benches probe as v(xdut.NODE) (is it labelled in the layout?)")
        self.session = Session(self.folder)
        self.vdd = setup.vdd

    def load(self, name: str, sources: dict, sub: Subckt | None = None, params: dict | None = None,
             extra: list | None = None) -> None:
        """A circuit of the cell with `sources` (port -> ngspice source text) on its inputs, the
        supplies at their levels and STUDY_LOAD_FF on each output rail."""
        sub = sub or self.sub
        (self.folder / f"{name}.cell.sp").write_text(sub.text())
        lines = [f"* zedrail study {name}: {self.cell.name} at {self.setup.name}", self.setup.header,
                 f".include {name}.cell.sp", f".option gmin={T.CHAR_LEAKAGE_GMIN:g}"]
        lines += [f".param {k}={v:.6e}" for k, v in (params or {}).items()]
        lines += [f"xdut {' '.join(sub.ports)} {sub.name}"]
        for port in sub.ports:
            if port in SUPPLY_LEVELS:
                lines.append(f"v_{port} {port} 0 {'{vdd}' if SUPPLY_LEVELS[port] else 0}")
            elif port in sources:
                if sources[port] is not None:       # None: driven by a circuit in `extra`
                    lines.append(f"v_{port} {port} 0 {sources[port]}")
            elif port.startswith(self.cell.out):
                lines.append(f"c_{port} {port} 0 {T.STUDY_LOAD_FF * 1e-15:.4e}")
            else:
                raise StudyError(f"circuit {name}: nothing drives {port}")
        lines += (extra or []) + [".end", ""]
        (self.folder / f"{name}.sp").write_text("\n".join(lines))
        self.session.command([f"source {name}.sp"])

    def close(self):
        self.session.close()

    @staticmethod
    def _chosen(every: list, only, what: str) -> list:
        """The entries of `every` that are in `only`, in their order; all of them for None. An
        empty choice, or an entry of `only` that is none of `every`, is refused."""
        if only is None:
            return list(every)
        only = set(only)
        unknown = only - set(every)
        if unknown or not only:
            named = ", ".join(map(str, sorted(unknown, key=str)))
            raise StudyError(f"no {what} {named or 'chosen'}")
        return [e for e in every if e in only]

    # ---- keeper contention ----
    def keeper_cases(self) -> list[tuple]:
        """(valid values, last-arriving rail) of every ramp."""
        cell = self.cell
        return [(values, f"{p}{'T' if values[i] else 'F'}") for values in cell.valid()
                for i, p in enumerate(cell.pairs)]

    def keeper_trip(self, cases=None) -> dict:
        """The ramp of each case in `cases` (keys of keeper_cases; every one for None), each in
        a cycle of its own."""
        cell, half = self.cell, T.STUDY_HALF_NS * S.NS
        delay, ramp = T.STUDY_INPUT_DELAY_NS * S.NS, T.KEEPER_RAMP_NS * S.NS
        clk = S.Wave()
        ins = {f"{p}{r}": S.Wave() for p in cell.pairs for r in "TF"}
        windows, t = [], 0.0
        for values, last in self._chosen(self.keeper_cases(), cases, "keeper case"):
            rise = t + half
            clk.go(rise, 1.0)
            for p, v in zip(cell.pairs, values):
                rail = f"{p}{'T' if v else 'F'}"
                if rail == last:
                    ins[rail].go(rise + delay, 1.0, duration=ramp)
                    windows.append((values, rail, rise + delay, rise + delay + ramp))
                else:
                    ins[rail].go(rise + delay, 1.0)
            fall = rise + delay + ramp + half
            for w in ins.values():
                w.go(fall - delay, 0.0)
            clk.go(fall, 0.0)
            t = fall
        self.load("keeper", {"CLK": clk.pwl(), **{r: w.pwl() for r, w in ins.items()}})
        nodes = sorted({cell.node(v) for v in (0, 1)})
        vecs = [f"v({r})" for r in ins] + [f"v(xdut.{n})" for n in nodes]
        w = self.session.tran(t + half, ramp / 2000, "keeper.txt", vecs)
        levels = {}
        for values, rail, t0, t1 in windows:
            node = f"v(xdut.{cell.node(cell.value(values))})"
            levels[(values, rail)] = M.trip_level_pct(w["time"], w[f"v({rail})"], w[node],
                                                      self.vdd, t0, t1)
        return {"keeper_trip_pct": M.worst(levels, True)[1],
                "keeper_trip_min_pct": M.worst(levels, False)[1], "keeper_cases": levels}

    # ---- charge sharing ----
    def sharing_sequences(self) -> list[tuple]:
        """(first pair, second pair, the second's arrival order) of every sequence."""
        valid = self.cell.valid()
        return [(p1, p2, o2) for p1 in valid for p2 in valid for o2 in S.ORDERS]

    def charge_sharing(self, sequences=None) -> dict:
        """The sequences in `sequences` (keys of sharing_sequences; every one for None), one
        after another."""
        cell = self.cell
        chosen = self._chosen(self.sharing_sequences(), sequences, "sharing sequence")
        # The first pair's order leaves the same nodes discharged: both its inputs are up before
        # they return to the spacer.
        pairs = [v for p1, p2, _ in chosen for v in (p1, p2)]
        orders = [o for _, _, o2 in chosen for o in ("together", o2)]
        clk, ins = S.domino_cycles(pairs, cell.pairs, orders, before_fall=True)
        self.load("sharing", {"CLK": clk.pwl(), **{r: w.pwl() for r, w in ins.items()}})
        vecs = [f"v(xdut.{cell.node(v)})" for v in (1, 0)] + [f"v({cell.rail(v)})" for v in (1, 0)]
        tstop = S.clk_rise(len(pairs))
        w = self.session.tran(tstop, T.STUDY_TMAX_PS * 1e-12, "sharing.txt", vecs)
        droop, glitch = {}, {}
        for k in range(1, len(pairs), 2):
            low = 1 - cell.value(pairs[k])
            t0, t1 = S.clk_rise(k), S.clk_fall(k) - T.STUDY_INPUT_DELAY_NS * S.NS
            key = chosen[k // 2]
            droop[key] = M.droop_pct(w["time"], w[f"v(xdut.{cell.node(low)})"], self.vdd, t0, t1)
            glitch[key] = M.rise_pct(w["time"], w[f"v({cell.rail(low)})"], self.vdd, t0, t1)
        return {"cs_droop_pct": M.worst(droop, True)[1], "cs_glitch_pct": M.worst(glitch, True)[1],
                "droop_cases": droop, "glitch_cases": glitch}

    # ---- hold with CLK stopped high ----
    def hold_cases(self) -> list[tuple]:
        """(input state, unevaluated rail value) pairs; a state holds a value or None (spacer)
        for each input pair."""
        cases = []
        for state in itertools.product((None, 0, 1), repeat=len(self.cell.pairs)):
            for value in (1, 0):
                if None in state or self.cell.value(state) != value:
                    cases.append((state, value))
        return cases

    def _state_params(self, state: tuple) -> dict:
        return {f"s_{r.lower()}": lvl for p, v in zip(self.cell.pairs, state)
                for r, lvl in S.rails(p, v).items()}

    def own_leakage(self) -> dict:
        """Current, A, that holds each case's node at VDD with CLK high and the inputs at their
        state: the node's own leakage."""
        out = {}
        rails = [f"{p}{r}" for p in self.cell.pairs for r in "TF"]
        for value in (1, 0):
            node = self.cell.node(value)
            other = self.cell.node(1 - value)
            sub = apply_edits(self.sub, [])
            sub.added.append(f"v_own {node} 0 {{vdd}}")
            # Both dynamic nodes start at VDD, as a precharge leaves them. Without it the operating
            # point may put the other, unforced node at its inverter's threshold (dT at 0.80 V with
            # yT at 1.39 V, seen on the extracted netlist), where that inverter draws crowbar current
            # whose IR drop on the extracted VPWR wiring flows through the forced node as a leak.
            # Where the other rail does not evaluate either (a pair at the spacer), nothing but its
            # keeper holds it, so a cut keeper leaves it there whatever the nodeset: a resistor to
            # VDD holds it then, and is opened where that rail evaluates.
            sub.added += [f"v_other other_vdd 0 {{vdd}}", f"r_other {other} other_vdd {{r_other}}"]
            params = {f"s_{r.lower()}": 0.0 for r in rails}
            params["r_other"] = OPEN_OHM
            held = [f".nodeset v(xdut.{self.cell.node(v)})={{vdd}}" for v in (1, 0)]
            self.load(f"own_{node}", {"CLK": "{vdd}", **{r: f"{{vdd*s_{r.lower()}}}" for r in rails}},
                      sub=sub, params=params, extra=held)
            for k, (state, v) in enumerate(self.hold_cases()):
                if v != value:
                    continue
                r_other = HOLD_OHM if None in state else OPEN_OHM
                self.session.command([f"alterparam {p}={x:g}" for p, x in
                                      {**self._state_params(state), "r_other": r_other}.items()])
                w = self.session.op(f"own_{node}_{k}.txt", ["i(v.xdut.v_own)"])
                current = -float(w["i(v.xdut.v_own)"][0])
                if not current > 0:
                    raise StudyError(f"{node} in state {state}: the holding current is "
                                     f"{current:.3e} A, not a leak")
                out[(state, v)] = current
        return out

    def _hold_circuit(self) -> float:
        """Loads the hold circuit; returns the time its hold window starts. A dynamic node draws
        il_<node> + ir_<node> x 10^(kr x t) besides its own leakage: a constant added leak, and a
        leak that sweeps decades in one run (held to that value while the node is above
        HOLD_LEVEL x VDD, where it is read)."""
        half, delay = T.STUDY_HALF_NS * S.NS, T.STUDY_INPUT_DELAY_NS * S.NS
        edge = T.STUDY_EDGE_PS * 1e-12
        sub = apply_edits(self.sub, [])
        nodes = [self.cell.node(v).lower() for v in (1, 0)]
        # The sweeping leak fades below HOLD_LEVEL x VDD, down to nothing at 0 V: past the point
        # it is read at, a current swept to HOLD_SCAN_TO x a large own leakage would otherwise
        # drive the node hundreds of volts below ground.
        sub.added += [f"b_hold_{n} {n} 0 i={{il_{n}}} + {{ir_{n}}} * pow(10, {{kr}} * time) * "
                      f"min(1, max(0, v({n}) / ({T.HOLD_LEVEL:g} * {{vdd}})))" for n in nodes]
        rails = [f"{p}{r}" for p in self.cell.pairs for r in "TF"]
        params = {**{f"s_{r.lower()}": 0.0 for r in rails}, "kr": 0.0,
                  **{f"{k}_{n}": 0.0 for n in nodes for k in ("il", "ir")}}
        clk = f"pwl(0 0 {half:.4e} 0 {half + edge:.4e} {{vdd}})"
        t_in = half + delay
        sources = {r: f"pwl(0 0 {t_in:.4e} 0 {t_in + edge:.4e} {{vdd*s_{r.lower()}}})"
                   for r in rails}
        self.load("hold", {"CLK": clk, **sources}, sub=sub, params=params)
        return t_in + T.HOLD_SETTLE_NS * S.NS

    def _hold_run(self, k: int, state: tuple, value: int, tag: str, length: float, t0: float,
                  constant: float = 0.0, sweep: tuple | None = None) -> dict:
        """One hold run of a case: the node's waveform, with a constant added leak, A, or a leak
        that sweeps from sweep[0] A at t0 by sweep[1] decades over the run."""
        node = self.cell.node(value)
        sets = {**self._state_params(state), "kr": 0.0,
                **{f"{k_}_{self.cell.node(v).lower()}": 0.0 for v in (0, 1) for k_ in ("il", "ir")}}
        sets[f"il_{node.lower()}"] = constant
        if sweep:
            rate = sweep[1] / length
            sets["kr"] = rate
            sets[f"ir_{node.lower()}"] = sweep[0] * 10 ** (-rate * t0)
        self.session.command([f"alterparam {p}={x:.6e}" for p, x in sets.items()])
        return self.session.tran(t0 + length, T.HOLD_TMAX_US * 1e-6, f"hold_{k}_{tag}.txt",
                                 [f"v(xdut.{node})"])

    @staticmethod
    def _bracket(x: float, survives) -> float:
        """The largest multiple that survives, within HOLD_BRACKET, searched from an estimate x:
        decade steps until a bracket holds it, then bisection in log steps. Below HOLD_SCAN_FROM
        it is 0; above HOLD_SCAN_TO, the last multiple that survived."""
        x = min(max(x, T.HOLD_SCAN_FROM), T.HOLD_SCAN_TO)
        lo, hi, step = x / T.HOLD_BRACKET, x, 0
        if survives(lo, "e0"):
            while survives(hi, f"u{step}"):
                lo, hi, step = hi, hi * 10, step + 1
                if lo >= T.HOLD_SCAN_TO:
                    return lo
        else:
            while True:
                hi, lo, step = lo, lo / 10, step + 1
                if lo < T.HOLD_SCAN_FROM:
                    if not survives(T.HOLD_SCAN_FROM, "floor"):
                        return 0.0
                    lo = T.HOLD_SCAN_FROM
                    break
                if survives(lo, f"d{step}"):
                    break
        while hi / lo > T.HOLD_BRACKET:
            mid, step = math.sqrt(lo * hi), step + 1
            if survives(mid, f"b{step}"):
                lo = mid
            else:
                hi = mid
        return lo

    def _survives(self, k: int, state: tuple, value: int, multiple: float, own: float, t0: float,
                  tag: str) -> bool:
        """Whether a case's node stays above HOLD_LEVEL x VDD for HOLD_WINDOW_MS with an added
        leak of `multiple` x its own leakage `own`."""
        window = T.HOLD_WINDOW_MS * 1e-3
        w = self._hold_run(k, state, value, tag, window, t0, constant=multiple * own)
        node = f"v(xdut.{self.cell.node(value)})"
        return M.held_for(w["time"], w[node], self.vdd, t0, window) >= window

    def _held_free(self, k: int, state: tuple, value: int, t0: float) -> float:
        """Time a case's node stays above HOLD_LEVEL x VDD with no added leak, at most
        HOLD_TIME_WINDOW_MS."""
        long_window = T.HOLD_TIME_WINDOW_MS * 1e-3
        w = self._hold_run(k, state, value, "free", long_window, t0)
        return M.held_for(w["time"], w[f"v(xdut.{self.cell.node(value)})"], self.vdd, t0,
                          long_window)

    def _hold_chosen(self, cases) -> list[tuple]:
        """(index, state, value) of the hold cases in `cases`, every one for None."""
        every = self.hold_cases()
        chosen = set(self._chosen(every, cases, "hold case"))
        return [(k, state, value) for k, (state, value) in enumerate(every)
                if (state, value) in chosen]

    def survives(self, multiple: float, cases=None, stop: bool = False) -> dict:
        """Whether each hold case (of `cases`, every one for None) survives an added leak of
        `multiple` x its own leakage; with `stop`, the cases up to the first that does not.
        hold_leak_x is at least `multiple` exactly when every case survives, while the search of
        hold() reads it up to HOLD_BRACKET low. So one run a case judges a bound without the
        search."""
        chosen = self._hold_chosen(cases)
        own = self.own_leakage()
        t0 = self._hold_circuit()
        out = {}
        for k, state, value in chosen:
            out[(state, value)] = self._survives(k, state, value, multiple, own[(state, value)], t0,
                                                 f"x{multiple:g}")
            if stop and not out[(state, value)]:
                break
        return out

    def hold_times(self, cases=None) -> dict:
        """The hold time of each hold case (of `cases`, every one for None) with no added leak,
        s, at most HOLD_TIME_WINDOW_MS."""
        chosen = self._hold_chosen(cases)
        t0 = self._hold_circuit()
        return {(state, value): self._held_free(k, state, value, t0) for k, state, value in chosen}

    def hold(self, cases=None) -> dict:
        """hold_leak_x: the least over the cases (of `cases`, every one for None) of the added
        leak, as a multiple of the node's own leakage, that the node survives for HOLD_WINDOW_MS.
        A run whose leak sweeps from HOLD_SCAN_FROM to HOLD_SCAN_TO x the own leakage estimates
        it, and runs with a constant leak bracket it (_bracket). hold_ms: the least time any
        case's node stays up with no added leak, over HOLD_TIME_WINDOW_MS."""
        chosen = self._hold_chosen(cases)
        own = self.own_leakage()
        t0 = self._hold_circuit()
        window = T.HOLD_WINDOW_MS * 1e-3
        decades = math.log10(T.HOLD_SCAN_TO / T.HOLD_SCAN_FROM)
        ratios, times = {}, {}
        for k, state, value in chosen:
            i_own = own[(state, value)]
            node = f"v(xdut.{self.cell.node(value)})"

            def survives(x, tag):
                return self._survives(k, state, value, x, i_own, t0, tag)

            w = self._hold_run(k, state, value, "sweep", window, t0,
                               sweep=(T.HOLD_SCAN_FROM * i_own, decades))
            held = M.held_for(w["time"], w[node], self.vdd, t0, window)
            x = T.HOLD_SCAN_FROM * 10 ** (decades * held / window)
            ratios[(state, value)] = self._bracket(x, survives)
            times[(state, value)] = self._held_free(k, state, value, t0)
        worst = M.worst(ratios, False)[0]
        return {"hold_leak_x": ratios[worst], "hold_ms": M.worst(times, False)[1] * 1e3,
                "own_leak_pa": own[worst] * 1e12, "hold_cases": ratios, "own_leak": own,
                "hold_time_cases": times}

    # ---- one rail, and the supply charge of every pair after every pair ----
    def sequence(self) -> list[tuple]:
        """A warm-up cycle, then every valid pair after every valid pair."""
        seq = de_bruijn(self.cell.valid())
        return [seq[-2]] + seq

    def one_rail(self) -> dict:
        cell = self.cell
        pairs = self.sequence()
        clk, ins = S.domino_cycles(pairs, cell.pairs)
        self.load("onehot", {"CLK": clk.pwl(), **{r: w.pwl() for r, w in ins.items()}})
        vecs = [f"v({cell.rail(v)})" for v in (1, 0)]
        w = self.session.tran(S.clk_rise(len(pairs)), T.STUDY_TMAX_PS * 1e-12, "onehot.txt", vecs)
        faults = []
        for k, values in enumerate(pairs):
            found = M.evaluation_faults(w["time"], w[f"v({cell.rail(1)})"], w[f"v({cell.rail(0)})"],
                                        self.vdd, cell.value(values), S.clk_rise(k), S.clk_fall(k),
                                        S.clk_rise(k + 1) - T.STUDY_EDGE_PS * 1e-12)
            faults += [f"cycle {k} {values}: {f}" for f in found]
        return {"violations": len({f.split(":")[0] for f in faults}), "faults": faults}

    def charge(self, drivers: bool = False, early: bool = False, pairs: list | None = None) -> dict:
        """The VPWR charge of each cycle, from one CLK rise to the next, keyed by (previous pair,
        pair), over a sequence holding every valid pair after every valid pair; its spread and
        NSD; and the CLK to output delay (50% to 50%) of each rail, the slowest over the pairs.

        drivers: each input pair comes from a copy of the cell as a buffer (its other pairs held
        at passing_value: true for an AND, false for an XOR), on the same VPWR, so the charge the
        input stages draw is counted. early: the pairs change halfway through the precharge, so
        they are valid before CLK rises, instead of the domino timing. pairs: the cycles to run
        instead of that sequence, the first a warm-up."""
        cell = self.cell
        pairs = self.sequence() if pairs is None else list(pairs)
        if len(pairs) < 3 or any(p not in cell.valid() for p in pairs):
            raise StudyError(f"a charge sequence is a warm-up and two or more valid pairs, "
                             f"not {pairs}")
        if early:
            clk, ins = S.Wave(), {f"{p}{r}": S.Wave() for p in cell.pairs for r in "TF"}
            for k, values in enumerate(pairs):
                t = S.clk_rise(k) - T.STUDY_HALF_NS * S.NS / 2
                for p, v in zip(cell.pairs, values):
                    for rail, level in S.rails(p, v).items():
                        ins[rail].go(t, level)
                clk.go(S.clk_rise(k), 1.0)
                clk.go(S.clk_fall(k), 0.0)
        else:
            clk, ins = S.domino_cycles(pairs, cell.pairs)
        sources = {"CLK": clk.pwl()}
        extra = []
        if drivers:
            for i, p in enumerate(cell.pairs):
                hold = cell.passing_value(i)
                ports = []
                for port in self.sub.ports:
                    pair = port[:-1]
                    if port in SUPPLY_LEVELS or port == "CLK":
                        ports.append(port)
                    elif pair == cell.out:
                        ports.append(f"{p}{port[-1]}")
                    elif pair == p:
                        ports.append(f"drive_{port}")
                    else:
                        ports.append("VPWR" if S.rails(pair, hold)[port] else "VGND")
                extra.append(f"xdrive_{p} {' '.join(ports)} {self.sub.name}")
                extra += [f"v_drive_{p}{r} drive_{p}{r} 0 {ins[f'{p}{r}'].pwl()}" for r in "TF"]
            sources.update({r: None for r in ins})
        else:
            sources.update({r: w.pwl() for r, w in ins.items()})
        self.load("charge", sources, extra=extra)
        vecs = ["i(v_VPWR)", "v(CLK)"] + [f"v({cell.rail(v)})" for v in (1, 0)]
        tstop = S.clk_rise(len(pairs))
        w = self.session.tran(tstop, T.STUDY_TMAX_PS * 1e-12, "charge.txt", vecs)
        charges, delays = {}, {1: {}, 0: {}}
        for k in range(1, len(pairs)):
            q = M.supply_charge(w["time"], w["i(v_VPWR)"], S.clk_rise(k), S.clk_rise(k + 1))
            charges[(pairs[k - 1], pairs[k])] = q
            value = cell.value(pairs[k])
            try:
                t_clk = crossing(w["time"], w["v(CLK)"], self.vdd / 2, True, S.clk_rise(k) - 1e-12)
                t_out = crossing(w["time"], w[f"v({cell.rail(value)})"], self.vdd / 2, True, t_clk)
            except RunError as e:
                raise StudyError(f"{self.folder}/charge.txt, cycle {k}: {e}") from None
            delays[value][k] = t_out - t_clk
        figures = M.spread(charges)
        figures["delay_T_ps"] = M.worst(delays[1], True)[1] * 1e12
        figures["delay_F_ps"] = M.worst(delays[0], True)[1] * 1e12
        figures["charges"] = charges
        return figures
