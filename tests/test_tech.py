"""Grid helpers and the contact-placing arithmetic the PCells share."""

import pytest

from zedrail.pcells.draw import cut_positions
from zedrail.tech import rule, snap_down, snap_up


@pytest.mark.parametrize("v,up,down", [(0.105, 0.105, 0.105), (0.0954, 0.1, 0.095),
                                       (0.1001, 0.105, 0.1), (1.9725, 1.975, 1.97)])
def test_snap(v, up, down):
    assert snap_up(v) == up and snap_down(v) == down


def test_unknown_rule_is_an_error():
    with pytest.raises(KeyError, match="no rule"):
        rule("poly.99")


def test_cut_positions_keep_their_ends():
    # 0.65 um diffusion: two licons, each at least licon.5c from the ends
    ys = cut_positions(0.65, 0.17, 0.17, 0.06)
    assert len(ys) == 2
    assert ys[0] - 0.085 >= 0.06 - 1e-9 and 0.65 - (ys[-1] + 0.085) >= 0.06 - 1e-9
    assert ys[1] - ys[0] == pytest.approx(0.34)


def test_cut_positions_just_too_small():
    assert len(cut_positions(0.29, 0.17, 0.17, 0.06)) == 1      # 0.17 + 2 x 0.06 fits
    with pytest.raises(ValueError):
        cut_positions(0.285, 0.17, 0.17, 0.06)
