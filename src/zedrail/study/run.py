"""The bench commands signoff runs (`zedrail margins`, `zedrail onehot`) and their figures.

Under signoff ($SIGNOFF_HEADER set) a bench simulates $SIGNOFF_NETLIST at the corner signoff
gives, in $SIGNOFF_DIR. By hand, --netlist and --corner choose them and the run folder is
build/study/CELL/CORNER/BENCH. Figures are printed as "name = value"; each one-rail fault follows
on a line of its own starting with '#'.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zedrail.study.bench import Bench, dual_rail
from zedrail.study.netlist import StudyError
from zedrail.study.sim import Setup, setup_for, setup_from_env

MARGIN_PARTS = ("keeper", "sharing", "hold")
MARGIN_RUNNERS = {"keeper": "keeper_trip", "sharing": "charge_sharing", "hold": "hold"}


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
    # each part in a session and folder of its own, at once where the cores allow: the hold
    # part's 10 ms windows take about as long as the other two together
    def run_part(name: str) -> dict:
        bench = Bench(dual_rail(cell), netlist, setup, folder / name, edits)
        try:
            return getattr(bench, MARGIN_RUNNERS[name])()
        finally:
            bench.close()

    chosen = [p for p in MARGIN_PARTS if p in parts]
    with ThreadPoolExecutor(max(1, min(len(chosen), len(os.sched_getaffinity(0))))) as pool:
        done = list(pool.map(run_part, chosen))
    figures = {}
    for part in done:
        figures.update(part)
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
