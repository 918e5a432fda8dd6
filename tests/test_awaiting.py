"""Cells drawn before their timing views (design review R-9): the list in zedrail.cells, the steps
that leave its cells out, and its tie to the narrow rows of signoff/pending."""

import re
from pathlib import Path

import pytest

from zedrail import block, cells, cli
from zedrail.cells import AWAITING_TIMING_VIEWS
from zedrail.cli import main, timed_cells

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff/pending"
# rows every awaiting cell needs: the signoff items its missing Liberty and Verilog keep open
ROWS = ("zedrail:logic:{cell}*", "zedrail:liberty:{cell}*", "zedrail:arcs:{cell}*",
        "zedrail:routed:uses/{cell}")
# faults judged by logic, by the cell they patch
FAULTS = {"zedrail:faults:swap_rails_logic": "dr_and2_1",
          "zedrail:faults:xor_swap_rails_logic": "dr_xor2_1"}
KEY = re.compile(r"[\w*.-]+:[\w*]+(:\S+)?")


def pending_keys(text: str) -> list[str]:
    """Keys of a pending file, read as signoff reads it: comments and blank lines skipped, each
    row a key NAME:CHECK[:ITEM] and a reason of three words or more."""
    keys = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *rest = line.split(None, 1)
        if not KEY.fullmatch(key) or len(" ".join(rest).split()) < 3:
            raise ValueError(f"pending line {n} is no key and reason: {line!r}")
        keys.append(key)
    return keys


def row_cell(key: str) -> str | None:
    """The cell a row of a timing item names: a logic, liberty or arcs item, a routed `uses`, or
    a fault that logic judges."""
    if key in FAULTS:
        return FAULTS[key]
    name, check, item = (key.split(":", 2) + ["", ""])[:3]
    if name != "zedrail":
        return None
    if check in ("logic", "liberty", "arcs") and item:
        return re.split(r"[*/]", item)[0]
    if check == "routed" and item.startswith("uses/"):
        return re.split(r"[*/]", item.removeprefix("uses/"))[0]
    return None


def rows_of(cell: str) -> list[str]:
    return [r.format(cell=cell) for r in ROWS] + [k for k, c in FAULTS.items() if c == cell]


def mismatches(awaiting, keys) -> list[str]:
    """Rows an awaiting cell lacks, and rows of timing items naming a cell that is not awaiting."""
    found = []
    for cell in awaiting:
        found += [f"{cell} awaits its timing views but has no row {k}" for k in rows_of(cell)
                  if k not in keys]
    for key in keys:
        cell = row_cell(key)
        if cell is not None and cell not in awaiting:
            found.append(f"row {key} names {cell or 'no cell'}, which awaits no timing views")
    return found


# ---- the list against signoff/pending ----

def test_the_awaiting_cells_and_their_pending_rows_agree():
    assert mismatches(AWAITING_TIMING_VIEWS, pending_keys(PENDING.read_text())) == []


def test_a_listed_cell_without_its_rows_fails():
    found = mismatches(("dr_and2_1", "dr_xor2_1"), rows_of("dr_and2_1"))
    assert found == [f"dr_xor2_1 awaits its timing views but has no row {k}"
                     for k in rows_of("dr_xor2_1")]


@pytest.mark.parametrize("dropped", rows_of("dr_and2_1"))
def test_each_missing_row_fails(dropped):
    keys = [k for k in rows_of("dr_and2_1") if k != dropped]
    assert mismatches(("dr_and2_1",), keys) == [
        f"dr_and2_1 awaits its timing views but has no row {dropped}"]


def test_rows_for_a_cell_that_is_not_listed_fail():
    assert mismatches((), rows_of("dr_and2_1")) == [
        f"row {k} names dr_and2_1, which awaits no timing views" for k in rows_of("dr_and2_1")]
    planted = ["zedrail:logic:inv_1*", "zedrail:arcs:inv_1/Y", "zedrail:routed:uses/tap_1",
               "zedrail:liberty:*"]
    assert mismatches(("dr_and2_1",), rows_of("dr_and2_1") + planted) == [
        "row zedrail:logic:inv_1* names inv_1, which awaits no timing views",
        "row zedrail:arcs:inv_1/Y names inv_1, which awaits no timing views",
        "row zedrail:routed:uses/tap_1 names tap_1, which awaits no timing views",
        "row zedrail:liberty:* names no cell, which awaits no timing views"]


def test_rows_of_other_checks_and_configurations_name_no_cell():
    keys = ["zedrail:spec:dr_and2_1_*", "zedrail:routed", "zedrail:routed:drc",
            "schematics:logic:dr_and2_1*", "brief:cell:dr_and2_1"]
    assert [row_cell(k) for k in keys] == [None] * len(keys)


@pytest.mark.parametrize("line", [
    "zedrail:logic:dr_and2_1*",
    "zedrail:logic:dr_and2_1*   awaits views",
    "zedrail-logic-dr_and2_1*   dr_and2_1 awaits its timing views",
    ":logic:dr_and2_1*          dr_and2_1 awaits its timing views",
])
def test_a_garbled_pending_line_fails(line):
    text = PENDING.read_text() + line + "\n"
    with pytest.raises(ValueError, match=f"pending line {len(text.splitlines())} is no key"):
        pending_keys(text)


def test_comments_and_blank_lines_are_no_rows():
    text = "# open items\n\nzedrail:arcs:dr_and2_1*  no Liberty yet here\n"
    assert pending_keys(text) == ["zedrail:arcs:dr_and2_1*"]


# ---- the steps that leave the listed cells out ----

@pytest.fixture
def awaiting(monkeypatch):
    """The list with dr_and2_1 on it, and each of its cells registered as drawn by a stand-in
    generator, so these tests hold whether or not the list is empty."""
    waiting = tuple(dict.fromkeys((*AWAITING_TIMING_VIEWS, "dr_and2_1")))
    monkeypatch.setattr(cli, "AWAITING_TIMING_VIEWS", waiting)
    for name in waiting:
        monkeypatch.setitem(cells.GENERATORS, name, cells.GENERATORS["fill_1"])
    return waiting


def test_cells_lists_every_drawn_cell_and_the_timed_and_logic_lists_leave_them_out(awaiting,
                                                                                   capsys):
    listed = {}
    for flag in ("", "--timed", "--logic"):
        assert main(["cells", *flag.split()]) == 0
        listed[flag] = capsys.readouterr().out.split()
    assert listed[""] == list(cells.GENERATORS)
    assert listed["--timed"] == [c for c in listed[""] if c not in awaiting]
    assert listed["--logic"] == [c for c in listed["--timed"] if cells.FUNCTIONS[c]]
    assert timed_cells() == listed["--timed"]


def test_verilog_leaves_the_listed_cells_out(awaiting, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["verilog", "--lib-dir", "lib", "--out", str(tmp_path)]) == 0
    written = sorted(p.stem for p in tmp_path.glob("*.v"))
    assert written == sorted(c for c in cells.GENERATORS if c not in awaiting)


@pytest.mark.parametrize("step", [["liberty", "--work"], ["verilog", "--out"]])
def test_naming_a_listed_cell_is_refused_by_name(awaiting, step, tmp_path, capsys):
    assert main([*step, str(tmp_path), "inv_1", "dr_and2_1"]) == 1
    assert "zedrail " + step[0] + ": dr_and2_1 awaits its timing views" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_the_block_places_no_cell_awaiting_timing_views():
    assert set(block.ROW_CELLS) == set(cells.GENERATORS) - set(AWAITING_TIMING_VIEWS)
