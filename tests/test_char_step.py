"""The characteriser's time step against a ten times finer one, at tt, through its own deck, ngspice
and measuring code: inv_1 A->Y and dr_and2_1 CLK->yT (a pair, so both edges) at the grid's corner
entries and its middle. Needs the extracted netlists (`make extract`); without them the tests fail.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zedrail import corners as C
from zedrail import template as T
from zedrail.char import deck as D
from zedrail.char import jobs as J
from zedrail.char import kitlib as K
from zedrail.char.cellspec import CellSpec, own_cell

ROOT = Path(__file__).resolve().parents[1]
TT = C.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
ENTRIES = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
ARCS = [("inv_1", "A", "Y"), ("dr_and2_1", "CLK", "yT")]
FIGURES = ("delay_ns", "slew_ns", "energy_pj")
# (relative, absolute) tolerance of each figure against the finer step
TOLERANCE = {"delay_ns": (0.005, 0.5e-3), "slew_ns": (0.005, 0.5e-3), "energy_pj": (0.01, 0.1e-3)}
# steps by the rule's share and floor: as built, ten times finer, and twice as coarse (one and a
# half times kept every figure here within its tolerance, twice did not)
STEPS = {"rule": 1.0, "fine": 0.1, "coarse": 2.0}


def within(got: float, ref: float, rel: float, absolute: float) -> bool:
    """True when got is within rel x |ref| or absolute of ref, whichever is looser."""
    return abs(got - ref) <= max(rel * abs(ref), absolute)


# ---- the comparator ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_relative_tolerance_just_within_and_just_past(sign):
    ref = 2.0                                    # 0.5% of it (0.01) is looser than 0.5e-3
    assert within(ref + sign * 0.0099, ref, 0.005, 0.5e-3)
    assert not within(ref + sign * 0.0101, ref, 0.005, 0.5e-3)
    assert within(-ref + sign * 0.0099, -ref, 0.005, 0.5e-3)        # a negative energy
    assert not within(-ref + sign * 0.0101, -ref, 0.005, 0.5e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_tolerance_just_within_and_just_past(sign):
    ref = 0.02                                   # 0.5% of it (1e-4) is tighter than 0.5e-3
    assert within(ref + sign * 0.49e-3, ref, 0.005, 0.5e-3)
    assert not within(ref + sign * 0.51e-3, ref, 0.005, 0.5e-3)
    assert within(sign * 0.099e-3, 0.0, 0.01, 0.1e-3)
    assert not within(sign * 0.101e-3, 0.0, 0.01, 0.1e-3)


# ---- the step against a finer one -------------------------------------------------------------

def cell_spec(name: str) -> CellSpec:
    netlist = ROOT / "build/extracted" / f"{name}.spice"
    assert netlist.is_file(), f"no {netlist}: run `make extract` first"
    return own_cell(name, netlist.parent)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Figures by (cell, steps) -> (entry, timed input edge) -> figure, from one ngspice a deck
    in a folder of its own, two at once."""
    th = K.thresholds(TT.name)
    models = C.model_library(ROOT / "signoff/zedrail.limits.toml")
    grid = K.grid(TT.name, 1)
    jobs = []
    for name, related, pin in ARCS:
        cell = cell_spec(name)
        arc = [a for a in cell.arcs() if (a.related, a.pin) == (related, pin)][0]
        runs = D.arc_runs(cell, arc, grid, th, entries=ENTRIES)
        for steps, factor in STEPS.items():
            with pytest.MonkeyPatch.context() as patch:
                patch.setattr(T, "CHAR_STEP_EDGE_SHARE", T.CHAR_STEP_EDGE_SHARE * factor)
                patch.setattr(T, "CHAR_STEP_PS_MIN", T.CHAR_STEP_PS_MIN * factor)
                text, _ = D.arc_deck(cell, arc, TT, grid, th, models, runs)
            where = tmp_path_factory.mktemp(f"{name}_{steps}")
            (where / "deck.sp").write_text(text)
            jobs.append((name, steps, J.Job(cell, "arc", arc), runs, where))

    def run(job):
        name, steps, arc_job, runs, where = job
        J.ran(J.run_ngspice(where), where, "ngspice.log")
        measured, unsettled = J.measure_runs(arc_job, runs, where, TT, th)
        assert not unsettled, unsettled
        return (name, steps), {((h.i_slew, h.i_load), h.in_edge): m
                               for h, m in measured.values()}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, jobs))


CASES = [pytest.param(name, entry, edge, figure, id=f"{name}-{entry[0]}{entry[1]}-{edge}-{figure}")
         for name, _, _ in ARCS for entry in ENTRIES for edge in ("rise", "fall")
         for figure in FIGURES]


@pytest.mark.parametrize("name,entry,edge,figure", CASES)
def test_the_rule_is_within_tolerance_of_a_ten_times_finer_step(figures, name, entry, edge,
                                                                 figure):
    got = figures[(name, "rule")][(entry, edge)][figure]
    ref = figures[(name, "fine")][(entry, edge)][figure]
    assert within(got, ref, *TOLERANCE[figure]), f"{got:.6g} against {ref:.6g}"


def past(figures, name: str, steps: str) -> set:
    ref = figures[(name, "fine")]
    return {(key, f) for key, m in figures[(name, steps)].items() for f in FIGURES
            if not within(m[f], ref[key][f], *TOLERANCE[f])}


@pytest.mark.parametrize("name", [a[0] for a in ARCS])
def test_twice_the_step_moves_a_figure_the_rule_keeps_past_its_tolerance(figures, name):
    coarse, rule = past(figures, name, "coarse"), past(figures, name, "rule")
    assert coarse - rule, f"twice the step kept every figure of {name} that the rule keeps"
