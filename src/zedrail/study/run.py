"""The bench commands signoff runs (`zedrail margins`, `zedrail onehot`) and their figures.

Under signoff ($SIGNOFF_HEADER set) a bench simulates $SIGNOFF_NETLIST at the corner signoff
gives, in $SIGNOFF_DIR. By hand, --netlist and --corner choose them and the run folder is
build/study/CELL/CORNER/BENCH. Figures are printed as "name = value"; each one-rail fault follows
on a line of its own starting with '#'.
"""

import os
from pathlib import Path

from zedrail.study.bench import Bench, dual_rail
from zedrail.study.netlist import StudyError
from zedrail.study.sim import Setup, setup_for, setup_from_env

MARGIN_PARTS = ("keeper", "sharing", "hold")


def bench_inputs(cell: str, netlist: str | None, corner: str | None, folder: str | None,
                 bench: str) -> tuple[Path, Setup, Path]:
    if netlist is None and corner is None and "SIGNOFF_HEADER" in os.environ:
        if "SIGNOFF_NETLIST" not in os.environ or "SIGNOFF_DIR" not in os.environ:
            raise StudyError("signoff gave no $SIGNOFF_NETLIST or $SIGNOFF_DIR")
        return Path(os.environ["SIGNOFF_NETLIST"]), setup_from_env(), Path(os.environ["SIGNOFF_DIR"])
    if netlist is None or corner is None:
        raise StudyError("give --netlist and --corner, or run under signoff")
    setup = setup_for(corner)
    return Path(netlist), setup, Path(folder or f"build/study/{cell}/{setup.name}/{bench}")


def margins(cell: str, netlist: Path, setup: Setup, folder: Path, edits=(),
            parts=MARGIN_PARTS) -> dict:
    unknown = set(parts) - set(MARGIN_PARTS)
    if unknown:
        raise StudyError(f"no margin part {', '.join(sorted(unknown))}; parts: "
                         f"{', '.join(MARGIN_PARTS)}")
    bench = Bench(dual_rail(cell), netlist, setup, folder, edits)
    figures = {}
    try:
        if "keeper" in parts:
            figures.update(bench.keeper_trip())
        if "sharing" in parts:
            figures.update(bench.charge_sharing())
        if "hold" in parts:
            figures.update(bench.hold())
    finally:
        bench.close()
    return figures


def onehot(cell: str, netlist: Path, setup: Setup, folder: Path, edits=()) -> dict:
    bench = Bench(dual_rail(cell), netlist, setup, folder, edits)
    try:
        return bench.one_rail()
    finally:
        bench.close()


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    for fault in figures.get("faults", []):
        print(f"# {fault}")
