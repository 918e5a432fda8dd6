"""The kit comparison sets like beside like: netlists extracted differently are refused."""

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from zedrail import library
from zedrail.char import kitlib
from zedrail.char.cellspec import drive_of
from zedrail.char.compare import domino_table, extraction, read_lib, same_extraction
from zedrail.cli import main
from zedrail.corners import Corner
from zedrail.library import kit_twin

COMPARE = Path(__file__).parent / "cases/compare"


@pytest.mark.parametrize("name, mode", [("inv_1_rc.spice", "rc"), ("inv_1_c.spice", "c")])
def test_extraction_mode_of_a_netlist(name, mode):
    assert extraction(COMPARE / name, "inv_1") == mode


@pytest.mark.parametrize("ours, kit, ok", [("inv_1_c.spice", "kit_inv_1_c.spice", True),
                                           ("inv_1_rc.spice", "kit_inv_1_c.spice", False)])
def test_the_comparison_refuses_netlists_extracted_differently(ours, kit, ok):
    args = (COMPARE / ours, "inv_1", COMPARE / kit, "sky130_fd_sc_hd__inv_1")
    if ok:
        assert same_extraction(*args) == "c"
    else:
        with pytest.raises(ValueError, match="extracted with 'rc'.*with 'c'"):
            same_extraction(*args)


@pytest.mark.parametrize("name, message", [("inv_1_bare.spice", "no parasitic"),
                                           ("absent.spice", "no netlist")])
def test_a_netlist_without_parasitics_or_missing_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        extraction(COMPARE / name, "inv_1")


def test_the_comparison_extracts_every_logic_cell(capsys):
    with open(Path(__file__).parents[1] / "signoff/compare.toml", "rb") as f:
        listed = tomllib.load(f)["library"]["cells"]
    assert main(["cells", "--logic"]) == 0
    assert listed == capsys.readouterr().out.split()


def test_each_logic_cell_has_a_kit_twin_of_its_drive(capsys):
    assert main(["cells", "--logic"]) == 0
    logic = capsys.readouterr().out.split()
    assert main(["cells", "--kit"]) == 0
    twins = capsys.readouterr().out.split()
    assert twins == [kit_twin(c) for c in logic]
    assert dict(zip(logic, twins))["dr_and2_1"] == TWIN
    for ours, kit in zip(logic, twins):
        assert drive_of(kit) == drive_of(ours)
        kitlib.kit_cell(CORNER.name, kit)


def test_a_logic_cell_without_a_kit_twin_is_refused(monkeypatch, capsys):
    monkeypatch.setitem(library.CELLS, "dr_and2_1",
                        replace(library.cell("dr_and2_1"), kit_twin=None))
    assert main(["cells", "--kit"]) == 1
    assert "dr_and2_1 has no kit cell" in capsys.readouterr().err


# ---- THE DOMINO TABLE ----

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
TWIN = "sky130_fd_sc_hd__and2_1"
V2 = CORNER.vdd ** 2


def edited(name: str, edits, tmp_path: Path) -> Path:
    text = (COMPARE / name).read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def domino(tmp_path, ours=(), kit=()) -> dict[str, list[str]]:
    text = domino_table("dr_and2_1", TWIN, read_lib(edited("dr_and2_1.lib", ours, tmp_path)),
                        read_lib(edited("kit_and2_1.lib", kit, tmp_path)), CORNER, "c", "CLK")
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in text.splitlines()
            if ln.startswith("| ")]
    return {r[0]: r[1:] for r in rows[1:]}


def figure(text: str):
    return None if text == "none" else float(text.split()[0])


def test_the_domino_table_reads_each_kind_of_figure_at_its_entry(tmp_path):
    rows = {k: [figure(v) for v in vs] for k, vs in domino(tmp_path).items()}
    assert rows["area, um2"] == [31.9, 6.256, 6.256]
    assert rows["CLK capacitance, fF"] == [6.5, None, None]
    assert rows["A capacitance, fF"] == [None, 1.5, 1.46]
    assert rows["CLK->yT rise (evaluate) delay, ps"] == [240, None, None]
    assert rows["CLK->yT fall (precharge) delay, ps"] == [270, None, None]
    assert rows["bF->yF rise delay, ps"] == [228, None, None]
    # the kit's loads are 8 and 16 fF about our 10 fF
    assert rows["A->X rise delay, ps"] == [None, 182.9, pytest.approx(170 + 40 / 4)]
    assert rows["A->X fall delay, ps"] == [None, 196.9, pytest.approx(190 + 40 / 4)]
    assert rows["leakage, mean of states, pW"] == [17.96, 2.65, 2.665]


# as written the greatest of each pick is last (or second) and the least first; the edits turn
# those round
REORDERED = (("9, 9, 9, 0.198", "9, 9, 9, 0.25"), ("9, 9, 9, 0.0629", "9, 9, 9, 0.0649"),
             ("value : 0.0057;", "value : 0.0225;"), ("9, 9, 9, 0.0240", "9, 9, 9, 0.0270"))


@pytest.mark.parametrize("edits, worst, energy, least, greatest", [
    ((), 229,
     # yF's evaluate and precharge, its 10 fF load and the 6.5 fF CLK pin; and2_1 through B
     [10.0 + 63.9 + 10 * V2 + 6.5 * V2, 25.0 - 4.0 + 10 * V2],
     "5.7 (!CLK&!aF&!aT&!bF&!bT)", "21.5 (CLK&!aF&aT&!bF&bT)"),
    (REORDERED, 250,
     [9.6 + 64.9 + 10 * V2 + 6.5 * V2, 27.0 - 5.0 + 10 * V2],
     "20.7 (CLK&aF&!aT&bF&!bT)", "22.5 (!CLK&!aF&!aT&!bF&!bT)"),
])
def test_the_domino_table_picks_and_sums_to_the_hand_figures(tmp_path, edits, worst, energy,
                                                             least, greatest):
    rows = domino(tmp_path, ours=edits)
    assert figure(rows["worst input->output rise delay, ps"][0]) == worst
    assert [figure(v) for v in rows["energy a cycle, fJ"][:2]] == pytest.approx(energy, rel=1e-3)
    assert rows["leakage, least state, pW"][0] == least
    assert rows["leakage, greatest state, pW"][0] == greatest


def test_the_kit_liberty_is_read_between_its_grid_points(tmp_path):
    rows = domino(tmp_path)
    # B through X: (0.0234 + 0.0228 / 4) - (0.0027 + 0.0228 / 4) pJ, and the 10 fF load
    assert figure(rows["energy a cycle, fJ"][2]) == pytest.approx(23.4 - 2.7 + 10 * V2, rel=1e-3)
    assert figure(rows["worst input->output rise delay, ps"][2]) == pytest.approx(185)


@pytest.mark.parametrize("last_load, ok", [("0.0101", True), ("0.0099", False)])
def test_a_point_past_the_kit_grid_is_refused(tmp_path, last_load, ok):
    kit = (COMPARE / "kit_and2_1.lib").read_text().replace("0.008, 0.016", f"0.008, {last_load}")
    (tmp_path / "kit.lib").write_text(kit)
    args = ("dr_and2_1", TWIN, read_lib(COMPARE / "dr_and2_1.lib"), read_lib(tmp_path / "kit.lib"),
            CORNER, "c", "CLK")
    if ok:
        domino_table(*args)
    else:
        with pytest.raises(ValueError, match="lies off the cell_rise grid"):
            domino_table(*args)


@pytest.mark.parametrize("name, where", [("dr_and2_1.lib", "the compared library"),
                                         ("kit_and2_1.lib", "the kit's Liberty")])
def test_a_kit_twin_missing_from_a_library_is_refused(tmp_path, name, where):
    gone = [(f'cell ("{TWIN}")', 'cell ("sky130_fd_sc_hd__and2_2")')]
    with pytest.raises(ValueError, match=f"no cell {TWIN} in {where}"):
        domino(tmp_path, **{"ours" if name == "dr_and2_1.lib" else "kit": gone})


@pytest.mark.parametrize("ours, kit, message", [
    ([('"9, 9, 9, 0.27"', '"9, 9, 0.27"')], [], "CLK->yT: cell_fall (is unreadable|holds)"),
    ([("capacitance : 0.0065;", "")], [], "pin CLK: capacitance is None"),
    ([], [('time_unit : "1ns";', 'time_unit : "1ps";')], "time_unit is 1ps"),
    ([('value : 0.0215;', 'value : 21.5 pW;')], [], "does not parse"),
])
def test_a_garbled_liberty_is_refused(tmp_path, ours, kit, message):
    with pytest.raises(ValueError, match=message):
        domino(tmp_path, ours, kit)


def test_a_liberty_cut_short_or_missing_is_refused(tmp_path):
    text = (COMPARE / "dr_and2_1.lib").read_text()
    (tmp_path / "cut.lib").write_text(text[:len(text) // 2])
    with pytest.raises(ValueError, match="does not parse"):
        read_lib(tmp_path / "cut.lib")
    with pytest.raises(ValueError, match="no Liberty"):
        read_lib(tmp_path / "absent.lib")


def test_a_twin_characterised_on_another_grid_is_refused(tmp_path):
    head, twin = (COMPARE / "dr_and2_1.lib").read_text().split(f'cell ("{TWIN}")')
    (tmp_path / "ours.lib").write_text(head + f'cell ("{TWIN}")' +
                                       twin.replace("0.005, 0.01\"", "0.005, 0.011\""))
    with pytest.raises(ValueError, match=f"{TWIN} A->X: cell_rise entry \\[3\\]\\[3\\] is not at"):
        domino_table("dr_and2_1", TWIN, read_lib(tmp_path / "ours.lib"),
                     read_lib(COMPARE / "kit_and2_1.lib"), CORNER, "c", "CLK")
