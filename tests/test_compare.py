"""The kit comparison sets like beside like: netlists extracted differently are refused."""

import tomllib
from pathlib import Path

import pytest

from zedrail.char.compare import extraction, same_extraction
from zedrail.cli import main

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
