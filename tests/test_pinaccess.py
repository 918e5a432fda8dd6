import re
from pathlib import Path

import klayout.db as db
import pytest

from zedrail import block as B
from zedrail import pinaccess as PA
from zedrail import template as T
from zedrail.cells import GENERATORS, build
from zedrail.cli import main
from zedrail.library import LibraryError
from zedrail.tech import rule

import layouts  # test inputs: tests/cases/layouts.py (conftest puts them on the path)

ROOT = Path(__file__).resolve().parents[1]
ROUTED_ACCESS = ROOT / "build" / "block" / "pin_access.txt"
CASE = layouts.PIN_CASE


@pytest.fixture(params=sorted(GENERATORS))
def cell(request):
    return request.param


def um(nm: int) -> float:
    return round(nm / 1000, 3)


def least_pad_top() -> float:
    """The lowest top edge of the router's pads over a crossing, um from the crossing."""
    return um(min(pad.top for pad in PA.li1_met1_pads()))


def just_clear_of(row: int) -> float:
    """A strap bottom edge exactly m1.2 above the lower pad on column 1, `row`."""
    return round(layouts.crossing(1, row)[1] + least_pad_top() + rule("m1.2"), 3)


def case_tracks(layout, signals=("A",)) -> dict:
    return {pin: len(access.tracks)
            for pin, access in PA.pin_landings(layout, CASE, signals=signals).items()}


# ---- every drawn cell ----

@pytest.mark.parametrize("orient", PA.ORIENTS)
@pytest.mark.parametrize("site, row", [(0, 0), (7, 1), (30, 4)])
def test_every_signal_pin_lands_on_two_met1_tracks(cell, orient, site, row):
    found = PA.pin_landings(build(cell), cell, site, row, orient)
    assert sorted(found) == sorted(PA.signal_pins(cell))
    report = {pin: (len(a.crossings), len(a.landings), len(a.tracks)) for pin, a in found.items()}
    assert PA.failing(found) == [], f"{cell} at {site},{row},{orient}: {report}"


def test_inv_1_landings_by_hand():
    """A's li1 is the gate contact's, 0.105 to 0.435 by 1.785 to 1.955, and a strip PIN_MCON
    wide on x = 0.23 from 1.87 - 0.34 - 0.085 = 1.445 to 1.87 + 0.34 + 0.085 = 2.295, so it holds
    the crossings y = 0.17 + k x 0.34 for k = 4 to 6 (1.53, 1.87, 2.21). Y's column
    sits on track x = 0.23 + 2 x 0.46 = 1.15 and runs from 0.265 to 3.81, so it holds the rows
    y = 0.17 + k x 0.34 for k = 1 to 10 (0.51 to 3.57); rows 0 and 11 lie on the rails' li1.
    The 0.23 um tall pad at 0.51 keeps 0.51 - 0.115 - 0.24 = 0.155 from VGND's met1 (m1.2 is
    0.14), and the row 10 pad the same from VPWR's, so every crossing lands."""
    found = PA.pin_landings(build("inv_1"), "inv_1")
    a = [(T.PIN_X0, T.PC_Y + k * T.PIN_DY) for k in (-1, 0, 1)]
    y = [(T.PIN_X0 + 2 * T.PIN_DX, T.PIN_Y0 + k * T.PIN_DY) for k in range(1, 11)]

    def rounded(points):
        return [(round(px, 3), round(py, 3)) for px, py in points]

    assert rounded(found["A"].landings) == rounded(a)
    assert rounded(found["Y"].landings) == rounded(y)
    assert len(found["Y"].tracks) == 10 and found["Y"].passes
    assert len(found["A"].tracks) == 3 and found["A"].passes


def test_the_routers_li1_access_points_of_inv_1_sit_on_our_tracks():
    """A second computation: OpenROAD's own access points on li1 in the routed block, in the
    frame of each placed orientation, lie on exactly the met1 tracks of our landings."""
    points = B.read_pin_access(ROUTED_ACCESS)
    layout = build("inv_1")
    for orient in ("R0", "MX"):
        ours = PA.pin_landings(layout, "inv_1", orient=orient)
        for pin, access in ours.items():
            theirs = {y for layer, _, y in points[("inv_1", pin, orient)] if layer == "li1"}
            assert theirs == {round(y * 1000) for y in access.tracks}, (pin, orient)


def test_cells_without_signal_pins_have_none():
    assert PA.pin_landings(build("tap_1"), "tap_1") == {}
    assert PA.pin_landings(build("fill_1"), "fill_1") == {}


# ---- planted cases ----

def test_a_strap_over_all_but_one_row_fails():
    assert case_tracks(layouts.column_under_strap(just_clear_of(1))) == {"A": 1}


@pytest.mark.parametrize("step, tracks", [(0.0, 2), (-0.005, 1)])
def test_a_strap_just_clear_by_m1_2_passes_and_one_grid_step_nearer_fails(step, tracks):
    layout = layouts.column_under_strap(round(just_clear_of(2) + step, 3))
    assert case_tracks(layout) == {"A": tracks}


def test_a_pad_that_joins_the_pins_own_met1_lands():
    """The same strap as the pin's own met1: row 3's pad overlaps it and joins it; one grid step
    nearer, row 2's pad stays apart from it by less than m1.2 and is refused."""
    assert case_tracks(layouts.column_under_strap(just_clear_of(2), "A")) == {"A": 3}
    assert case_tracks(layouts.column_under_strap(round(just_clear_of(2) - 0.005, 3), "A")) \
        == {"A": 2}


def test_landings_that_clash_count_for_neither_pin():
    """Rows 2 (A) and 3 (B) in one column: their pads come within m1.2, so each pin keeps one
    track; a row further apart, both keep two."""
    assert case_tracks(layouts.stacked_pins(1), ("A", "B")) == {"A": 1, "B": 1}
    found = PA.pin_landings(layouts.stacked_pins(1), CASE, signals=("A", "B"))
    assert [len(a.crossings) for a in found.values()] == [2, 2]
    assert case_tracks(layouts.stacked_pins(2), ("A", "B")) == {"A": 2, "B": 2}


def test_two_landings_on_one_track_fail():
    found = PA.pin_landings(layouts.bar_pin(), CASE, signals=("A",))["A"]
    assert (len(found.landings), len(found.tracks), found.passes) == (2, 1, False)


# ---- missing or garbled input ----

def test_a_cell_with_no_pin_labels_is_refused():
    with pytest.raises(PA.PinAccessError, match="inv_1: no li1 label for pin A, Y"):
        PA.pin_landings(layouts.without_labels("inv_1", ("A", "Y")), "inv_1")


def test_an_unknown_cell_or_one_missing_from_the_layout_is_refused():
    with pytest.raises(LibraryError, match="no cell 'nocell'"):
        PA.pin_landings(build("inv_1"), "nocell")
    with pytest.raises(PA.PinAccessError, match="holds no cell dr_and2_1"):
        PA.pin_landings(build("inv_1"), "dr_and2_1")


def test_the_command_fails_on_a_failing_pin_and_an_unknown_cell(capsys, monkeypatch):
    assert main(["pinaccess", "tap_1", "fill_1"]) == 0
    monkeypatch.setitem(GENERATORS, "inv_1", layouts.inv_1_a_on_one_track_generator)
    assert main(["pinaccess", "inv_1"]) == 1
    out = capsys.readouterr()
    assert re.search(r"^  A +1 +1 +1  FAIL$", out.out, re.M)
    assert re.search(r"^  Y +10 +10 +10  pass$", out.out, re.M)
    assert "fewer than two met1 tracks: inv_1 A" in out.err
    assert main(["pinaccess", "nocell"]) == 2


# ---- the router's pad, from the kit's tech LEF ----

def test_the_pad_is_the_mcon_with_the_met1_enclosure_rules():
    """The L1M1_PR pad read from the tech LEF agrees with the rules: ct.1 enclosed by m1.5 along
    x (met1's direction) and m1.4 along y, and its turn the other way round."""
    long_side = round(rule("ct.1") + 2 * rule("m1.5"), 3)
    short_side = round(rule("ct.1") + 2 * rule("m1.4"), 3)
    sizes = [(um(p.width()), um(p.height())) for p in PA.li1_met1_pads()]
    assert sizes == [(long_side, short_side), (short_side, long_side)]
    assert all(p.center().x == 0 and p.center().y == 0 for p in PA.li1_met1_pads())


VIA = """VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
  RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR
"""


@pytest.mark.parametrize("text, message", [
    (VIA.replace("L1M1_PR", "L1M1_PR_R"), "no VIA L1M1_PR"),
    (VIA.replace("  LAYER met1 ;\n  RECT -0.145 -0.115 0.145 0.115 ;\n", ""), "not li1, mcon"),
    (VIA.replace("-0.085 -0.085 0.085 0.085 ;\n  LAYER li1", "-0.08 -0.08 0.08 0.08 ;\n  LAYER li1"),
     "not the 0.17 um square"),
    (VIA.replace("RECT -0.145 -0.115 0.145 0.115 ;", "RECT 0.1 0.1 0.3 0.3 ;"),
     "does not cover its cut"),
    ("", "no VIA L1M1_PR"),
])
def test_a_garbled_tech_lef_is_refused(tmp_path, text, message):
    lef = tmp_path / "nokit.tlef"
    lef.write_text(text)
    with pytest.raises(PA.PinAccessError, match=message):
        PA.li1_met1_pads(lef)


def test_no_flow_home_or_no_tech_lef_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PA.PinAccessError, match="FLOW_HOME is not set"):
        PA.tech_lef()
    with pytest.raises(PA.PinAccessError, match="no tech LEF"):
        PA.tech_lef(str(tmp_path))


def test_spacing_is_measured_straight_across_corners():
    """Two boxes offset diagonally keep m1.2 (0.14) when the corner gap is 0.1 by 0.1 (0.1414)
    and miss it at 0.095 by 0.1 (0.1379); side by side, 0.14 keeps it and 0.135 does not."""
    space = round(rule("m1.2") * 1000)
    a = db.Box(0, 0, 100, 100)
    for other, ok in ((db.Box(200, 200, 300, 300), True), (db.Box(195, 200, 300, 300), False),
                      (db.Box(240, 0, 300, 100), True), (db.Box(235, 0, 300, 100), False)):
        assert PA.apart(a, other, space) is ok and PA.apart(other, a, space) is ok
