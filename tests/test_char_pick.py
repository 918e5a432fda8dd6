"""A domino arc's side state picked at the middle entry against the slowest one at the grid's
corner entries, dr_and2_1 at tt through the characteriser's own decks and measurements."""

import math
import resource
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from zedrail import corners as C
from zedrail import template as T
from zedrail.char import deck as D
from zedrail.char import jobs as J
from zedrail.char import kitlib as K
from zedrail.char.cellspec import CellSpec, own_cell, when

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/zedrail.limits.toml"
NETLIST = ROOT / "build/extracted/dr_and2_1.spice"
MISSES = Path(__file__).parent / "cases/pick_misses.toml"
CORNER = "tt_025C_1v80"
AT_ONCE = 2                                  # ngspice processes at once


# ---- the comparison ---------------------------------------------------------------------------

class PickError(ValueError):
    """Delays the comparison can't judge: a state or edge missing, a delay that is no delay."""


@dataclass(frozen=True)
class Miss:
    arc: str                                 # "CLK->yF"
    edge: str                                # output edge
    entry: tuple[int, int]                   # (slew index, load index)
    state: str                               # the slower state, as a Liberty when
    picked: str
    picked_ns: float
    slowest_ns: float

    @property
    def key(self) -> tuple:
        return (self.arc, self.edge, self.entry, self.state)

    @property
    def ps(self) -> float:
        return (self.slowest_ns - self.picked_ns) * 1e3

    @property
    def pct(self) -> float:
        return 100 * (self.slowest_ns - self.picked_ns) / self.picked_ns


def slowest(delays: dict[str, float], states: list[str]) -> str:
    """The state of the largest delay, the first in `states` on a tie."""
    missing = [s for s in states if s not in delays]
    if missing:
        raise PickError(f"no delay of state {missing[0]}")
    extra = [s for s in delays if s not in states]
    if extra:
        raise PickError(f"a delay of {extra[0]}, which is no side state")
    for s, d in delays.items():
        if isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d) \
                or d <= 0:
            raise PickError(f"delay {d!r} of state {s} is no delay")
    return max(states, key=lambda s: delays[s])


# Any state slower than the pick is a miss, however little. This test's decks run again with every
# time step halved (outside CI) moved a delay by at most 0.57 ps, but the difference of two states
# at one entry by at most 0.03 ps, well below the smallest margin of a pick (0.14 ps), so the
# states are told apart without a resolution.
def pick_misses(arc: str, states: list[str], picked: dict[str, str],
                delays: dict[tuple[str, tuple[int, int]], dict[str, float]]) -> list[Miss]:
    """Each (output edge, entry) of `delays` where a state is slower than the one `picked` for
    that edge: the slowest there, with both delays."""
    misses = []
    if not delays:
        raise PickError(f"{arc}: no delays")
    for edge, s in picked.items():
        if s not in states:
            raise PickError(f"{arc}: picked {s} for the {edge} edge, which is no side state")
    for (edge, entry), got in delays.items():
        if edge not in picked:
            raise PickError(f"{arc}: {edge} delays at {entry} and no state picked for that edge")
        worst = slowest(got, states)
        if got[worst] > got[picked[edge]]:
            misses.append(Miss(arc, edge, entry, worst, picked[edge], got[picked[edge]],
                               got[worst]))
    return misses


def listed(path: Path) -> set[tuple]:
    """The listed misses, each (arc, edge, entry, state)."""
    with open(path, "rb") as f:
        rows = tomllib.load(f).get("miss", [])
    keys = set()
    for r in rows:
        if set(r) != {"arc", "edge", "entry", "state"}:
            raise PickError(f"{path}: a miss must name arc, edge, entry and state: {r}")
        keys.add((r["arc"], r["edge"], tuple(r["entry"]), r["state"]))
    return keys


# ---- unit tests of the comparison -------------------------------------------------------------

STATES = ["A", "B", "C"]


@pytest.mark.parametrize("slow", ["A", "C"])
def test_the_slowest_state_is_found_in_both_orders(slow):
    delays = {"A": 0.10, "B": 0.10, "C": 0.10} | {slow: 0.12}
    assert slowest(delays, STATES) == slow


def test_a_tie_takes_the_first_state_and_is_no_miss():
    assert slowest({"A": 0.1, "B": 0.12, "C": 0.12}, STATES) == "B"
    delays = {("rise", (0, 0)): {"A": 0.1, "B": 0.12, "C": 0.12}}
    assert pick_misses("CLK->yF", STATES, {"rise": "C"}, delays) == []


@pytest.mark.parametrize("picked, other", [(0.100, 0.104), (0.104, 0.100)])
def test_a_state_slower_than_the_pick_is_a_miss_in_both_orders(picked, other):
    delays = {("rise", (0, 0)): {"A": picked, "B": other, "C": 0.050}}
    got = pick_misses("CLK->yF", STATES, {"rise": "A"}, delays)
    if other < picked:
        assert got == []
        return
    assert [m.key for m in got] == [("CLK->yF", "rise", (0, 0), "B")]
    assert got[0].ps == pytest.approx(4.0) and got[0].pct == pytest.approx(4.0)


def test_each_edge_and_entry_is_judged_against_its_own_pick():
    delays = {("rise", (0, 0)): {"A": 0.100, "B": 0.104, "C": 0.102},
              ("rise", (6, 6)): {"A": 0.200, "B": 0.150, "C": 0.100},
              ("fall", (0, 0)): {"A": 0.050, "B": 0.040, "C": 0.060}}
    got = pick_misses("CLK->yF", STATES, {"rise": "A", "fall": "C"}, delays)
    assert [m.key for m in got] == [("CLK->yF", "rise", (0, 0), "B")]
    got = pick_misses("CLK->yF", STATES, {"rise": "B", "fall": "A"}, delays)
    assert [m.key for m in got] == [("CLK->yF", "rise", (6, 6), "A"),
                                    ("CLK->yF", "fall", (0, 0), "C")]


def test_a_state_missing_at_an_entry_fails():
    with pytest.raises(PickError, match="no delay of state C"):
        pick_misses("CLK->yF", STATES, {"rise": "A"}, {("rise", (0, 0)): {"A": 0.1, "B": 0.1}})
    with pytest.raises(PickError, match="no state picked"):
        pick_misses("CLK->yF", STATES, {"rise": "A"},
                    {("fall", (0, 0)): {"A": 0.1, "B": 0.1, "C": 0.1}})
    with pytest.raises(PickError, match="no delays"):
        pick_misses("CLK->yF", STATES, {"rise": "A"}, {})


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -0.1, 0.0, "0.1", None, True])
def test_a_garbled_delay_fails(bad):
    with pytest.raises(PickError, match="is no delay"):
        pick_misses("CLK->yF", STATES, {"rise": "A"},
                    {("rise", (0, 0)): {"A": 0.1, "B": bad, "C": 0.1}})


def test_an_unknown_state_fails():
    with pytest.raises(PickError, match="which is no side state"):
        pick_misses("CLK->yF", STATES, {"rise": "D"}, {("rise", (0, 0)): dict.fromkeys(STATES, .1)})
    with pytest.raises(PickError, match="which is no side state"):
        slowest({"A": 0.1, "B": 0.1, "C": 0.1, "D": 0.2}, STATES)


def test_the_miss_list_is_read_by_its_four_keys_and_a_garbled_one_fails(tmp_path):
    row = '[[miss]]\narc = "CLK->yF"\nedge = "rise"\nentry = [0, 0]\n'
    (tmp_path / "m.toml").write_text(row + 'state = "A"\n')
    assert listed(tmp_path / "m.toml") == {("CLK->yF", "rise", (0, 0), "A")}
    (tmp_path / "m.toml").write_text(row)
    with pytest.raises(PickError, match="must name arc, edge, entry and state"):
        listed(tmp_path / "m.toml")
    (tmp_path / "m.toml").write_text("[[miss]\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        listed(tmp_path / "m.toml")


# ---- dr_and2_1 at tt --------------------------------------------------------------------------

def dr_and2() -> CellSpec:
    assert NETLIST.is_file(), f"no {NETLIST}: run `make extract` first"
    return own_cell("dr_and2_1", NETLIST.parent)


def corner_entries(grid) -> list[tuple[int, int]]:
    last_slew, last_load = len(grid.slews) - 1, len(grid.loads) - 1
    return [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)]


def run_entries(job: J.Job, entries, corner, grid, th, models, where: Path) -> list:
    """(run, figures) of every side state of the job's arc at `entries`, as the characteriser
    runs and measures them, runs that did not settle run again."""
    where.mkdir()
    runs = D.arc_runs(job.cell, job.arc, grid, th, entries=entries)
    (where / "deck.sp").write_text(D.arc_deck(job.cell, job.arc, corner, grid, th, models,
                                              runs)[0])
    J.ran(J.run_ngspice(where), where, "ngspice.log")
    measured, _ = J.settle_runs(job, runs, where, corner, grid, th, models)
    return list(measured.values())


@dataclass
class Found:
    misses: list
    table: list[str]
    wall_s: float
    cpu_s: float


@pytest.fixture(scope="module")
def found(tmp_path_factory) -> Found:
    cell = dr_and2()
    corner = C.corner(CORNER, LIMITS)
    models = C.model_library(LIMITS)
    grid, th = K.grid(CORNER, cell.drive), K.thresholds(CORNER)
    jobs = [J.Job(cell, "arc", a) for a in cell.arcs() if len(a.side_states) > 1]
    entries = corner_entries(grid) + [T.CHAR_PICK_ENTRY]
    top = tmp_path_factory.mktemp("pick")

    def work(job):
        return run_entries(job, entries, corner, grid, th, models, top / job.label)

    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        measured = list(pool.map(work, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    misses, table = [], []
    for job, got in zip(jobs, measured):
        arc, name = job.arc, f"{job.arc.related}->{job.arc.pin}"
        states = [when(dict(s)) for s in arc.side_states]

        # the pick of each output edge, by the characteriser's own choice at the middle entry
        middle = [(r, m) for r, m in got if (r.i_slew, r.i_load) == T.CHAR_PICK_ENTRY]
        picked = {}
        for edge in sorted({r.out_edge for r, _ in middle}, reverse=True):
            side = J.slowest_sides(arc, [(r, m) for r, m in middle if r.out_edge == edge])
            picked[edge] = when(dict(side[0]))

        delays = {}
        for r, m in got:
            delays.setdefault((r.out_edge, (r.i_slew, r.i_load)), {})[when(dict(r.side))] = \
                m["delay_ns"]
        misses += pick_misses(name, states, picked, delays)
        for (edge, entry), d in sorted(delays.items(), key=lambda kv: (kv[0][0] == "fall",
                                                                       kv[0][1])):
            cells = "  ".join(f"{s}{'*' if s == picked[edge] else ' '} {d[s] * 1e3:8.2f}"
                              for s in states)
            table.append(f"{name:8s} {edge:4s} {entry}  {cells}")
    return Found(misses, table, time.monotonic() - start, cpu)


def test_the_middle_pick_is_the_slowest_at_the_corners_but_for_the_listed_misses(found):
    print(f"\nwall {found.wall_s:.1f} s, ngspice CPU {found.cpu_s:.1f} s; delays in ps, "
          "* the state picked at the middle entry")
    print("\n".join(found.table))
    for m in found.misses:
        print(f"miss: {m.arc} {m.edge} {m.entry}: {m.state} is {m.ps:.2f} ps ({m.pct:.2f}%) "
              f"slower than the picked {m.picked} ({m.picked_ns * 1e3:.2f} ps)")
    got = {m.key for m in found.misses}
    expected = listed(MISSES)
    assert got == expected, (f"misses not listed: {sorted(got - expected)}; listed misses "
                             f"that did not miss: {sorted(expected - got)}")
