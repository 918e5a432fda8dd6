"""Each cell's description: its two input sets, its agreement with the CDL and with signoff's
configuration, and the layering of the packages that read it."""

import ast
import itertools
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.boolean_functions import parse_boolean_function

from zedrail import library
from zedrail import template as T
from zedrail.cli import main
from zedrail.library import CELLS, Cell
from zedrail.study import report
from zedrail.views.cdl import read_cdl

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "src"
CONFIG = ROOT / "signoff/zedrail.toml"


def entries(path: Path = CONFIG) -> dict:
    with open(path, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f).get("cell", [])}


# ---- THE TWO INPUT SETS ----

def rail_tuple(state: dict) -> tuple:
    return tuple(state[r] for r in ("aT", "aF", "bT", "bF"))


def test_dr_and2_1_legal_set_admits_the_spacer_and_its_valid_set_does_not():
    cell = library.cell("dr_and2_1")
    assert cell.legal == "!(aT & aF) & !(bT & bF)"
    legal = {rail_tuple(s) for s in cell.legal_states()}
    valid = [rail_tuple(s) for s in cell.valid_states()]
    one = ((0, 0), (1, 0), (0, 1))
    assert len(cell.legal_states()) == 9
    assert legal == {a + b for a in one for b in one}
    assert valid == [(0, 1, 0, 1), (0, 1, 1, 0), (1, 0, 0, 1), (1, 0, 1, 0)]
    assert set(valid) < legal and (0, 0, 0, 0) in legal - set(valid)


@pytest.mark.parametrize("name", library.names("domino"))
def test_the_legal_string_admits_exactly_the_legal_states(name):
    cell = library.cell(name)
    assert admitted(cell.legal, cell.rails()) == {tuple(s[r] for r in cell.rails())
                                                  for s in cell.legal_states()}


@pytest.mark.parametrize("name", library.names("domino"))
def test_a_valid_pair_raises_exactly_one_output_rail_and_the_spacer_none(name):
    cell = library.cell(name)
    t, f = cell.outputs()
    for values, state in zip(cell.valid_values(), cell.valid_states()):
        high = {out: cell.evaluate(out, {**state, cell.clock: 1}) for out in (t, f)}
        assert high == {t: cell.pair_value(values), f: 1 - cell.pair_value(values)}
        assert not any(cell.evaluate(out, {**state, cell.clock: 0}) for out in (t, f))
    spacer = {r: 0 for r in cell.rails()}
    assert not any(cell.evaluate(out, {**spacer, cell.clock: 1}) for out in (t, f))


def test_dr_and2_1_pairs_give_an_and():
    cell = library.cell("dr_and2_1")
    assert {v: cell.pair_value(v) for v in cell.valid_values()} == \
        {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}


# ---- THE DESCRIPTION BESIDE THE CDL AND THE TEMPLATE ----

@pytest.mark.parametrize("name", list(CELLS))
def test_the_cdl_has_the_described_ports_and_directions(name):
    cell, sub = library.cell(name), read_cdl(ROOT / "cells" / name / f"{name}.cdl", name)
    assert tuple(sub.ports) == cell.ports
    inputs = {str(s) for f in cell.functions.values() for s in parse_boolean_function(f).free_symbols}
    assert {p for p in sub.ports if sub.pininfo[p] == "O"} == set(cell.functions)
    assert {p for p in sub.ports if sub.pininfo[p] == "I"} == inputs


def test_the_tap_and_fill_cells_are_the_templates():
    assert library.names("tap") == [T.TAP_CELL]
    assert library.names("fill") == list(T.FILL_CELLS)


def test_a_description_naming_no_port_or_kind_is_refused():
    cell = library.cell("dr_and2_1")
    with pytest.raises(library.LibraryError, match="cT, cF not among its ports"):
        replace(cell, pairs=("a", "b", "c"))
    with pytest.raises(library.LibraryError, match="kind 'latch'"):
        replace(cell, kind="latch")
    with pytest.raises(library.LibraryError, match="no cell 'nand2_1'"):
        library.cell("nand2_1")


def test_the_per_cell_targets_query_the_domino_cells_and_their_candidates(monkeypatch, capsys):
    assert main(["cells", "--domino"]) == 0
    assert capsys.readouterr().out.split() == library.names("domino") == ["dr_and2_1", "dr_xor2_1"]
    seen = []
    monkeypatch.setattr(report, "study", lambda cell, found, jobs, run: seen.append(found) or "")
    assert main(["study", "dr_and2_1", "--run", "a test"]) == 0
    assert seen == [[(n, Path(p)) for n, p in library.cell("dr_and2_1").study]]
    assert main(["study", "inv_1", "--run", "a test"]) == 1
    assert "inv_1: no candidate netlists" in capsys.readouterr().err


def test_the_description_needs_no_layout_tool():
    blocked = "import sys; sys.modules['klayout'] = None; "
    code = blocked + "import zedrail.library, zedrail.netlist, zedrail.study.bench"
    subprocess.run([sys.executable, "-c", code], check=True, cwd=ROOT,
                   env={"PYTHONPATH": str(SRC), "PATH": "/usr/bin:/bin"})


# ---- SIGNOFF'S [[cell]] ENTRIES ----

def admitted(legal: str, rails: tuple) -> set:
    """The states of `rails` that a legal expression admits."""
    e = parse_boolean_function(legal)
    unknown = {str(s) for s in e.free_symbols} - set(rails)
    if unknown:
        raise ValueError(f"legal names {', '.join(sorted(unknown))}, which are no input rails")
    return {v for v in itertools.product((0, 1), repeat=len(rails))
            if e.subs({s: bool(v[rails.index(str(s))]) for s in e.free_symbols})}


def entry_differences(entry: dict | None, cell: Cell) -> list[str]:
    """How a [[cell]] entry of signoff's configuration differs from the cell's description."""
    if entry is None:
        return [f"{cell.name}: no [[cell]] entry"]
    out = []
    if entry.get("ports", "").split() != list(cell.ports):
        out.append(f"ports {entry.get('ports')!r}, described {' '.join(cell.ports)!r}")
    precharge = entry.get("precharge")
    if (precharge and "".join(precharge.split())) != cell.precharge:
        out.append(f"precharge {precharge!r}, described {cell.precharge!r}")
    legal = entry.get("legal")
    if legal is None or cell.legal is None:
        if legal != cell.legal:
            out.append(f"legal {legal!r}, described {cell.legal!r}")
    else:
        try:
            states = admitted(legal, cell.rails())
        except Exception as e:
            return out + [f"legal {legal!r}: {e}"]
        described = {tuple(s[r] for r in cell.rails()) for s in cell.legal_states()}
        if states != described:
            out.append(f"legal {legal!r} admits {len(states)} states, the description "
                       f"{len(described)}")
    return out


@pytest.mark.parametrize("name", list(CELLS))
def test_signoff_entry_matches_the_description(name):
    assert entry_differences(entries().get(name), library.cell(name)) == []


def test_every_signoff_entry_is_a_described_cell():
    assert set(entries()) <= set(CELLS)


AND2 = {"name": "dr_and2_1", "ports": "CLK aF aT bF bT VGND VNB VPB VPWR yF yT",
        "precharge": "!CLK", "legal": "!(aT & aF) & !(bT & bF)"}


def test_the_planted_entry_is_a_copy_of_the_configurations():
    assert {k: entries()["dr_and2_1"][k] for k in AND2} == AND2


@pytest.mark.parametrize("key, value, message", [
    ("ports", "CLK aT aF bF bT VGND VNB VPB VPWR yF yT", "ports"),
    ("ports", "CLK aF aT bF bT VGND VNB VPB VPWR yF", "ports"),
    ("precharge", "CLK", "precharge"),
    ("precharge", None, "precharge"),
    ("legal", "!(aT & aF)", "admits 12 states"),
    ("legal", "!(aT | aF) & !(bT & bF)", "admits 3 states"),
    ("legal", "!(aT & aF) & !(cT & cF)", "no input rails"),
    ("legal", None, "legal"),
])
def test_a_planted_difference_fails(key, value, message):
    entry = {k: v for k, v in {**AND2, key: value}.items() if v is not None}
    found = entry_differences(entry, library.cell("dr_and2_1"))
    assert len(found) == 1 and message in found[0]


def test_a_missing_entry_fails_and_a_rewritten_legal_passes():
    cell = library.cell("dr_and2_1")
    assert entry_differences(None, cell) == ["dr_and2_1: no [[cell]] entry"]
    assert entry_differences({**AND2, "legal": "!(bF & bT) & !(aF & aT)"}, cell) == []
    assert entry_differences({**AND2, "precharge": "! CLK"}, cell) == []
    inv = library.cell("inv_1")
    assert entry_differences({"name": "inv_1", "ports": "A VGND VNB VPB VPWR Y"}, inv) == []
    assert len(entry_differences({"name": "inv_1", "ports": "A VGND VNB VPB VPWR Y",
                                  "precharge": "!CLK"}, inv)) == 1


# ---- NEITHER THE CHARACTERISER NOR THE BENCHES IMPORTS THE OTHER ----

def imported(source: str, module: str) -> set:
    """Every module that `source` (module `module`) imports, at any depth of its code."""
    package = module.rsplit(".", 1)[0]
    out = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(parent + ([base] if base else []))
            out |= {base} | {f"{base}.{a.name}" for a in node.names}
    return out


def crossings(source: str, module: str, forbidden: str) -> list[str]:
    """The imports of `source` that reach package `forbidden` or a module inside it."""
    return sorted(m for m in imported(source, module)
                  if m == forbidden or m.startswith(forbidden + "."))


def modules(package: str) -> list[tuple[str, Path]]:
    folder = SRC / package.replace(".", "/")
    return [(".".join([package, *p.relative_to(folder).with_suffix("").parts]), p)
            for p in sorted(folder.rglob("*.py"))]


@pytest.mark.parametrize("package, forbidden", [("zedrail.char", "zedrail.study"),
                                                ("zedrail.study", "zedrail.char")])
def test_the_characteriser_and_the_benches_do_not_import_each_other(package, forbidden):
    found = {m: crossings(p.read_text(), m, forbidden) for m, p in modules(package)}
    assert len(found) > 3
    assert {m: c for m, c in found.items() if c} == {}


# planted crossings: deliberate test inputs, each a source that imports across, and last one that
# imports only the shared modules and a package whose name merely begins like study's
@pytest.mark.parametrize("source, found", [
    ("def f():\n    from zedrail.study.netlist import read_subckt\n",
     ["zedrail.study.netlist", "zedrail.study.netlist.read_subckt"]),
    ("import zedrail.study.bench as B\n", ["zedrail.study.bench"]),
    ("from zedrail import study\n", ["zedrail.study"]),
    ("from ..study import netlist\n", ["zedrail.study", "zedrail.study.netlist"]),
    ("from zedrail import corners, netlist, waves\nimport zedrail.studyroom\n", []),
])
def test_the_import_check_flags_a_planted_crossing(source, found):
    assert crossings(source, "zedrail.char.planted", "zedrail.study") == found
