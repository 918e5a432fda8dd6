"""The `zedrail` command: the library's build steps, one at a time."""

import argparse
import os
import sys
from pathlib import Path

from zedrail import library
from zedrail.cells import AWAITING_TIMING_VIEWS, FUNCTIONS, GENERATORS, write_gds
from zedrail.views import cell_view, site_lef_file
from zedrail.views.lef import site_lef, write_lef


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="zedrail")
    sub = ap.add_subparsers(dest="step", required=True)
    g = sub.add_parser("gds", help="draw cells to flat GDS")
    g.add_argument("cells", nargs="*")
    g.add_argument("--out", default="build/gds")
    l = sub.add_parser("lef", help="write LEF from the drawn GDS")
    l.add_argument("cells", nargs="*")
    l.add_argument("--gds", default="build/gds")
    l.add_argument("--out", default=".", help="root of the view tree (default: the project's)")
    cs = sub.add_parser("cells", help="list the cells")
    cs.add_argument("--timed", action="store_true",
                    help="only the cells with timing views (Liberty, Verilog delays)")
    cs.add_argument("--logic", action="store_true", help="only the timed cells with outputs")
    cs.add_argument("--kit", action="store_true",
                    help="the kit cell each logic cell is compared with (its kit_twin in "
                         "zedrail.library)")
    cs.add_argument("--domino", action="store_true", help="only the domino cells")
    lb = sub.add_parser("liberty", help="characterise cells into one Liberty file a corner")
    lb.add_argument("cells", nargs="*")
    lb.add_argument("--corner", action="append", help="a corner of the configuration (default all)")
    lb.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice processes at once (default: the cores this process may use)")
    lb.add_argument("--out", default="build/lib")
    lb.add_argument("--name", default=None, help="library base name (default zedrail_12t)")
    lb.add_argument("--netlists", default="build/extracted",
                    help="folder of the extracted netlists CELL.spice (default build/extracted)")
    lb.add_argument("--work", default="build/char", help="folder of the jobs' run folders")
    vg = sub.add_parser("verilog", help="write Verilog with specify delays from the tt Liberty")
    vg.add_argument("cells", nargs="*")
    vg.add_argument("--lib-dir", default="lib", help="folder of the tt Liberty (default lib)")
    vg.add_argument("--out", default="build/verilog")
    cp = sub.add_parser("compare", help="our cells beside the kit's at the middle grid entry (Markdown)")
    cp.add_argument("cells", nargs="+", help="our cells, each beside its kit cell (cells --kit)")
    cp.add_argument("--netlists", required=True, help="folder of both sides' extracted netlists")
    cp.add_argument("--libs", required=True, help="folder of the Liberty of both sides, a corner a file")
    cp.add_argument("--name", required=True, help="that Liberty's base name")
    cp.add_argument("--run", required=True, help="what made the run, e.g. a commit")
    pf = sub.add_parser("platform", help="write the ORFS platform's generated files")
    pf.add_argument("--views", default="build", help="view tree holding the LEF (default build)")
    pf.add_argument("--out", default="build/platform/zedrail12t")
    bk = sub.add_parser("block", help="write the test block's netlist, SDC and ORFS config")
    bk.add_argument("--out", default="build/blocksrc")
    an = sub.add_parser("antennas", help="fail on any violation in a check_antennas log")
    an.add_argument("log")
    br = sub.add_parser("block-report", help="the routed block's figures as Markdown")
    br.add_argument("dir", help="the flow's results, reports and logs, as make block leaves them")
    br.add_argument("--run", required=True, help="what made the run, e.g. a commit")
    br.add_argument("--cores", type=int, required=True, help="the cores the flow was given")
    for name, text in (("margins", "keeper, charge-sharing and hold figures of a domino cell"),
                       ("onehot", "one-rail violations of a domino cell")):
        b = sub.add_parser(name, help=text)
        b.add_argument("cell")
        b.add_argument("--netlist", help="CDL or extracted netlist (default: $SIGNOFF_NETLIST)")
        b.add_argument("--corner", help="a corner of the configuration (default: signoff's)")
        b.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/study/...)")
        b.add_argument("--edit", action="append", default=[],
                       help="an edit of the netlist, as zedrail.study.netlist reads it")
        if name == "margins":
            b.add_argument("--parts", default="keeper,sharing,hold")
    st = sub.add_parser("study", help="the circuit study of candidate netlists (Markdown)")
    st.add_argument("cell")
    st.add_argument("netlists", nargs="*", help="NAME=PATH of each candidate; the first is chosen "
                    "(default: the candidates of the cell's description)")
    st.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice sessions at once (default: the cores this process may use)")
    st.add_argument("--run", required=True, help="what made the run, e.g. a commit")
    pc = sub.add_parser("picture", help="a PNG of a drawn cell in the kit's layer colours")
    pc.add_argument("cell")
    pc.add_argument("--gds", default="build/gds")
    pc.add_argument("--out", required=True)
    ac = sub.add_parser("pinaccess", help="landings of each signal pin on the li1 track grid")
    ac.add_argument("cells", nargs="*")
    pa = sub.add_parser("parasitics", help="wire capacitance of each net and the matched pairs")
    pa.add_argument("cell")
    pa.add_argument("--netlist", required=True, help="the extracted netlist")
    args = ap.parse_args(argv)
    if args.step in ("margins", "onehot", "study", "parasitics"):
        return study_steps(args)
    if args.step in ("platform", "block", "antennas", "block-report"):
        return block_steps(args)
    if args.step == "compare":
        from zedrail.char.compare import tables
        try:
            print(tables(args.cells, Path(args.netlists), Path(args.libs), args.name, args.run),
                  end="")
        except ValueError as e:
            print(f"zedrail compare: {e}", file=sys.stderr)
            return 1
        return 0
    if args.step == "pinaccess":
        return pin_access(args.cells)
    if args.step == "picture":
        from zedrail.views.picture import write_picture
        try:
            print(write_picture(Path(args.gds) / f"{args.cell}.gds", Path(args.out)))
        except FileNotFoundError as e:
            print(f"zedrail picture: {e}", file=sys.stderr)
            return 1
        return 0
    if args.step == "cells":
        logic = args.logic or args.kit
        cells = timed_cells() if args.timed or logic else list(GENERATORS)
        cells = [c for c in cells if not logic or FUNCTIONS[c]]
        if args.domino:
            cells = [c for c in cells if c in library.names("domino")]
        if args.kit:
            try:
                cells = list(dict.fromkeys(library.kit_twin(c) for c in cells))
            except ValueError as e:
                print(f"zedrail cells: {e}", file=sys.stderr)
                return 1
        print("\n".join(cells))
        return 0
    if args.step == "liberty":
        return liberty(args)
    if args.step == "verilog":
        return verilog(args)
    cells = args.cells or list(GENERATORS)
    unknown = [c for c in cells if c not in GENERATORS]
    if unknown:
        print(f"zedrail: no cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    if args.step == "gds":
        for c in cells:
            print(write_gds(c, Path(args.out)))
    elif args.step == "lef":
        site = site_lef_file(Path(args.out))
        site.parent.mkdir(parents=True, exist_ok=True)
        site.write_text(site_lef())
        for c in cells:
            out = cell_view(Path(args.out), c, "lef")
            out.parent.mkdir(parents=True, exist_ok=True)
            print(write_lef(Path(args.gds) / f"{c}.gds", cell_view(Path("."), c, "cdl"), c, out))
    return 0


def pin_access(cells: list) -> int:
    """Each cell's table of pin landings, drawn at R0 on site 0 of row 0; 1 when a pin fails."""
    from zedrail.cells import build
    from zedrail.pinaccess import failing, pin_landings, table
    cells = cells or list(GENERATORS)
    unknown = [c for c in cells if c not in GENERATORS]
    if unknown:
        print(f"zedrail pinaccess: no cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    failed = []
    try:
        for c in cells:
            found = pin_landings(build(c), c)
            print(table(c, found), end="")
            failed += [f"{c} {p}" for p in failing(found)]
    except ValueError as e:
        print(f"zedrail pinaccess: {e}", file=sys.stderr)
        return 1
    if failed:
        print(f"zedrail pinaccess: fewer than two met1 tracks: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def timed_cells(named=()) -> list:
    """The cells named, or else every drawn cell but those awaiting their timing views; naming one
    of those is refused."""
    for c in named:
        if c in AWAITING_TIMING_VIEWS:
            raise ValueError(f"{c} awaits its timing views (zedrail.cells.AWAITING_TIMING_VIEWS)")
    return list(named) or [c for c in GENERATORS if c not in AWAITING_TIMING_VIEWS]


def liberty(args) -> int:
    from zedrail import corners as C
    from zedrail import template as T
    from zedrail.char.library import characterise_corner
    if args.j < 1:
        print("zedrail: -j must be at least 1", file=sys.stderr)
        return 2
    try:
        cells = timed_cells(args.cells)
        chosen = [C.corner(n) for n in args.corner] if args.corner else C.corners()
        for corner in chosen:
            print(characterise_corner(cells, corner, Path(args.out), args.j,
                                      base=args.name or T.LIB_NAME,
                                      netlist_dir=Path(args.netlists), work=Path(args.work)))
    except (ValueError, RuntimeError, FileNotFoundError) as e:
        print(f"zedrail liberty: {e}", file=sys.stderr)
        return 1
    return 0


def verilog(args) -> int:
    from zedrail.char.verilog import write_verilog
    try:
        for c in timed_cells(args.cells):
            print(write_verilog(c, Path(args.lib_dir), Path(args.out)))
    except (ValueError, FileNotFoundError) as e:
        print(f"zedrail verilog: {e}", file=sys.stderr)
        return 1
    return 0


def block_steps(args) -> int:
    from zedrail import block, platform
    try:
        if args.step == "platform":
            paths = platform.write(Path(args.out), Path(args.views))
        elif args.step == "block":
            paths = block.write_sources(Path(args.out))
        elif args.step == "antennas":
            counts = block.antenna_counts(Path(args.log).read_text())
            print(f"check_antennas: {counts['net']} net and {counts['pin']} pin violations")
            return 1 if counts["net"] or counts["pin"] else 0
        else:
            d = Path(args.dir)
            print(block.report(d / "6_final.def", platform.lef_file(),
                               d / "logs" / "5_2_route.log", d / "antennas.log",
                               sorted((d / "logs").glob("[1-6]_*.log")),
                               d / "flow_seconds.txt", d / "pin_access.txt", args.run,
                               args.cores), end="")
            return 0
    except (ValueError, FileNotFoundError) as e:
        print(f"zedrail {args.step}: {e}", file=sys.stderr)
        return 1
    print("\n".join(str(p) for p in paths))
    return 0


def study_steps(args) -> int:
    from zedrail.study import StudyError, run
    try:
        if args.step == "study":
            from zedrail.study.report import study
            candidates = [item.partition("=")[::2] for item in args.netlists] or \
                library.cell(args.cell).study
            if not candidates:
                raise StudyError(f"{args.cell}: no candidate netlists, named or in its description")
            print(study(args.cell, [(n, Path(p)) for n, p in candidates], args.j, args.run), end="")
            return 0
        if args.step == "parasitics":
            from zedrail.study.parasitics import report
            print(report(args.cell, Path(args.netlist)), end="")
            return 0
        netlist, setup, folder = run.bench_inputs(args.cell, args.netlist, args.corner, args.dir,
                                                  args.step)
        if args.step == "margins":
            figures = run.margins(args.cell, netlist, setup, folder, args.edit,
                                  tuple(args.parts.split(",")))
        else:
            figures = run.onehot(args.cell, netlist, setup, folder, args.edit)
    except (StudyError, ValueError, FileNotFoundError) as e:
        print(f"zedrail {args.step}: {e}", file=sys.stderr)
        return 1
    run.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
