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
    return [(cell, pins) for cell, _, pins in named_instances(netlist)]


def named_instances(netlist: str) -> list[tuple[str, str, dict]]:
    return [(m.group(1), m.group(2), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(3))))
            for m in re.finditer(r"^\s+(\w+) (u\d+) \((.*)\);$", netlist, re.M)]


def port_names(netlist: str) -> tuple[list, list]:
    ins = re.search(r"^\s+input (.*);$", netlist, re.M).group(1).split(", ")
    outs = re.search(r"^\s+output (.*);$", netlist, re.M).group(1).split(", ")
    return ins, outs


def drivers_and_loads(netlist: str) -> tuple[dict, dict]:
    """{net: [(instance, cell, pin)]} of the cells' outputs and of their inputs, with the pin
    directions of each cell's CDL."""
    drivers, loads = {}, {}
    for cell, name, pins in named_instances(netlist):
        outs = B.signal_pins(cell)[1]
        for pin, net in pins.items():
            (drivers if pin in outs else loads).setdefault(net, []).append((name, cell, pin))
    return drivers, loads


@pytest.fixture(params=["as committed", "none awaiting"])
def library(request, monkeypatch):
    """The row cells with the awaiting list as committed, and with it emptied, so that the block
    is tested as it is routed today and as it will be once every drawn cell has timing views."""
    if request.param == "none awaiting":
        monkeypatch.setattr(B, "AWAITING_TIMING_VIEWS", ())
    return B.row_cells()


@pytest.fixture
def none_awaiting(monkeypatch):
    monkeypatch.setattr(B, "AWAITING_TIMING_VIEWS", ())
    return B.row_cells()


# ---- the netlist generator ----

def test_netlist_places_every_row_cell_and_the_flow_places_the_tap_and_fill(library):
    text = B.netlist()
    cells = [cell for cell, _ in instances(text)]
    assert set(cells) | set(B.flow_placed()) == set(library)
    assert not set(cells) & set(B.flow_placed())
    stages = [c for c in cells if c in B.DOMINO_CELLS]
    assert len(stages) == (T.BLOCK_DOMINO_STAGES if set(B.DOMINO_CELLS) & set(library) else 0)

    # every input pair but the chained one is a static pair of three inverters
    static_pairs = sum(len(B.domino_pins(c)[1]) for c in stages) - max(len(stages) - 1, 0)
    per_trunk = T.BLOCK_TRUNK_STAGES + T.BLOCK_FANOUT * T.BLOCK_BRANCH_STAGES
    assert cells.count("inv_1") == T.BLOCK_INPUTS * per_trunk + 3 * static_pairs


def test_every_instance_reaches_an_output_port(library):
    """No instance is dead logic: each one lies in the fan-in of an output port, every net has
    exactly one driver and a load or a port, and each input port is loaded and never driven."""
    text = B.netlist()
    drivers, loads = drivers_and_loads(text)
    ins, outs = port_names(text)
    assert (ins, outs) == tuple(B.ports(domino=B.placed_domino()))
    assert all(n in loads and n not in drivers for n in ins)
    for net, d in drivers.items():
        assert len(d) == 1, net
        assert net in outs or net in loads, net
    pins_of = {name: pins for _, name, pins in named_instances(text)}
    reached, nets = set(), list(outs)
    while nets:
        net = nets.pop()
        for name, cell, _ in drivers.get(net, []):
            if name not in reached:
                reached.add(name)
                ins_of_cell = B.signal_pins(cell)[0]
                nets += [n for p, n in pins_of[name].items() if p in ins_of_cell]
    assert reached == set(pins_of)


def test_every_pin_of_each_domino_stage_is_connected(none_awaiting):
    text = B.netlist()
    stages = [(cell, pins) for cell, pins in instances(text) if cell in B.DOMINO_CELLS]
    assert len(stages) == T.BLOCK_DOMINO_STAGES
    for cell, pins in stages:
        ins, outs = B.signal_pins(cell)
        assert set(pins) == set(ins + outs)
        clock = B.domino_pins(cell)[0]
        assert pins[clock] == B.CLOCK_PORT


def rail_faults(netlist: str) -> list[str]:
    """Domino input rails without a monotonic source. A pair must be either another stage's
    outputs, true to true and false to false, or a static pair: inverter chains from one input
    port, of even length to the true rail and odd length to the false rail."""
    drivers, _ = drivers_and_loads(netlist)
    ins, _ = port_names(netlist)
    pins_of = {name: pins for _, name, pins in named_instances(netlist)}
    faults = []

    def static_source(net: str) -> tuple[str, int] | None:
        depth = 0
        while net in drivers:
            name, cell, _ = drivers[net][0]
            if cell != B.PAIR_CELL:
                return None
            net = pins_of[name][B.cell_pins(cell)[0]]
            depth += 1
        return (net, depth) if net in ins and net != B.CLOCK_PORT else None

    for cell, name, pins in named_instances(netlist):
        if cell not in B.DOMINO_CELLS:
            continue
        clock, in_pairs, _ = B.domino_pins(cell)
        if pins[clock] != B.CLOCK_PORT:
            faults.append(f"{name} {clock}: not the clock port")
        for true, false in in_pairs:
            t_driver = drivers[pins[true]][0]
            f_driver = drivers[pins[false]][0]
            if t_driver[1] in B.DOMINO_CELLS or f_driver[1] in B.DOMINO_CELLS:
                y_true, y_false = B.domino_pins(t_driver[1])[2]
                if t_driver[0] != f_driver[0] or (t_driver[2], f_driver[2]) != (y_true, y_false):
                    faults.append(f"{name} {true}/{false}: not one stage's {y_true}/{y_false}")
                continue
            t_source, f_source = static_source(pins[true]), static_source(pins[false])
            if (t_source is None or f_source is None or t_source[0] != f_source[0]
                    or t_source[1] % 2 or not f_source[1] % 2):
                faults.append(f"{name} {true}/{false}: not a static pair, {t_source} {f_source}")
    return faults


def test_every_domino_input_rail_has_a_monotonic_source(none_awaiting):
    text = B.netlist()
    assert rail_faults(text) == []
    chained = [pins for cell, pins in instances(text)
               if cell in B.DOMINO_CELLS and pins["aT"].startswith("d")
               and pins["aT"].endswith("_yT")]
    assert len(chained) == T.BLOCK_DOMINO_STAGES - 1


def test_the_rail_check_finds_a_swapped_pair_and_an_inverted_domino_rail(none_awaiting):
    """Two wrong wirings, each a deliberate test bug applied to a copy of the netlist: the
    second stage takes the first stage's rails crossed, and a static rail's inverter is fed by a
    domino rail, whose inverse falls during evaluation."""
    text = B.netlist()
    swapped = text.replace(".aT(d0_yT), .aF(d0_yF)", ".aT(d0_yF), .aF(d0_yT)")
    assert swapped != text
    assert rail_faults(swapped) == [f"{name} aT/aF: not one stage's yT/yF"
                                    for cell, name, pins in named_instances(swapped)
                                    if pins.get("aT") == "d0_yF"]
    first_false = next(pins["A"] for cell, pins in instances(text) if pins.get("Y") == "d1_bF")
    inverted = text.replace(f".A({first_false}), .Y(d1_bF)", ".A(d0_yT), .Y(d1_bF)")
    assert inverted != text
    faults = rail_faults(inverted)
    assert len(faults) == 1 and "bT/bF: not a static pair" in faults[0]


def test_an_awaiting_domino_cell_leaves_the_netlist_as_without_it(monkeypatch):
    """While the domino cells await their timing views the block has no domino chain, clock port
    or chain outputs: the netlist is the one generated with no domino cell at all."""
    monkeypatch.setattr(B, "AWAITING_TIMING_VIEWS", ("dr_and2_1", "dr_xor2_1"))
    text = B.netlist()
    assert text == B.netlist(domino=())
    assert "dr_and2_1" not in text and B.CLOCK_PORT not in port_names(text)[0]


def test_a_domino_cell_neither_drawn_nor_awaiting_is_refused_by_name():
    with pytest.raises(B.BlockError, match="not in the library: dr_or2_1"):
        B.netlist(domino=("dr_or2_1",))


@pytest.mark.parametrize("stages, fails", [(2, False), (1, True)])
def test_the_domino_chain_needs_two_stages(none_awaiting, stages, fails):
    t = template_copy(BLOCK_DOMINO_STAGES=stages)
    if fails:
        with pytest.raises(B.BlockError, match="BLOCK_DOMINO_STAGES 1"):
            B.netlist(t=t)
    else:
        text = B.netlist(t=t)
        assert sum(c in B.DOMINO_CELLS for c, _ in instances(text)) == 2
        assert rail_faults(text) == []


@pytest.mark.parametrize("ports, outputs", [
    ("CLK aF aT bT VGND VNB VPB VPWR yF yT", "CLK:I aF:I aT:I bT:I yF:O yT:O"),
    ("CLK aF aT bF bT VGND VNB VPB VPWR Y", "CLK:I aF:I aT:I bF:I bT:I Y:O"),
])
def test_a_domino_cell_without_rail_pairs_is_refused(tmp_path, ports, outputs):
    """A b input with one rail only, and a single output, are each refused."""
    (tmp_path / "dr_bad_1").mkdir()
    (tmp_path / "dr_bad_1" / "dr_bad_1.cdl").write_text(
        f".SUBCKT dr_bad_1 {ports}\n*.PININFO {outputs} VGND:P VNB:P VPB:P VPWR:P\n"
        "XFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15\n.ENDS dr_bad_1\n")
    with pytest.raises(B.BlockError, match="dr_bad_1: the domino chain takes cells of one clock"):
        B.domino_pins("dr_bad_1", tmp_path)
    assert B.domino_pins("dr_and2_1") == ("CLK", [("aT", "aF"), ("bT", "bF")], ("yT", "yF"))


def test_the_static_pairs_refuse_a_cell_that_does_not_invert(none_awaiting, monkeypatch):
    monkeypatch.setitem(B.FUNCTIONS, "inv_1", {"Y": "A"})
    with pytest.raises(B.BlockError, match="inv_1: the rail pairs need an inverter"):
        B.netlist()


def test_ports_stay_within_the_stated_count(library):
    ins, outs = B.ports(domino=B.placed_domino())
    assert len(ins) + len(outs) <= T.BLOCK_MAX_PORTS
    at_limit = template_copy(BLOCK_MAX_PORTS=len(ins) + len(outs))
    B.netlist(t=at_limit)
    just_past = template_copy(BLOCK_MAX_PORTS=len(ins) + len(outs) - 1)
    with pytest.raises(B.BlockError, match="BLOCK_MAX_PORTS"):
        B.netlist(t=just_past)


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


# ---- the masters of the routed block ----

def test_routed_block_masters_are_exactly_the_row_cells():
    masters = B.def_masters(ROUTED_DEF)
    B.check_masters(masters, B.ROW_CELLS)
    generated = instances(B.netlist())
    for cell in B.LOGIC_CELLS:
        assert masters[cell] == sum(1 for c, _ in generated if c == cell)


@pytest.mark.parametrize("drop, add, message", [
    ("fill_1", None, "missing fill_1; not row cells none"),
    (None, "sky130_fd_sc_hd__buf_4", "missing none; not row cells sky130_fd_sc_hd__buf_4"),
])
def test_one_master_more_or_fewer_fails(drop, add, message):
    found = {c: 1 for c in B.ROW_CELLS if c != drop} | ({add: 1} if add else {})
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

def test_route_violations_read_every_kind_of_iteration():
    """Past the optimisation passes the router runs guides and stubborn tiles passes (seen on
    the block with dr_and2_1 placed); an iteration of a kind the reader does not know leaves a
    count unmatched and is refused."""
    kinds = ["0th optimization", "5th stubborn tiles", "10th guides tiles"]
    log = "".join(f"[INFO DRT-0195] Start {k} iteration.\n"
                  f"[INFO DRT-0199]   Number of violations = {n}.\n"
                  for k, n in zip(kinds, (25, 6, 0)))
    assert B.route_violations(log) == [25, 6, 0]
    unknown = log.replace("10th guides tiles", "10th other tiles")
    with pytest.raises(B.BlockError, match="2 iterations started, 3 violation counts"):
        B.route_violations(unknown)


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


@pytest.mark.parametrize("violations,errors", [
    ([9, 3, 1, 1, 0], []),
    ([9, 3, 1, 1, 1, 0], ["took 6 iterations"]),
    ([9, 3, 1, 1, 1], ["ended with 1 violations"]),
    ([9, 3, 1, 1, 1, 2], ["took 6 iterations", "ended with 2 violations"]),
    ([], ["ran no iteration"]),
])
def test_route_errors_at_the_iteration_bound_and_past_it(violations, errors):
    found = B.route_errors(violations, most=5)
    assert len(found) == len(errors) and all(e in f for e, f in zip(errors, found))


def test_the_routed_block_converges_within_its_iterations():
    """The routed block of `make block`: its pins are reached without trial."""
    log = ROOT / "build/block/logs/5_2_route.log"
    assert log.exists(), f"{log} is missing: make block first"
    assert B.route_errors(B.route_violations(log.read_text())) == []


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


# ---- pin access and the route step's time ----

REPORT = CASES / "report"


def test_the_routers_pin_access_summary_is_read():
    log = (REPORT / "logs" / "5_2_route.log").read_text()
    assert B.pin_access_summary(log) == {"stdCellGenAp": 12, "stdCellValidPlanarAp": 1,
                                         "stdCellValidViaAp": 9, "stdCellPinNoAp": 1,
                                         "stdCellPinCnt": 4}


@pytest.mark.parametrize("edit, message", [
    (("#stdCellPinNoAp        = 1\n", ""), "0 lines of #stdCellPinNoAp"),
    (("#stdCellGenAp          = 12\n", "#stdCellGenAp          = 12\n" * 2),
     "2 lines of #stdCellGenAp"),
    (("#stdCellValidViaAp     = 9", "#stdCellValidViaAp     = nine"),
     "1 lines of #stdCellValidViaAp \\('nine'\\)"),
    (("#stdCellPinCnt         = 4", "#stdCellPinCnt         ="), "1 lines of #stdCellPinCnt"),
])
def test_a_missing_or_garbled_pin_access_summary_fails(edit, message):
    log = (REPORT / "logs" / "5_2_route.log").read_text()
    assert edit[0] in log
    with pytest.raises(B.BlockError, match=message):
        B.pin_access_summary(log.replace(*edit))


def test_access_points_by_master_pin_are_read_and_counted():
    points = B.read_pin_access(REPORT / "pin_access.txt")
    assert points == {("inv_1", "A", "R0"): [("li1", 230, 1870), ("li1", 190, 1870),
                                            ("met1", 230, 2210)],
                      ("inv_1", "A", "MX"): [("li1", 230, 2210)],
                      ("inv_1", "Y", "R0"): []}
    rows = B.pin_access_table(points)
    assert rows[2:] == ["| inv_1 | A | MX | 1 | 1 | 0 | 1 |",
                        "| inv_1 | A | R0 | 3 | 2 | 1 | 2 |",
                        "| inv_1 | Y | R0 | 0 | 0 | 0 | 0 |"]


@pytest.mark.parametrize("line, message", [
    ("inv_1 A R0 2 li1:230,1870", "2 access points announced, 1 given"),
    ("inv_1 A R90 1 li1:230,1870", "unreadable line"),
    ("inv_1 A R0 1 li1:230;1870", "unreadable line"),
    ("inv_1 A R0", "unreadable line"),
    ("inv_1 Y R0 0\ninv_1 Y R0 0", "inv_1 Y R0 given twice"),
    ("# only a comment", "no access points"),
])
def test_a_garbled_access_point_file_fails(tmp_path, line, message):
    path = tmp_path / "pin_access.txt"
    path.write_text(f"# head\n{line}\n")
    with pytest.raises(B.BlockError, match=message):
        B.read_pin_access(path)
    with pytest.raises(B.BlockError, match="no .*nothing.txt"):
        B.read_pin_access(tmp_path / "nothing.txt")


def test_the_report_has_the_route_steps_time_and_the_pin_access_figures():
    """On a small written block: the route log's Elapsed time 2:20.91 is 140.91 s; the floorplan
    log's 0:04.09 adds to it in the steps' sum."""
    logs = REPORT / "logs"
    text = B.report(REPORT / "6_final.def", ROOT / P.lef_file(), logs / "5_2_route.log",
                    REPORT / "antennas.log", sorted(logs.glob("*.log")),
                    REPORT / "flow_seconds.txt", REPORT / "pin_access.txt", "a test", 2)
    assert "| the detailed route step (5_2_route) | 140.9 s |" in text
    assert "| the flow's steps alone, summed | 145.0 s |" in text
    assert "| detailed router's pin access: points generated, valid planar, valid via " \
           "| 12, 1, 9 |" in text
    assert "| cell pins without an access point | 1 of 4 |" in text
    assert "| inv_1 | A | R0 | 3 | 2 | 1 | 2 |" in text
    assert "| detailed-route violations by iteration | 3, 0 |" in text


def test_the_report_fails_without_the_route_steps_time(tmp_path):
    logs = REPORT / "logs"
    route = tmp_path / "5_2_route.log"
    route.write_text((logs / "5_2_route.log").read_text().replace("Elapsed time", "Elapsed"))
    with pytest.raises(B.BlockError, match="0 'Elapsed time' lines"):
        B.report(REPORT / "6_final.def", ROOT / P.lef_file(), route, REPORT / "antennas.log",
                 [logs / "2_1_floorplan.log"], REPORT / "flow_seconds.txt",
                 REPORT / "pin_access.txt", "a test", 2)
