import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zedrail import template as T
from zedrail.corners import corners
from zedrail.study import measure as M
from zedrail.study import stimulus as S
from zedrail.study.bench import SUPPLY_LEVELS, Bench, dual_rail
from zedrail.study.netlist import StudyError, apply_edits
from zedrail.study.sim import Session, setup_for
from zedrail.waves import read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/variants"      # CELL.toml: the just-past cases of each domino cell
RUNS = ROOT / "build/test_study"
TT, SS = (c.name for c in corners())
DROOP_CC = (0.5e-15, 1e-15)
DROOP_CD = 5e-15
RUNNERS = {"margins:keeper": "keeper_trip", "margins:sharing": "charge_sharing",
           "margins:hold": "survives", "onehot": "one_rail"}
PER_CASE = {"keeper_trip_pct": "keeper_cases", "cs_droop_pct": "droop_cases",
            "cs_glitch_pct": "glitch_cases"}
HISTORY_PCT = 1e-3          # of VDD: a case run alone against the same case in the full run
# the internal nodes that get 1 fF each in the charge test, and how many of them every valid pair
# discharges from VDD (each cell's schematic header says which)
CHARGE_NODES = {"dr_and2_1": (("dT", "dF", "nT", "x", "y", "f"), 4),
                "dr_xor2_1": (("dT", "dF", "xT", "xF", "f"), 3)}


def cells() -> list[str]:
    """Every domino cell that has just-past cases."""
    return sorted(p.stem for p in CASES.glob("*.toml"))


def netlist(cell: str) -> Path:
    """The netlist signoff simulates. A cell not extracted yet fails its tests."""
    return ROOT / "build/extracted" / f"{cell}.spice"


def limits() -> dict:
    with open(ROOT / "signoff/zedrail.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f)["spec"]}


def variants(cell: str) -> dict:
    with open(CASES / f"{cell}.toml", "rb") as f:
        return tomllib.load(f)


def nominal_case(cell: str) -> tuple:
    """Every input pair at the spacer, the true rail unevaluated."""
    return (None,) * len(dual_rail(cell).pairs), 1


def new_bench(cell: str, corner: str, folder: Path, edits=()) -> Bench:
    path = netlist(cell)
    if not path.exists():
        pytest.fail(f"{path} does not exist: {cell}'s tests run on its extracted netlist "
                    f"(make extract)")
    return Bench(dual_rail(cell), path, setup_for(corner), folder, edits)


def run_bench(cell: str, corner: str, edits: list, folder: str, *calls) -> list:
    """The results of (method, args) calls on one bench, in one session."""
    bench = new_bench(cell, corner, RUNS / cell / folder, edits)
    try:
        return [getattr(bench, method)(*args) for method, args in calls]
    finally:
        bench.close()


def run_one(cell: str, corner: str, edits: list, folder: str, method: str, *args):
    return run_bench(cell, corner, edits, folder, (method, args))[0]


def run_on_worst(cell: str, twin, row: dict, per_case: str, edits: list, folder: str,
                 method: str) -> dict:
    """The bench on the one case where the twin's figure is worst."""
    worst = M.worst(twin.result()[per_case], "max" in row)[0]
    return run_one(cell, TT, edits, folder, method, [worst])


def droop_nets(cell: str) -> tuple[str, str]:
    """The two nets the cs_droop case couples: the shared foot, which falls from VDD to 0 in
    every evaluation, and the dynamic node it droops."""
    (edit,) = variants(cell)["cs_droop"]["past"]
    op, *nets, _ = edit.split()
    assert op == "couple" and len(nets) == 2, f"{cell}: cs_droop's case {edit!r} couples no nets"
    return tuple(nets)


def run_cases(cell: str) -> dict:
    """Each just-past case and its twin run only the bench part their row reads. A twin runs every
    case of that part, and a past case whose figure is the worst over cases only the twin's worst
    case: its figure there bounds its worst. A hold case runs survival runs at the row's bound,
    which its figure meets exactly when every case survives, so a past case and the cut keeper
    stop at the first case that does not."""
    if not netlist(cell).exists():
        pytest.fail(f"{netlist(cell)} does not exist: {cell}'s just-past cases run on its "
                    f"extracted netlist (make extract)")
    cases, node = variants(cell), dual_rail(cell).node(1)
    hold_bound = limits()[f"{cell}_hold"]["min"]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        runs, shared = {}, {}

        def variant(name: str, side: str) -> None:
            v = cases[name]
            method, row = RUNNERS[v["bench"]], limits()[v["row"]]
            # a past hold case stops at its first case that does not survive
            args = (row["min"], None, side == "past") if method == "survives" else ()
            same = (v["bench"], tuple(v[side]), side)
            if same not in shared:
                shared[same] = pool.submit(run_one, cell, TT, v[side], f"{name}_{side}", method,
                                           *args)
            runs[(name, side)] = shared[same]

        # longest first: the sharing and keeper twins, then the keeper cut's 20 ms runs
        names = list(cases)
        for name in sorted(names, key=lambda n: RUNNERS[cases[n]["bench"]] not in
                           ("charge_sharing", "keeper_trip")):
            variant(name, "twin")
        runs[("keeper_cut", TT)] = pool.submit(
            run_bench, cell, TT, [f"cut_keeper {node}"], f"keeper_cut_{TT}",
            ("survives", (hold_bound, None, True)), ("hold_times", ()))
        runs[("keeper_cut", SS)] = pool.submit(
            run_bench, cell, SS, [f"cut_keeper {node}"], f"keeper_cut_{SS}",
            ("survives", (hold_bound, None, True)))
        runs[("nominal", "hold")] = pool.submit(run_one, cell, TT, [], "nominal_hold", "hold",
                                                [nominal_case(cell)])
        for name in names:
            if cases[name]["figure"] not in PER_CASE:
                variant(name, "past")

        # then what runs on a twin's worst case, queued behind every run above, so that each twin
        # it waits for has started
        for name in names:
            v = cases[name]
            if v["figure"] in PER_CASE:
                row, method = limits()[v["row"]], RUNNERS[v["bench"]]
                for key, side in (("past", "past"), ("twin alone", "twin")):
                    runs[(name, key)] = pool.submit(
                        run_on_worst, cell, runs[(name, "twin")], row, PER_CASE[v["figure"]],
                        v[side], f"{name}_{key.replace(' ', '_')}", method)
        foot, dynamic = droop_nets(cell)
        for cc in DROOP_CC:
            for cd in (0.0, DROOP_CD):
                edits = [f"couple {foot} {dynamic} {cc}"] + ([f"cap {dynamic} {cd}"] if cd else [])
                runs[("ratio", cc, cd)] = pool.submit(
                    run_on_worst, cell, runs[("cs_droop", "twin")],
                    limits()[cases["cs_droop"]["row"]], "droop_cases", edits,
                    f"ratio_{cc:g}_{cd:g}", "charge_sharing")
        return {k: f.result() for k, f in runs.items()}


@pytest.fixture(scope="module")
def studies():
    """cell -> the results of its just-past runs, run once, on the first test that asks."""
    done = {}

    def get(cell: str) -> dict:
        if cell not in done:
            try:
                done[cell] = (run_cases(cell), None)
            except (Exception, pytest.fail.Exception) as e:     # every later test fails alike
                done[cell] = (None, e)
        value, error = done[cell]
        if error is not None:
            raise error
        return value

    return get


class Later:
    """What `make` returns, made on first use: inside the test, so that a cell whose netlist is
    missing fails each test rather than erring in its setup."""

    def __init__(self, make):
        self._make, self._made = make, None

    def made(self):
        if self._made is None:
            self._made = self._make()
        return self._made

    def __getitem__(self, key):
        return self.made()[key]

    def __getattr__(self, name):
        return getattr(self.made(), name)


@pytest.fixture
def results(studies, cell):
    return Later(lambda: studies(cell))


def meets(row: dict, value: float) -> bool:
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


per_cell = pytest.mark.parametrize("cell", cells())


@pytest.mark.parametrize("cell, name", [
    pytest.param(cell, name, marks=pytest.mark.xfail(raises=AssertionError, strict=True,
                                                     reason=v["miss"]))
    if "miss" in v else (cell, name) for cell in cells() for name, v in variants(cell).items()])
def test_just_past_case_fails_and_its_twin_passes(results, cell, name):
    v = variants(cell)[name]
    row = limits()[v["row"]]
    past, twin = results[(name, "past")], results[(name, "twin")]
    if RUNNERS[v["bench"]] == "survives":
        failed = [case for case, lived in twin.items() if not lived]
        assert not failed, f"{name}: twin cases {failed} do not survive {row['min']} x"
        assert not all(past.values()), f"{name}: every case survives {row['min']} x"
        return
    assert meets(row, twin[v["figure"]]), f"{name}: twin {v['figure']} = {twin[v['figure']]} fails"
    assert not meets(row, past[v["figure"]]), f"{name}: {v['figure']} = {past[v['figure']]} meets"
    if v["figure"] in PER_CASE:
        # the past case's bound holds only if a case does not depend on the cases run before it
        per_case = PER_CASE[v["figure"]]
        for case, alone in results[(name, "twin alone")][per_case].items():
            assert alone == pytest.approx(twin[per_case][case], abs=HISTORY_PCT), case


@pytest.mark.parametrize("cell, corner", [(cell, c) for cell in cells() for c in (TT, SS)])
def test_a_cut_keeper_fails_the_hold_row(results, cell, corner):
    *survived, last = results[("keeper_cut", corner)][0].values()
    assert all(survived) and not last


@per_cell
def test_a_case_the_bench_does_not_have_is_refused(bench, cell):
    c = bench.cell
    with pytest.raises(StudyError, match="no keeper case"):
        bench.keeper_trip([(c.valid()[-1], "cT")])
    with pytest.raises(StudyError, match="no sharing sequence chosen"):
        bench.charge_sharing([])
    # a pair that raises yT leaves no dT unevaluated, so it is no hold case of dT
    raised = next(values for values in c.valid() if c.value(values) == 1)
    for method, args in (("survives", (1000,)), ("hold", ()), ("hold_times", ())):
        with pytest.raises(StudyError, match="no hold case"):
            getattr(bench, method)(*args, [(raised, 1)])
    with pytest.raises(StudyError, match="charge sequence"):
        bench.charge(pairs=[(0,) * len(c.pairs), (1, 2), c.valid()[-1]])


def test_an_ngspice_error_stops_the_bench(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(StudyError, match="any circuits loaded"):
            session.command(["tran 1n 10n"])


def test_a_run_that_writes_nothing_is_not_read_from_an_earlier_file(tmp_path):
    (tmp_path / "run.txt").write_text(" time v(x)\n 0 0\n 1e-9 0\n 2e-9 0\n")
    with Session(tmp_path) as session:
        with pytest.raises(StudyError):
            session.tran(2e-9, 1e-11, "run.txt", ["v(x)"])
    assert not (tmp_path / "run.txt").exists()


# ---- hand calculations and second simulations ----
@pytest.fixture
def bench(tmp_path, cell):
    b = Later(lambda: new_bench(cell, TT, tmp_path))
    yield b
    if b._made is not None:
        b.close()


def dc_rails(cell, values: tuple) -> dict:
    """Each input rail at the level a valid pair's values give it, CLK high (evaluation)."""
    rails = {"CLK": "{vdd}"}
    for p, v in zip(cell.pairs, values):
        rails.update({r: "{vdd}" if level else "0" for r, level in S.rails(p, v).items()})
    return rails


@per_cell
def test_keeper_trip_against_a_dc_sweep(bench, cell):
    """The ramped trip level of the first pair's true rail, with the other pairs valid at values
    that make the true rail evaluate (read off the cell's function), against a .dc sweep of that
    rail from the precharged state: the probed dynamic node crosses VDD/2 at the same level,
    within 1% of VDD."""
    c = bench.cell
    values = next(v for v in c.valid() if v[0] == 1 and c.value(v) == 1)
    swept, node = f"{c.pairs[0]}T", c.node(1)
    case = (values, swept)
    ramped = bench.keeper_trip([case])["keeper_cases"][case]
    rails = {**dc_rails(c, values), swept: "0"}
    bench.load("dc", rails, extra=[f".nodeset v(xdut.{node})={{vdd}}"])
    # The sweep stops 2% of VDD past the ramped level: a node that flips later fails anyway.
    stop = min(1.0, (ramped + 2.0) / 100) * bench.vdd
    probe = [f"v({swept})", f"v(xdut.{node})"]
    bench.session.command([f"dc v_{swept.lower()} 0 {stop:.4f} 1e-3",
                           f"wrdata dc.txt {' '.join(probe)}"])
    w = read_wave(bench.folder / "dc.txt", probe)
    below = [a for a, d in zip(w[probe[0]], w[probe[1]]) if d < bench.vdd / 2]
    assert below, "the dc sweep never flips the node"
    assert 100 * below[0] / bench.vdd == pytest.approx(ramped, abs=1.0)


@per_cell
def test_droop_against_the_capacitance_ratio(results, cell):
    """A coupling Cc from the foot, which falls from VDD to 0 in every evaluation, to dT: dT
    droops by Cc / C of VDD, C being all that dT holds. Two values of Cc give the slope 1 / C,
    free of the fixed bump the CLK edge adds through the precharge pfet; Cd added to ground on dT
    must then grow C by Cd. Each run is the sequence in which the cs_droop twin droops most."""
    size = {}
    for cd in (0.0, DROOP_CD):
        low, high = (results[("ratio", cc, cd)]["cs_droop_pct"] / 100 for cc in DROOP_CC)
        size[cd] = (DROOP_CC[1] - DROOP_CC[0]) / (high - low)
    assert size[DROOP_CD] - size[0.0] == pytest.approx(DROOP_CD, rel=0.08)


@per_cell
def test_hold_against_the_keeper_current_at_the_hold_level(results, bench, cell):
    """With every input at the spacer, the leak dT survives is the current its keeper delivers
    with dT held at HOLD_LEVEL x VDD (less the node's leakage there), by a DC operating point;
    over the node's own leakage at VDD it is the bench's hold_leak_x of that case."""
    nominal = results[("nominal", "hold")]
    case = nominal_case(cell)
    c = bench.cell
    node, other = c.node(1), c.node(0)
    currents = {}
    for level in (0.9, 1.0):
        held = apply_edits(bench.sub, [])
        held.added.append(f"v_force {node} 0 {{vdd*{level}}}")
        rails = {"CLK": "{vdd}", **{r: "0" for p in c.pairs for r in S.rails(p, None)}}
        bench.load(f"force_{level}", rails, sub=held, extra=[f".nodeset v(xdut.{other})={{vdd}}"])
        w = bench.session.op(f"force_{level}.txt", ["i(v.xdut.v_force)"])
        currents[level] = float(w["i(v.xdut.v_force)"][0])
    own = -currents[1.0]
    assert own == pytest.approx(nominal["own_leak"][case], rel=1e-3)
    assert nominal["hold_cases"][case] == pytest.approx(currents[0.9] / own, rel=0.03)


def every_pair_once(cell) -> list[tuple]:
    """Every valid pair once, after a warm-up cycle of the last."""
    return cell.valid()[-1:] + cell.valid()


@per_cell
def test_charge_against_the_capacitance_that_switches(bench, cell):
    """1 fF added on every internal node: each cycle discharges a fixed number of them from VDD
    (dr_and2_1: the foot, x, one of nT and y, one of dT and dF; dr_xor2_1: the foot, one of xT and
    xF, one of dT and dF), so every pair's charge grows by that many fF x VDD."""
    nodes, discharged = CHARGE_NODES[cell]
    base = bench.charge(pairs=every_pair_once(bench.cell))["charges"]
    b = new_bench(cell, TT, bench.folder / "loaded", [f"cap {n} 1f" for n in nodes])
    try:
        loaded = b.charge(pairs=every_pair_once(bench.cell))["charges"]
    finally:
        b.close()
    for key in base:
        assert loaded[key] - base[key] == pytest.approx(discharged * 1e-15 * bench.vdd,
                                                        rel=0.03), key


# On dr_xor2_1's extracted netlist the single cycles from rest read the slowest CLK->yT about
# 2.2 ps later than the early-input bench's steady cycles, past the 2 ps the check allows. The
# bench's figure moves by 0.2 ps at a fifth of its time step; measured in the second evaluation
# (the test after this one) the two agree within 2 ps, so the rest is the first cycle's own.
CLK_DELAY_MISSES = {"dr_xor2_1": "a cycle from rest is about 2.2 ps slower than the bench's "
                                 "cycles; after one cycle it agrees within 2 ps"}


@pytest.mark.parametrize("cell", [
    pytest.param(c, marks=pytest.mark.xfail(raises=AssertionError, strict=True,
                                            reason=CLK_DELAY_MISSES[c]))
    if c in CLK_DELAY_MISSES else c for c in cells()])
def test_clk_to_output_delay_against_a_second_run(bench, cell):
    """The early-input bench's CLK->yT delay, the slowest over the pairs that raise yT, against one
    cycle of each such pair with DC inputs, read off its own waveform."""
    c = bench.cell
    early = bench.charge(early=True, pairs=every_pair_once(c))["delay_T_ps"]
    half, edge = 2e-9, 50e-12
    clk = f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"

    def cross(t, v):
        k = next(i for i in range(1, len(t)) if v[i - 1] < bench.vdd / 2 <= v[i])
        return t[k - 1] + (bench.vdd / 2 - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])

    delays = []
    for k, values in enumerate(v for v in c.valid() if c.value(v) == 1):
        bench.load(f"single_{k}", {**dc_rails(c, values), "CLK": clk})
        w = bench.session.tran(2 * half, 1e-12, f"single_{k}.txt", ["v(CLK)", f"v({c.rail(1)})"])
        delays.append(cross(w["time"], w[f"v({c.rail(1)})"]) - cross(w["time"], w["v(CLK)"]))
    assert early == pytest.approx(max(delays) * 1e12, abs=2.0)
    assert not math.isnan(early)


@per_cell
def test_clk_to_output_delay_against_a_second_run_after_a_cycle(bench, cell):
    """The same second run, measured in each pair's second evaluation, so that it sees the cycles
    the bench sees rather than a first cycle from rest."""
    c = bench.cell
    early = bench.charge(early=True, pairs=every_pair_once(c))["delay_T_ps"]
    half, edge = 2e-9, 50e-12
    clk = (f"pwl(0 0 {half} 0 {half + edge} {{vdd}} {2 * half} {{vdd}} {2 * half + edge} 0 "
           f"{3 * half} 0 {3 * half + edge} {{vdd}})")

    def cross(t, v, after):
        k = next(i for i in range(1, len(t))
                 if t[i] > after and v[i - 1] < bench.vdd / 2 <= v[i])
        return t[k - 1] + (bench.vdd / 2 - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])

    delays = []
    for k, values in enumerate(v for v in c.valid() if c.value(v) == 1):
        bench.load(f"warm_{k}", {**dc_rails(c, values), "CLK": clk})
        w = bench.session.tran(4 * half, 1e-12, f"warm_{k}.txt", ["v(CLK)", f"v({c.rail(1)})"])
        t0 = 3 * half
        delays.append(cross(w["time"], w[f"v({c.rail(1)})"], t0)
                      - cross(w["time"], w["v(CLK)"], t0))
    assert early == pytest.approx(max(delays) * 1e12, abs=2.0)


@per_cell
def test_violations_of_a_tied_rail_against_a_count_by_hand(results, bench, cell):
    """The one_rail case ties an input rail to a supply: a cycle then goes wrong exactly when the
    cell's functions, with that rail at the supply's level, raise both output rails (the tie only
    adds conduction, so the rail that should rise still does). dr_and2_1 with aT tied high: the
    pairs (0, 1); dr_xor2_1: the pairs (0, 0) and (0, 1). So the count is those cycles of the
    sequence."""
    c = bench.cell
    (edit,) = variants(cell)["one_rail"]["past"]
    op, tied, supply = edit.split()
    assert op == "tie" and supply in SUPPLY_LEVELS, edit

    def both_rise(values):
        state = {**dict(zip(c.cell.valid_values(), c.cell.valid_states()))[values],
                 tied: SUPPLY_LEVELS[supply], c.cell.clock: 1}
        return all(c.cell.evaluate(rail, state) for rail in c.cell.outputs())

    expected = sum(1 for pair in bench.sequence() if both_rise(pair))
    assert expected > 0
    assert results[("one_rail", "past")]["violations"] == expected


@per_cell
def test_hold_time_of_a_cut_keeper_against_a_second_run(results, bench, cell):
    """The cut keeper's hold time in its worst case against a run of that case alone, written
    here: CLK rising once after a precharge, the inputs of the state rising STUDY_INPUT_DELAY_NS
    later (on the extracted netlist their edges couple into dT, so they are part of the case), and
    the node's crossing of 90% of VDD read off its own waveform: within 5%."""
    times = results[("keeper_cut", TT)][1]
    (state, value), held = min(times.items(), key=lambda kv: kv[1])
    assert value == 1 and held < 0.01, "the cut keeper of dT should lose dT within the window"
    node = bench.cell.node(1)
    cut = apply_edits(bench.sub, [f"cut_keeper {node}"])
    half, edge = 2e-9, 50e-12
    rails = {"CLK": f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"}
    t_in = half + T.STUDY_INPUT_DELAY_NS * 1e-9
    up = f"pwl(0 0 {t_in} 0 {t_in + edge} {{vdd}})"
    for pair, v in zip(bench.cell.pairs, state):
        rails.update({f"{pair}T": up if v == 1 else "0", f"{pair}F": up if v == 0 else "0"})
    bench.load("cut", rails, sub=cut)
    # the run stops 10% past the bench's time: a later crossing fails anyway
    w = bench.session.tran(half + 1.1 * held, 1e-6, "cut.txt", [f"v(xdut.{node})"])
    t, v = w["time"], w[f"v(xdut.{node})"]
    level = 0.9 * bench.vdd
    k = next(i for i in range(1, len(t)) if v[i] < level)
    crossing = t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    assert held == pytest.approx(crossing - half, rel=0.05)


@per_cell
def test_glitch_against_a_second_run(results, bench, cell):
    """The rails coupled as in the cs_glitch past case: the bench's glitch in the sequence where
    the twin's is worst, on the rail that must stay low, against one evaluation of that sequence's
    second pair with DC inputs, read off its own waveform."""
    c = bench.cell
    (_, pair, _), = results[("cs_glitch", "past")]["glitch_cases"]
    glitch = results[("cs_glitch", "past")]["cs_glitch_pct"]
    coupled = apply_edits(bench.sub, variants(cell)["cs_glitch"]["past"])
    half, edge = 2e-9, 50e-12
    rails = {"CLK": f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"}
    for p, v in zip(c.pairs, pair):
        rails.update({r: "{vdd}" if level else "0" for r, level in S.rails(p, v).items()})
    low = c.rail(1 - c.value(pair))
    bench.load("glitch", rails, sub=coupled)
    w = bench.session.tran(2 * half, 1e-12, "glitch.txt", [f"v({low})"])
    second = 100 * max(w[f"v({low})"][w["time"] >= half]) / bench.vdd
    assert glitch == pytest.approx(second, rel=0.05)
