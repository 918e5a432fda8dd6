"""The frame every cell shares (design review P-2): implants half of nsd.1 past both rails, tap_1's
row-implant strips, the hvtp band; variants drawn for the test are refused by check_frame and
build."""

import klayout.db as db
import pytest

from zedrail import cells, template as T
from zedrail.cells import GENERATORS, build, check_frame
from zedrail.pcells.draw import box, layer
from zedrail.tech import nm, rule

import layouts  # test inputs: tests/cases/layouts.py (conftest puts them on the path)


def merged(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, name))).merged()


def covers(region, x0, y0, x1, y1):
    return (db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1))) - region).is_empty()


def test_strip_is_half_of_nsd_1():
    assert T.IMPLANT_PAST_EDGE == pytest.approx(rule("nsd.1") / 2) == pytest.approx(0.19)


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_every_cell_reaches_past_both_rails(name):
    layout = build(name)
    assert check_frame(layout.top_cell()) == []
    w = layout.top_cell().bbox_per_layer(layer(layout, "prBoundary")).width() / 1000
    assert covers(merged(layout, "nsdm"), 0, -0.19, w, 0.19)           # row implant at VGND
    assert covers(merged(layout, "psdm"), 0, T.HEIGHT - 0.19, w, T.HEIGHT + 0.19)   # at VPWR
    assert merged(layout, "nsdm").bbox().bottom == -190
    assert merged(layout, "psdm").bbox().top == nm(T.HEIGHT) + 190
    assert covers(merged(layout, "hvtp"), 0, T.NWELL_Y0, w, T.HEIGHT + 0.19)
    assert merged(layout, "hvtp").bbox().top == nm(T.HEIGHT) + 190


def test_tap_1_strips_and_taps():
    layout = build("tap_1")
    nsdm, psdm, tap = (merged(layout, n) for n in ("nsdm", "psdm", "tap"))
    assert (nsdm & psdm).is_empty()
    taps = sorted((p.bbox() for p in tap.each()), key=lambda b: b.bottom)
    assert len(taps) == 2
    ptap, ntap = taps
    # each tap starts nsd.5a inside its own implant, past the strip across its rail
    assert ptap.bottom == nm(0.19 + rule("nsd.5a"))
    assert ntap.top == nm(T.HEIGHT - 0.19 - rule("nsd.5a"))
    assert (db.Region(ptap) - psdm).is_empty() and (db.Region(ntap) - nsdm).is_empty()


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_old_edges_are_refused(name):
    layout = layouts.old_edges(name)
    errs = check_frame(layout.top_cell())
    assert any("nsdm does not cover" in e for e in errs)
    assert any("psdm does not cover" in e for e in errs)


def test_tap_without_strips_is_refused():
    layout = layouts.tap_without_strips()
    errs = check_frame(layout.top_cell())
    assert any("nsdm does not cover" in e for e in errs)
    assert any("psdm does not cover" in e for e in errs)


@pytest.mark.parametrize("below,above,ok", [
    (0.19, 0.19, True),
    (0.185, 0.19, False),       # nsdm one grid step short of its strip
    (0.19, 0.185, False),       # psdm one grid step short
])
def test_strip_just_short(below, above, ok):
    layout = layouts.implants_at("inv_1", below, above)
    assert (check_frame(layout.top_cell()) == []) == ok


def test_implant_past_its_strip_is_refused():
    layout = layouts.draw("inv_1")
    box(layout.top_cell(), "nsdm", 0, -0.195, 1.38, 0)          # one grid step past the strip
    assert any("nsdm reaches past" in e for e in check_frame(layout.top_cell()))


@pytest.mark.parametrize("top,ok", [
    (T.HEIGHT, False),                # at the edge, as the kit's cells: a diagonal point contact
    (T.HEIGHT + 0.185, False),        # one grid step short of the strip
    (T.HEIGHT + 0.19, True),
])
def test_hvtp_strip_across_vpwr(top, ok):
    layout = layouts.hvtp_to("inv_1", top)
    assert (check_frame(layout.top_cell()) == []) == ok


def test_missing_hvtp_is_refused():
    layout = layouts.without_hvtp("fill_1")
    assert any("hvtp does not cover" in e for e in check_frame(layout.top_cell()))


def test_build_refuses_a_generator_with_old_edges(monkeypatch):
    monkeypatch.setitem(cells.GENERATORS, "inv_old", layouts.old_edges_generator)
    with pytest.raises(ValueError, match="nsdm does not cover"):
        build("inv_old")
