"""The test block's generator, the platform's generated files, and the reading of the routed block:
masters (design review DR-4), antenna counts and the report's figures."""

import os
import re
import subprocess
import types
from pathlib import Path

import pytest

from zedrail import block as B
from zedrail import platform as P
from zedrail import template as T
from zedrail.cells import GENERATORS
from zedrail.cli import main
from zedrail.views import cell_view, site_lef_file

ROOT = Path(__file__).resolve().parents[1]
ROUTED_DEF = ROOT / "build" / "block" / "6_final.def"
CASES = Path(__file__).parent / "cases" / "block"


def template_copy(**changes):
    """A copy of the template with some values changed, for the generators."""
    t = types.SimpleNamespace(**{k: getattr(T, k) for k in dir(T) if not k.startswith("__")})
    for k, v in changes.items():
        setattr(t, k, v)
    return t


def instances(netlist: str) -> list[tuple[str, dict]]:
    return [(m.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(2))))
            for m in re.finditer(r"^\s+(\w+) u\d+ \((.*)\);$", netlist, re.M)]


# ---- the netlist generator ----

def test_netlist_instantiates_every_logic_cell_and_the_flow_places_the_rest():
    text = B.netlist()
    used = {cell for cell, _ in instances(text)}
    assert used == set(B.LOGIC_CELLS)
    assert used | set(B.flow_placed()) == set(B.ROW_CELLS)
    per_trunk = T.BLOCK_TRUNK_STAGES + T.BLOCK_FANOUT * T.BLOCK_BRANCH_STAGES
    assert len(instances(text)) == T.BLOCK_INPUTS * per_trunk


def test_netlist_has_no_dead_logic():
    """Every net has one driver and at least one load, so the flow's dead-logic removal finds
    nothing; each output port is driven and each input port loaded."""
    drivers, loads = {}, {}
    for _, pins in instances(B.netlist()):
        for pin, net in pins.items():
            (drivers if pin == "Y" else loads).setdefault(net, []).append(pin)
    ins, outs = B.ports()
    assert all(len(drivers.get(n, [])) == 1 for n in outs)
    assert all(n in loads and n not in drivers for n in ins)
    for net, d in drivers.items():
        assert len(d) == 1
        assert net in outs or net in loads


def test_ports_stay_within_the_stated_count():
    ins, outs = B.ports()
    assert len(ins) + len(outs) <= T.BLOCK_MAX_PORTS
    at_limit = template_copy(BLOCK_MAX_PORTS=len(ins) + len(outs))
    B.ports(at_limit)
    just_past = template_copy(BLOCK_MAX_PORTS=len(ins) + len(outs) - 1)
    with pytest.raises(B.BlockError, match="BLOCK_MAX_PORTS"):
        B.ports(just_past)


def test_a_cell_missing_from_the_library_is_refused_by_name():
    with pytest.raises(B.BlockError, match="not in the library: nand2_1"):
        B.netlist(logic=("inv_1", "nand2_1"))


def test_a_library_cell_that_nothing_places_is_refused_by_name():
    with pytest.raises(B.BlockError, match="would not place: buf_4"):
        B.check_cells(library=(*B.ROW_CELLS, "buf_4"))


def test_a_cell_of_two_inputs_is_refused_by_the_chain(tmp_path):
    (tmp_path / "nand2_1").mkdir()
    (tmp_path / "nand2_1" / "nand2_1.cdl").write_text(
        ".SUBCKT nand2_1 A B VGND VNB VPB VPWR Y\n*.PININFO A:I B:I VGND:P VNB:P VPB:P VPWR:P Y:O\n"
        "XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ENDS nand2_1\n")
    with pytest.raises(B.BlockError, match="nand2_1: the chain takes .* not 2 and 1"):
        B.cell_pins("nand2_1", tmp_path)
    assert B.cell_pins("inv_1") == ("A", "Y")


def test_block_config_takes_the_templates_floorplan():
    changed = template_copy(BLOCK_CORE_UTILIZATION=55)
    assert "CORE_UTILIZATION = 70" in B.config_mk()
    assert "CORE_UTILIZATION = 55" in B.config_mk(changed)


# ---- the platform generator ----

def test_tapcell_distance_and_site_come_from_the_template():
    tcl = P.tapcell_tcl()
    assert f"-distance {T.TAP_DISTANCE:g}" in tcl
    assert f"-tapcell_master {T.TAP_CELL}" in tcl and f"-endcap_master {T.TAP_CELL}" in tcl
    assert f"PLACE_SITE = {T.SITE_NAME}" in P.config_mk()
    assert f"TAP_CELL_NAME = {T.TAP_CELL}" in P.config_mk()


def test_a_changed_template_value_changes_the_generated_files():
    changed = template_copy(TAP_DISTANCE=7.0, SITE_NAME="zr12x")
    assert "-distance 7 " in P.tapcell_tcl(changed) + " "
    assert P.tapcell_tcl(changed) != P.tapcell_tcl()
    assert "PLACE_SITE = zr12x" in P.config_mk(t=changed)
    no_endcap = template_copy(TAP_ENDCAP=False)
    assert "-endcap_master" not in P.tapcell_tcl(no_endcap)


def test_merged_lef_has_the_site_first_then_every_macro():
    text = P.merged_lef(ROOT)
    heads = re.findall(r"^(SITE|MACRO) (\S+)$", text, re.M)
    assert heads == [("SITE", T.SITE_NAME)] + [("MACRO", c) for c in GENERATORS]
    assert text.count("END LIBRARY") == 1


def test_merged_lef_refuses_a_missing_or_garbled_lef(tmp_path):
    with pytest.raises(P.PlatformError, match="no LEF"):
        P.merged_lef(tmp_path)
    site = site_lef_file(tmp_path)
    site.parent.mkdir(parents=True)
    site.write_text(site_lef_file(ROOT).read_text())
    for name in GENERATORS:
        lef = cell_view(tmp_path, name, "lef")
        lef.parent.mkdir(parents=True)
        lef.write_text(cell_view(ROOT, name, "lef").read_text())
    cell_view(tmp_path, "inv_1", "lef").write_text("VERSION 5.7 ;\nMACRO inv_1\n  SIZE 1 BY 1 ;\n")
    with pytest.raises(P.PlatformError, match="inv_1.lef: no MACRO inv_1"):
        P.merged_lef(tmp_path)


# ---- DR-4: the masters of the routed block ----

def test_routed_block_masters_are_exactly_the_row_cells():
    masters = B.def_masters(ROUTED_DEF)
    B.check_masters(masters, B.ROW_CELLS)
    generated = instances(B.netlist())
    for cell in B.LOGIC_CELLS:
        assert masters[cell] == sum(1 for c, _ in generated if c == cell)


@pytest.mark.parametrize("found, message", [
    ({"inv_1": 1, "tap_1": 1}, "missing fill_1; not row cells none"),
    ({"inv_1": 1, "tap_1": 1, "fill_1": 1, "sky130_fd_sc_hd__buf_4": 1},
     "missing none; not row cells sky130_fd_sc_hd__buf_4"),
])
def test_one_master_more_or_fewer_fails(found, message):
    with pytest.raises(B.BlockError, match=message):
        B.check_masters(found, B.ROW_CELLS)


def test_missing_def_fails_with_a_clear_message(tmp_path):
    with pytest.raises(B.BlockError, match="no DEF .*make block"):
        B.def_masters(tmp_path / "6_final.def")


@pytest.mark.parametrize("case, message", [
    ("no_components.def", "no COMPONENTS section"),
    ("count_mismatch.def", "COMPONENTS says 3, 2 read"),
    ("garbled_component.def", "unreadable component"),
])
def test_garbled_def_fails(case, message):
    with pytest.raises(B.BlockError, match=message):
        B.def_masters(CASES / case)


# ---- antennas ----

ANT = "[INFO ANT-0002] Found {} net violations.\n[INFO ANT-0001] Found {} pin violations.\n"


@pytest.mark.parametrize("net, pin, rc", [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)])
def test_any_antenna_violation_fails(tmp_path, net, pin, rc):
    log = tmp_path / "antennas.log"
    log.write_text("read_db x\n" + ANT.format(net, pin))
    assert main(["antennas", str(log)]) == rc


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                  ANT.format(0, 0) * 2, ANT.format("x", 0)])
def test_missing_or_garbled_antenna_log_fails(tmp_path, text):
    log = tmp_path / "antennas.log"
    log.write_text(text)
    assert main(["antennas", str(log)]) == 1
    assert main(["antennas", str(tmp_path / "none.log")]) == 1


def lef_value(path: Path, layer: str, key: str) -> float:
    body = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", path.read_text(), re.S | re.M).group(1)
    return float(re.search(rf"^\s*{key} (?:PWL \( \( 0 )?([\d.]+)", body, re.M).group(1))


def planted_def(length_um: float) -> str:
    """inv_1's input A wired on li1 from a block pin; the pin brings no diffusion."""
    pin = re.search(r"PIN A\n(?:.*\n)*?\s+RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                    cell_view(ROOT, "inv_1", "lef").read_text())
    x0, y0, x1, y1 = (float(v) for v in pin.groups())
    xa, ya = 150 + (x0 + x1) / 2, (y0 + y1) / 2
    xs = xa - length_um
    nm = lambda v: int(round(v * 1000))
    return (CASES / "planted_antenna.def.in").read_text().format(
        pin_x=nm(xs), y=nm(ya), end_x=nm(xa))


@pytest.mark.parametrize("scale, violations", [(0.95, 0), (1.05, 1)])
def test_check_antennas_reads_our_gate_area_as_a_hand_calculation_says(tmp_path, scale, violations):
    """li1's side-area ratio limit (no diffusion) is 75; a li1 wire of length L, thickness t, on a
    gate of area G has a side-area ratio of about 2 L t / G. A wire 5% past the limit's length
    fails `zedrail antennas`, one 5% short passes, and OpenROAD's ratio agrees with the hand
    calculation within 2%, so it reads inv_1's ANTENNAGATEAREA."""
    tlef = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
    limit = lef_value(tlef, "li1", "ANTENNADIFFSIDEAREARATIO")
    thickness = lef_value(tlef, "li1", "THICKNESS")
    lef = cell_view(ROOT, "inv_1", "lef").read_text()
    gate = float(re.search(r"ANTENNAGATEAREA ([\d.]+)", lef)[1])
    length = scale * limit * gate / (2 * thickness)
    (tmp_path / "planted.def").write_text(planted_def(length))
    script = tmp_path / "run.tcl"
    script.write_text(f"read_lef {tlef}\nread_lef {ROOT / P.lef_file()}\n"
                      f"read_def {tmp_path / 'planted.def'}\ncheck_antennas -verbose -net a\n")
    log = tmp_path / "antennas.log"
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    side = re.search(r"Partial area ratio:\s+([\d.]+)\n\s+Required ratio:\s+[\d.]+ \(Side area\)",
                     log.read_text())
    assert side, log.read_text()
    assert float(side[1]) == pytest.approx(2 * length * thickness / gate, rel=0.02)
    assert B.antenna_counts(log.read_text())["net"] == violations
    assert main(["antennas", str(log)]) == violations


# ---- the report's readers ----

def test_route_violations_in_order_and_refused_when_counts_are_missing():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 16.\n"
           "[INFO DRT-0195] Start 1st optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert B.route_violations(log) == [16, 0]
    with pytest.raises(B.BlockError, match="2 iterations started, 1 violation counts"):
        B.route_violations(log.rsplit("[INFO DRT-0199]", 1)[0])
    with pytest.raises(B.BlockError):
        B.route_violations("")


def test_elapsed_and_wall_time_readers(tmp_path):
    a, b = tmp_path / "a.log", tmp_path / "b.log"
    a.write_text("x\nElapsed time: 0:01.50[h:]min:sec. CPU time: user 1\n")
    b.write_text("Elapsed time: 1:02:03.25[h:]min:sec. CPU\n")
    assert B.elapsed_s([a, b]) == pytest.approx(1.5 + 3723.25)
    b.write_text("no time here\n")
    with pytest.raises(B.BlockError, match="0 'Elapsed time' lines"):
        B.elapsed_s([a, b])
    w = tmp_path / "flow_seconds.txt"
    w.write_text("17.84\n")
    assert B.wall_seconds(w) == 17.84
    for bad in ["", "17.84 s", "Command exited with non-zero status 2\n17.84"]:
        w.write_text(bad)
        with pytest.raises(B.BlockError, match="no wall time"):
            B.wall_seconds(w)


def test_utilisation_agrees_with_the_flows_own_design_area_lines():
    """A second computation: the flow's report_design_area after the floorplan (logic cells) and
    after tapcell (with taps), which prints whole um2 and whole percent."""
    a = B.areas(ROUTED_DEF, ROOT / P.lef_file())
    logs = ROOT / "build" / "block" / "logs"
    for log, area in (("2_1_floorplan.log", a["logic"]),
                      ("2_3_floorplan_tapcell.log", a["logic"] + a["taps"])):
        um2, pct = map(int, re.search(r"^Design area (\d+) um\^2 (\d+)% utilization\.$",
                                      (logs / log).read_text(), re.M).groups())
        assert area == pytest.approx(um2, abs=0.5)
        assert 100 * area / a["core"] == pytest.approx(pct, abs=0.5)
    assert a["logic"] + a["taps"] + a["fill"] == pytest.approx(a["core"])


def test_diagonal_meetings_both_ways_and_none_where_edges_miss():
    """u0 (lower row) ends at 1.38 where f1 (upper) starts; u1 (upper) ends at 3.22 where f0
    (lower) starts; t0 ends at 1.84 where u1 starts; f0 ends at 3.68 where u2 starts. u2's
    right edge and f1's meet nothing."""
    widths = {"inv_1": 1380, "tap_1": 460, "fill_1": 460}
    found = B.diagonal_meetings(CASES / "diagonal.def", widths)
    assert found == {("fill_1", "inv_1"): 3, ("inv_1", "tap_1"): 1}
    with pytest.raises(B.BlockError, match="u0 is a inv_1, whose width is unknown"):
        B.diagonal_meetings(CASES / "diagonal.def", {"tap_1": 460, "fill_1": 460})


def test_lef_sizes_come_from_each_macros_own_block(tmp_path):
    """A MACRO with no SIZE is refused, never given the next MACRO's."""
    lef = tmp_path / "x.lef"
    good = "SITE s\n  SIZE 0.460 BY 4.080 ;\nEND s\n\nMACRO b\n  SIZE 1.380 BY 4.080 ;\nEND b\n"
    lef.write_text(good)
    assert B.lef_sizes(lef) == {"s": (0.46, 4.08), "b": (1.38, 4.08)}
    lef.write_text("MACRO a\n  CLASS CORE ;\nEND a\n\n" + good)
    with pytest.raises(B.BlockError, match="a has no SIZE"):
        B.lef_sizes(lef)
    lef.write_text("VERSION 5.7 ;\n")
    with pytest.raises(B.BlockError, match="no SITE or MACRO"):
        B.lef_sizes(lef)


def test_an_unplaced_component_is_refused_by_the_corner_count(tmp_path):
    d = tmp_path / "unplaced.def"
    d.write_text((CASES / "diagonal.def").read_text().replace("+ PLACED ( 3680 4080 ) FS ", ""))
    assert B.def_masters(d)["inv_1"] == 3
    with pytest.raises(B.BlockError, match="u2 is not placed"):
        B.diagonal_meetings(d, {"inv_1": 1380, "tap_1": 460, "fill_1": 460})
