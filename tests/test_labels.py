from pathlib import Path

import klayout.db as db
import pytest

from zedrail import template as T
from zedrail.cells import GENERATORS, draw
from zedrail.pcells.draw import label, layer
from zedrail.views import cell_view
from zedrail.views.cdl import CdlError
from zedrail.views.labels import (Extraction, LabelError, check_labels, match_nets, read_schematic,
                                  texts)

import layouts  # test inputs: tests/cases/layouts.py (conftest puts them on the path)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
INV_CDL = cell_view(ROOT, "inv_1", "cdl")


@pytest.fixture(params=sorted(GENERATORS))
def cell(request):
    return request.param


def judged(layout, cdl=None):
    top = layout.top_cell()
    return check_labels(top, cdl or cell_view(ROOT, top.name, "cdl"))


# ---- every cell ----
def test_every_label_names_its_own_net(cell):
    layout = draw(cell)
    report = judged(layout)
    assert report.errors == []
    assert len(report.labels) == len(list(texts(layout.top_cell()))) > 0
    assert all(text == net for text, _, _, net in report.labels)


def test_the_match_reads_no_label():
    def matched(layout):
        top = layout.top_cell()
        schematic, spelling = read_schematic(cell_view(ROOT, top.name, "cdl"), top.name)
        extraction = Extraction(top)
        names, problems = match_nets(extraction.netlist, extraction.circuit, schematic, spelling,
                                     extraction.supplies())
        assert problems == []
        return names

    bare = draw("dr_and2_1")
    for index in bare.layer_indexes():
        bare.top_cell().shapes(index).clear(db.Shapes.STexts)
    names = matched(bare)
    assert names == matched(layouts.dr_and2_1_df_labelled_x()) == matched(draw("dr_and2_1"))
    assert len(names) == len(read_schematic(cell_view(ROOT, "dr_and2_1", "cdl"), "dr_and2_1")[1])


# ---- the two mutants of dr_and2_1's generator ----
@pytest.mark.parametrize("variant,expected", [
    ("dr_and2_1_df_labelled_x", ["label x at 3.05,1.87 sits on schematic net dF",
                                 "label x sits on 2 layout nets"]),
    ("dr_and2_1_bt_met1_labelled_nt", ["label nT at 5.39,0.51 sits on schematic net bT",
                                       "label nT sits on 2 layout nets"]),
])
def test_a_label_on_another_net_fails(variant, expected):
    layout = getattr(layouts, variant)()
    report = judged(layout)
    assert not report.ok
    assert sorted(e.split(": ", 1)[1] for e in report.errors) == sorted(expected)


# ---- cells without devices: supplies by position only ----
@pytest.mark.parametrize("cell,layer,old,new,where", [
    ("tap_1", "met1.label", "VGND", "VPWR", "0.23,0"),
    ("fill_1", "nwell.label", "VPB", "VNB", "0.23,4.08")])
def test_supplies_labelled_the_other_way_round_fail(cell, layer, old, new, where):
    errors = judged(layouts.relabelled(cell, layer, old, new)).errors
    assert f"{cell}: label {new} at {where} sits on schematic net {old}" in errors
    assert f"{cell}: label {new} sits on 2 layout nets" in errors


def test_tap_1_nwell_is_vpwr():
    # the tap ties its nwell to VPWR and has no VPB port, so a VPB label on its nwell is wrong
    layout = draw("tap_1")
    label(layout.top_cell(), "nwell.label", "VPB", T.RAIL_MCON_X0, T.HEIGHT)
    assert judged(layout).errors == ["tap_1: label VPB at 0.23,4.08 sits on schematic net VPWR"]


# ---- labels the check cannot place ----
def test_a_label_on_no_shape_fails():
    layout = draw("inv_1")
    label(layout.top_cell(), "li1.label", "A", 0.8, 3.0)
    errors = judged(layout).errors
    assert errors == ["inv_1: label A at 0.8,3 lies on no li1 shape"]


@pytest.mark.parametrize("outside_nm,errors", [(0, 0), (1, 1)])
def test_a_label_on_its_shape_edge_counts_and_one_nm_past_it_does_not(outside_nm, errors):
    layout = draw("inv_1")
    top = layout.top_cell()
    pin = db.Point(round(T.PIN_X0 / layout.dbu), round(T.PC_Y / layout.dbu))
    pad = next(p for p in db.Region(top.shapes(layer(layout, "li1"))).merged().each()
               if p.inside(pin))
    label(top, "li1.label", "A", (pad.bbox().left - outside_nm) * layout.dbu, T.PC_Y)
    assert len(judged(layout).errors) == errors


def test_a_text_on_a_drawing_layer_fails():
    layout = draw("inv_1")
    label(layout.top_cell(), "li1", "A", T.PIN_X0, T.PC_Y)
    assert judged(layout).errors == ["inv_1: label A at 0.23,1.87 stands on 67/20, no label layer"]


def test_an_inner_label_of_no_schematic_net_fails():
    errors = judged(layouts.inv_1_with_inner_label()).errors
    assert "inv_1: label dT at 0.2,2.75 sits on a net that matches no schematic net" in errors


# ---- a failed or undecided match ----
def test_a_missing_device_fails_the_match():
    layout = layouts.clipped("inv_1", "diff", T.NWELL_Y0, T.HEIGHT)     # the nfet goes
    report = judged(layout)
    assert not report.ok
    assert any("schematic device MN0" in e for e in report.errors)
    assert "inv_1: label A at 0.23,1.87 sits on a net that matches no schematic net" in \
        report.errors


def test_a_rail_not_drawn_fails():
    layout = layouts.clipped("inv_1", "met1", T.RAIL_MET1_WIDTH, T.HEIGHT + 1)
    errors = judged(layout).errors
    assert "inv_1: the schematic has VGND, the layout no VGND where it is drawn" in errors


def as_layout(netlist: db.Netlist, cell: str):
    """A schematic read as if extracted: no pins, nets named n0, n1 and so on; its supplies."""
    circuit = netlist.circuit_by_name(cell)
    pins = {name: circuit.net_by_name(name) for name in ("VGND", "VPWR", "VPB", "VNB")}
    for pin in list(circuit.each_pin()):
        circuit.remove_pin(pin.id())
    for i, net in enumerate(circuit.each_net()):
        net.name = f"n{i}"
    return circuit, pins


@pytest.mark.parametrize("cell,ambiguous", [("swapped_inputs", ["A", "B"]),
                                            ("series_inputs", [])])
def test_inputs_that_swap_leave_the_match_undecided(cell, ambiguous):
    cdl = CASES / f"labels/{cell}.cdl"
    schematic, spelling = read_schematic(cdl, cell)
    extracted, _ = read_schematic(cdl, cell)
    circuit, pins = as_layout(extracted, cell)
    names, problems = match_nets(extracted, circuit, schematic, spelling, pins)
    assert sorted(p.split("schematic net ")[1].split(":")[0] for p in problems) == ambiguous
    assert all(p.endswith("MatchWithWarning") for p in problems)
    assert sorted(names.values()) == sorted({"A", "B", "Y", "m", "VGND", "VNB", "VPB", "VPWR"}
                                            & set(spelling.values()) - set(ambiguous))


def test_sizes_are_no_part_of_the_match():
    assert judged(draw("inv_1"), CASES / "labels/inv_1_wide.cdl").errors == []


# ---- missing or garbled input ----
def test_a_missing_cdl_fails():
    with pytest.raises(CdlError, match="no such netlist"):
        judged(draw("inv_1"), CASES / "cdl/absent.cdl")


@pytest.mark.parametrize("case,message", [("cdl/no_ends.cdl", "has no .ends"),
                                          ("cdl/other_cell.cdl", "no .subckt inv_1"),
                                          ("cdl/bad_device.cdl", "not a four-terminal kit device")])
def test_a_garbled_cdl_fails(case, message):
    with pytest.raises(CdlError, match=message):
        judged(draw("inv_1"), CASES / case)


def test_net_names_that_differ_only_in_case_fail():
    with pytest.raises(LabelError, match="nets Y and y differ only in case"):
        judged(draw("inv_1"), CASES / "labels/inv_1_case.cdl")


def test_a_cell_without_outline_fails():
    layout = draw("inv_1")
    layout.top_cell().shapes(layer(layout, "prBoundary")).clear()
    with pytest.raises(LabelError, match="no prBoundary outline"):
        judged(layout, INV_CDL)


def swapped_texts(layout, a: str, b: str):
    """The layout with the texts a and b traded wherever they stand."""
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text_string
            if text in (a, b):
                shape.text_string = b if text == a else a
    return layout


def test_a_mirror_image_cell_matches_once_its_ports_are_pinned():
    """dr_xor2_1 is its own mirror image (aT with aF, xT with xF, dT with dF): by topology alone
    every net matches only with a warning, so its signal ports are pinned by their pin labels."""
    layout = draw("dr_xor2_1")              # held: a cell needs its layout alive
    top = layout.top_cell()
    schematic, spelling = read_schematic(cell_view(ROOT, top.name, "cdl"), top.name)
    extraction = Extraction(top)
    _, problems = match_nets(extraction.netlist, extraction.circuit, schematic, spelling,
                             extraction.supplies())
    assert problems and all("MatchWithWarning" in p for p in problems)
    assert judged(draw("dr_xor2_1")).errors == []


@pytest.mark.parametrize("a, b", [("dT", "dF"), ("xT", "xF")])
def test_mirror_image_inner_labels_traded_are_found(a, b):
    report = judged(swapped_texts(draw("dr_xor2_1"), a, b))
    assert any(f"label {a} " in e and f"schematic net {b}" in e for e in report.errors)
    assert any(f"label {b} " in e and f"schematic net {a}" in e for e in report.errors)
