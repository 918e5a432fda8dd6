"""Characteriser, fast parts: corners and kit, cell arcs, job plan, worst picks, output limits,
waveform reading and measuring (with hand-worked waveforms), re-runs of runs that did not settle
(ngspice stubbed), Liberty writing, Verilog blocks."""

from pathlib import Path

import numpy as np
import pytest

from zedrail import corners as C
from zedrail import template as T
from zedrail.char import deck as D
from zedrail.char import jobs as J
from zedrail.char import kitlib as K
from zedrail.char import libwrite as W
from zedrail.char import measure as M
from zedrail.char import verilog as V
from zedrail.char.cellspec import CellError, CellSpec, internal_nodes, own_cell, subckt_ports, when
from zedrail.char.kitlib import Grid
from zedrail.char.limits import output_limits

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/zedrail.limits.toml"
TH = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
      "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
      "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
      "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
      "slew_derate_from_library": 1.0}
PORTS2 = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def spec(name="nand2_1", functions=None, ports=PORTS2):
    functions = {"Y": "!(A&B)"} if functions is None else functions
    return CellSpec(name, ports, functions, 1.0, Path("none.spice"), 1)


# ---- corners and kit -------------------------------------------------------------------------

def test_corners_come_from_the_locked_configuration():
    cs = C.corners(LIMITS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in cs] == [
        ("tt_025C_1v80", "tt", 1.8, 25.0), ("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_corner_not_in_configuration_fails():
    with pytest.raises(C.CornerError, match="no corner 'ff_n40C_1v95'"):
        C.corner("ff_n40C_1v95", LIMITS)


def test_kit_not_on_this_machine_fails(tmp_path):
    cfg = tmp_path / "nokit.toml"
    cfg.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(C.CornerError, match="kit 'nokit'"):
        C.model_library(cfg)


def kit_inverter(tables: str):
    from liberty.parser import LibertyParser
    text = ('library (k) { cell ("sky130_fd_sc_hd__inv_1") { pin ("Y") { timing () { '
            + tables + " } } } }")
    return LibertyParser().parse_liberty(text).get_groups("cell")[0]


def table(name: str, values: str) -> str:
    return f'{name} ("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.1"); values ({values}); }}'


def test_grid_edges_are_the_faster_kit_transition_at_the_least_slew(monkeypatch):
    cell = kit_inverter(table("cell_rise", '"1, 2", "3, 4"')
                        + table("rise_transition", '"0.02, 0.9", "0.005, 0.5"')
                        + table("fall_transition", '"0.01, 1.1", "0.004, 0.4"'))
    monkeypatch.setattr(K, "kit_cell", lambda corner, name: cell)
    assert K.grid("tt", 1) == Grid((0.01, 0.1), (0.001, 0.1), (0.01, 0.9))


@pytest.mark.parametrize("tables,message", [
    (table("cell_rise", '"1, 2", "3, 4"') + table("rise_transition", '"0.02, 0.9", "0.1, 1"'),
     "no fall_transition table"),
    (table("cell_rise", '"1, 2", "3, 4"') + table("rise_transition", '"0.02, 0.9", "0.1, 1"')
     + 'fall_transition ("t") { index_1 ("0.01"); index_2 ("0.001, 0.1"); values ("0.01, 1.1"); }',
     "fall_transition is 1 x 2, its cell_rise 2 x 2"),
])
def test_a_kit_inverter_without_whole_transition_tables_fails(monkeypatch, tables, message):
    cell = kit_inverter(tables)
    monkeypatch.setattr(K, "kit_cell", lambda corner, name: cell)
    with pytest.raises(K.KitLibError, match=message):
        K.grid("tt", 1)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(C.CornerError, match="no configuration"):
        C.corners(tmp_path / "absent.toml")


def test_cli_refuses_unknown_corner(capsys):
    from zedrail.cli import main
    assert main(["liberty", "--corner", "nocorner", "inv_1"]) == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


# ---- cells: arcs, senses, side states --------------------------------------------------------

def test_nand2_arcs_are_negative_with_one_side_state_each():
    arcs = spec().arcs()
    assert [(a.related, a.pin, a.sense, a.side_states) for a in arcs] == [
        ("A", "Y", "negative_unate", ((("B", 1),),)),
        ("B", "Y", "negative_unate", ((("A", 1),),))]


def test_xor_arcs_are_non_unate_with_both_side_states():
    a = spec("xor2_1", {"Y": "A^B"}).arcs()[0]
    assert a.sense == "non_unate" and a.side_states == ((("B", 0),), (("B", 1),))


def test_leakage_states_and_when():
    st = spec().leakage_states()
    assert [when(s) for s in st] == ["!A&!B", "!A&B", "A&!B", "A&B"]


@pytest.mark.parametrize("functions,ports,message", [
    ({"Y": "!(A&C)"}, PORTS2, "pin C of its function is not a port"),
    ({"Y": "!A"}, PORTS2, "port B is no input, output or supply"),
    ({"Y": "!(A&"}, PORTS2, "does not parse"),
])
def test_bad_cell_descriptions_fail(functions, ports, message):
    with pytest.raises(CellError, match=message):
        spec("bad_1", functions, ports)


def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(CellError, match="signoff extract"):
        subckt_ports(tmp_path / "inv_1.spice", "inv_1")


def test_subckt_ports_joins_continuation_lines(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* x\n.subckt x A B\n+ VGND VPWR Y\nM1 a b c d e\n.ends\n")
    assert subckt_ports(p, "x") == ("A", "B", "VGND", "VPWR", "Y")
    with pytest.raises(CellError, match="no .subckt y"):
        subckt_ports(p, "y")


# ---- job plan --------------------------------------------------------------------------------

def test_plan_holds_100_jobs_a_corner():
    cells = [spec(f"inv_{k}", {"Y": "!A"}, ("A", "VGND", "VPWR", "Y")) for k in range(50)]
    assert len(J.plan(cells)) == T.CHAR_MAX_PROCESSES == 100


def test_plan_refuses_101_jobs():
    cells = [spec(f"nand2_{k}") for k in range(33)]               # 33 x (2 arcs + leakage) = 99
    cells.append(spec("inv_x", {"Y": "!A"}, ("A", "VGND", "VPWR", "Y")))   # + 2 = 101
    with pytest.raises(J.PlanError, match="101 jobs"):
        J.plan(cells)


def test_physical_cells_have_no_jobs():
    assert J.plan([spec("fill_1", {}, ("VGND", "VNB", "VPB", "VPWR"))]) == []


# ---- worst picks (side states) ---------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_side_state_in_both_orders(order):
    slow = np.array([[2.0, 1.0], [5.0, 3.0]])
    fast = np.array([[1.0, 4.0], [5.0, 2.0]])
    pair = [slow, fast] if order == 0 else [fast, slow]
    assert (J.worst(pair) == np.array([[2.0, 4.0], [5.0, 3.0]])).all()


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        J.worst([])


# ---- max_capacitance and max_transition ------------------------------------------------------

SLEWS, LOADS = [0.1, 1.0, 2.0], [0.01, 0.1, 0.2]


def test_limits_within_the_grid():
    t = np.array([[0.1, 0.8, 1.4], [0.2, 0.9, 1.45], [0.3, 1.0, 9.0]])   # last row: slew > limit
    assert output_limits([t], SLEWS, LOADS, 1.5) == (0.2, 1.45)


def test_limits_just_past_at_the_last_load():
    t = np.array([[0.1, 0.8, 1.4], [0.2, 1.0, 1.501], [0.3, 1.0, 9.0]])
    cap, tr = output_limits([t], SLEWS, LOADS, 1.5)
    assert tr == 1.5 and cap == pytest.approx(0.1 + 0.5 / 0.501 * 0.1)
    assert cap < 0.2


@pytest.mark.parametrize("order", [0, 1])
def test_limits_take_the_worst_table_in_both_orders(order):
    rise = np.array([[0.1, 1.0, 2.0], [0.1, 1.0, 2.0], [0, 0, 0]])
    fall = np.array([[0.1, 0.5, 1.0], [0.1, 0.5, 1.0], [0, 0, 0]])
    tables = [rise, fall] if order == 0 else [fall, rise]
    assert output_limits(tables, SLEWS, LOADS, 1.5) == (pytest.approx(0.15), 1.5)


def test_limits_fail_when_the_least_load_is_past():
    t = np.full((3, 3), 2.0)
    with pytest.raises(ValueError, match="least load"):
        output_limits([t], SLEWS, LOADS, 1.5)


# ---- deck plan -------------------------------------------------------------------------------

def test_arc_runs_cover_sides_edges_and_grid():
    grid = Grid((0.01, 0.1), (0.001, 0.01, 0.1))
    cell = spec("xor2_1", {"Y": "A^B"})
    runs = D.arc_runs(cell, cell.arcs()[0], grid, TH)
    assert len(runs) == 2 * 2 * 2 * 3 and len({r.file for r in runs}) == len(runs)
    r = runs[0]                          # B = 0, A rises: Y rises
    assert (r.side, r.in_edge, r.out_edge) == ((("B", 0),), "rise", "rise")
    assert r.tstop_ns == pytest.approx(T.CHAR_T0_NS + 0.01 / 0.6 + T.CHAR_SETTLE_NS
                                       + T.CHAR_SETTLE_NS_PER_PF * 0.001)
    assert [x.out_edge for x in runs if x.side == (("B", 1),) and x.in_edge == "rise"][0] == "fall"


def test_a_longer_window_stretches_the_settling_time_only():
    cell = spec("inv_9", {"Y": "!A"}, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    r = D.arc_runs(cell, cell.arcs()[0], Grid((0.01,), (0.001, 0.1)), TH)[1]
    settle = T.CHAR_SETTLE_NS + T.CHAR_SETTLE_NS_PER_PF * 0.1
    for k in range(T.CHAR_RERUNS + 1):
        again = D.longer(r, TH, k)
        assert again.tstop_ns == pytest.approx(T.CHAR_T0_NS + 0.01 / 0.6
                                               + settle * T.CHAR_RERUN_FACTOR ** k)
        assert (again.index, again.side, again.i_load) == (r.index, r.side, r.i_load)
    assert D.longer(r, TH, 0) == r and r.file == "run_0001.txt"
    assert D.longer(r, TH, 2).file == "run_0001_rerun2.txt"


@pytest.mark.parametrize("edge_ns,step_ps", [
    (T.CHAR_STEP_PS_MIN / T.CHAR_STEP_EDGE_SHARE * 1.01e-3, T.CHAR_STEP_PS_MIN * 1.01),
    (T.CHAR_STEP_PS_MIN / T.CHAR_STEP_EDGE_SHARE * 0.99e-3, T.CHAR_STEP_PS_MIN),
    (0.8, T.CHAR_STEP_EDGE_SHARE * 800),
])
def test_the_step_is_a_share_of_the_load_edge_never_below_its_floor(edge_ns, step_ps):
    grid = Grid((0.01,), (0.001, 0.1), (0.005, edge_ns))
    assert D.step_ns(grid, 1) * 1000 == pytest.approx(step_ps)
    assert D.step_ns(grid, 0) * 1000 == pytest.approx(T.CHAR_STEP_PS_MIN)


def test_a_grid_without_an_edge_a_load_has_no_step():
    for edges in ((), (0.01,)):
        with pytest.raises(ValueError, match="no output edge a load"):
            D.step_ns(Grid((0.01,), (0.001, 0.1), edges), 0)


def test_each_run_steps_by_its_own_load_from_time_zero_with_klu():
    cell = spec("inv_9", {"Y": "!A"}, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    grid = Grid((0.01,), (0.001, 0.1), (0.008, 0.8))
    text, runs = D.arc_deck(cell, cell.arcs()[0], C.Corner("tt_025C_1v80", "tt", 1.8, 25), grid,
                            TH, C.model_library(LIMITS))
    trans = [ln.split() for ln in text.splitlines() if ln.startswith("tran ")]
    assert len(trans) == len(runs) == 4
    for r, tran in zip(runs, trans):
        step = D.step_ns(grid, r.i_load) * 1e-9
        assert float(tran[1]) == float(tran[4]) == pytest.approx(step, rel=1e-6)
        assert float(tran[2]) == pytest.approx(r.tstop_ns * 1e-9) and float(tran[3]) == 0
    assert {float(t[1]) for t in trans} == {T.CHAR_STEP_PS_MIN * 1e-12, 0.064e-9}
    assert text.index(f".option klu chgtol={T.CHAR_CHGTOL:g}\n") < text.index(".control")


def test_ramp_is_slew_over_the_threshold_span():
    assert D.ramp_ns(0.6, TH) == pytest.approx(1.0)
    bad = {**TH, "slew_upper_threshold_pct_fall": 90.0}
    with pytest.raises(ValueError):
        D.slew_span(bad)


# ---- waveforms: missing and garbled fail -----------------------------------------------------

NAMES = ["v(a)", "v(y)", "i(v_vpwr)", "i(v_vpb)", "i(v_a)"]


@pytest.mark.parametrize("case,message", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled_number.txt", "unreadable number"),
    ("missing_column.txt", "no column i\\(v_vpwr\\)"),
    ("short_row.txt", "line 3 has 3 values"),
    ("cut_short.txt", "before its stop"),
])
def test_bad_ngspice_output_fails(case, message):
    with pytest.raises(M.RunError, match=message):
        M.read_wave(CASES / "ngspice" / case, NAMES, tstop_s=1e-9)


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def hand_wave(out_rise: bool, end_level=None):
    """Input ramps 1.0 to 2.0 ns, output ramps 1.5 to 2.5 ns, VPWR gives 1 mA from 1.5 to 2.5 ns
    (1 pC, 1.8 pJ), the input source 2 uA over the input ramp (2 fC)."""
    t = np.linspace(0, 5e-9, 5001)
    vdd = 1.8
    o0, o1 = (0.0, vdd) if out_rise else (vdd, 0.0)
    vy = ramp(t, 1.5e-9, 2.5e-9, o0, o1 if end_level is None else end_level)
    ivpwr = -np.where((t > 1.5e-9) & (t < 2.5e-9), 1e-3, 0.0)
    ia = -np.where((t > 1.0e-9) & (t < 2.0e-9), 2e-6, 0.0)
    return {"time": t, "v(a)": ramp(t, 1e-9, 2e-9, vdd - o0, vdd - o1), "v(y)": vy,
            "i(v_vpwr)": ivpwr, "i(v_vpb)": 0 * t, "i(v_a)": ia}


def hand_run(out_rise: bool, load_pf=0.1):
    return D.Run(0, (), "fall" if out_rise else "rise", "rise" if out_rise else "fall",
                 0, 0, 0.6, load_pf, 5.0)


@pytest.mark.parametrize("out_rise", [True, False])
def test_measure_against_hand_worked_waveform(out_rise):
    m = M.measure_arc_run(hand_wave(out_rise), hand_run(out_rise), 1.8, TH, "a", "y",
                          ["v_vpwr"])
    assert m["delay_ns"] == pytest.approx(0.5, abs=1e-3)          # 2.0 - 1.5
    assert m["slew_ns"] == pytest.approx(0.6, abs=1e-3)           # 20% to 80% of a 1 ns ramp
    # 1 pC from VPWR at 1.8 V is 1.8 pJ; a rising output charged the 0.1 pF load: less 0.324 pJ
    assert m["energy_pj"] == pytest.approx(1.8 - (0.324 if out_rise else 0.0), rel=2e-3)
    # 2 fC over a 1.8 V swing, with the swing's sign: 1.111 fF either way
    assert m["cap_pf"] == pytest.approx(2e-15 / 1.8 * 1e12 * (1 if not out_rise else -1), rel=2e-3)


def ringing(t, level, amplitude):
    """A level with the trapezoidal rule's step-to-step alternation on it."""
    return level + amplitude * (-1.0) ** np.arange(t.size)


def test_static_power_is_the_mean_over_steps_not_the_last_row():
    t = np.linspace(0, 1e-9, 101)
    p = ringing(t, 2e-9, 1e-7)                  # 2 nW under +-100 nW
    assert M.mean_power(t, p, 0.9e-9, 1e-9, "f") == pytest.approx(2e-9, rel=1e-6)
    assert abs(p[-1] - 2e-9) > 1e-8
    with pytest.raises(M.RunError, match="f: fewer than 2 points"):
        M.mean_power(t, p, 0.905e-9, 0.915e-9, "f")


@pytest.mark.parametrize("out_rise", [True, False])
def test_ringing_rows_at_the_ends_leave_the_energy_unmoved(out_rise):
    """+-1 uA alternating on VPWR in the window's opening and last tenth would move the energy by
    9 fJ (0.5%) were the static power read from the first and last rows."""
    w = hand_wave(out_rise)
    t = w["time"]
    ends = (t < T.CHAR_T0_NS * 1e-9) | (t > 4.5e-9)
    w["i(v_vpwr)"] = w["i(v_vpwr)"] + np.where(ends, ringing(t, 0.0, 1e-6), 0.0)
    m = M.measure_arc_run(w, hand_run(out_rise), 1.8, TH, "a", "y", ["v_vpwr"])
    assert m["energy_pj"] == pytest.approx(1.8 - (0.324 if out_rise else 0.0), rel=2e-3)


def test_a_window_holds_the_row_before_its_start():
    w = pair_wave()
    run = D.Run(0, (), "fall", "fall", 0, 0, 0.6, 0.1, 10.0, t_record_ns=5.0)
    got = M.window(w, run)
    assert got["time"][0] < 5e-9 <= got["time"][1]
    assert got["time"][0] == w["time"][w["time"] < 5e-9][-1]
    first = D.Run(0, (), "rise", "rise", 0, 0, 0.6, 0.1, 5.0)
    assert M.window(w, first)["time"][0] == 0


@pytest.mark.parametrize("end_level,refused", [(1.8 - 0.0181, True), (1.8 - 0.0179, False)])
def test_settling_limit_just_past_and_within(end_level, refused):
    """The output must end within CHAR_SETTLED x VDD (18 mV at 1.8 V) of its rail."""
    assert T.CHAR_SETTLED * 1.8 == pytest.approx(0.018)
    args = (hand_wave(True, end_level=end_level), hand_run(True), 1.8, TH, "a", "y", ["v_vpwr"])
    if refused:
        with pytest.raises(M.RunError, match="not settled"):
            M.measure_arc_run(*args)
    else:
        assert M.measure_arc_run(*args)["delay_ns"] > 0


def test_no_crossing_is_refused():
    t = np.linspace(0, 1, 11)
    with pytest.raises(M.RunError, match="no rising crossing"):
        M.crossing(t, 0 * t, 0.9, True)


def test_measure_arc_fails_on_a_missing_run(tmp_path):
    cell = spec("inv_9", {"Y": "!A"}, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    grid = Grid((0.01,), (0.001,))
    runs = D.arc_runs(cell, cell.arcs()[0], grid, TH)
    with pytest.raises(M.RunError, match="missing"):
        J.settle_arc(J.Job(cell, "arc", cell.arcs()[0]), runs, tmp_path,
                     C.Corner("tt", "tt", 1.8, 25), grid, TH, Path("none.lib"))


# ---- re-runs of unsettled runs, with ngspice stubbed -----------------------------------------

TT = C.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
GRID = Grid((0.01, 0.02, 0.05, 0.1), (0.001, 0.002, 0.005, 0.01),     # holds the middle entry
            (0.008, 0.012, 0.021, 0.048))
NEVER, OFF_START = "never", "off start"


class StubNgspice:
    """Writes the waveforms a deck names, as ngspice would. A run's output reaches its rail in the
    window `settles` gives by run index (0, the first, when absent; k, the k-th re-run); NEVER
    stops 2 x CHAR_SETTLED x VDD short of it; OFF_START starts away from its first rail."""

    def __init__(self, runs, settles, write_reruns=True, rerun_code=0):
        self.runs = {r.index: r for r in runs}
        self.settles = settles
        self.write_reruns, self.rerun_code = write_reruns, rerun_code
        self.decks = []

    def __call__(self, where: Path, deck: str, log: str) -> int:
        self.decks.append(deck)
        if deck != "deck.sp" and not self.write_reruns:
            return self.rerun_code
        stop = None
        for ln in (where / deck).read_text().splitlines():
            tok = ln.split()
            if tok[:1] == ["tran"]:
                stop = float(tok[2])
            elif tok[:1] == ["wrdata"]:
                r = self.runs[int(tok[1][4:8])]
                self.write(where / tok[1], tok[2:], r, stop, self.settles.get(r.index, 0))
        return 0 if deck == "deck.sp" else self.rerun_code

    @staticmethod
    def write(path: Path, names: list[str], r: D.Run, stop_s: float, settle):
        vdd = TT.vdd
        t = np.linspace(0, stop_s, 401)
        t0 = T.CHAR_T0_NS * 1e-9
        t1 = t0 + D.ramp_ns(r.slew_ns, TH) * 1e-9
        vin = ramp(t, t0, t1, *((0, vdd) if r.in_edge == "rise" else (vdd, 0)))
        start, end = (0.0, vdd) if r.out_edge == "rise" else (vdd, 0.0)
        if settle in (NEVER, OFF_START):
            last = D.run_length_ns(r.slew_ns, r.load_pf, TH) * 1e-9
            done = (t1 + last) / 2
            if settle == NEVER:
                end += (start - end) * 2 * T.CHAR_SETTLED
            else:
                start += (end - start) * 2 * T.CHAR_SETTLED
        else:
            before = D.run_length_ns(r.slew_ns, r.load_pf, TH, settle - 1) * 1e-9 if settle else t1
            done = (before + D.run_length_ns(r.slew_ns, r.load_pf, TH, settle) * 1e-9) / 2
        vout = ramp(t, (t0 + t1) / 2, done, start, end)
        cols = {"v(A)": vin, "v(Y)": vout}
        data = np.column_stack([t] + [cols.get(n, 0 * t) for n in names])
        np.savetxt(path, data, fmt="%.9e", header=" ".join(["time"] + names), comments="")


def stubbed(tmp_path, settles, **stub):
    cell = spec("inv_9", {"Y": "!A"}, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    job = J.Job(cell, "arc", cell.arcs()[0])
    J.write_job(job, TT, GRID, TH, C.model_library(), tmp_path)
    runs = D.arc_runs(cell, job.arc, GRID, TH)
    ngspice = StubNgspice(runs, settles, **stub)
    return ngspice, lambda: J.run_job(job, runs, tmp_path, TT, GRID, TH, C.model_library(),
                                      ngspice)


def wrdata(deck: Path) -> list[str]:
    return [ln.split()[1] for ln in deck.read_text().splitlines() if ln.startswith("wrdata")]


def test_runs_that_settle_in_the_first_window_run_once(tmp_path):
    ngspice, job = stubbed(tmp_path, {})
    result, counts = job()
    assert ngspice.decks == ["deck.sp"] and counts == []
    assert np.isfinite(result.tables["cell_fall"]).all()


def test_a_run_that_settles_in_the_second_window_runs_again_alone(tmp_path):
    ngspice, job = stubbed(tmp_path, {5: 1})
    result, counts = job()
    assert ngspice.decks == ["deck.sp", "deck_rerun1.sp"] and counts == [1]
    assert wrdata(tmp_path / "deck_rerun1.sp") == ["run_0005_rerun1.txt"]
    first = (tmp_path / "deck.sp").read_text().split("wrdata run_0005.txt")[0].splitlines()[-1]
    again = (tmp_path / "deck_rerun1.sp").read_text().split("wrdata")[0].splitlines()[-1]
    step, stop = first.split()[1], float(again.split()[2])
    r = ngspice.runs[5]
    assert again.split()[1] == step                     # the first window's time step
    assert stop == pytest.approx(D.run_length_ns(r.slew_ns, r.load_pf, TH, 1) * 1e-9, rel=1e-6)
    assert np.isfinite(result.tables["cell_fall"]).all()


def test_a_run_that_never_settles_is_refused(tmp_path):
    ngspice, job = stubbed(tmp_path, {5: NEVER})
    last = f"run_0005_rerun{T.CHAR_RERUNS}.txt"
    with pytest.raises(M.RunError, match=f"{last}: output ends at 0.036 V, not settled at 0.0 V"):
        job()
    assert len(ngspice.decks) == 1 + T.CHAR_RERUNS


@pytest.mark.parametrize("window,refused", [(T.CHAR_RERUNS, False), (T.CHAR_RERUNS + 1, True)])
def test_rerun_count_at_and_just_past(tmp_path, window, refused):
    ngspice, job = stubbed(tmp_path, {5: window, 20: 1})
    if refused:
        with pytest.raises(M.RunError, match="run_0005_rerun.*not settled"):
            job()
    else:
        _, counts = job()
        assert counts == [2] + [1] * (T.CHAR_RERUNS - 1)
    assert len(ngspice.decks) == 1 + T.CHAR_RERUNS


def test_a_run_that_starts_off_its_rail_is_refused_without_a_rerun(tmp_path):
    ngspice, job = stubbed(tmp_path, {5: OFF_START})
    with pytest.raises(M.RunError, match="run_0005.txt: output starts at"):
        job()
    assert ngspice.decks == ["deck.sp"]


def test_a_rerun_that_writes_nothing_fails_though_an_old_file_is_there(tmp_path):
    tmp_path.joinpath("run_0005_rerun1.txt").write_text("left by an earlier characterisation\n")
    _, job = stubbed(tmp_path, {5: 1}, write_reruns=False)
    with pytest.raises(M.RunError, match="run_0005_rerun1.txt: missing"):
        job()


def test_a_rerun_whose_ngspice_fails_is_refused(tmp_path):
    _, job = stubbed(tmp_path, {5: 1}, rerun_code=1)
    with pytest.raises(M.RunError, match="ngspice exited with 1; see ngspice_rerun1.log"):
        job()


# ---- Liberty writing and Verilog blocks ------------------------------------------------------

def test_written_liberty_names_its_generator_and_reads_back(tmp_path):
    lib = W.library({}, C.Corner("tt_025C_1v80", "tt", 1.8, 25), TH, 1.5, "x__tt_025C_1v80")
    p = W.write(lib, tmp_path / "x.lib", "x: generated by a test")
    assert p.read_text().startswith("/* x: generated by a test */\nlibrary (")
    back = W.read(p)
    assert float(back["nom_voltage"]) == 1.8 and float(back["default_max_transition"]) == 1.5


def test_reading_a_garbled_liberty_fails(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text("library (x) {\n  cell (y) {\n")
    with pytest.raises(Exception):
        W.read(p)
    with pytest.raises(FileNotFoundError):
        W.read(tmp_path / "absent.lib")


def test_verilog_block_replaces_only_its_lines():
    src = f"module m;\n  // hand\n  {V.BEGIN}\n  old\n  {V.END}\nendmodule\n"
    out = V.with_delays(src, [("A", "Y", 0.1234, 0.0876, 0.12, 0.0095)], "lib_tt")
    assert "(A => Y) = (0.123, 0.088);" in out and "old" not in out
    assert out.startswith("module m;\n  // hand\n") and out.endswith("endmodule\n")


@pytest.mark.parametrize("src,arcs", [
    ("module m;\nendmodule\n", [("A", "Y", 0.1, 0.1, 0.1, 0.1)]),          # no block
    (f"{V.END}\n{V.BEGIN}\n", [("A", "Y", 0.1, 0.1, 0.1, 0.1)]),           # END before BEGIN
    (f"{V.BEGIN}\n{V.END}\n", []),                                           # block, no arc
])
def test_verilog_block_errors(src, arcs):
    with pytest.raises(ValueError):
        V.with_delays(src, arcs, "lib_tt")


def test_a_deck_loads_the_corner_section_of_the_kit_library_and_no_other():
    lines = C.library_section(C.model_library(), "ss")
    assert any(ln.endswith('parameters_fet_ss.spice"') for ln in lines)
    assert not any("_tt." in ln or "/tt/" in ln for ln in lines)
    assert all(ln.startswith((".include", ".param")) for ln in lines)


def test_a_missing_section_is_refused(tmp_path):
    lib = tmp_path / "nokit.lib.spice"
    lib.write_text(".lib tt\n.include a.spice\n")
    with pytest.raises(C.CornerError, match="no complete section .lib tt"):
        C.library_section(lib, "tt")


# ---- domino cells ----------------------------------------------------------------------------
DOMINO_PORTS = ("CLK", "aF", "aT", "bF", "bT", "VGND", "VNB", "VPB", "VPWR", "yF", "yT")
DOMINO = {"yT": "CLK & aT & bT", "yF": "CLK & ((aF & bF) | (aF & bT) | (aT & bF))"}
LEGAL = "!(aT & aF) & !(bT & bF)"


def domino(name="dr_and2_1", functions=DOMINO, ports=DOMINO_PORTS, legal=LEGAL):
    return CellSpec(name, ports, functions, 1.0, Path("none.spice"), 1, "CLK", legal)


def test_domino_arcs_take_legal_evaluating_states_only():
    arcs = {(a.related, a.pin): a for a in domino().arcs()}
    assert set(arcs) == {("CLK", "yT"), ("aT", "yT"), ("bT", "yT"), ("CLK", "yF"), ("aF", "yF"),
                         ("aT", "yF"), ("bF", "yF"), ("bT", "yF")}
    # CLK evaluates yF from each of its three valid pairs, both edges timed
    clk = arcs[("CLK", "yF")]
    assert clk.edges == ("rise", "fall") and len(clk.side_states) == 3
    assert all(dict(s)["aT"] + dict(s)["aF"] == 1 and dict(s)["bT"] + dict(s)["bF"] == 1
               for s in clk.side_states)
    # an input's rise alone, with CLK high and its own pair's other rail low
    rel = arcs[("bF", "yF")]
    assert rel.edges == ("rise",) and rel.sense == "positive_unate"
    assert {tuple(sorted(s)) for s in rel.side_states} == {
        (("CLK", 1), ("aF", 1), ("aT", 0), ("bT", 0)), (("CLK", 1), ("aF", 0), ("aT", 1), ("bT", 0))}


def test_an_illegal_state_is_no_side_state():
    # without the legal set, aT rising with aF high would count as raising yF through aF & bT
    loose = {(a.related, a.pin): a for a in domino(legal=None).arcs()}
    strict = {(a.related, a.pin): a for a in domino().arcs()}
    assert len(loose[("bT", "yF")].side_states) > len(strict[("bT", "yF")].side_states)
    assert all(not (dict(s)["aT"] and dict(s)["aF"]) for s in strict[("bT", "yF")].side_states)


def test_domino_leakage_states_are_the_precharged_one_and_each_evaluated_one():
    states = domino().leakage_states()
    assert states[0] == {p: 0 for p in ("CLK", "aF", "aT", "bF", "bT")}
    assert len(states) == 5 and all(s["CLK"] == 1 for s in states[1:])
    assert when(states[1]) == "CLK&!aF&aT&!bF&bT"


def test_a_clock_that_is_no_input_or_a_legal_that_does_not_parse_fails():
    with pytest.raises(CellError, match="precharge clock"):
        CellSpec("dr_and2_1", DOMINO_PORTS, DOMINO, 1.0, Path("x"), 1, "CLKB", LEGAL)
    with pytest.raises(CellError, match="legal"):
        domino(legal="!(aT &")
    with pytest.raises(CellError, match="legal names"):
        domino(legal="!(aT & cT)")


def test_the_function_clock_and_legal_set_come_from_the_description(tmp_path):
    (tmp_path / "inv_1.spice").write_text(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    inv = own_cell("inv_1", tmp_path)
    assert (inv.functions, inv.clock, inv.legal) == ({"Y": "!A"}, None, None)
    domino_netlist(tmp_path)
    and2 = own_cell("dr_and2_1", tmp_path)
    assert (and2.functions, and2.clock, and2.legal) == (DOMINO, "CLK", LEGAL)
    with pytest.raises(CellError, match="no cell 'nand2_1' in the library"):
        own_cell("nand2_1", tmp_path)


def test_plan_of_wide_domino_cells_holds_100_jobs_and_refuses_101():
    # a 3-input domino AND: CLK -> y, three input arcs each rail, plus leakage: 9 jobs
    ports = ("CLK", "aF", "aT", "bF", "bT", "cF", "cT", "VGND", "VNB", "VPB", "VPWR", "yF", "yT")
    wide = {"yT": "CLK & aT & bT & cT", "yF": "CLK & (aF | bF | cF)"}
    legal = "!(aT & aF) & !(bT & bF) & !(cT & cF)"

    def cell(k):
        return CellSpec(f"dr_and3_{k}", ports, wide, 1.0, Path("x"), 1, "CLK", legal)

    def inv(k):
        return spec(f"inv_{k}", {"Y": "!A"}, ("A", "VGND", "VPWR", "Y"))
    assert len(J.plan([cell(0)])) == 9
    assert len(J.plan([cell(k) for k in range(10)] + [inv(k) for k in range(5)])) == 100
    with pytest.raises(J.PlanError, match="101 jobs"):
        J.plan([cell(k) for k in range(11)] + [inv(0)])


def test_domino_clock_runs_are_pairs_and_input_runs_record_after_the_evaluation():
    grid = Grid((0.01, 0.1), (0.001, 0.1))
    cell = domino()
    arcs = {(a.related, a.pin): a for a in cell.arcs()}
    fast = D.ramp_ns(0.01, TH)
    clk = D.arc_runs(cell, arcs[("CLK", "yT")], grid, TH)
    # one run a grid entry: the rise from the precharged operating point, then the fall
    assert len(clk) == 4 and all(r.pair and r.t_record_ns == 0 and r.in_edge == "rise" for r in clk)
    heavy = [r for r in clk if r.load_pf == 0.1 and r.slew_ns == 0.1][0]
    assert heavy.split_ns == pytest.approx(D.run_length_ns(0.1, 0.1, TH))
    assert heavy.tstop_ns == pytest.approx(2 * heavy.split_ns)
    rise, fall = D.halves(heavy)
    assert (rise.in_edge, rise.out_edge, rise.t_record_ns, rise.tstop_ns) == \
        ("rise", "rise", 0, heavy.split_ns)
    assert (fall.in_edge, fall.out_edge, fall.t_record_ns, fall.tstop_ns) == \
        ("fall", "fall", heavy.split_ns, heavy.tstop_ns)
    assert rise.file == fall.file == heavy.file and not rise.pair
    # a longer window lengthens both halves
    again = D.longer(heavy, TH, 1)
    assert again.split_ns == pytest.approx(D.run_length_ns(0.1, 0.1, TH, 1))
    assert again.tstop_ns == pytest.approx(2 * again.split_ns) and again.file.endswith("_rerun1.txt")
    data = D.arc_runs(cell, arcs[("aT", "yT")], grid, TH)
    assert {r.in_edge for r in data} == {"rise"} and len(data) == 4 and not any(r.pair for r in data)
    assert all(r.t_record_ns == pytest.approx(fast + T.CHAR_SETTLE_NS) for r in data)
    r = data[0]
    assert D.halves(r) == [r]
    assert r.tstop_ns == pytest.approx(r.t_record_ns + D.run_length_ns(r.slew_ns, r.load_pf, TH))
    assert D.longer(r, TH, 1).tstop_ns > r.tstop_ns and D.longer(r, TH, 1).t_record_ns == r.t_record_ns


def test_runs_of_chosen_side_states_and_entries():
    grid = Grid((0.01, 0.1), (0.001, 0.1))
    cell = domino()
    arc = [a for a in cell.arcs() if (a.related, a.pin) == ("CLK", "yF")][0]
    picked = D.arc_runs(cell, arc, grid, TH, entries=[(1, 0)], stem="pick")
    assert [r.side for r in picked] == list(arc.side_states)
    assert {(r.i_slew, r.i_load) for r in picked} == {(1, 0)}
    assert [r.file for r in picked] == ["pick_0000.txt", "pick_0001.txt", "pick_0002.txt"]
    one = D.arc_runs(cell, arc, grid, TH, sides=arc.side_states[1:2])
    assert len(one) == 4 and {r.side for r in one} == {arc.side_states[1]}


def domino_deck(related: str, pin: str) -> tuple[str, list]:
    cell = domino()
    arc = [a for a in cell.arcs() if (a.related, a.pin) == (related, pin)][0]
    return D.arc_deck(cell, arc, C.Corner("tt_025C_1v80", "tt", 1.8, 25),
                      Grid((0.01, 0.1), (0.001, 0.1), (0.008, 0.8)), TH,
                      C.model_library(LIMITS))


def test_domino_deck_drives_the_clock_through_precharge_and_evaluation():
    text, runs = domino_deck("aT", "yT")
    assert "v_CLK CLK 0 pwl(0 {vc0} {t0} {vc0} {t0+te} {vc1} {tb} {vc1}" in text
    assert "v_aT aT 0 pwl(0 {vi0} {tb} {vi0} {tb+tr/" in text
    assert "alterparam s_CLK" not in text and "v_CLK CLK 0 {s_CLK" not in text
    first = text[text.index("alterparam tr="):text.index("wrdata")]
    assert "alterparam vc1=1.800000e+00" in first and "alterparam vc2=1.800000e+00" in first
    assert f"alterparam te={D.ramp_ns(0.01, TH) * 1e-9:.6e}" in first      # the fast rise
    # written from t = 0, the recorded window cut out of it after
    assert float(first.split("tran ")[1].split()[2]) == 0 and runs[0].t_record_ns > 0


def test_domino_clock_deck_rises_then_falls_at_the_run_slew():
    text, runs = domino_deck("CLK", "yT")
    last = runs[-1]                                          # slew 0.1, load 0.1
    block = text[text.rindex("alterparam tr="):]
    assert f"alterparam te={D.ramp_ns(0.1, TH) * 1e-9:.6e}" in block
    assert f"alterparam tb={(last.split_ns + T.CHAR_T0_NS) * 1e-9:.6e}" in block
    assert "alterparam vc0=0" in block and "alterparam vc1=1.800000e+00" in block \
        and "alterparam vc2=0" in block
    tran = block[block.index("tran "):].split()
    assert float(tran[2]) == pytest.approx(last.tstop_ns * 1e-9) and float(tran[3]) == 0


def pair_wave(split_ns=5.0):
    """A CLK pair by hand: CLK rises 1.0 to 2.0 ns and falls split + (1.0 to 2.0) ns; y follows
    each edge 0.5 ns later over 1 ns; VPWR gives 1 mA during each output edge."""
    t = np.linspace(0, 2 * split_ns * 1e-9, 10001)
    s = split_ns * 1e-9
    up = lambda t0: ramp(t, t0, t0 + 1e-9, 0, 1.8)                           # noqa: E731
    vclk = up(1e-9) - up(s + 1e-9)
    vy = up(1.5e-9) - up(s + 1.5e-9)
    on = ((t > 1.5e-9) & (t < 2.5e-9)) | ((t > s + 1.5e-9) & (t < s + 2.5e-9))
    return {"time": t, "v(CLK)": vclk, "v(yT)": vy, "i(v_VPWR)": -np.where(on, 1e-3, 0.0),
            "i(v_CLK)": 0 * t}


def test_a_pair_is_measured_as_its_rise_and_its_fall():
    run = D.Run(0, (), "rise", "rise", 0, 0, 0.6, 0.1, 10.0, pair=True, split_ns=5.0)
    w = pair_wave()
    got = {h.in_edge: M.measure_arc_run(M.window(w, h), h, 1.8, TH, "CLK", "yT", ["v_VPWR"])
           for h in D.halves(run)}
    for edge in ("rise", "fall"):
        assert got[edge]["delay_ns"] == pytest.approx(0.5, abs=2e-3)
        assert got[edge]["slew_ns"] == pytest.approx(0.6, abs=2e-3)
    # 1.8 pJ each edge; the rise charged the 0.1 pF load (0.324 pJ), the fall did not
    assert got["rise"]["energy_pj"] == pytest.approx(1.8 - 0.324, rel=3e-3)
    assert got["fall"]["energy_pj"] == pytest.approx(1.8, rel=3e-3)


def test_a_window_of_fewer_than_three_points_fails():
    w = pair_wave()
    run = D.Run(0, (), "rise", "rise", 0, 0, 0.6, 0.1, 10.0 + 1e-3, t_record_ns=10.0)
    with pytest.raises(M.RunError, match="fewer than 3 points"):
        M.window(w, run)


def clk_yf():
    return [a for a in domino().arcs() if (a.related, a.pin) == ("CLK", "yF")][0]


def figures(arc, delays):
    """(run, figures) pairs of one pick run a side state: delays[k] = (rise, fall) of side k."""
    out = []
    for k, (rise, fall) in enumerate(delays):
        base = D.Run(k, arc.side_states[k], "rise", "rise", 3, 3, 0.1, 0.01, 4.0, pair=True,
                     split_ns=2.0)
        for h, d in zip(D.halves(base), (rise, fall)):
            out.append((h, {"delay_ns": d}))
    return out


@pytest.mark.parametrize("slow", [0, 2])
def test_the_slowest_side_state_is_picked_in_both_orders(slow):
    arc = clk_yf()
    delays = [(0.10, 0.05)] * 3
    delays[slow] = (0.12, 0.06)
    assert J.slowest_sides(arc, figures(arc, delays)) == (arc.side_states[slow],)


def test_each_edge_picks_its_own_slowest_side_state():
    arc = clk_yf()
    picked = J.slowest_sides(arc, figures(arc, [(0.10, 0.07), (0.12, 0.05), (0.11, 0.06)]))
    assert picked == (arc.side_states[0], arc.side_states[1])      # in the arc's order


def test_a_side_state_without_a_delay_fails_the_pick():
    arc = clk_yf()
    with pytest.raises(M.RunError, match="no rise delay of side state"):
        J.slowest_sides(arc, figures(arc, [(0.1, 0.1), (0.1, 0.1)]))
    with pytest.raises(M.RunError, match="no delay to pick"):
        J.slowest_sides(arc, [])


def test_only_a_domino_arc_with_several_side_states_runs_a_pick(tmp_path):
    def never(*a):
        raise AssertionError("ngspice was called")
    clk_yt = [a for a in domino().arcs() if (a.related, a.pin) == ("CLK", "yT")][0]
    xor = spec("xor2_1", {"Y": "A^B"})
    for cell, arc in ((domino(), clk_yt), (xor, xor.arcs()[0])):
        got = J.pick_sides(J.Job(cell, "arc", arc), tmp_path, TT, GRID, TH, Path("none.lib"),
                           never)
        assert got == arc.side_states


def test_a_rise_only_arc_gives_rise_tables_and_no_fall_capacitance():
    grid = Grid((0.01,), (0.001,))
    cell = domino()
    arc = [a for a in cell.arcs() if (a.related, a.pin) == ("aT", "yT")][0]
    job = J.Job(cell, "arc", arc)
    mid = T.VERILOG_DELAY_ENTRY
    g = Grid(tuple(0.01 * (k + 1) for k in range(mid[0] + 1)),
             tuple(0.001 * (k + 1) for k in range(mid[1] + 1)))
    runs = D.arc_runs(cell, arc, g, TH)
    measured = [(r, {"delay_ns": 0.1, "slew_ns": 0.05, "energy_pj": 0.01, "cap_pf": 0.003})
                for r in runs]
    res = J.arc_tables(job, measured, Path("w"), g)
    assert set(res.tables) == {"cell_rise", "rise_transition", "rise_power"}
    assert res.cap_pf == {"rise": 0.003}


def domino_netlist(tmp_path) -> Path:
    path = tmp_path / "dr_and2_1.spice"
    path.write_text(".subckt dr_and2_1 " + " ".join(DOMINO_PORTS) + "\n"
                    "X0 dT__1 aT nT VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
                    "X1 dT CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                    "Rw0 dT dT__1 100\nCw0 dT VNB 1e-16\n.ends dr_and2_1\n")
    return path


def test_internal_nodes_are_every_node_but_the_ports(tmp_path):
    assert internal_nodes(domino_netlist(tmp_path), "dr_and2_1") == ["dT__1", "nT", "dT"]
    with pytest.raises(CellError, match="no .subckt dr_xor2_1"):
        internal_nodes(domino_netlist(tmp_path), "dr_xor2_1")


def test_domino_leakage_settles_each_state_in_its_own_instance(tmp_path):
    cell = CellSpec("dr_and2_1", DOMINO_PORTS, DOMINO, 1.0, domino_netlist(tmp_path), 1, "CLK",
                    LEGAL)
    corner = C.Corner("tt_025C_1v80", "tt", 1.8, 25)
    models = C.model_library(LIMITS)
    with pytest.raises(ValueError, match="domino cell"):
        D.leakage_deck(cell, corner, models)
    grid = Grid((0.01, 0.1), (0.001,), (0.008,))
    text, states = D.settle_deck(cell, corner, models, grid, TH)
    assert len(states) == 5 and text.count(".subckt state") == 5
    # the precharged state holds CLK low; an evaluated one raises it once, with the fastest slew
    assert "x0 state0" in text and "v_CLK CLK 0 0\n" in text.split(".subckt state1")[0]
    state1 = text.split(".subckt state1")[1].split(".ends")[0]
    assert f"pwl(0 0 {T.CHAR_T0_NS * 1e-9:.6e} 0 {(T.CHAR_T0_NS + 0.01 / 0.6) * 1e-9:.6e}" in state1
    assert "v(x4.xdut.nT)" in text
    settled = {"v(x0.xdut.dT)": 1.8, "v(x1.xdut.dT)": 0.0}
    op = D.domino_leakage_deck(cell, corner, models, states, settled)
    assert ".nodeset v(x1.xdut.dT)=0.000000e+00" in op and op.count("wrdata leak_") == 5
    assert "i(v.x3.v_VPWR)" in op


def test_domino_leakage_reads_each_state_from_its_own_sources(tmp_path):
    cell = CellSpec("dr_and2_1", DOMINO_PORTS, DOMINO, 1.0, domino_netlist(tmp_path), 1, "CLK",
                    LEGAL)
    states = cell.leakage_states()[:2]
    corner = C.Corner("tt_025C_1v80", "tt", 1.8, 25)
    for k, st in enumerate(states):
        names = [f"i(v.x{k}.v_{p})" for p in cell.supplies + cell.inputs]
        values = [0.0] * len(names)
        values[names.index(f"i(v.x{k}.v_VPWR)")] = -(k + 1) * 1e-11      # 18 pW, then 36 pW
        (tmp_path / f"leak_{k:04d}.txt").write_text(
            " ".join(["v(x)"] + names) + "\n" + " ".join(f"{v:.6e}" for v in [0.0] + values) + "\n")
    got = J.measure_leakage(J.Job(cell, "leakage"), states, tmp_path, corner)
    assert [round(v * 1e3, 3) for _, v in got] == [18.0, 36.0]
    (tmp_path / "leak_0001.txt").unlink()
    with pytest.raises(M.RunError, match="missing"):
        J.measure_leakage(J.Job(cell, "leakage"), states, tmp_path, corner)


def test_settled_nodes_take_the_last_row_and_refuse_a_missing_file(tmp_path):
    cell = CellSpec("dr_and2_1", DOMINO_PORTS, DOMINO, 1.0, domino_netlist(tmp_path), 1, "CLK",
                    LEGAL)
    names = [f"v(x0.xdut.{n})" for n in ("dT__1", "nT", "dT")]
    (tmp_path / D.SETTLE_FILE).write_text("time " + " ".join(names) + "\n0 0 0 0\n1e-9 1.8 0.9 1.7\n")
    assert J.settled_nodes(cell, 1, tmp_path) == dict(zip(names, (1.8, 0.9, 1.7)))
    (tmp_path / D.SETTLE_FILE).unlink()
    with pytest.raises(M.RunError, match="missing"):
        J.settled_nodes(cell, 1, tmp_path)
