"""Every cell the package draws, through one parametrised fixture, so a new cell is tested without
editing a test: its frame, its committed LEF against its CDL, the rails' SHAPE ABUTMENT, a label
for every port, and pin access on the li1 grid."""

import re
from pathlib import Path

import pytest

from zedrail import template as T
from zedrail.cells import GENERATORS, build, check_frame, draw
from zedrail.char.cellspec import SUPPLIES
from zedrail.views import cell_view
from zedrail.views.cdl import read_cdl

import layouts  # test inputs: tests/cases/layouts.py (conftest puts them on the path)
from test_template import ORIENTS, access_points, pin_rects

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RAILS = [p for p, (pg_type, _) in SUPPLIES.items() if pg_type.startswith("primary")]


@pytest.fixture(params=sorted(GENERATORS))
def cell(request):
    return request.param


def lef_pins(text: str) -> dict[str, str]:
    """PIN name -> its body, of a LEF holding one MACRO."""
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M))


def rails_without_abutment(text: str) -> list[str]:
    """The supply rails of a LEF whose PIN lacks SHAPE ABUTMENT (the kit writes it on both)."""
    pins = lef_pins(text)
    return [p for p in RAILS if p in pins and "SHAPE ABUTMENT ;" not in pins[p]]


def ports_without_label(layout, cell: str) -> list[str]:
    texts = {s.text_string for li in layout.layer_indexes()
             for s in layout.cell(cell).shapes(li).each() if s.is_text()}
    return [p for p in read_cdl(cell_view(ROOT, cell, "cdl"), cell).ports if p not in texts]


def test_the_frame_holds(cell):
    assert check_frame(draw(cell).top_cell()) == []


def test_the_committed_lef_has_every_port_and_the_site(cell):
    text = cell_view(ROOT, cell, "lef").read_text()
    ports = read_cdl(cell_view(ROOT, cell, "cdl"), cell).ports
    assert sorted(lef_pins(text)) == sorted(ports)
    assert f"SITE {T.SITE_NAME} ;" in text


def test_both_rails_join_by_abutment(cell):
    text = cell_view(ROOT, cell, "lef").read_text()
    assert set(RAILS) <= set(lef_pins(text)), cell
    assert rails_without_abutment(text) == []


def test_a_rail_without_shape_abutment_is_found():
    text = (CASES / "lef/no_abutment_vgnd.lef").read_text()
    assert rails_without_abutment(text) == ["VGND"]


def test_every_port_is_labelled_in_the_drawing(cell):
    assert ports_without_label(build(cell), cell) == []


def test_fill_1_drawn_without_vnb_is_found():
    assert ports_without_label(layouts.without_label("fill_1", "VNB"), "fill_1") == ["VNB"]


@pytest.mark.parametrize("orient", ORIENTS)
@pytest.mark.parametrize("site", [0, 1, 7, 30])
@pytest.mark.parametrize("row", [0, 1, 4])
def test_signal_pins_reach_a_crossing(cell, orient, site, row):
    labelled, width = pin_rects(cell)
    signals = [p for p in read_cdl(cell_view(ROOT, cell, "cdl"), cell).ports if p not in SUPPLIES]
    # labels of inner nodes (a domino cell's dT, dF) are no pins; the LEF puts them in OBS
    pins = {name: rects for name, rects in labelled.items() if name in signals}
    assert sorted(pins) == sorted(signals)
    for name, rects in pins.items():
        assert access_points(rects, width, site, row, orient), f"{name} at {site},{row},{orient}"
