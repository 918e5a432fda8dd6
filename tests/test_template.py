"""Template arithmetic: the numbers agree with the rules they cite; tap pitch against latch-up;
pin access on the li1 track grid in placed coordinates (DR-5)."""

import pytest

from zedrail import template as T
from zedrail.cells import build
from zedrail.pcells.draw import layer
from zedrail.pinaccess import ORIENTS, access_points
from zedrail.tech import rule
from zedrail.views.lef import rectangles, labelled_shapes


def test_template_consistent():
    assert T.check_template() == []


def test_height_and_site():
    assert T.HEIGHT == pytest.approx(12 * 0.34)
    assert T.SITE_WIDTH == pytest.approx(0.46)


def test_bands_keep_their_rules():
    assert T.NWELL_Y0 - T.N_DIFF_Y1 >= rule("difftap.9") - 1e-9
    assert T.P_DIFF_Y0 - T.NWELL_Y0 >= rule("difftap.8") - 1e-9
    assert T.NSDM_Y1 - T.N_DIFF_Y1 >= rule("nsd.5a") - 1e-9
    assert T.P_DIFF_Y0 - T.PSDM_Y0 >= rule("nsd.5a") - 1e-9
    assert T.NWELL_OVERHANG * 2 + T.SITE_WIDTH >= rule("nwell.1") - 1e-9


def test_tap_pitch_within_latchup():
    assert T.tap_pitch_ok()
    assert T.worst_tap_distance() == pytest.approx(13.8)     # 30 sites of 0.46
    assert T.TAP_MARGIN == pytest.approx(1.2)


def test_tap_pitch_just_past_latchup_fails():
    # 15.17 rounds down to 32 sites (14.72 um): within; 15.18 is 33 sites, 15.18 um: past 15
    assert T.tap_pitch_ok(15.17)
    assert not T.tap_pitch_ok(15.18)


def test_tap_pitch_without_endcap_fails():
    # without tap_1 at the row ends a row end lies 2 D' from a tap
    assert not T.tap_pitch_ok(T.TAP_DISTANCE, endcap=False)


def pin_rects(cell_name):
    layout = build(cell_name)
    cell = layout.cell(cell_name)
    labelled, _ = labelled_shapes(cell, "li1.label", "li1")
    pins = {name: [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                   for b in rectangles(region)] for name, region in labelled.items()}
    width = cell.bbox_per_layer(layer(layout, "prBoundary")).width() / 1000
    return pins, width


EXACT = [(0.145, 1.785, 0.315, 1.955)]      # exactly one mcon square round crossing (0.23, 1.87)


@pytest.mark.parametrize("orient", ORIENTS)
def test_exact_pin_is_reachable(orient):
    assert len(access_points(EXACT, 1.38, 3, 1, orient)) == 1


@pytest.mark.parametrize("orient", ORIENTS)
def test_pin_one_grid_step_off_fails(orient):
    off = [(x0 + 0.005, y0, x1 + 0.005, y1) for x0, y0, x1, y1 in EXACT]
    assert access_points(off, 1.38, 3, 1, orient) == []


def test_pin_on_met1_x_grid_fails_after_placement():
    # the design review's failing case: an mcon at x = 0.17 (met1's x grid) misses li1 tracks
    on_met1 = [(0.085, 1.785, 0.255, 1.955)]
    assert access_points(on_met1, 1.38, 0, 0, "R0") == []


def test_bad_orientation_is_an_error():
    with pytest.raises(ValueError):
        access_points(EXACT, 1.38, 0, 0, "R90")
