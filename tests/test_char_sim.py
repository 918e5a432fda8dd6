"""Characteriser against second simulations and hand calculations, on the committed Liberty.

What signoff's arcs check does not re-simulate to our definition is compared here at one point:
internal energy (against the supply charge of a plain ngspice deck, split into the load's C x V^2
and the device charge), leakage (against a DC operating point per state), the Verilog delays
(against the Liberty entry they are), max_capacitance and max_transition (against their
definition), and the grid and thresholds (against the kit's Liberty). dr_and2_1's CLK arc is
checked whole in one deck (delays and the energy of an evaluate and precharge cycle), with two of
its leakage states. Needs the extracted netlists (`make extract`); without them the tests fail.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zedrail import corners as C
from zedrail import library
from zedrail import template as T
from zedrail.cells import AWAITING_TIMING_VIEWS, GENERATORS
from zedrail.char import kitlib as K
from zedrail.char import libwrite as W
from zedrail.char import verilog as V
from zedrail.char.cellspec import subckt_ports
from zedrail.char.kitlib import plain
from zedrail.char.limits import output_limits

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/inv_1.spice"
TT = C.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def committed(corner=TT):
    return ROOT / "lib" / f"{W.lib_name(corner)}.lib"


def cell(lib, name):
    return [c for c in lib.get_groups("cell") if plain(c.args[0]) == name][0]


def pin(cellg, name):
    return [p for p in cellg.get_groups("pin") if plain(p.args[0]) == name][0]


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), f"no {NETLIST}: run `make extract` first"
    return NETLIST


@pytest.fixture(scope="module")
def tt_lib():
    return W.read(committed())


def ngspice(deck: str, where: Path) -> str:
    # ngspice built with OpenMP runs 2 threads unless told otherwise in its .spiceinit; the
    # environment variable alone does not do it
    (where / ".spiceinit").write_text("set num_threads=1\n")
    (where / "t.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=where, env=env, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout


def values(stdout: str, names: list[str]) -> dict[str, float]:
    """`name = value` lines of ngspice's output; each name must be there once."""
    out = {}
    for ln in stdout.splitlines():
        parts = ln.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            out[parts[0].lower()] = float(parts[2])
    missing = [n for n in names if n not in out]
    assert not missing, f"ngspice printed no {missing}"
    return out


HEAD = f""".lib "{C.model_library(ROOT / 'signoff/zedrail.limits.toml')}" tt
.include "{NETLIST}"
.temp 25
xdut a vgnd vnb vpb vpwr y inv_1
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
"""


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_against_an_operating_point(netlist, tt_lib, tmp_path, state):
    deck = (f"* inv_1 leakage, A = {state}: a DC operating point at gmin 1e-15\n" + HEAD +
            f"v_a a 0 {1.8 * state}\n.option gmin=1e-15\n.control\nop\n"
            "print i(v_vpwr) i(v_vpb) i(v_a)\nquit\n.endc\n.end\n")
    got = values(ngspice(deck, tmp_path), ["i(v_vpwr)", "i(v_vpb)", "i(v_a)"])
    # every source's power: VPWR and VPB at 1.8 V, A at 1.8 V x state; nW
    p_nw = -1.8 * (got["i(v_vpwr)"] + got["i(v_vpb)"] + state * got["i(v_a)"]) * 1e9
    lk = {plain(g["when"]): float(g["value"]) for g in cell(tt_lib, "inv_1").get_groups("leakage_power")}
    assert lk["A" if state else "!A"] == pytest.approx(p_nw, rel=0.01)
    assert lk["!A" if state else "A"] != pytest.approx(p_nw, rel=0.2)    # states not swapped


def supply_charge(tmp_path, in_rise: bool, slew_ns: float, load_pf: float) -> float:
    """Charge VPWR and VPB deliver, C, over one input edge into the load, by .meas integ."""
    v0, v1 = (0, 1.8) if in_rise else (1.8, 0)
    t0, ramp = 0.05, slew_ns / 0.6
    stop = t0 + ramp + T.CHAR_SETTLE_NS + T.CHAR_SETTLE_NS_PER_PF * load_pf
    deck = (f"* inv_1 supply charge, input {'rise' if in_rise else 'fall'}\n" + HEAD +
            f"v_a a 0 pwl(0 {v0} {t0}n {v0} {t0 + ramp}n {v1})\nc_load y 0 {load_pf}p\n"
            f".tran 1p {stop}n\n.meas tran q_vpwr integ i(v_vpwr) from=0 to={stop}n\n"
            f".meas tran q_vpb integ i(v_vpb) from=0 to={stop}n\n.end\n")
    got = values(ngspice(deck, tmp_path), ["q_vpwr", "q_vpb"])
    return -(got["q_vpwr"] + got["q_vpb"])


def test_internal_energy_against_load_and_device_charge(netlist, tt_lib, tmp_path):
    i, j = T.VERILOG_DELAY_ENTRY
    y = pin(cell(tt_lib, "inv_1"), "Y")
    ip = y.get_groups("internal_power")[0]
    slew = float(ip.get_group("rise_power").get_array("index_1").ravel()[i])
    load = float(ip.get_group("rise_power").get_array("index_2").ravel()[j])
    vdd = 1.8
    # output rise (input falls): the supplies give Q; the load takes C_L x VDD of it, which costs
    # C_L x VDD^2 from the supply; the device charge is the rest, and costs Q_dev x VDD
    q_rise = supply_charge(tmp_path, False, slew, load)
    q_load = load * 1e-12 * vdd
    q_dev = q_rise - q_load
    e_rise_pj = q_dev * vdd * 1e12
    lib_rise = float(ip.get_group("rise_power").get_array("values")[i, j])
    assert q_dev > 0 and q_load > q_dev                          # at this load the load dominates
    assert lib_rise == pytest.approx(e_rise_pj, rel=0.03)
    # the device charge holds at least the output's extracted wiring capacitance
    wire_f = sum(float(t[3]) for t in (ln.split() for ln in netlist.read_text().splitlines())
                 if t and t[0].startswith("Cw") and any(n.startswith("Y") for n in t[1:3]))
    assert q_dev > wire_f * vdd
    # output fall (input rises): no load term; what the supplies give is all device charge
    q_fall = supply_charge(tmp_path, True, slew, load)
    lib_fall = float(ip.get_group("fall_power").get_array("values")[i, j])
    assert lib_fall == pytest.approx(q_fall * vdd * 1e12, abs=0.1e-3)
    assert abs(lib_fall) < 0.5 * lib_rise                        # rise and fall not swapped


def test_verilog_delays_are_the_tt_table_entry(tt_lib):
    i, j = T.VERILOG_DELAY_ENTRY
    text = (ROOT / "cells/inv_1/inv_1.v").read_text()
    y = pin(cell(tt_lib, "inv_1"), "Y")
    tg = y.get_groups("timing")[0]
    rise = float(tg.get_group("cell_rise").get_array("values")[i, j])
    fall = float(tg.get_group("cell_fall").get_array("values")[i, j])
    line = [ln for ln in text.splitlines() if "(A => Y)" in ln]
    assert len(line) == 1
    got = [float(x) for x in line[0].rsplit("=", 1)[1].strip(" ();").split(",")]
    assert got == [pytest.approx(rise, abs=0.5e-3), pytest.approx(fall, abs=0.5e-3)]
    assert rise != pytest.approx(fall, abs=1e-3)                 # an order swap would show


def test_verilog_is_what_the_generator_writes(tt_lib, tmp_path):
    for c in (c for c in GENERATORS if c not in AWAITING_TIMING_VIEWS):
        src = ROOT / "cells" / c / f"{c}.v"
        arcs = V.delays(committed(), c)
        clock = library.cell(c).clock
        assert V.with_delays(src.read_text(), arcs, committed().stem, clock) == src.read_text()


@pytest.mark.parametrize("corner", C.corners(ROOT / "signoff/zedrail.limits.toml"),
                         ids=lambda c: c.name)
def test_limits_grid_and_thresholds_as_defined(corner):
    lib = W.read(committed(corner))
    kit_limit = K.max_transition(corner.name)
    assert float(lib["default_max_transition"]) == kit_limit
    for k, v in K.thresholds(corner.name).items():
        assert float(lib[k]) == v
    inv = cell(lib, "inv_1")
    assert float(pin(inv, "A")["max_transition"]) == kit_limit
    y = pin(inv, "Y")
    tg = y.get_groups("timing")[0]
    grid = K.grid(corner.name, 1)
    rt = tg.get_group("rise_transition")
    assert tuple(rt.get_array("index_1").ravel()) == pytest.approx(grid.slews)
    assert tuple(rt.get_array("index_2").ravel()) == pytest.approx(grid.loads)
    trans = [tg.get_group(k).get_array("values") for k in ("rise_transition", "fall_transition")]
    cap, tr = output_limits(trans, grid.slews, grid.loads, kit_limit)
    assert float(y["max_capacitance"]) == pytest.approx(cap, abs=1e-9)
    assert float(y["max_transition"]) == pytest.approx(tr, abs=1e-9)
    assert float(y["max_transition"]) <= kit_limit


def test_physical_cells_carry_area_and_supplies_only(tt_lib):
    for name, pins in (("tap_1", ["VGND", "VPWR"]), ("fill_1", ["VGND", "VNB", "VPB", "VPWR"])):
        c = cell(tt_lib, name)
        assert [plain(p.args[0]) for p in c.get_groups("pg_pin")] == pins
        assert c.get_groups("pin") == [] and c.get("cell_leakage_power") is None
        assert float(c["area"]) == pytest.approx(1.8768)


def test_kit_cell_takes_function_and_area_from_the_kit_liberty(tmp_path):
    from zedrail.char.cellspec import cell_spec
    (tmp_path / "sky130_fd_sc_hd__nand2_1.spice").write_text(
        "* stand-in netlist: only its port line is read here\n"
        ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    c = cell_spec("sky130_fd_sc_hd__nand2_1", TT.name, tmp_path)
    assert c.functions == {"Y": "(!A) | (!B)"} and c.area == pytest.approx(3.7536)
    assert [a.sense for a in c.arcs()] == ["negative_unate", "negative_unate"]
    with pytest.raises(K.KitLibError, match="no cell sky130_fd_sc_hd__nokit_1"):
        cell_spec("sky130_fd_sc_hd__nokit_1", TT.name, tmp_path)


def test_opensta_reports_power_from_the_committed_liberty(tmp_path):
    """Power tables are indexed by input_transition_time, as Liberty names it in power templates;
    indexed by input_net_transition, OpenSTA's report_power stops with STA-0226 (seen in the
    first routed block's reports). Leakage of one inv_1 is the mean of its two states."""
    lib = ROOT / "lib" / f"{T.LIB_NAME}__{TT.name}.lib"
    text = lib.read_text()
    power = text[text.index("power_lut_template"):]
    assert "variable_1 : input_transition_time" in power.split("}")[0]
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a;\n  output y;\n"
                                    "  inv_1 u0 (.A(a), .Y(y));\nendmodule\n")
    (tmp_path / "power.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name c -period 10\nset_input_delay 0 -clock c [all_inputs]\n"
        "set_output_delay 0 -clock c [all_outputs]\nreport_power -digits 6\n")
    run = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", str(tmp_path / "power.tcl")],
                         capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "226" not in out, out
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    assert total, out
    leak_w = float(total[3])
    states = [float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([\d.eE+-]+);",
                                           text[text.index("cell (\"inv_1\")"):])]
    assert len(states) == 2
    assert leak_w == pytest.approx(1e-9 * sum(states) / 2, rel=0.01)


# DOMINO CELL

DOMINO = ROOT / "build/extracted/dr_and2_1.spice"


@pytest.fixture(scope="module")
def domino():
    assert DOMINO.is_file(), f"no {DOMINO}: run `make extract` first"
    return DOMINO


@pytest.fixture(scope="module")
def dr_and2(tt_lib):
    return cell(tt_lib, "dr_and2_1")


def related(groups, pin_name):
    return [g for g in groups if plain(g["related_pin"]) == pin_name][0]


def domino_head(title: str, netlist: Path, levels: dict[str, int]) -> str:
    """Deck head of dr_and2_1 at tt: its supplies, and each input in `levels` held at 0 or VDD."""
    vdd = TT.vdd
    ports = subckt_ports(netlist, "dr_and2_1")
    lines = [f"* {title}", f'.lib "{C.model_library(ROOT / "signoff/zedrail.limits.toml")}" tt',
             f'.include "{netlist}"', f".temp {TT.temp}", f"xdut {' '.join(ports)} dr_and2_1",
             f"v_vpwr vpwr 0 {vdd}", f"v_vpb vpb 0 {vdd}", "v_vgnd vgnd 0 0", "v_vnb vnb 0 0"]
    lines += [f"v_{p} {p} 0 {vdd * v}" for p, v in levels.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def clock_cycle(domino, tt_lib, dr_and2, tmp_path_factory):
    """One evaluate/precharge cycle of CLK->yT at VERILOG_DELAY_ENTRY in a plain deck: delays by
    .meas trig/targ, supply charge by .meas integ over each half and the whole cycle."""
    i, j = T.VERILOG_DELAY_ENTRY
    rise = related(pin(dr_and2, "yT").get_groups("timing"), "CLK").get_group("cell_rise")
    slew = float(rise.get_array("index_1").ravel()[i])
    load = float(rise.get_array("index_2").ravel()[j])
    vdd = TT.vdd

    # the ramp's 20-80% time is the slew; each half lasts the characteriser's window
    span = (float(tt_lib["slew_upper_threshold_pct_rise"]) -
            float(tt_lib["slew_lower_threshold_pct_rise"])) / 100
    ramp = slew / span / float(tt_lib["slew_derate_from_library"])
    t0 = T.CHAR_T0_NS
    half = t0 + ramp + T.CHAR_SETTLE_NS + T.CHAR_SETTLE_NS_PER_PF * load
    stop = 2 * half
    v_in = vdd * float(tt_lib["input_threshold_pct_rise"]) / 100
    v_out = vdd * float(tt_lib["output_threshold_pct_rise"]) / 100

    # CLK rises at t0 and falls at half + t0, side inputs valid (aT, bT) throughout
    deck = domino_head("dr_and2_1 CLK->yT evaluate and precharge", domino,
                       {"aF": 0, "aT": 1, "bF": 0, "bT": 1})
    deck += (f"v_clk clk 0 pwl(0 0 {t0}n 0 {t0 + ramp}n {vdd} {half + t0}n {vdd} "
             f"{half + t0 + ramp}n 0)\nc_yt yt 0 {load}p\nc_yf yf 0 {load}p\n.tran 1p {stop}n\n"
             f".meas tran d_rise trig v(clk) val={v_in} rise=1 targ v(yt) val={v_out} rise=1\n"
             f".meas tran d_fall trig v(clk) val={v_in} fall=1 targ v(yt) val={v_out} fall=1\n"
             f".meas tran yt_high find v(yt) at={half}n\n"
             f".meas tran yt_end find v(yt) at={stop}n\n")
    windows = {"rise": (0, half), "fall": (half, stop), "cycle": (0, stop)}
    for name, (a, b) in windows.items():
        for s in ("vpwr", "vpb"):
            deck += f".meas tran q_{s}_{name} integ i(v_{s}) from={a}n to={b}n\n"
    deck += ".end\n"

    names = ["d_rise", "d_fall", "yt_high", "yt_end"] + \
        [f"q_{s}_{n}" for n in windows for s in ("vpwr", "vpb")]
    got = values(ngspice(deck, tmp_path_factory.mktemp("clock_cycle")), names)
    settled = T.CHAR_SETTLED * vdd
    assert abs(got["yt_high"] - vdd) < settled and abs(got["yt_end"]) < settled
    charge = {n: -(got[f"q_vpwr_{n}"] + got[f"q_vpb_{n}"]) for n in windows}
    return {"load": load, "half": half, "delay": got, "charge": charge}


def test_clock_delays_against_a_second_simulation(dr_and2, clock_cycle):
    i, j = T.VERILOG_DELAY_ENTRY
    tg = related(pin(dr_and2, "yT").get_groups("timing"), "CLK")
    rise = float(tg.get_group("cell_rise").get_array("values")[i, j])
    fall = float(tg.get_group("cell_fall").get_array("values")[i, j])
    d_rise = clock_cycle["delay"]["d_rise"] * 1e9
    d_fall = clock_cycle["delay"]["d_fall"] * 1e9
    assert rise == pytest.approx(d_rise, rel=0.02)
    assert fall == pytest.approx(d_fall, rel=0.02)
    assert rise != pytest.approx(d_fall, rel=0.02)               # a swapped edge would fail
    assert fall != pytest.approx(d_rise, rel=0.02)


def test_clock_cycle_energy_against_supply_charge(dr_and2, clock_cycle):
    i, j = T.VERILOG_DELAY_ENTRY
    ip = related(pin(dr_and2, "yT").get_groups("internal_power"), "CLK")
    lib_rise = float(ip.get_group("rise_power").get_array("values")[i, j])
    lib_fall = float(ip.get_group("fall_power").get_array("values")[i, j])
    vdd = TT.vdd
    load_pj = clock_cycle["load"] * vdd ** 2                     # C_L x VDD^2, pF x V^2 = pJ
    half_s = clock_cycle["half"] * 1e-9

    # The static power is taken as the cell's largest leakage state over every window; it is
    # about a millionth of a window's energy, so which state rests in which half does not matter.
    static_w = max(float(g["value"]) for g in dr_and2.get_groups("leakage_power")) * 1e-9

    def energy_pj(window: str, length_s: float) -> float:
        return (clock_cycle["charge"][window] * vdd - static_w * length_s) * 1e12

    cycle = energy_pj("cycle", 2 * half_s)
    assert lib_rise + lib_fall + load_pj == pytest.approx(cycle, rel=0.03)

    # each half on its own: the load's C_L x VDD^2 is drawn while yT rises
    assert lib_rise == pytest.approx(energy_pj("rise", half_s) - load_pj, rel=0.03)
    assert lib_fall == pytest.approx(energy_pj("fall", half_s), rel=0.03)
    assert lib_rise != pytest.approx(lib_fall, rel=0.5)          # a swapped edge would fail


# With CLK high the rail that does not evaluate holds its dynamic node in a latch of keeper and
# output inverter, and an operating point started from a guess can settle on the latch's midpoint
# (every internal node guessed at VDD puts state aT = bF = 1 there, at some 11 uW). So that rail's
# dynamic node and output are set where the evaluation leaves them, the node high and the output low.
LEAKAGE_STATES = [("!CLK&!aF&!aT&!bF&!bT", {}),
                  ("CLK&!aF&aT&!bF&bT", {"xdut.df": 1, "yf": 0}),
                  ("CLK&!aF&aT&bF&!bT", {"xdut.dt": 1, "yt": 0})]


@pytest.mark.parametrize("when, nodeset", LEAKAGE_STATES,
                         ids=["precharged", "evaluated_T", "evaluated_F"])
def test_domino_leakage_against_an_operating_point(domino, dr_and2, tmp_path, when, nodeset):
    vdd = TT.vdd
    levels = {t.lstrip("!"): int(not t.startswith("!")) for t in when.split("&")}
    deck = domino_head(f"dr_and2_1 leakage, {when}", domino, levels)
    deck += f".option gmin={T.CHAR_LEAKAGE_GMIN:g}\n"
    deck += "".join(f".nodeset v({n})={vdd * v}\n" for n, v in nodeset.items())
    volts = {"v_vpwr": vdd, "v_vpb": vdd} | {f"v_{p.lower()}": vdd * v for p, v in levels.items()}
    probes = [f"i({s})" for s in volts] + [f"v({n})" for n in nodeset]
    deck += f".control\nop\nprint {' '.join(probes)}\nquit\n.endc\n.end\n"
    got = values(ngspice(deck, tmp_path), probes)

    # every source's power: supplies at VDD, each input at its level; nW
    p_nw = -sum(v * got[f"i({s})"] for s, v in volts.items()) * 1e9
    for n, v in nodeset.items():                                 # the latch held
        assert got[f"v({n})"] == pytest.approx(vdd * v, abs=T.CHAR_SETTLED * vdd)
    lk = {plain(g["when"]): float(g["value"]) for g in dr_and2.get_groups("leakage_power")}
    assert lk[when] == pytest.approx(p_nw, rel=0.01)
    other = [w for w, _ in LEAKAGE_STATES if w != when][0]
    assert lk[other] != pytest.approx(p_nw, rel=0.2)             # states not swapped
