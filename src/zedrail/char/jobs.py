"""The job plan of a corner and its pool of ngspice processes."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zedrail import template as T
from zedrail.char import deck as D
from zedrail.char import measure as M
from zedrail.char.cellspec import SUPPLIES, Arc, CellSpec, internal_nodes, when
from zedrail.char.kitlib import Grid
from zedrail.corners import Corner

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class PlanError(ValueError):
    """A plan the characteriser refuses: more processes a corner than CHAR_MAX_PROCESSES."""


@dataclass(frozen=True)
class Job:
    cell: CellSpec
    kind: str                       # "arc" or "leakage"
    arc: Arc | None = None

    @property
    def label(self) -> str:
        return f"{self.arc.related}-{self.arc.pin}" if self.arc else "leakage"


@dataclass
class ArcResult:
    arc: Arc
    tables: dict[str, np.ndarray]             # TABLES -> len(slews) x len(loads)
    cap_pf: dict[str, float]                  # "rise"/"fall" of the related input


@dataclass
class CellResult:
    cell: CellSpec
    grid: Grid | None = None
    arcs: list[ArcResult] = field(default_factory=list)
    leakage_nw: list[tuple[dict, float]] = field(default_factory=list)


def plan(cells: list[CellSpec], limit: int = T.CHAR_MAX_PROCESSES) -> list[Job]:
    """Every job of a corner: one a arc, one for the leakage states of a cell with outputs."""
    jobs = []
    for c in cells:
        jobs += [Job(c, "arc", a) for a in c.arcs()]
        if c.functions:
            jobs.append(Job(c, "leakage"))
    if len(jobs) > limit:
        raise PlanError(f"{len(jobs)} jobs a corner for {len(cells)} cells; at most {limit} "
                        "(loading the models costs some 6 s a process): characterise fewer cells "
                        "a run")
    return jobs


def worst(tables: list[np.ndarray]) -> np.ndarray:
    """Entry by entry, the largest over side states (the slowest, the most energy)."""
    if not tables:
        raise ValueError("no table to pick a worst from")
    return np.max(np.stack(tables), axis=0)


def folder(out: Path, corner: Corner, job: Job) -> Path:
    return out / corner.name / job.cell.name / job.label


def write_job(job: Job, corner: Corner, grid: Grid, th: dict, models: Path, where: Path):
    """A job's run folder, emptied of an earlier run's files, with its deck: a leakage job's
    now, an arc's once its side states are picked (run_job)."""
    where.mkdir(parents=True, exist_ok=True)
    for old in {*where.glob("*.txt"), *where.glob("*.sp"), *where.glob("*.log")}:
        old.unlink()
    if job.kind == "arc":
        return None
    if job.cell.clock is not None:
        text, meta = D.settle_deck(job.cell, corner, models, grid, th)
    else:
        text, meta = D.leakage_deck(job.cell, corner, models)
    (where / "deck.sp").write_text(text)
    return meta


def run_ngspice(where: Path, deck: str = "deck.sp", log: str = "ngspice.log") -> int:
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(where / log, "w") as out:
        return subprocess.run(["ngspice", "-b", deck], cwd=where, env=env, stdout=out,
                              stderr=subprocess.STDOUT).returncode


def ran(code: int, where: Path, log: str):
    if code != 0:
        raise M.RunError(f"{where}: ngspice exited with {code}; see {log}")


def measure_runs(job: Job, runs: list, where: Path, corner: Corner,
                 th: dict) -> tuple[dict, list]:
    """Figures of each timed edge by (run index, input edge), and the runs that did not settle
    with their errors (a pair once, whichever half did not)."""
    arc = job.arc
    power = D.power_sources(job.cell)
    names = [f"v({arc.related})", f"v({arc.pin})"] + [f"i({s})" for s in power] \
        + [f"i(v_{arc.related})"]
    measured, unsettled = {}, []
    for r in runs:
        w = M.read_wave(where / r.file, names, r.tstop_ns * 1e-9)
        try:
            got = {(h.index, h.in_edge): (h, M.measure_arc_run(M.window(w, h), h, corner.vdd, th,
                                                               arc.related, arc.pin, power))
                   for h in D.halves(r)}
        except M.Unsettled as e:
            unsettled.append((r, e))
            continue
        except M.RunError as e:
            raise M.RunError(f"{where}: {e}") from None
        measured.update(got)
    return measured, unsettled


def arc_tables(job: Job, measured: list, where: Path, grid: Grid) -> ArcResult:
    """The arc's tables (worst side state) and input capacitance from (run, figures) pairs."""
    arc = job.arc
    shape = (len(grid.slews), len(grid.loads))
    per_side: dict[tuple, dict[str, np.ndarray]] = {}
    caps = {e: [] for e in arc.edges}
    mid = T.VERILOG_DELAY_ENTRY
    out_edges = set()
    for r, m in measured:
        t = per_side.setdefault(r.side, {k: np.full(shape, np.nan) for k in TABLES})
        t[f"cell_{r.out_edge}"][r.i_slew, r.i_load] = m["delay_ns"]
        t[f"{r.out_edge}_transition"][r.i_slew, r.i_load] = m["slew_ns"]
        t[f"{r.out_edge}_power"][r.i_slew, r.i_load] = m["energy_pj"]
        out_edges.add(r.out_edge)
        if (r.i_slew, r.i_load) == mid:
            caps[r.in_edge].append(m["cap_pf"])
    # an arc timed on one input edge (a domino input's rise) has the tables of one output edge
    tables = {}
    for k in TABLES:
        if not any(e in k for e in out_edges):
            continue
        picked = [s[k] for s in per_side.values() if not np.all(np.isnan(s[k]))]
        if not picked or any(np.isnan(p).any() for p in picked):
            raise M.RunError(f"{where}: table {k} of {arc.related}->{arc.pin} is incomplete")
        tables[k] = worst(picked)
    if not tables:
        raise M.RunError(f"{where}: no run of {arc.related}->{arc.pin} was measured")
    for e in caps:
        if not caps[e]:
            raise M.RunError(f"{where}: no {e} edge of {arc.related} at the middle entry")
    return ArcResult(arc, tables, {e: max(v) for e, v in caps.items()})


def settle_runs(job: Job, runs: list, where: Path, corner: Corner, grid: Grid, th: dict,
                models: Path, simulate=run_ngspice, stem: str = "deck") -> tuple[dict, list[int]]:
    """The figures of runs whose first ngspice run (stem.sp) is done, the runs that did not
    settle run again in longer windows (stem_rerunK.sp), with the count of runs in each re-run.
    A run still unsettled after CHAR_RERUNS is refused."""
    measured, unsettled = measure_runs(job, runs, where, corner, th)
    counts = []
    for k in range(1, T.CHAR_RERUNS + 1):
        if not unsettled:
            break
        again = [D.longer(r, th, k) for r, _ in unsettled]
        deck = f"{stem}_rerun{k}.sp"
        log = f"ngspice_rerun{k}.log" if stem == "deck" else f"ngspice_{stem}_rerun{k}.log"
        (where / deck).write_text(D.arc_deck(job.cell, job.arc, corner, grid, th, models, again)[0])
        ran(simulate(where, deck, log), where, log)
        counts.append(len(again))
        more, unsettled = measure_runs(job, again, where, corner, th)
        measured.update(more)
    if unsettled:
        raise M.RunError(f"{where}: {unsettled[0][1]}")
    return measured, counts


def slowest_sides(arc: Arc, measured: list) -> tuple:
    """The side states an arc's grid is swept in: for each output edge, the one whose delay is
    the largest among (run, figures) pairs (the first in the arc's order on a tie)."""
    picks = []
    for edge in ("rise", "fall"):
        got = {r.side: m["delay_ns"] for r, m in measured if r.out_edge == edge}
        if not got:
            continue
        missing = [s for s in arc.side_states if s not in got]
        if missing:
            raise M.RunError(f"{arc.related}->{arc.pin}: no {edge} delay of side state "
                             f"{dict(missing[0])}")
        picks.append(max(arc.side_states, key=lambda s: got[s]))
    if not picks:
        raise M.RunError(f"{arc.related}->{arc.pin}: no delay to pick a side state by")
    return tuple(s for s in arc.side_states if s in picks)


def pick_sides(job: Job, where: Path, corner: Corner, grid: Grid, th: dict, models: Path,
               simulate=run_ngspice) -> tuple:
    """A domino arc's slowest side states, each output edge's, from one run of every side state
    at CHAR_PICK_ENTRY (pick.sp). An arc with one side state needs no run, and a static cell's
    arc keeps every side state (its tables take the worst of them entry by entry)."""
    arc = job.arc
    if job.cell.clock is None or len(arc.side_states) == 1:
        return arc.side_states
    runs = D.arc_runs(job.cell, arc, grid, th, entries=[T.CHAR_PICK_ENTRY], stem="pick")
    (where / "pick.sp").write_text(D.arc_deck(job.cell, arc, corner, grid, th, models, runs)[0])
    ran(simulate(where, "pick.sp", "ngspice_pick.log"), where, "ngspice_pick.log")
    measured, _ = settle_runs(job, runs, where, corner, grid, th, models, simulate, "pick")
    picked = slowest_sides(arc, list(measured.values()))
    shown = "; ".join(when(dict(s)) for s in picked)
    print(f"{where}: swept in the slowest side state of each edge: {shown}")
    return picked


def settle_arc(job: Job, runs: list, where: Path, corner: Corner, grid: Grid, th: dict,
               models: Path, simulate=run_ngspice) -> tuple[ArcResult, list[int]]:
    """An arc's result from its first ngspice run and the re-runs of what did not settle, with
    the count of runs in each re-run."""
    measured, counts = settle_runs(job, runs, where, corner, grid, th, models, simulate)
    return arc_tables(job, list(measured.values()), where, grid), counts


def run_job(job: Job, meta: list, where: Path, corner: Corner, grid: Grid | None, th: dict,
            models: Path, simulate=run_ngspice):
    """A job run and measured in its folder: its result and the counts of its re-runs. An arc
    first picks its slowest side states, then sweeps the grid in them (deck.sp)."""
    if job.kind == "arc":
        sides = pick_sides(job, where, corner, grid, th, models, simulate)
        text, runs = D.arc_deck(job.cell, job.arc, corner, grid, th, models,
                                D.arc_runs(job.cell, job.arc, grid, th, sides=sides))
        (where / "deck.sp").write_text(text)
        ran(simulate(where, "deck.sp", "ngspice.log"), where, "ngspice.log")
        return settle_arc(job, runs, where, corner, grid, th, models, simulate)
    ran(simulate(where, "deck.sp", "ngspice.log"), where, "ngspice.log")
    if job.cell.clock is not None:
        # the operating point of each state, started where the transient left its nodes
        settled = settled_nodes(job.cell, len(meta), where)
        deck, log = "leakage_op.sp", "ngspice_op.log"
        (where / deck).write_text(D.domino_leakage_deck(job.cell, corner, models, meta, settled))
        ran(simulate(where, deck, log), where, log)
    return measure_leakage(job, meta, where, corner), []


def settled_nodes(cell: CellSpec, count: int, where: Path) -> dict[str, float]:
    """v(x<k>.xdut.<node>) -> its value at the end of the settling transient."""
    names = [f"v(x{k}.xdut.{n})" for k in range(count) for n in internal_nodes(cell.netlist,
                                                                            cell.name)]
    w = M.read_wave(where / D.SETTLE_FILE, names)
    return {n: float(w[n][-1]) for n in names}


def measure_leakage(job: Job, states: list[dict], where: Path, corner: Corner):
    cell = job.cell
    out = []
    for k, st in enumerate(states):
        prefix = f"v.x{k}." if cell.clock is not None else ""
        volts = {f"{prefix}v_{p}": (corner.vdd if SUPPLIES[p][1] else 0.0) for p in cell.supplies}
        volts.update({f"{prefix}v_{p}": st[p] * corner.vdd for p in cell.inputs})
        w = M.read_wave(where / f"leak_{k:04d}.txt", [f"i({s})" for s in volts])
        out.append((st, M.leakage_nw(w, volts)))
    return out


def characterise(cells: list[CellSpec], corner: Corner, grids: dict[int, Grid], th: dict,
                 models: Path, out: Path, j: int) -> dict[str, CellResult]:
    """Run a corner's plan, j ngspice processes at once; results by cell name."""
    jobs = plan(cells)
    print(f"corner {corner.name}: {len(jobs)} jobs for {len(cells)} cells, {j} at once")
    metas = [write_job(jb, corner, grids[jb.cell.drive], th, models, folder(out, corner, jb))
             for jb in jobs]

    def work(jb: Job, meta: list):
        return run_job(jb, meta, folder(out, corner, jb), corner, grids.get(jb.cell.drive), th,
                       models)

    with ThreadPoolExecutor(max_workers=max(1, j)) as pool:
        done = list(pool.map(work, jobs, metas))

    results = {c.name: CellResult(c, grids.get(c.drive)) for c in cells}
    for jb, (result, counts) in zip(jobs, done):
        if counts:
            windows = ", ".join(f"{n} at x{T.CHAR_RERUN_FACTOR ** k:g}"
                                for k, n in enumerate(counts, start=1))
            print(f"{folder(out, corner, jb)}: runs re-run in a longer window: {windows}")
        if jb.kind == "arc":
            results[jb.cell.name].arcs.append(result)
        else:
            results[jb.cell.name].leakage_nw = result
    return results
