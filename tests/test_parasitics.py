"""Wire capacitance and junctions of each net of an rc netlist, and the match of dr_and2_1's net
pairs, on synthetic netlists summed by hand."""

from pathlib import Path

import pytest

from zedrail import template as T
from zedrail.cli import main
from zedrail.study.netlist import StudyError, apply_edits, read_subckt
from zedrail.study.parasitics import Match, match, net_loads

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/study"
RC = CASES / "dr_and2_1_rc.spice"
PAIRS = (("dT", "dF"), ("nT", "y"))


@pytest.fixture(scope="module")
def rc():
    return read_subckt(RC, "dr_and2_1")


# ---- wire capacitance and junctions ----
def test_wire_capacitance_against_a_sum_by_hand(rc):
    loads = net_loads(rc)
    # Cw0 to VNB, Cw1 to VGND, Cw2 to dF, Cw4 to yT; Cw3 joins two pieces of dT and loads nothing
    assert loads["dT"].wire_ff == pytest.approx(0.12 + 0.03 + 0.02 + 0.01)
    # Cw2 from dT, Cw5 to VNB, Cw6 to VGND, Cw7 to yF
    assert loads["dF"].wire_ff == pytest.approx(0.02 + 0.11 + 0.03 + 0.01)
    assert loads["nT"].wire_ff == pytest.approx(0.06 + 0.015)
    assert loads["y"].wire_ff == pytest.approx(0.055 + 0.015)
    assert loads["f"].wire_ff == pytest.approx(0.015 + 0.09)


def test_junctions_against_a_sum_by_hand(rc):
    loads = net_loads(rc)
    # drains of XPT, XKT (0.42, outer), XNT1 and XDA (0.84, inner); XKF's source is on dF
    for net in ("dT", "dF"):
        assert loads[net].area_um2 == pytest.approx(2 * 0.0588 + 2 * 0.1176), net
        assert loads[net].perimeter_um == pytest.approx(2 * 0.7 + 2 * 1.12), net
    # XNT1's source, XNT2's drain, XPNT's drain; XNF4's source, XNF5's drain, XPY's drain
    for net in ("nT", "y"):
        assert loads[net].area_um2 == pytest.approx(2 * 0.1176 + 0.1113), net
        assert loads[net].perimeter_um == pytest.approx(2 * 1.12 + 1.37), net


def test_a_schematic_without_capacitors_is_refused():
    with pytest.raises(StudyError, match="holds no capacitor"):
        net_loads(read_subckt(ROOT / "cells/dr_and2_1/dr_and2_1.cdl", "dr_and2_1"))


def test_a_negative_capacitor_is_refused(rc):
    with pytest.raises(StudyError, match="negative"):
        net_loads(apply_edits(rc, ["cap dT -1f"]))


# ---- the matched pairs ----
def test_the_pairs_of_the_synthetic_netlist(rc):
    first, second = match(rc, PAIRS)
    assert (first.first, first.second) == ("dT", "dF")
    assert first.difference_ff == pytest.approx(0.01) and first.larger == "dT" and first.within
    assert second.difference_ff == pytest.approx(0.005) and second.larger == "nT"
    assert first.bound_ff == T.STUDY_MATCH_FF


@pytest.mark.parametrize("edit, larger, sign", [("cap dT 0.3f", "dT", 1), ("cap dF 0.3f", "dF", -1)])
def test_unequal_pairs_in_both_orders(rc, edit, larger, sign):
    (m, _) = match(apply_edits(rc, [edit]), PAIRS)
    assert m.larger == larger
    assert m.difference_ff * sign > 0
    assert abs(m.difference_ff) == pytest.approx(abs(m.first_ff - m.second_ff))
    assert not m.within


@pytest.mark.parametrize("net", ["dT", "dF"])
@pytest.mark.parametrize("factor, within", [(1.04, False), (0.96, True)])
def test_a_difference_just_past_the_bound_fails(rc, net, factor, within):
    """dT holds 0.01 fF more than dF as read: added capacitance brings the difference to the
    bound times `factor`, with either net the larger."""
    base = 0.01 if net == "dT" else -0.01
    added = T.STUDY_MATCH_FF * factor - base
    (m, _) = match(apply_edits(rc, [f"cap {net} {added:.6f}f"]), PAIRS)
    assert m.larger == net
    assert abs(m.difference_ff) == pytest.approx(T.STUDY_MATCH_FF * factor)
    assert m.within is within


def test_equal_nets_have_no_larger():
    assert Match("dT", "dF", 0.2, 0.2, T.STUDY_MATCH_FF).larger is None


def test_a_missing_node_is_refused():
    sub = read_subckt(CASES / "dr_and2_1_rc_no_nT.spice", "dr_and2_1")
    with pytest.raises(StudyError, match="no net nT, which must match y"):
        match(sub, PAIRS)


def test_a_pair_net_with_no_wire_is_refused(rc):
    bare = apply_edits(rc, [])
    bare.other = [line for line in bare.other
                  if line[0] != "C" or "y" not in {w.split("__")[0] for w in line.split()[1:3]}]
    with pytest.raises(StudyError, match="no wire capacitor touches y"):
        match(bare, PAIRS)


@pytest.mark.parametrize("name", ["rc_c_garbled_value.spice", "rc_c_one_end.spice"])
def test_a_garbled_capacitor_line_is_refused(name):
    with pytest.raises(StudyError, match="cannot read 'Cw0"):
        read_subckt(CASES / name, "dr_and2_1")


# ---- zedrail parasitics ----
def test_the_command_prints_every_net_and_each_pair(capsys):
    assert main(["parasitics", "dr_and2_1", "--netlist", str(RC)]) == 0
    out = capsys.readouterr().out
    assert "| dT | 0.180 | 0.3528 | 3.640 |" in out
    assert "| bT | 0.000 | 0.0000 | 0.000 |" in out
    assert f"| dT, dF | 0.180, 0.170 | +0.010 | dT | {T.STUDY_MATCH_FF:g} | yes |" in out
    assert f"| nT, y | 0.075, 0.070 | +0.005 | nT | {T.STUDY_MATCH_FF:g} | yes |" in out


def test_the_command_fails_on_a_missing_node(capsys):
    assert main(["parasitics", "dr_and2_1", "--netlist",
                 str(CASES / "dr_and2_1_rc_no_nT.spice")]) == 1
    assert "no net nT" in capsys.readouterr().err
