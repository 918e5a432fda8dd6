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
from zedrail.study.bench import Bench, dual_rail
from zedrail.study.netlist import StudyError, apply_edits
from zedrail.study.sim import Session, setup_for
from zedrail.waves import read_wave

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/dr_and2_1.spice"     # the netlist signoff simulates
VARIANTS = ROOT / "tests/cases/variants/dr_and2_1.toml"
RUNS = ROOT / "build/test_study"
TT, SS = (c.name for c in corners())
DROOP_CC = (0.5e-15, 1e-15)
DROOP_CD = 5e-15
CELL = dual_rail("dr_and2_1")
RUNNERS = {"margins:keeper": "keeper_trip", "margins:sharing": "charge_sharing",
           "margins:hold": "survives", "onehot": "one_rail"}
PER_CASE = {"keeper_trip_pct": "keeper_cases", "cs_droop_pct": "droop_cases",
            "cs_glitch_pct": "glitch_cases"}
HISTORY_PCT = 1e-3          # of VDD: a case run alone against the same case in the full run
NOMINAL_CASE = ((None, None), 1)


def limits() -> dict:
    with open(ROOT / "signoff/zedrail.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f)["spec"]}


def variants() -> dict:
    with open(VARIANTS, "rb") as f:
        return tomllib.load(f)


def run_bench(corner: str, edits: list, folder: str, *calls) -> list:
    """The results of (method, args) calls on one bench, in one session."""
    bench = Bench(CELL, NETLIST, setup_for(corner), RUNS / folder, edits)
    try:
        return [getattr(bench, method)(*args) for method, args in calls]
    finally:
        bench.close()


def run_one(corner: str, edits: list, folder: str, method: str, *args):
    return run_bench(corner, edits, folder, (method, args))[0]


def run_on_worst(twin, row: dict, per_case: str, edits: list, folder: str, method: str) -> dict:
    """The bench on the one case where the twin's figure is worst."""
    worst = M.worst(twin.result()[per_case], "max" in row)[0]
    return run_one(TT, edits, folder, method, [worst])


@pytest.fixture(scope="module")
def results():
    """Each just-past case and its twin run only the bench part their row reads. A twin runs every
    case of that part, and a past case whose figure is the worst over cases only the twin's worst
    case: its figure there bounds its worst. A hold case runs survival runs at the row's bound,
    which its figure meets exactly when every case survives, so a past case and the cut keeper
    stop at the first case that does not."""
    hold_bound = limits()["dr_and2_1_hold"]["min"]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        runs, shared = {}, {}

        def variant(name: str, side: str) -> None:
            v = variants()[name]
            method, row = RUNNERS[v["bench"]], limits()[v["row"]]
            # a past hold case stops at its first case that does not survive
            args = (row["min"], None, side == "past") if method == "survives" else ()
            same = (v["bench"], tuple(v[side]), side)
            if same not in shared:
                shared[same] = pool.submit(run_one, TT, v[side], f"{name}_{side}", method, *args)
            runs[(name, side)] = shared[same]

        # longest first: the sharing and keeper twins, then the keeper cut's 20 ms runs
        names = list(variants())
        for name in sorted(names, key=lambda n: RUNNERS[variants()[n]["bench"]] not in
                           ("charge_sharing", "keeper_trip")):
            variant(name, "twin")
        runs[("keeper_cut", TT)] = pool.submit(
            run_bench, TT, ["cut_keeper dT"], f"keeper_cut_{TT}",
            ("survives", (hold_bound, None, True)), ("hold_times", ()))
        runs[("keeper_cut", SS)] = pool.submit(run_bench, SS, ["cut_keeper dT"], f"keeper_cut_{SS}",
                                               ("survives", (hold_bound, None, True)))
        runs[("nominal", "hold")] = pool.submit(run_one, TT, [], "nominal_hold", "hold",
                                                [NOMINAL_CASE])
        for name in names:
            if variants()[name]["figure"] not in PER_CASE:
                variant(name, "past")

        # then what runs on a twin's worst case, queued behind every run above, so that each twin
        # it waits for has started
        for name in names:
            v = variants()[name]
            if v["figure"] in PER_CASE:
                row, method = limits()[v["row"]], RUNNERS[v["bench"]]
                for key, side in (("past", "past"), ("twin alone", "twin")):
                    runs[(name, key)] = pool.submit(
                        run_on_worst, runs[(name, "twin")], row, PER_CASE[v["figure"]], v[side],
                        f"{name}_{key.replace(' ', '_')}", method)
        droop = variants()["cs_droop"]
        for cc in DROOP_CC:
            for cd in (0.0, DROOP_CD):
                edits = [f"couple f dT {cc}"] + ([f"cap dT {cd}"] if cd else [])
                runs[("ratio", cc, cd)] = pool.submit(
                    run_on_worst, runs[("cs_droop", "twin")], limits()[droop["row"]],
                    "droop_cases", edits, f"ratio_{cc:g}_{cd:g}", "charge_sharing")
        return {k: f.result() for k, f in runs.items()}


def meets(row: dict, value: float) -> bool:
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(raises=AssertionError, strict=True,
                                               reason=v["miss"]))
    if "miss" in v else name for name, v in variants().items()])
def test_just_past_case_fails_and_its_twin_passes(results, name):
    v = variants()[name]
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


@pytest.mark.parametrize("corner", [TT, SS])
def test_a_cut_keeper_fails_the_hold_row(results, corner):
    *survived, last = results[("keeper_cut", corner)][0].values()
    assert all(survived) and not last


def test_a_case_the_bench_does_not_have_is_refused(bench):
    with pytest.raises(StudyError, match="no keeper case"):
        bench.keeper_trip([((1, 1), "cT")])
    with pytest.raises(StudyError, match="no sharing sequence chosen"):
        bench.charge_sharing([])
    # (1, 1) raises yT, so its dT is no hold case
    for method, args in (("survives", (1000,)), ("hold", ()), ("hold_times", ())):
        with pytest.raises(StudyError, match="no hold case"):
            getattr(bench, method)(*args, [((1, 1), 1)])
    with pytest.raises(StudyError, match="charge sequence"):
        bench.charge(pairs=[(0, 0), (1, 2), (1, 1)])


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
def bench(tmp_path):
    b = Bench(CELL, NETLIST, setup_for(TT), tmp_path)
    yield b
    b.close()


def test_keeper_trip_against_a_dc_sweep(bench):
    """The ramped trip level of aT with bT valid against a .dc sweep of aT from the precharged
    state: the dynamic node crosses VDD/2 at the same aT, within 1% of VDD."""
    ramped = bench.keeper_trip([((1, 1), "aT")])["keeper_cases"][((1, 1), "aT")]
    rails = {"CLK": "{vdd}", "aT": "0", "aF": "0", "bT": "{vdd}", "bF": "0"}
    bench.load("dc", rails, extra=[".nodeset v(xdut.dT)={vdd}"])
    # The sweep stops 2% of VDD past the ramped level: a node that flips later fails anyway.
    stop = min(1.0, (ramped + 2.0) / 100) * bench.vdd
    bench.session.command([f"dc v_at 0 {stop:.4f} 1e-3", "wrdata dc.txt v(aT) v(xdut.dT)"])
    w = read_wave(bench.folder / "dc.txt", ["v(aT)", "v(xdut.dT)"])
    below = [a for a, d in zip(w["v(aT)"], w["v(xdut.dT)"]) if d < bench.vdd / 2]
    assert below, "the dc sweep never flips the node"
    assert 100 * below[0] / bench.vdd == pytest.approx(ramped, abs=1.0)


def test_droop_against_the_capacitance_ratio(results):
    """A coupling Cc from the foot, which falls from VDD to 0 in every evaluation, to dT: dT
    droops by Cc / C of VDD, C being all that dT holds. Two values of Cc give the slope 1 / C,
    free of the fixed bump the CLK edge adds through the precharge pfet; Cd added to ground on dT
    must then grow C by Cd. Each run is the sequence in which the cs_droop twin droops most."""
    size = {}
    for cd in (0.0, DROOP_CD):
        low, high = (results[("ratio", cc, cd)]["cs_droop_pct"] / 100 for cc in DROOP_CC)
        size[cd] = (DROOP_CC[1] - DROOP_CC[0]) / (high - low)
    assert size[DROOP_CD] - size[0.0] == pytest.approx(DROOP_CD, rel=0.08)


def test_hold_against_the_keeper_current_at_the_hold_level(results, bench):
    """With both inputs at the spacer, the leak dT survives is the current its keeper delivers
    with dT held at HOLD_LEVEL x VDD (less the node's leakage there), by a DC operating point;
    over the node's own leakage at VDD it is the bench's hold_leak_x of that case."""
    nominal = results[("nominal", "hold")]
    case = NOMINAL_CASE
    currents = {}
    for level in (0.9, 1.0):
        held = apply_edits(bench.sub, [])
        held.added.append(f"v_force dT 0 {{vdd*{level}}}")
        rails = {"CLK": "{vdd}", **{r: "0" for r in ("aT", "aF", "bT", "bF")}}
        bench.load(f"force_{level}", rails, sub=held, extra=[".nodeset v(xdut.dF)={vdd}"])
        w = bench.session.op(f"force_{level}.txt", ["i(v.xdut.v_force)"])
        currents[level] = float(w["i(v.xdut.v_force)"][0])
    own = -currents[1.0]
    assert own == pytest.approx(nominal["own_leak"][case], rel=1e-3)
    assert nominal["hold_cases"][case] == pytest.approx(currents[0.9] / own, rel=0.03)


def every_pair_once() -> list[tuple]:
    """Every valid pair once, after a warm-up cycle of the last."""
    return CELL.valid()[-1:] + CELL.valid()


def test_charge_against_the_capacitance_that_switches(bench):
    """1 fF added on every internal node: each cycle discharges exactly four of them (the foot,
    x, one of nT and y, one of dT and dF) from VDD, so every pair's charge grows by 4 fF x VDD."""
    base = bench.charge(pairs=every_pair_once())["charges"]
    nodes = ("dT", "dF", "nT", "x", "y", "f")
    b = Bench(CELL, NETLIST, setup_for(TT), bench.folder / "loaded", [f"cap {n} 1f" for n in nodes])
    try:
        loaded = b.charge(pairs=every_pair_once())["charges"]
    finally:
        b.close()
    for key in base:
        assert loaded[key] - base[key] == pytest.approx(4e-15 * bench.vdd, rel=0.03), key


def test_clk_to_output_delay_against_a_second_run(bench):
    """The early-input bench's CLK->yT delay of the pair (1, 1) against one cycle with DC inputs,
    read off its own waveform."""
    early = bench.charge(early=True, pairs=every_pair_once())["delay_T_ps"]
    half, edge = 2e-9, 50e-12
    clk = f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"
    bench.load("single", {"CLK": clk, "aT": "{vdd}", "aF": "0", "bT": "{vdd}", "bF": "0"})
    w = bench.session.tran(2 * half, 1e-12, "single.txt", ["v(CLK)", "v(yT)"])
    t, clk_v, y = w["time"], w["v(CLK)"], w["v(yT)"]

    def cross(v):
        k = next(i for i in range(1, len(t)) if v[i - 1] < bench.vdd / 2 <= v[i])
        return t[k - 1] + (bench.vdd / 2 - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])

    assert early == pytest.approx((cross(y) - cross(clk_v)) * 1e12, abs=2.0)
    assert not math.isnan(early)


def test_violations_of_a_tied_rail_against_a_count_by_hand(results, bench):
    """aT tied high: a pair (0, 1) then raises yT (aT.bT) and yF (aF.bT) both, and no other pair
    goes wrong (with a = 0 and b = 0, yT needs bT). So the count is the sequence's (0, 1) cycles."""
    assert variants()["one_rail"]["past"] == ["tie aT VPWR"]
    expected = sum(1 for pair in bench.sequence() if pair == (0, 1))
    assert results[("one_rail", "past")]["violations"] == expected


def test_hold_time_of_a_cut_keeper_against_a_second_run(results, bench):
    """The cut keeper's hold time in its worst case against a run of that case alone, written
    here: CLK rising once after a precharge, the inputs of the state rising STUDY_INPUT_DELAY_NS
    later (on the extracted netlist their edges couple into dT, so they are part of the case), and
    the node's crossing of 90% of VDD read off its own waveform: within 5%."""
    times = results[("keeper_cut", TT)][1]
    (state, value), held = min(times.items(), key=lambda kv: kv[1])
    assert value == 1 and held < 0.01, "the cut keeper of dT should lose dT within the window"
    cut = apply_edits(bench.sub, ["cut_keeper dT"])
    half, edge = 2e-9, 50e-12
    rails = {"CLK": f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"}
    t_in = half + T.STUDY_INPUT_DELAY_NS * 1e-9
    up = f"pwl(0 0 {t_in} 0 {t_in + edge} {{vdd}})"
    for pair, v in zip(CELL.pairs, state):
        rails.update({f"{pair}T": up if v == 1 else "0", f"{pair}F": up if v == 0 else "0"})
    bench.load("cut", rails, sub=cut)
    # the run stops 10% past the bench's time: a later crossing fails anyway
    w = bench.session.tran(half + 1.1 * held, 1e-6, "cut.txt", ["v(xdut.dT)"])
    t, v = w["time"], w["v(xdut.dT)"]
    level = 0.9 * bench.vdd
    k = next(i for i in range(1, len(t)) if v[i] < level)
    crossing = t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    assert held == pytest.approx(crossing - half, rel=0.05)


def test_glitch_against_a_second_run(results, bench):
    """The rails coupled as in the cs_glitch past case: the bench's glitch in the sequence where
    the twin's is worst, on the rail that must stay low, against one evaluation of that sequence's
    second pair with DC inputs, read off its own waveform."""
    (_, pair, _), = results[("cs_glitch", "past")]["glitch_cases"]
    glitch = results[("cs_glitch", "past")]["cs_glitch_pct"]
    coupled = apply_edits(bench.sub, variants()["cs_glitch"]["past"])
    half, edge = 2e-9, 50e-12
    rails = {"CLK": f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"}
    for p, v in zip(CELL.pairs, pair):
        rails.update({r: "{vdd}" if level else "0" for r, level in S.rails(p, v).items()})
    low = CELL.rail(1 - CELL.value(pair))
    bench.load("glitch", rails, sub=coupled)
    w = bench.session.tran(2 * half, 1e-12, "glitch.txt", [f"v({low})"])
    second = 100 * max(w[f"v({low})"][w["time"] >= half]) / bench.vdd
    assert glitch == pytest.approx(second, rel=0.05)
