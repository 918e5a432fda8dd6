"""ngspice decks of one characterisation job. Every source that feeds the cell is named v_<port>,
and the input edge is a straight ramp whose 20-80% time is the table's input slew, as signoff
drives its re-simulation."""

from dataclasses import dataclass, replace
from pathlib import Path

from zedrail import template as T
from zedrail.char.cellspec import SUPPLIES, Arc, CellSpec, internal_nodes
from zedrail.char.kitlib import Grid
from zedrail.corners import Corner, library_section


# ngspice compiled with OpenMP evaluates devices in num_threads threads, 2 unless set (its
# spinit), whatever OMP_NUM_THREADS says; the second thread spins, so a job would take two cores.
ONE_THREAD = ["set num_threads=1"]


# KLU in place of ngspice's default Sparse solver halves a run's CPU time for the same figures:
# dr_and2_1's CLK->yT at tt, 49 runs, took 29 s against 62 s, every delay and slew equal and every
# energy within 1e-10 pJ.
def solver_options() -> list[str]:
    return [f".option klu chgtol={T.CHAR_CHGTOL:g}"]


@dataclass(frozen=True)
class Run:
    index: int
    side: tuple                  # (input, 0/1) pairs of the other inputs
    in_edge: str                 # "rise" or "fall" of the related input
    out_edge: str                # "rise" or "fall" of the output
    i_slew: int
    i_load: int
    slew_ns: float
    load_pf: float
    tstop_ns: float
    rerun: int = 0               # 0 in the first window, k in the k-th longer one
    t_record_ns: float = 0.0     # start of the recorded window: a domino input's run has the
                                 # precharge and CLK's rise first, unrecorded
    pair: bool = False           # a domino CLK run: the rise (evaluate) is timed, then at
    split_ns: float = 0.0        # split_ns the fall (precharge) in the same transient
    stem: str = "run"            # "pick" for the runs that pick an arc's slowest side state

    @property
    def file(self) -> str:
        tail = f"_rerun{self.rerun}" if self.rerun else ""
        return f"{self.stem}_{self.index:04d}{tail}.txt"


def halves(run: Run) -> list[Run]:
    """The single-edge runs that a run is measured as: itself, or a pair's rise up to split_ns
    and its fall after, both read from the pair's file."""
    if not run.pair:
        return [run]
    flip = {"rise": "fall", "fall": "rise"}
    first = replace(run, pair=False, tstop_ns=run.split_ns)
    second = replace(run, pair=False, in_edge=flip[run.in_edge], out_edge=flip[run.out_edge],
                     t_record_ns=run.split_ns)
    return [first, second]


def slew_span(th: dict) -> float:
    """Share of the swing between the slew thresholds (0.6 for 20-80%)."""
    span_r = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100
    span_f = (th["slew_upper_threshold_pct_fall"] - th["slew_lower_threshold_pct_fall"]) / 100
    if abs(span_r - span_f) > 1e-12 or span_r <= 0:
        raise ValueError("rise and fall slew thresholds differ; one ramp can't serve both")
    return span_r / th["slew_derate_from_library"]


def ramp_ns(slew_ns: float, th: dict) -> float:
    """Full-swing time of the input ramp whose thresholds-to-thresholds time is slew_ns."""
    return slew_ns / slew_span(th)


def run_length_ns(slew_ns: float, load_pf: float, th: dict, rerun: int = 0) -> float:
    factor = T.CHAR_RERUN_FACTOR ** rerun
    return (T.CHAR_T0_NS + ramp_ns(slew_ns, th) + T.CHAR_SETTLE_NS * factor
            + T.CHAR_SETTLE_NS_PER_PF * load_pf * factor)


def longer(run: Run, th: dict, rerun: int) -> Run:
    """The run again, its settling time CHAR_RERUN_FACTOR ** rerun times the first window's (each
    half's, for a pair)."""
    length = run_length_ns(run.slew_ns, run.load_pf, th, rerun)
    if run.pair:
        return replace(run, rerun=rerun, split_ns=length, tstop_ns=2 * length)
    return replace(run, rerun=rerun, tstop_ns=run.t_record_ns + length)


def fast_ramp_ns(grid: Grid, th: dict) -> float:
    """The clock edge that starts a domino cell's evaluation before an edge that is timed: the
    ramp of the grid's least input slew."""
    return ramp_ns(min(grid.slews), th)


def record_from_ns(cell: CellSpec, arc: Arc, grid: Grid, th: dict) -> float:
    """Where a run's recorded window starts: 0 for a static cell and for a domino cell's CLK
    (its operating point is the precharged state). A domino input's rise is timed once CLK has
    risen and the cell's internal nodes have settled, from CHAR_T0_NS before that edge."""
    if cell.clock is None or arc.related == cell.clock:
        return 0.0
    return round(fast_ramp_ns(grid, th) + T.CHAR_SETTLE_NS, 6)


def step_ns(grid: Grid, i_load: int) -> float:
    """Largest time step of a run into the grid's load i_load: a share of the fastest output edge
    the drive makes into that load, never below CHAR_STEP_PS_MIN."""
    if len(grid.edges) != len(grid.loads):
        raise ValueError("the grid has no output edge a load to set the time step by")
    return max(T.CHAR_STEP_EDGE_SHARE * grid.edges[i_load], T.CHAR_STEP_PS_MIN / 1000)


def arc_runs(cell: CellSpec, arc: Arc, grid: Grid, th: dict, sides: tuple | None = None,
             entries: list[tuple[int, int]] | None = None, stem: str = "run") -> list[Run]:
    """Every run of an arc: side state x timed input edge x slew x load, in a fixed order; or
    those of the given side states and (slew, load) entries. A domino cell's CLK times both
    edges in one run, a pair: evaluate, then precharge once the output has settled."""
    runs = []
    pairs = cell.clock is not None and arc.related == cell.clock
    for side in (arc.side_states if sides is None else sides):
        state = dict(side)
        for in_edge in (arc.edges[:1] if pairs else arc.edges):
            after = cell.value(arc.pin, {**state, arc.related: int(in_edge == "rise")})
            out_edge = "rise" if after else "fall"
            for i, s in enumerate(grid.slews):
                for j, c in enumerate(grid.loads):
                    if entries is not None and (i, j) not in entries:
                        continue
                    length = run_length_ns(s, c, th)
                    t_rec = record_from_ns(cell, arc, grid, th)
                    runs.append(Run(len(runs), side, in_edge, out_edge, i, j, s, c,
                                    t_rec + length * (2 if pairs else 1), t_record_ns=t_rec,
                                    pair=pairs, split_ns=length if pairs else 0.0, stem=stem))
    return runs


def _f(x: float) -> str:
    return f"{x:.6e}"


def _header(title: str, cell: CellSpec, corner: Corner, models: Path) -> list[str]:
    return [
        f"* {title}",
        f"* generated by zedrail.char.deck for corner {corner.name}; one thread (num_threads=1)",
        *library_section(models, corner.process),
        f'.include "{cell.netlist.resolve()}"',
        f".temp {corner.temp}",
        f".param vdd={_f(corner.vdd)}",
    ]


def _supply_sources(cell: CellSpec) -> list[str]:
    return [f"v_{p} {p} 0 {'{vdd}' if SUPPLIES[p][1] else '0'}" for p in cell.supplies]


def power_sources(cell: CellSpec) -> list[str]:
    """The sources that deliver energy: supplies at VDD."""
    return [f"v_{p}" for p in cell.supplies if SUPPLIES[p][1]]


def arc_deck(cell: CellSpec, arc: Arc, corner: Corner, grid: Grid, th: dict, models: Path,
             runs: list[Run] | None = None) -> tuple[str, list[Run]]:
    """The deck of every run of an arc, or of the given runs (a re-run)."""
    runs = arc_runs(cell, arc, grid, th) if runs is None else runs
    span = slew_span(th)
    title = f"zedrail arc {cell.name} {arc.related}->{arc.pin}"
    if runs and runs[0].rerun:
        title += f", re-run {runs[0].rerun} of the runs that did not settle"
    lines = _header(title, cell, corner, models)

    # the cell, its supplies, the ramp on the related input, the side inputs and the load. A
    # domino cell's clock has its own source: low (precharge), a rise at t0 lasting te, and a
    # second edge at tb; vc0, vc1, vc2 are its three levels. A CLK run times both edges; an
    # input's run has a fast CLK rise first and times the input's rise at tb.
    lines += [f".param tr=1e-10 cl=1e-15 t0={_f(T.CHAR_T0_NS * 1e-9)} vi0=0 vi1={{vdd}}"]
    dynamic = cell.clock is not None
    if dynamic:
        te = fast_ramp_ns(grid, th) * 1e-9
        lines += [f".param te={_f(te)} tb={_f(T.CHAR_T0_NS * 1e-9 + te)} vc0=0 vc1=0 vc2=0"]
    others = [p for p in cell.inputs if p != arc.related and p != cell.clock]
    lines += [f".param s_{p}=0" for p in others]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}"]
    lines += _supply_sources(cell)
    if dynamic:
        lines += [f"v_{cell.clock} {cell.clock} 0 pwl(0 {{vc0}} {{t0}} {{vc0}} {{t0+te}} {{vc1}} "
                  f"{{tb}} {{vc1}} {{tb+tr/{span:.6f}}} {{vc2}})"]
    if not dynamic or arc.related != cell.clock:
        start = "{tb}" if dynamic else "{t0}"
        lines += [f"v_{arc.related} {arc.related} 0 pwl(0 {{vi0}} {start} {{vi0}} "
                  f"{start[:-1]}+tr/{span:.6f}}} {{vi1}})"]
    lines += [f"v_{p} {p} 0 {{s_{p}*vdd}}" for p in others]
    lines += [f"c_load {arc.pin} 0 {{cl}}"]

    # one transient a run, each written to its own file
    vecs = [f"v({arc.related})", f"v({arc.pin})"] + [f"i({s})" for s in power_sources(cell)] \
        + [f"i(v_{arc.related})"]
    lines += solver_options() + [".control", *ONE_THREAD, "set wr_singlescale", "set wr_vecnames"]
    for r in runs:
        rising = r.in_edge == "rise"
        lines += [f"alterparam tr={_f(r.slew_ns * 1e-9)}", f"alterparam cl={_f(r.load_pf * 1e-12)}",
                  f"alterparam vi0={0 if rising else _f(corner.vdd)}",
                  f"alterparam vi1={_f(corner.vdd) if rising else 0}"]
        lines += [f"alterparam s_{p}={v}" for p, v in r.side if p != cell.clock]
        if dynamic:
            lines += clock_levels(cell, arc, r, corner, grid, th)
        # Every row is written from t = 0, also before a domino input's recorded window, so that
        # the window's flat opening holds a row before its first breakpoint whatever the step.
        step = _f(step_ns(grid, r.i_load) * 1e-9)
        lines += ["reset", f"tran {step} {_f(r.tstop_ns * 1e-9)} 0 {step}",
                  f"wrdata {r.file} {' '.join(vecs)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), runs


def clock_levels(cell: CellSpec, arc: Arc, run: Run, corner: Corner, grid: Grid,
                 th: dict) -> list[str]:
    """alterparam lines of a domino run's clock: a pair's rise at the run's slew and its fall at
    split_ns, or a fast rise that leaves CLK high before an input's edge at tb."""
    vdd = _f(corner.vdd)
    if run.pair:
        te, tb, levels = ramp_ns(run.slew_ns, th), run.split_ns + T.CHAR_T0_NS, ("0", vdd, "0")
    else:
        te, tb, levels = fast_ramp_ns(grid, th), run.t_record_ns + T.CHAR_T0_NS, ("0", vdd, vdd)
    return [f"alterparam te={_f(te * 1e-9)}", f"alterparam tb={_f(tb * 1e-9)}"] + \
        [f"alterparam vc{k}={v}" for k, v in enumerate(levels)]


def leakage_deck(cell: CellSpec, corner: Corner, models: Path) -> tuple[str, list[dict]]:
    """One operating point per input state; each writes every source's current. A domino cell
    has settle_deck and domino_leakage_deck instead."""
    if cell.clock is not None:
        raise ValueError(f"{cell.name} is a domino cell: its leakage needs settle_deck first")
    states = cell.leakage_states()
    lines = _header(f"zedrail leakage {cell.name}", cell, corner, models)
    lines += [f".option gmin={T.CHAR_LEAKAGE_GMIN:g}"]
    lines += [f".param s_{p}=0" for p in cell.inputs]
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}"]
    lines += _supply_sources(cell)
    lines += [f"v_{p} {p} 0 {{s_{p}*vdd}}" for p in cell.inputs]
    vecs = [f"i(v_{p})" for p in cell.supplies + cell.inputs]
    lines += [".control", *ONE_THREAD, "set wr_singlescale", "set wr_vecnames"]
    for k, st in enumerate(states):
        lines += [f"alterparam s_{p}={v}" for p, v in st.items()]
        lines += ["reset", "op", f"wrdata leak_{k:04d}.txt {' '.join(vecs)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


# A domino cell's leakage, as signoff takes it: with CLK high the rail that does not evaluate holds
# its dynamic node in a latch (keeper and output inverter), and an operating point started from a
# guess may settle on that latch's midpoint, where the output inverter draws crowbar current. So
# each state is first reached by a transient (precharge, then CLK high with the inputs held), and
# the operating point starts from where that transient ends. Every state is its own instance of
# the cell with its own sources, so one transient and one operating point serve them all.
SETTLE_FILE = "settle.txt"


def _state_instance(cell: CellSpec, k: int, st: dict, clock_edge_ns: float | None) -> list[str]:
    lines = [f".subckt state{k}", f"xdut {' '.join(cell.ports)} {cell.name}"]
    lines += _supply_sources(cell)
    for p in cell.inputs:
        level = "{vdd}" if st[p] else "0"
        if p == cell.clock and st[p] and clock_edge_ns is not None:
            t0, te = T.CHAR_T0_NS * 1e-9, clock_edge_ns * 1e-9
            level = f"pwl(0 0 {_f(t0)} 0 {_f(t0 + te)} {{vdd}})"
        lines.append(f"v_{p} {p} 0 {level}")
    return lines + [".ends", f"x{k} state{k}"]


def settle_deck(cell: CellSpec, corner: Corner, models: Path, grid: Grid,
                th: dict) -> tuple[str, list[dict]]:
    """The transient that brings every leakage state of a domino cell to where it rests; it
    writes each internal node of each state at its end."""
    states = cell.leakage_states()
    te = fast_ramp_ns(grid, th)
    lines = _header(f"zedrail leakage {cell.name}: each state settled", cell, corner, models)
    lines += [f".option gmin={T.CHAR_LEAKAGE_GMIN:g}"]
    for k, st in enumerate(states):
        lines += _state_instance(cell, k, st, te)
    nodes = internal_nodes(cell.netlist, cell.name)
    vecs = [f"v(x{k}.xdut.{n})" for k in range(len(states)) for n in nodes]
    tstop = (T.CHAR_T0_NS + te + T.CHAR_SETTLE_NS) * 1e-9
    lines += [".control", *ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
              f"tran {_f(step_ns(grid, 0) * 1e-9)} {_f(tstop)}",
              f"wrdata {SETTLE_FILE} {' '.join(vecs)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def domino_leakage_deck(cell: CellSpec, corner: Corner, models: Path, states: list[dict],
                        settled: dict[str, float]) -> str:
    """One operating point of every state at once, each node started where settle_deck left it;
    it writes every source's current of each state to leak_<k>.txt."""
    lines = _header(f"zedrail leakage {cell.name}", cell, corner, models)
    lines += [f".option gmin={T.CHAR_LEAKAGE_GMIN:g}"]
    for k, st in enumerate(states):
        lines += _state_instance(cell, k, st, None)
    lines += [f".nodeset {name}={_f(v)}" for name, v in settled.items()]
    lines += [".control", *ONE_THREAD, "set wr_singlescale", "set wr_vecnames", "op"]
    for k in range(len(states)):
        vecs = [f"i(v.x{k}.v_{p})" for p in cell.supplies + cell.inputs]
        lines.append(f"wrdata leak_{k:04d}.txt {' '.join(vecs)}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
