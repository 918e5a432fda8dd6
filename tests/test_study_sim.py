"""The domino benches in ngspice on dr_and2_1's extracted netlist (the one signoff simulates, built
by `make extract`): the just-past case of each margin and one-rail row fails its limit while its
twin meets it, the keeper cut in the netlist fails the hold row at both CI corners, and one point of
each kind of figure agrees with a hand calculation or a second simulation.

The benches of every case run at once in a module fixture, one ngspice session each, as many at
a time as this process may use cores."""

import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zedrail import template as T
from zedrail.char.measure import read_wave
from zedrail.corners import corners
from zedrail.study.bench import Bench, dual_rail
from zedrail.study.netlist import StudyError, apply_edits
from zedrail.study.run import margins, onehot
from zedrail.study.sim import Session, setup_for

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/dr_and2_1.spice"
VARIANTS = ROOT / "tests/cases/variants/dr_and2_1.toml"
RUNS = ROOT / "build/test_study"
TT, SS = (c.name for c in corners())
DROOP_CC = (0.5e-15, 1e-15)
DROOP_CD = 5e-15
CELL = dual_rail("dr_and2_1")


def limits() -> dict:
    with open(ROOT / "signoff/zedrail.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f)["spec"]}


def variants() -> dict:
    with open(VARIANTS, "rb") as f:
        return tomllib.load(f)


def run_case(bench: str, corner: str, edits: list, folder: str) -> dict:
    setup, where = setup_for(corner), RUNS / folder
    kind, _, part = bench.partition(":")
    if kind == "onehot":
        return onehot(CELL.name, NETLIST, setup, where, edits)
    return margins(CELL.name, NETLIST, setup, where, edits, (part,))


@pytest.fixture(scope="module")
def results():
    jobs = {}
    for name, v in variants().items():
        for side in ("past", "twin"):
            jobs[(name, side, TT)] = (v["bench"], TT, v[side], f"{name}_{side}")
    for corner in (TT, SS):
        jobs[("keeper_cut", "past", corner)] = ("margins:hold", corner, ["cut_keeper dT"],
                                                f"keeper_cut_{corner}")
    jobs[("nominal", "hold", TT)] = ("margins:hold", TT, [], "nominal_hold")
    for cc in DROOP_CC:
        for cd in (0.0, DROOP_CD):
            edits = [f"couple f dT {cc}"] + ([f"cap dT {cd}"] if cd else [])
            jobs[("ratio", cc, cd)] = ("margins:sharing", TT, edits, f"ratio_{cc:g}_{cd:g}")
    # hold benches first: their 10 ms windows make them the longest (up to about 130 s each)
    order = sorted(jobs, key=lambda k: not jobs[k][0].startswith("margins:hold"))
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futures = {k: pool.submit(run_case, *jobs[k]) for k in order}
        return {k: f.result() for k, f in futures.items()}


def meets(row: dict, value: float) -> bool:
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


@pytest.mark.parametrize("name", list(variants()))
def test_just_past_case_fails_and_its_twin_passes(results, name):
    v = variants()[name]
    row = limits()[v["row"]]
    past = results[(name, "past", TT)][v["figure"]]
    twin = results[(name, "twin", TT)][v["figure"]]
    assert not meets(row, past), f"{name}: {v['figure']} = {past} meets {v['row']}"
    assert meets(row, twin), f"{name}: twin {v['figure']} = {twin} fails {v['row']}"


@pytest.mark.parametrize("corner", [TT, SS])
def test_a_cut_keeper_fails_the_hold_row(results, corner):
    row = limits()["dr_and2_1_hold"]
    assert not meets(row, results[("keeper_cut", "past", corner)]["hold_leak_x"])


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
    ramped = bench.keeper_trip()["keeper_cases"][((1, 1), "aT")]
    rails = {"CLK": "{vdd}", "aT": "0", "aF": "0", "bT": "{vdd}", "bF": "0"}
    bench.load("dc", rails, extra=[".nodeset v(xdut.dT)={vdd}"])
    bench.session.command(["dc v_at 0 {} 1e-3".format(bench.vdd),
                           "wrdata dc.txt v(aT) v(xdut.dT)"])
    w = read_wave(bench.folder / "dc.txt", ["v(aT)", "v(xdut.dT)"])
    below = [a for a, d in zip(w["v(aT)"], w["v(xdut.dT)"]) if d < bench.vdd / 2]
    assert below, "the dc sweep never flips the node"
    assert 100 * below[0] / bench.vdd == pytest.approx(ramped, abs=1.0)


def test_droop_against_the_capacitance_ratio(results):
    """A coupling Cc from the foot, which falls from VDD to 0 in every evaluation, to dT: dT
    droops by Cc / C of VDD, C being all that dT holds. Two values of Cc give the slope 1 / C,
    free of the fixed bump the CLK edge adds through the precharge pfet; Cd added to ground on dT
    must then grow C by Cd."""
    size = {}
    for cd in (0.0, DROOP_CD):
        low, high = (results[("ratio", cc, cd)]["cs_droop_pct"] / 100 for cc in DROOP_CC)
        size[cd] = (DROOP_CC[1] - DROOP_CC[0]) / (high - low)
    assert size[DROOP_CD] - size[0.0] == pytest.approx(DROOP_CD, rel=0.08)


def test_hold_against_the_keeper_current_at_the_hold_level(results, bench):
    """With both inputs at the spacer, the leak dT survives is the current its keeper delivers
    with dT held at HOLD_LEVEL x VDD (less the node's leakage there), by a DC operating point;
    over the node's own leakage at VDD it is the bench's hold_leak_x of that case."""
    nominal = results[("nominal", "hold", TT)]
    case = ((None, None), 1)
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


def test_charge_against_the_capacitance_that_switches(bench):
    """1 fF added on every internal node: each cycle discharges exactly four of them (the foot,
    x, one of nT and y, one of dT and dF) from VDD, so every pair's charge grows by 4 fF x VDD."""
    base = bench.charge()["charges"]
    nodes = ("dT", "dF", "nT", "x", "y", "f")
    b = Bench(CELL, NETLIST, setup_for(TT), bench.folder / "loaded", [f"cap {n} 1f" for n in nodes])
    try:
        loaded = b.charge()["charges"]
    finally:
        b.close()
    for key in base:
        assert loaded[key] - base[key] == pytest.approx(4e-15 * bench.vdd, rel=0.03), key


def test_clk_to_output_delay_against_a_second_run(bench):
    """The early-input bench's CLK->yT delay of the pair (1, 1) against one cycle with DC inputs,
    read off its own waveform."""
    early = bench.charge(early=True)["delay_T_ps"]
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
    assert results[("one_rail", "past", TT)]["violations"] == expected


def test_hold_time_of_a_cut_keeper_against_a_second_run(results, bench):
    """The cut keeper's hold time in its worst case against a run of that case alone, written
    here: CLK rising once after a precharge, the inputs of the state rising STUDY_INPUT_DELAY_NS
    later (on the extracted netlist their edges couple into dT, so they are part of the case), and
    the node's crossing of 90% of VDD read off its own waveform: within 5%."""
    times = results[("keeper_cut", "past", TT)]["hold_time_cases"]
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
    w = bench.session.tran(2 * held, 1e-6, "cut.txt", ["v(xdut.dT)"])
    t, v = w["time"], w["v(xdut.dT)"]
    level = 0.9 * bench.vdd
    k = next(i for i in range(1, len(t)) if v[i] < level)
    crossing = t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    assert held == pytest.approx(crossing - half, rel=0.05)


def test_glitch_against_a_second_run(results, bench):
    """The rails coupled as in the cs_glitch past case: the bench's worst glitch on yF
    against one evaluation of the pair (1, 1) with DC inputs, read off its own waveform."""
    glitch = results[("cs_glitch", "past", TT)]["cs_glitch_pct"]
    coupled = apply_edits(bench.sub, variants()["cs_glitch"]["past"])
    half, edge = 2e-9, 50e-12
    clk = f"pwl(0 0 {half} 0 {half + edge} {{vdd}})"
    bench.load("glitch", {"CLK": clk, "aT": "{vdd}", "aF": "0", "bT": "{vdd}", "bF": "0"},
               sub=coupled)
    w = bench.session.tran(2 * half, 1e-12, "glitch.txt", ["v(yF)"])
    second = 100 * max(w["v(yF)"][w["time"] >= half]) / bench.vdd
    assert glitch == pytest.approx(second, rel=0.05)
