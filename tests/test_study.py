"""The domino benches' post-processing on synthetic waveforms, their netlist edits and stimuli,
and the candidate schematics' junctions. No ngspice here; tests/test_study_sim.py runs it."""

import threading
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zedrail import library
from zedrail import template as T
from zedrail.study import measure as M
from zedrail.study import stimulus as S
from zedrail.study.bench import Bench, de_bruijn, dual_rail
from zedrail.study.junctions import junction, matches
from zedrail.study.netlist import StudyError, apply_edits, net_of, read_subckt, spice_number
from zedrail.study.sim import Setup, read_run
from zedrail.views.cdl import read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/study"
CHOSEN = ROOT / "cells/dr_and2_1/dr_and2_1.cdl"
RC = CASES / "dr_and2_1_rc.spice"
CANDIDATES = [CHOSEN, *sorted((ROOT / "benches/dr_and2_1").glob("*.cdl"))]
XOR = ROOT / "cells/dr_xor2_1/dr_xor2_1.cdl"
# (cell, netlist) of every candidate of every domino cell's study
STUDIED = [(c, ROOT / p) for c in library.names("domino") for _, p in library.cell(c).study]
VDD = 1.8


def ramp_down(t, t0, t1, v0=VDD, v1=0.0):
    return np.interp(t, [t0, t1], [v0, v1])


# ---- keeper trip ----
def test_trip_level_reads_the_input_at_the_node_crossing():
    t = np.linspace(0, 100e-9, 1001)
    v_in = VDD * t / 100e-9
    v_node = np.where(t < 40e-9, VDD, ramp_down(t, 40e-9, 42e-9))
    level = M.trip_level_pct(t, v_in, v_node, VDD, 0, 100e-9)
    assert level == pytest.approx(100 * 41e-9 / 100e-9, abs=0.2)


def test_trip_level_of_a_node_that_never_crosses_is_the_ramp_end():
    t = np.linspace(0, 100e-9, 101)
    level = M.trip_level_pct(t, VDD * t / 100e-9, np.full_like(t, VDD), VDD, 0, 100e-9)
    assert level == pytest.approx(100)


def test_trip_level_refuses_an_empty_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(StudyError, match="empty"):
        M.trip_level_pct(t, t, t, VDD, 1e-9, 0.5e-9)


# ---- picking the worst case ----
@pytest.mark.parametrize("cases", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_in_both_orders(cases):
    assert M.worst(cases, True) == ("b", 2.0)
    assert M.worst(cases, False) == ("a", 1.0)


def test_worst_of_nothing_is_refused():
    with pytest.raises(StudyError, match="no case"):
        M.worst({}, True)


# ---- charge sharing ----
def test_droop_and_glitch_take_the_extreme_inside_the_window_only():
    t = np.linspace(0, 10e-9, 1001)
    node = np.full_like(t, VDD)
    node[(t > 2e-9) & (t < 3e-9)] = 0.8 * VDD        # inside: a 20% droop
    node[t > 8e-9] = 0.1 * VDD                      # after the window
    out = np.zeros_like(t)
    out[(t > 2e-9) & (t < 3e-9)] = 0.05 * VDD
    assert M.droop_pct(t, node, VDD, 1e-9, 5e-9) == pytest.approx(20)
    assert M.rise_pct(t, out, VDD, 1e-9, 5e-9) == pytest.approx(5)


def test_a_node_above_vdd_droops_by_nothing():
    t = np.linspace(0, 1e-9, 11)
    assert M.droop_pct(t, np.full_like(t, VDD + 0.01), VDD, 0, 1e-9) == 0.0


# ---- hold ----
def test_a_node_that_holds_gives_the_window_never_zero():
    t = np.linspace(0, 20e-3, 201)
    assert M.held_for(t, np.full_like(t, VDD), VDD, 0.0, 20e-3) == 20e-3


def test_hold_time_is_the_crossing_of_the_hold_level():
    t = np.linspace(0, 10e-3, 1001)
    v = ramp_down(t, 0, 10e-3, VDD, 0.8 * VDD)        # crosses 90% halfway
    assert M.held_for(t, v, VDD, 0.0, 10e-3) == pytest.approx(5e-3, rel=1e-3)


def test_hold_refuses_a_run_shorter_than_its_window():
    t = np.linspace(0, 5e-3, 11)
    with pytest.raises(StudyError, match="before the hold window"):
        M.held_for(t, np.full_like(t, VDD), VDD, 0.0, 10e-3)


def bracket(limit):
    """Bench._bracket on a node that survives every multiple up to `limit`."""
    return Bench._bracket(limit * 3, lambda x, tag: x <= limit)


@pytest.mark.parametrize("limit", [1000 * 0.99, 1000 * 1.01, 37.0, 2.5e7])
def test_bracket_finds_the_largest_surviving_multiple(limit):
    found = bracket(limit)
    assert found <= limit < found * T.HOLD_BRACKET


def test_bracket_from_an_estimate_below_the_limit():
    found = Bench._bracket(10.0, lambda x, tag: x <= 5e4)
    assert found <= 5e4 < found * T.HOLD_BRACKET


def test_bracket_of_a_node_that_survives_no_added_leak_is_zero():
    assert Bench._bracket(1.0, lambda x, tag: False) == 0.0


def test_bracket_stops_at_the_end_of_the_scan():
    assert Bench._bracket(1e12, lambda x, tag: True) >= T.HOLD_SCAN_TO / T.HOLD_BRACKET


# ---- one rail ----
def rails(t, rise_t, rise_f, t_rise, t_fall):
    on = (t > t_rise + 0.1e-9) & (t < t_fall)
    return np.where(on, VDD * rise_t, 0.0), np.where(on, VDD * rise_f, 0.0)


@pytest.mark.parametrize("case, expected, rise_t, rise_f, count", [
    ("good T", 1, 1.0, 0.0, 0),
    ("good F", 0, 0.0, 1.0, 0),
    ("both rails rise", 1, 1.0, 1.0, 1),
    ("neither rises", 1, 0.0, 0.0, 1),
    ("the wrong rail rises", 0, 1.0, 0.0, 2),
    ("the other rail just past 10%", 1, 1.0, 0.11, 1),
    ("the other rail just under 10%", 1, 1.0, 0.09, 0),
    ("the rail just under 90%", 1, 0.89, 0.0, 1),
])
def test_evaluation_faults(case, expected, rise_t, rise_f, count):
    t = np.linspace(0, 4e-9, 401)
    vt, vf = rails(t, rise_t, rise_f, 2e-9, 3.5e-9)
    assert len(M.evaluation_faults(t, vt, vf, VDD, expected, 2e-9, 3.5e-9, 3.9e-9)) == count, case


def test_a_rail_stuck_high_in_precharge_is_counted():
    t = np.linspace(0, 4e-9, 401)
    vt, vf = rails(t, 1.0, 0.0, 2e-9, 3.5e-9)
    vt[t >= 3.5e-9] = VDD
    faults = M.evaluation_faults(t, vt, vf, VDD, 1, 2e-9, 3.5e-9, 3.9e-9)
    assert faults == ["the T rail was still up at the end of the precharge"]


# ---- supply charge ----
def test_supply_charge_of_a_constant_current():
    t = np.linspace(0, 4e-9, 41)
    assert M.supply_charge(t, np.full_like(t, -1e-6), 1.05e-9, 3.05e-9) == pytest.approx(2e-15)


def test_supply_charge_refuses_a_window_outside_the_run():
    t = np.linspace(0, 4e-9, 41)
    with pytest.raises(StudyError, match="not inside"):
        M.supply_charge(t, t, 1e-9, 5e-9)


def test_supply_charge_takes_a_last_sample_short_by_the_written_precision_only():
    t = np.linspace(0, 4e-9, 41)
    i = np.full_like(t, -1e-6)
    within = 4e-9 * (1 + 0.9 * M.WRITTEN_TIME_REL)
    assert M.supply_charge(t, i, 3e-9, within) == pytest.approx(1e-15)
    with pytest.raises(StudyError, match="not inside"):
        M.supply_charge(t, i, 3e-9, 4e-9 * (1 + 1.1 * M.WRITTEN_TIME_REL))


@pytest.mark.parametrize("order", [(10e-15, 9e-15), (9e-15, 10e-15)])
def test_spread_in_both_orders(order):
    s = M.spread({"a": order[0], "b": order[1]})
    assert s["charge_spread_pct"] == pytest.approx(10)
    assert s["charge_nsd_pct"] == pytest.approx(100 * 0.5e-15 / 9.5e-15)


def test_spread_refuses_one_charge_and_a_negative_one():
    with pytest.raises(StudyError):
        M.spread({"a": 1e-15})
    with pytest.raises(StudyError, match="not positive"):
        M.spread({"a": 1e-15, "b": -1e-15})


def test_de_bruijn_holds_every_pair_after_every_pair_once():
    pairs = dual_rail("dr_and2_1").valid()
    seq = de_bruijn(pairs)
    follows = list(zip(seq, seq[1:]))
    assert sorted(follows) == sorted((a, b) for a in pairs for b in pairs)


# ---- waveform files ----
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("garbled.txt", "unreadable number"),
    ("short_row.txt", "values, the header names"),
    ("cut_short.txt", "before its stop"),
    ("backwards.txt", "does not increase"),
])
def test_bad_waveform_files_fail_with_their_reason(name, message):
    with pytest.raises(StudyError, match=message):
        read_run(CASES / name, ["v(xdut.dT)"], 3e-9)


def test_a_repeated_time_point_is_dropped():
    w = read_run(CASES / "repeated_point.txt", ["v(xdut.dT)"], 3e-9)
    assert list(w["time"]) == sorted(set(w["time"]))


# ---- stimulus ----
def test_domino_inputs_arrive_after_clk_rises_and_leave_after_it_falls():
    clk, ins = S.domino_cycles([(1, 0)], ("a", "b"), ["a_first"])
    rise, fall = S.clk_rise(0), S.clk_fall(0)
    a_up = ins["aT"].points[0][0]
    b_up = ins["bF"].points[0][0]
    assert a_up == pytest.approx(rise + T.STUDY_INPUT_DELAY_NS * 1e-9)
    assert b_up == pytest.approx(a_up + T.STUDY_SKEW_NS * 1e-9)
    assert ins["aT"].points[2][0] == pytest.approx(fall + T.STUDY_INPUT_DELAY_NS * 1e-9)
    assert ins["aF"].points == [] and ins["bT"].points == []


def test_sharing_inputs_leave_before_clk_falls():
    _, ins = S.domino_cycles([(1, 1)], ("a", "b"), before_fall=True)
    assert ins["aT"].points[2][0] == pytest.approx(S.clk_fall(0) - T.STUDY_INPUT_DELAY_NS * 1e-9)


def test_a_wave_refuses_an_edge_back_in_time():
    w = S.Wave()
    w.go(2e-9, 1.0)
    with pytest.raises(ValueError, match="before the last"):
        w.go(1e-9, 0.0)


# ---- netlist edits ----
@pytest.fixture(scope="module")
def chosen():
    return read_subckt(CHOSEN, "dr_and2_1")


def test_the_keepers_are_found_by_their_connections(chosen):
    assert [d.name for d in chosen.keepers("dT")] == ["XKT"]
    assert [d.name for d in chosen.keepers("dF")] == ["XKF"]


def test_cut_keeper_leaves_its_node(chosen):
    cut = apply_edits(chosen, ["cut_keeper dT"])
    keeper = [d for d in cut.devices if d.name == "XKT"][0]
    assert "dT" not in keeper.nets and "dT_cut" in keeper.nets
    assert [d.nets for d in cut.devices if d.name == "XKF"] == \
        [d.nets for d in chosen.devices if d.name == "XKF"]


@pytest.mark.parametrize("netlist, key", [("chosen", "w"), ("rc", "l")])
def test_keeper_scale_touches_the_keepers_alone(request, netlist, key):
    sub = request.getfixturevalue(netlist)
    scaled = apply_edits(sub, [f"keeper {key} 2"])
    for old, new in zip(sub.devices, scaled.devices):
        factor = 2 if old.name in ("XKT", "XKF") else 1
        before = float(dict(p.split("=") for p in old.params)[key])
        after = float(dict(p.split("=") for p in new.params)[key])
        assert after == pytest.approx(factor * before), old.name


def test_added_elements_and_a_tied_gate(chosen):
    e = apply_edits(chosen, ["cap nT 1.5f", "couple f dT 2f", "leak dF 1n", "tie aT VPWR"])
    assert e.added == ["c_edit0 nT 0 1.500000e-15", "c_edit1 f dT 2.000000e-15",
                       "i_edit2 dF 0 1.000000e-09"]
    assert all(d.nets[1] != "aT" for d in e.devices)
    assert chosen.added == [] and any(d.nets[1] == "aT" for d in chosen.devices)


@pytest.mark.parametrize("edit, message", [
    ("cap nowhere 1f", "no net nowhere"),
    ("cut_keeper nT", "no keeper on nT"),
    ("keeper q 2", "cannot read"),
    ("tie nT VPWR", "no gate on nT"),
    ("cap nT lots", "not a number"),
    ("", "empty"),
])
def test_bad_edits_are_refused(chosen, edit, message):
    with pytest.raises(StudyError, match=message):
        apply_edits(chosen, [edit])


def test_spice_numbers():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3e-12") == pytest.approx(3e-12)


def test_spice_numbers_refuse_two_points():
    with pytest.raises(StudyError, match="not a number"):
        spice_number("1.2.3")


# ---- netlist edits on an rc extraction ----
@pytest.fixture(scope="module")
def rc():
    return read_subckt(RC, "dr_and2_1")


def test_rc_pieces_belong_to_the_schematic_nets(rc, chosen):
    assert net_of("dT__label11xt0") == "dT" and net_of("dT") == "dT"
    assert rc.nets() == chosen.nets()


def test_rc_keepers_are_the_two_keepers_alone(rc):
    assert [d.name for d in rc.keepers("dT")] == ["XKT"]
    assert [d.name for d in rc.keepers("dF")] == ["XKF"]
    assert sorted(d.name for n in rc.nets() for d in rc.keepers(n)) == ["XKF", "XKT"]
    assert rc.precharged("nT") and not rc.precharged("yT")


@pytest.mark.parametrize("node, keeper, terminal, neighbour", [
    ("dT", "XKT", 0, "XPT"),                # the drain, on a piece shared with XPT
    ("dF", "XKF", 2, "XPF"),                # drain and source swapped
])
def test_rc_cut_keeper_moves_the_keepers_terminal_alone(rc, node, keeper, terminal, neighbour):
    cut = apply_edits(rc, [f"cut_keeper {node}"])
    devices = {d.name: d for d in cut.devices}
    moved = devices[keeper].nets[terminal]
    assert net_of(moved) != node and moved not in rc.nodes()
    assert sum(moved in d.nets for d in cut.devices) == 1
    before = {d.name: d.nets for d in rc.devices}
    assert devices[neighbour].nets == before[neighbour]
    assert [d.name for d in cut.devices if d.nets != before[d.name]] == [keeper]
    assert cut.keepers(node) == []


def test_rc_tie_reaches_every_piece(rc):
    tied = apply_edits(rc, ["tie aT VPWR"])
    assert sorted(d.name for d in rc.devices if net_of(d.nets[1]) == "aT") == ["XNF4", "XNT1"]
    assert all(net_of(d.nets[1]) != "aT" for d in tied.devices)
    assert {d.nets[1] for d in tied.devices if d.name in ("XNT1", "XNF4")} == {"VPWR"}


def test_rc_added_elements_go_on_the_nodes_and_keep_the_wires(rc):
    e = apply_edits(rc, ["cap nT 1.5f", "couple f dT 2f", "leak dF 1n"])
    assert e.added == ["c_edit0 nT 0 1.500000e-15", "c_edit1 f dT 2.000000e-15",
                       "i_edit2 dF 0 1.000000e-09"]
    text = e.text().splitlines()
    assert rc.other and all(line in text for line in rc.other)
    assert sum(line[0] in "Rr" for line in rc.other) == 30
    assert sum(line[0] in "Cc" for line in rc.other) == 19


def test_rc_net_with_pieces_but_no_node_of_its_own_is_refused(rc):
    bare = apply_edits(rc, [])
    bare.other = [line for line in bare.other if "dT" not in line.split()[1:3]]
    assert "dT" in bare.nets() and "dT" not in bare.nodes()
    with pytest.raises(StudyError, match="pieces of dT but no node"):
        apply_edits(bare, ["cap dT 1f"])
    tied = apply_edits(bare, ["tie dT VGND"])
    assert [d.name for d in tied.devices if d.nets[1] == "VGND"] == ["XOPT", "XONT"]


@pytest.mark.parametrize("edit, message", [
    ("cap nowhere 1f", "no net nowhere"),
    ("couple dT__label11xt0 dF 1f", "no net dT__label11xt0"),
    ("cut_keeper nT", "no keeper on nT"),
    ("tie nT VPWR", "no gate on nT"),
    ("tie aT nowhere", "no net nowhere"),
])
def test_rc_bad_edits_are_refused(rc, edit, message):
    with pytest.raises(StudyError, match=message):
        apply_edits(rc, [edit])


def test_a_bench_refuses_a_netlist_without_the_probed_node(tmp_path):
    """dT's wires joined at a piece instead of at dT itself: v(xdut.dT) would probe nothing."""
    text = RC.read_text().replace("Rw18 dT ", "Rw18 dT__root ").replace("Rw21 dT ", "Rw21 dT__root ")
    (tmp_path / "rc.spice").write_text(text)
    with pytest.raises(StudyError, match="no node dT, which the benches probe"):
        Bench(dual_rail("dr_and2_1"), tmp_path / "rc.spice", Setup("", VDD, "none"), tmp_path)


@pytest.mark.parametrize("name, message", [
    ("rc_c_garbled_value.spice", "cannot read 'Cw0"),
    ("rc_c_one_end.spice", "cannot read 'Cw0"),
    ("no_such.cdl", "no such netlist"),
    ("no_ends.cdl", "has no .ends"),
    ("stray_line.cdl", "cannot read"),
])
def test_bad_netlists_are_refused(name, message):
    with pytest.raises(StudyError, match=message):
        read_subckt(CASES / name, "dr_and2_1")


# ---- the candidate schematics ----
def studied_id(case):
    return f"{case[0]}-{case[1].stem}" if isinstance(case, tuple) else None


def test_the_studied_candidates_include_dr_and2_1s():
    assert sorted(p for c, p in STUDIED if c == "dr_and2_1") == sorted(CANDIDATES)
    assert ("dr_xor2_1", XOR) in STUDIED


@pytest.mark.parametrize("cell, path", STUDIED, ids=[studied_id(c) for c in STUDIED])
def test_every_junction_is_a_pcell_region(cell, path):
    for name, nets, model, p in read_cdl(path, cell).devices:
        for side, area, perim in (("drain", "ad", "pd"), ("source", "as", "ps")):
            assert matches(p["w"], p[area], p[perim]) is not None, f"{path.name} {name} {side}"


def test_a_mistyped_junction_matches_no_region():
    area, perim = junction(0.84, "ic")
    assert matches(0.84, area * 1.1, perim) is None
    assert matches(0.84, area, perim + 0.01) is None


@pytest.mark.parametrize("path", CANDIDATES, ids=lambda p: p.stem)
def test_every_input_rail_loads_the_same_gates(path):
    sub = read_cdl(path, "dr_and2_1")
    loads = {r: sorted((p["w"], p["l"]) for _, nets, _, p in sub.devices if nets[1] == r)
             for r in ("aT", "aF", "bT", "bF")}
    assert len({tuple(v) for v in loads.values()}) == 1, loads


@pytest.mark.parametrize("cell, path", STUDIED, ids=[studied_id(c) for c in STUDIED])
def test_both_rails_of_a_pair_load_the_same_gates(cell, path):
    """Whichever rail of a pair rises charges the same gates. dr_xor2_1's crossed network gives
    aT and aF one gate each and bT and bF two."""
    sub = read_cdl(path, cell)
    for pair in library.cell(cell).pairs:
        t, f = (sorted((p["w"], p["l"]) for _, nets, _, p in sub.devices if nets[1] == r)
                for r in library.cell(cell).rails(pair))
        assert t and t == f, (pair, t, f)


@pytest.mark.parametrize("cell, path", STUDIED, ids=[studied_id(c) for c in STUDIED])
def test_every_keeper_is_a_long_hvt_pfet(cell, path):
    sub = read_subckt(path, cell)
    for node in ("dT", "dF"):
        (keeper,) = sub.keepers(node)
        assert keeper.model == "sky130_fd_pr__pfet_01v8_hvt"
        assert float(dict(p.split("=") for p in keeper.params)["l"]) > T.L_MIN


@pytest.mark.parametrize("cell, path", STUDIED, ids=[studied_id(c) for c in STUDIED])
def test_every_width_has_a_model_bin(cell, path):
    for name, _, _, p in read_cdl(path, cell).devices:
        assert p["w"] >= T.W_MIN, name


def test_an_outer_junction_is_what_magic_extracts():
    """inv_1's nfet (W 0.65) drain, an outer contacted region: Magic's extraction of the drawn cell
    writes ad=0.17225 pd=1.83, that is 0.65 x 0.265 and 2 x (0.265 + 0.65), gate edge included."""
    assert junction(0.65, "oc") == pytest.approx((0.17225, 1.83))


# ---- the margins command's parts ----

class PartBench:
    """Stands in for Bench: each part gives one figure named after itself and its folder."""
    opened = []

    def __init__(self, cell, netlist, setup, folder, edits):
        self.folder = folder
        PartBench.opened.append(folder.name)

    def keeper_trip(self):
        return {"keeper_trip_pct": 40.0, "keeper_folder": self.folder.name}

    def charge_sharing(self):
        return {"cs_droop_pct": 1.0, "sharing_folder": self.folder.name}

    def hold(self):
        raise StudyError("hold: the node fell")

    def close(self):
        pass


def test_margin_parts_run_in_folders_of_their_own_and_their_figures_join(monkeypatch, tmp_path):
    from zedrail.study import run
    monkeypatch.setattr(run, "Bench", PartBench)
    PartBench.opened = []
    got = run.margins("dr_and2_1", Path("n.spice"), None, tmp_path, (), ("sharing", "keeper"))
    assert list(got) == ["keeper_trip_pct", "keeper_folder", "cs_droop_pct", "sharing_folder"]
    assert (got["keeper_folder"], got["sharing_folder"]) == ("keeper", "sharing")
    assert sorted(PartBench.opened) == ["keeper", "sharing"]
    # one part's failure is the command's
    with pytest.raises(StudyError, match="the node fell"):
        run.margins("dr_and2_1", Path("n.spice"), None, tmp_path)
    with pytest.raises(StudyError, match="no margin part leak"):
        run.margins("dr_and2_1", Path("n.spice"), None, tmp_path, (), ("leak",))


# ---- the buffers of the real-driver run, from the description ----
def test_the_held_value_passes_the_pair_through_and_or_xor():
    assert [dual_rail("dr_and2_1").passing_value(i) for i in (0, 1)] == [1, 1]
    assert [dual_rail("dr_xor2_1").passing_value(i) for i in (0, 1)] == [0, 0]


def test_a_cell_that_passes_a_pair_for_no_held_value_is_refused():
    """yT = bT alone: no value of b lets a copy of it pass a through."""
    cell = replace(library.cell("dr_and2_1"), functions={"yT": "CLK & bT", "yF": "CLK & bF"})
    rail = type(dual_rail("dr_and2_1"))(cell)
    assert rail.passing_value(1) in (0, 1)
    with pytest.raises(StudyError, match="passes pair a through for no held value"):
        rail.passing_value(0)


class Stop(Exception):
    pass


def driver_lines(cell: str, path: Path) -> list[str]:
    """The instance lines of the driving copies that Bench.charge(drivers=True) writes."""
    bench = Bench.__new__(Bench)
    bench.cell, bench.sub = dual_rail(cell), read_subckt(path, cell)
    seen = {}

    def load(name, sources, sub=None, params=None, extra=None):
        seen["extra"] = extra
        raise Stop

    bench.load = load
    with pytest.raises(Stop):
        bench.charge(drivers=True)
    return [line for line in seen["extra"] if line.startswith("xdrive_")]


@pytest.mark.parametrize("cell, path, held", [
    ("dr_and2_1", CHOSEN, {"T": "VPWR", "F": "VGND"}),        # the other pair held true
    ("dr_xor2_1", XOR, {"T": "VGND", "F": "VPWR"}),           # held false
])
def test_the_driving_copies_hold_the_other_pair_at_the_passing_value(cell, path, held):
    h = held
    assert driver_lines(cell, path) == [
        f"xdrive_a CLK drive_aF drive_aT {h['F']} {h['T']} VGND VNB VPB VPWR aF aT {cell}",
        f"xdrive_b CLK {h['F']} {h['T']} drive_bF drive_bT VGND VNB VPB VPWR bF bT {cell}"]


# ---- the study's tables, with the benches stood in for ----
class StandIns:
    """The study's benches, each answering at once with figures that name what it was given;
    the charge with 1 fF added at NODE spreads by a share that grows with the node's name."""

    def __init__(self):
        self.calls, self.lock, self.running, self.most = [], threading.Lock(), 0, 0

    def _run(self, what):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.calls.append(what)
        time.sleep(0.001)
        with self.lock:
            self.running -= 1

    def margins(self, cell, netlist, setup, folder, edits=(), parts=("keeper", "sharing", "hold")):
        assert len(parts) == 1, parts                # one session a job
        self._run(("margins", parts[0], folder))
        return {"keeper": {"keeper_trip_pct": 43.0, "keeper_trip_min_pct": 42.9},
                "sharing": {"cs_droop_pct": 0.0, "cs_glitch_pct": 0.5},
                "hold": {"hold_leak_x": 6e6, "hold_ms": 20.0}}[parts[0]]

    def onehot(self, cell, netlist, setup, folder, edits=()):
        self._run(("onehot", folder))
        return {"violations": 0}

    def charges(self, cell, netlist, corner, folder, edits=(),
                kinds=("domino", "drivers", "early")):
        self._run(("charge", tuple(edits), folder))
        low = 40e-15 - (len(edits[0].split()[1]) * 1e-16 if edits else 1e-20)
        q = {((0, 0), (0, 1)): 40e-15, ((0, 1), (1, 0)): low}
        return {k: {**M.spread(q), "delay_T_ps": 130.0, "delay_F_ps": 131.0, "charges": q}
                for k in kinds}


@pytest.fixture
def stand_ins(monkeypatch):
    from zedrail.study import report
    s = StandIns()
    monkeypatch.setattr(report, "margins", s.margins)
    monkeypatch.setattr(report, "onehot", s.onehot)
    monkeypatch.setattr(report, "_charges", s.charges)
    monkeypatch.setattr(report, "setup_for", lambda corner: Setup("", VDD, corner))
    return s


def table_rows(text: str, header: str) -> list[list[str]]:
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(header)) + 2
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        rows.append([w.strip() for w in line.strip("|").split("|")])
    return rows


@pytest.mark.parametrize("cell, nodes, devices, sites", [
    ("dr_and2_1", ["dF", "dT", "f", "nT", "x", "y"], 21, 17),
    ("dr_xor2_1", ["dF", "dT", "f", "xF", "xT"], 17, 15),
])
def test_the_study_reads_the_cells_own_nodes_and_sizes(stand_ins, cell, nodes, devices, sites):
    from zedrail.study import report
    chosen, path = library.cell(cell).study[0]
    text = report.study(cell, [(chosen, ROOT / path)], 2, "a test")
    sens = table_rows(text, "| node |")
    assert [r[0] for r in sens] == ["none", *nodes]
    # 1 fF at a node of a longer name moved more charge: each row is its own node's run
    assert [float(r[3]) for r in sens[1:]] == pytest.approx([len(n) * 0.1 for n in nodes], abs=1e-3)
    sized = table_rows(text, "| candidate | corner | devices |")
    assert {(r[2], r[3]) for r in sized} == {(str(devices), str(sites))}
    assert "CLK->yT ps | CLK->yF ps" in text


def test_the_study_runs_one_session_a_job_and_the_longest_first(stand_ins):
    from zedrail.study import report
    report.study("dr_xor2_1", [("crossed", XOR)], 1, "a test")
    kinds = [c[1] if c[0] == "margins" else ("cap" if c[0] == "charge" and c[1] else c[0])
             for c in stand_ins.calls]
    assert kinds == sorted(kinds, key=report.JOB_ORDER.index)
    assert kinds[:2] == ["hold", "hold"] and kinds.count("cap") == 5
    stand_ins.calls.clear()
    report.study("dr_xor2_1", [("crossed", XOR)], 3, "a test")
    assert stand_ins.most <= 3 and len(stand_ins.calls) == 2 * 5 + 5


@pytest.mark.parametrize("cell, chosen", [("dr_and2_1", CHOSEN), ("dr_xor2_1", XOR)])
def test_a_missing_or_garbled_candidate_fails_before_any_bench(stand_ins, tmp_path, cell, chosen):
    from zedrail.study import report
    garbled = tmp_path / "garbled.cdl"
    lines = chosen.read_text().splitlines()
    garbled.write_text("\n".join(lines[:-1] + [".param x=1", lines[-1]]) + "\n")
    for bad, message in ((tmp_path / "none.cdl", "no such netlist"), (garbled, "cannot read")):
        with pytest.raises(StudyError, match=message):
            report.study(cell, [("chosen", chosen), ("bad", bad)], 2, "a test")
    with pytest.raises(StudyError, match="candidates chosen named twice"):
        report.study(cell, [("chosen", chosen), ("chosen", chosen)], 2, "a test")
    assert stand_ins.calls == []


@pytest.mark.parametrize("value, text", [
    (0.126, "0.126"),            # dr_and2_1's spread at ss: as before
    (0.0012, "0.001"),
    (2.6e-4, "2.6e-04"),         # dr_xor2_1's, which three decimals print as 0.000
    (0.0, "0.000"),
])
def test_a_spread_keeps_its_figure_below_three_decimals(value, text):
    from zedrail.study.report import percent
    assert percent(value) == text
