import re
import shutil
import subprocess
from pathlib import Path

import pytest

import domino_lib as D
from zedrail import library
from zedrail import template as T
from zedrail.cells import AWAITING_TIMING_VIEWS
from zedrail.char import verilog as V
from zedrail.views.cdl import read_cdl

ROOT = Path(__file__).resolve().parents[1]
LIB = "synthetic__tt_025C_1v80"


def synthetic(tmp_path, **changes) -> Path:
    path = tmp_path / f"{LIB}.lib"
    path.write_text(D.liberty(**changes))
    return path


def expected(out: str, related: str, kind: str, i: int = None, j: int = None) -> float:
    i, j = T.VERILOG_DELAY_ENTRY if i is None else (i, j)
    return D.entry(D.BASES[(out, related, kind)], i, j)


def domino_model(tmp_path, monkeypatch) -> str:
    """dr_and2_1's committed Verilog with its block written from the synthetic Liberty, as
    `zedrail verilog` writes it."""
    monkeypatch.chdir(ROOT)
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    (lib_dir / V.tt_lib(Path(".")).name).write_text(D.liberty())
    return V.write_verilog("dr_and2_1", lib_dir, tmp_path / "verilog").read_text()


# ---- reading the Liberty ----

def test_input_arcs_are_rise_only_and_clk_arcs_have_both_edges(tmp_path):
    arcs = {(a.related, a.pin): a for a in V.delays(synthetic(tmp_path), "dr_and2_1")}
    assert set(arcs) == {(r, o) for o, r, _ in D.BASES}
    for (related, out), a in arcs.items():
        assert a.rise == pytest.approx(expected(out, related, "cell_rise"))
        if related == "CLK":
            assert a.fall == pytest.approx(expected(out, related, "cell_fall"))
        else:
            assert a.fall is None


@pytest.mark.parametrize("entry", [(3, 3), (2, 5), (5, 2)])
def test_delays_are_read_at_the_delay_entry(tmp_path, monkeypatch, entry):
    monkeypatch.setattr(T, "VERILOG_DELAY_ENTRY", entry)
    i, j = entry
    for a in V.delays(synthetic(tmp_path), "dr_and2_1"):
        assert a.rise == pytest.approx(expected(a.pin, a.related, "cell_rise", i, j))
        assert (a.slew, a.load) == (pytest.approx(D.SLEWS[i]), pytest.approx(D.LOADS[j]))


def test_a_precharge_arc_without_its_fall_reads_but_is_not_written(tmp_path):
    arcs = V.delays(synthetic(tmp_path, drop=("yT", "CLK", "cell_fall")), "dr_and2_1")
    assert [a.fall for a in arcs if (a.related, a.pin) == ("CLK", "yT")] == [None]
    with pytest.raises(ValueError, match="CLK -> yT: a precharge arc needs cell_rise and cell_"):
        V.specify_block(arcs, LIB, precharge="CLK")


# a garbled or incomplete Liberty is refused, never read as something else
GARBLED = {
    "truncated": lambda t: t[: len(t) // 2],
    "text in a table": lambda t: t.replace("0.5330000", "0.53x0000", 1),
    "short row": lambda t: t.replace('"0.5300000, 0.5310000, ', '"0.5310000, ', 1),
    "no related pin": lambda t: t.replace('related_pin : "CLK";', "", 1),
    "two groups of one arc": lambda t: t.replace('related_pin : "aT";', 'related_pin : "bT";', 2),
    "a setup arc": lambda t: t.replace("type : combinational;", "type : setup_rising;", 1),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_a_garbled_liberty_is_refused(tmp_path, change):
    path = tmp_path / "garbled.lib"
    path.write_text(change(D.liberty()))
    with pytest.raises(ValueError):
        V.delays(path, "dr_and2_1")


@pytest.mark.parametrize("changes,message", [
    ({"drop": ("yF", "aT", "cell_rise")}, "dr_and2_1 aT -> yF: 0 cell_rise tables"),
    ({"bent": ("yT", "CLK", "cell_fall")}, "cell_rise and cell_fall of one arc on different grids"),
])
def test_an_incomplete_arc_is_refused(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        V.delays(synthetic(tmp_path, **changes), "dr_and2_1")


def test_a_missing_liberty_or_cell_is_refused(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        V.delays(tmp_path / "absent.lib", "dr_and2_1")
    with pytest.raises(ValueError, match="has no cell dr_or2_1"):
        V.delays(synthetic(tmp_path), "dr_or2_1")
    monkeypatch.setattr(T, "VERILOG_DELAY_ENTRY", (len(D.SLEWS), 0))
    with pytest.raises(ValueError, match="has no entry"):
        V.delays(synthetic(tmp_path), "dr_and2_1")


# ---- writing the paths ----

def test_the_clk_arc_is_written_as_its_two_edges(tmp_path):
    lines = V.specify_block(V.delays(synthetic(tmp_path), "dr_and2_1"), LIB, precharge="CLK")
    for out in ("yT", "yF"):
        rise, fall = expected(out, "CLK", "cell_rise"), expected(out, "CLK", "cell_fall")
        assert f"    (posedge CLK => ({out} +: CLK)) = {rise:.3f};" in lines
        assert f"    (negedge CLK => ({out} +: CLK)) = {fall:.3f};" in lines
    assert "  // CLK -> yT: cell_rise (posedge CLK), cell_fall (negedge CLK) of " \
        f"{LIB} [3][3]" in lines


def test_a_rise_only_arc_is_written_on_the_edge_that_raises_the_output():
    rise = [V.Delay("aT", "yT", 0.3333, None, 0.08, 0.008),
            V.Delay("A", "Y", 0.1111, None, 0.08, 0.008, "negative_unate")]
    lines = V.specify_block(rise, LIB)
    assert "    (posedge aT => (yT +: aT)) = 0.333;" in lines
    assert "    (negedge A => (Y -: A)) = 0.111;" in lines
    assert f"  // aT -> yT: cell_rise of {LIB} [3][3]" in lines
    with pytest.raises(ValueError, match="needs a unate sense"):
        V.specify_block([V.Delay("A", "Y", 0.1, None, 0.08, 0.008, "non_unate")], LIB)


def test_a_domino_output_without_a_clk_arc_is_refused(tmp_path):
    arcs = [a for a in V.delays(synthetic(tmp_path), "dr_and2_1")
            if (a.related, a.pin) != ("CLK", "yF")]
    with pytest.raises(ValueError, match="no arc from CLK to yF, so no precharge path"):
        V.specify_block(arcs, LIB, precharge="CLK")


def test_the_written_domino_model_reads_back_with_every_path(tmp_path, monkeypatch):
    model = domino_model(tmp_path, monkeypatch)
    paths = set(V.specify_paths(model))
    want = {("negedge", "CLK", o) for o in ("yT", "yF")}
    want |= {("posedge", r, o) for o, r, _ in D.BASES}
    assert paths == want
    assert V.missing_precharge(model, ["yF", "yT"], "CLK") == []


# ---- precharge paths ----

def domino_cells() -> list[str]:
    return library.names("domino")


def outputs(cell: str) -> list[str]:
    sub = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    return [p for p in sub.ports if sub.pininfo[p] == "O"]


# An awaiting cell's block is written only from its Liberty, so its model has no path yet
@pytest.mark.parametrize("cell", [
    pytest.param(c, marks=pytest.mark.xfail(
        c in AWAITING_TIMING_VIEWS, raises=AssertionError, strict=True,
        reason="awaits its timing views: the specify block is written from its Liberty"))
    for c in domino_cells()])
def test_every_domino_output_has_a_precharge_path(cell):
    clock = library.cell(cell).clock
    path = ROOT / "cells" / cell / f"{cell}.v"
    assert path.exists(), f"no Verilog model {path}"
    model = path.read_text()
    assert V.missing_precharge(model, outputs(cell), clock) == []


def test_the_domino_cells_include_dr_and2_1():
    assert "dr_and2_1" in domino_cells() and outputs("dr_and2_1") == ["yF", "yT"]


def committed_model() -> str:
    return (ROOT / "cells/dr_and2_1/dr_and2_1.v").read_text()


def without(model: str, marker: str) -> str:
    return "".join(ln for ln in model.splitlines(keepends=True) if marker not in ln)


# the committed model with one kind of precharge path taken out or moved to aT
@pytest.mark.parametrize("edit,missing", [
    (lambda m: without(m, "(negedge CLK =>"), ["yF", "yT"]),
    (lambda m: without(m, "(negedge CLK => (yT"), ["yT"]),
    (lambda m: m.replace("(negedge CLK => (yT +: CLK))", "(negedge aT => (yT +: aT))")
     .replace("(negedge CLK => (yF +: CLK))", "(negedge aT => (yF +: aT))"), ["yF", "yT"]),
], ids=["no_precharge", "yF_precharge_only", "precharge_from_aT"])
def test_a_model_without_a_precharge_path_is_caught(edit, missing):
    model = committed_model()
    assert V.missing_precharge(model, ["yF", "yT"], "CLK") == []
    assert V.missing_precharge(edit(model), ["yF", "yT"], "CLK") == missing


def test_an_unreadable_specify_statement_is_refused():
    cut = re.sub(r"(\(negedge CLK => \(yT \+: CLK\)\)).*", r"\1", committed_model())
    with pytest.raises(ValueError, match="cannot read the specify statement"):
        V.specify_paths(cut)
    with pytest.raises(ValueError, match="specify without endspecify"):
        V.specify_paths("module m;\n  specify\n    (A => Y) = 0.1;\n")


# ---- Icarus ----

# Each step sets some inputs, 2 ns after the last; every path is exercised once.
STEPS = [
    {"aT": 1, "bT": 1}, {"CLK": 1}, {"CLK": 0}, {"aT": 0, "bT": 0},      # evaluate on CLK
    {"CLK": 1}, {"aT": 1}, {"bF": 1}, {"CLK": 0}, {"aT": 0, "bF": 0},    # on bF
    {"CLK": 1}, {"bT": 1}, {"aF": 1}, {"CLK": 0}, {"aF": 0, "bT": 0},    # on aF
    {"aF": 1, "bF": 1}, {"CLK": 1}, {"CLK": 0}, {"aF": 0, "bF": 0},      # on CLK
    {"CLK": 1}, {"bT": 1}, {"aT": 1}, {"CLK": 0}, {"aT": 0, "bT": 0},    # on aT
    {"CLK": 1}, {"aT": 1}, {"bT": 1}, {"CLK": 0}, {"aT": 0, "bT": 0},    # on bT
    {"CLK": 1}, {"bF": 1}, {"aT": 1}, {"CLK": 0}, {"aT": 0, "bF": 0},    # on aT
    {"CLK": 1}, {"aF": 1}, {"bT": 1}, {"CLK": 0}, {"aF": 0, "bT": 0},    # on bT
]
STEP_NS = 2
INPUTS = ("CLK", "aF", "aT", "bF", "bT")


def rails(s: dict) -> dict:
    return {"yT": s["CLK"] & s["aT"] & s["bT"],
            "yF": s["CLK"] & ((s["aF"] & s["bF"]) | (s["aF"] & s["bT"]) | (s["aT"] & s["bF"]))}


def events() -> list[tuple[int, str, int]]:
    """(time in ps, output, level) of each output change the steps make, each after the delay of
    the path from the one input that changed."""
    state, out = dict.fromkeys(INPUTS, 0), []
    for k, step in enumerate(STEPS, 1):
        before = rails(state)
        state.update(step)
        for pin, level in rails(state).items():
            if level != before[pin]:
                assert len(step) == 1, f"step {k} changes {pin} from two inputs at once"
                related = next(iter(step))
                delay = expected(pin, related, "cell_rise" if level else "cell_fall")
                out.append((k * STEP_NS * 1000 + round(delay * 1000), pin, level))
    return sorted(out)


def bench_source() -> str:
    body = []
    for step in STEPS:
        body.append(f"    #{STEP_NS} " + " ".join(f"{p} = {v};" for p, v in step.items()))
    regs = ", ".join(f"{p} = 0" for p in INPUTS)
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module tb;",
        f"  reg {regs};",
        "  wire yF, yT;",
        "  dr_and2_1 dut (.yF(yF), .yT(yT), .CLK(CLK), .aF(aF), .aT(aT), .bF(bF), .bT(bT));",
        "  always @(yT) $display(\"%t yT %b\", $realtime, yT);",
        "  always @(yF) $display(\"%t yF %b\", $realtime, yF);",
        "  initial begin",
        "    $timeformat(-12, 0, \"\", 0);",
        *body,
        f"    #{STEP_NS} $finish;",
        "  end",
        "endmodule",
        ""])


def test_icarus_runs_the_model_with_its_delays(tmp_path, monkeypatch):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    (tmp_path / "dr_and2_1.v").write_text(domino_model(tmp_path, monkeypatch))
    (tmp_path / "tb.v").write_text(bench_source())
    subprocess.run(["iverilog", "-gspecify", "-o", "sim", "dr_and2_1.v", "tb.v"], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, check=True, capture_output=True,
                         text=True)

    # the outputs leave X for the precharged level before the first step
    seen = []
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"\s*(\d+) (y[TF]) ([01x])", line)
        if m:
            seen.append((int(m[1]), m[2], m[3]))
        else:
            assert "$finish" in line, f"unread line {line!r}"
    start = STEP_NS * 1000
    assert {(pin, level) for t, pin, level in seen if t < start} >= {("yT", "0"), ("yF", "0")}
    assert sorted((t, pin, int(level)) for t, pin, level in seen if t >= start) == events()
