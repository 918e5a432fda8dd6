"""The job plan of a corner and its pool of ngspice processes (architecture, Section 6; DR-9).

A job is one arc of one cell at one corner, or one cell's leakage states: one ngspice process (one
thread) that loads the models once and runs every point in one session, in its own run folder. A
corner's plan holds at most template.CHAR_MAX_PROCESSES jobs; a fixed number run at once (-j). No
limit is by time; a job ends when ngspice ends.
"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zedrail import template as T
from zedrail.char import deck as D
from zedrail.char import measure as M
from zedrail.char.cellspec import SUPPLIES, Arc, CellSpec
from zedrail.char.corners import Corner
from zedrail.char.kitlib import Grid

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class PlanError(ValueError):
    """A plan the characteriser refuses: more processes a corner than the architecture allows."""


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
                        "(architecture, Section 6): characterise fewer cells a run")
    return jobs


def worst(tables: list[np.ndarray]) -> np.ndarray:
    """Entry by entry, the largest over side states (the slowest, the most energy)."""
    if not tables:
        raise ValueError("no table to pick a worst from")
    return np.max(np.stack(tables), axis=0)


def folder(out: Path, corner: Corner, job: Job) -> Path:
    return out / corner.name / job.cell.name / job.label


def write_job(job: Job, corner: Corner, grid: Grid, th: dict, models: Path, where: Path):
    where.mkdir(parents=True, exist_ok=True)
    for old in where.glob("*.txt"):
        old.unlink()
    if job.kind == "arc":
        text, meta = D.arc_deck(job.cell, job.arc, corner, grid, th, models)
    else:
        text, meta = D.leakage_deck(job.cell, corner, models)
    (where / "deck.sp").write_text(text)
    return meta


def run_ngspice(where: Path) -> int:
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(where / "ngspice.log", "w") as log:
        return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=env, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def measure_arc(job: Job, runs: list, where: Path, corner: Corner, th: dict,
                grid: Grid) -> ArcResult:
    arc, vdd = job.arc, corner.vdd
    power = D.power_sources(job.cell)
    names = [f"v({arc.related})", f"v({arc.pin})"] + [f"i({s})" for s in power] \
        + [f"i(v_{arc.related})"]
    shape = (len(grid.slews), len(grid.loads))
    per_side: dict[tuple, dict[str, np.ndarray]] = {}
    caps = {"rise": [], "fall": []}
    mid = T.VERILOG_DELAY_ENTRY
    for r in runs:
        w = M.read_wave(where / r.file, names, r.tstop_ns * 1e-9)
        try:
            m = M.measure_arc_run(w, r, vdd, th, arc.related, arc.pin, power)
        except M.RunError as e:
            raise M.RunError(f"{where}: {e}") from None
        t = per_side.setdefault(r.side, {k: np.full(shape, np.nan) for k in TABLES})
        t[f"cell_{r.out_edge}"][r.i_slew, r.i_load] = m["delay_ns"]
        t[f"{r.out_edge}_transition"][r.i_slew, r.i_load] = m["slew_ns"]
        t[f"{r.out_edge}_power"][r.i_slew, r.i_load] = m["energy_pj"]
        if (r.i_slew, r.i_load) == mid:
            caps[r.in_edge].append(m["cap_pf"])
    tables = {}
    for k in TABLES:
        picked = [s[k] for s in per_side.values() if not np.all(np.isnan(s[k]))]
        if not picked or any(np.isnan(p).any() for p in picked):
            raise M.RunError(f"{where}: table {k} of {arc.related}->{arc.pin} is incomplete")
        tables[k] = worst(picked)
    for e in caps:
        if not caps[e]:
            raise M.RunError(f"{where}: no {e} edge of {arc.related} at the middle entry")
    return ArcResult(arc, tables, {e: max(v) for e, v in caps.items()})


def measure_leakage(job: Job, states: list[dict], where: Path, corner: Corner):
    cell = job.cell
    out = []
    for k, st in enumerate(states):
        volts = {f"v_{p}": (corner.vdd if SUPPLIES[p][1] else 0.0) for p in cell.supplies}
        volts.update({f"v_{p}": st[p] * corner.vdd for p in cell.inputs})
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
    with ThreadPoolExecutor(max_workers=max(1, j)) as pool:
        codes = list(pool.map(lambda jb: run_ngspice(folder(out, corner, jb)), jobs))
    results = {c.name: CellResult(c, grids.get(c.drive)) for c in cells}
    for jb, meta, rc in zip(jobs, metas, codes):
        where = folder(out, corner, jb)
        if rc != 0:
            raise M.RunError(f"{where}: ngspice exited with {rc}; see ngspice.log")
        if jb.kind == "arc":
            results[jb.cell.name].arcs.append(measure_arc(jb, meta, where, corner, th,
                                                          grids[jb.cell.drive]))
        else:
            results[jb.cell.name].leakage_nw = measure_leakage(jb, meta, where, corner)
    return results
