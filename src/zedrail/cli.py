"""The `zedrail` command: build the library's views one step at a time.

    zedrail gds [CELL ...]      flat GDS to build/gds/<cell>.gds
    zedrail lef [CELL ...]      LEF from build/gds and cells/<cell>/<cell>.cdl to --out (lef/)
    zedrail cells               the cell names, one a line
    zedrail liberty [--corner C] [-j N] [CELL ...]
                                Liberty of each corner from ngspice runs on build/extracted/CELL.spice
                                to --out (build/lib); kit cells (sky130_fd_sc_hd__*) too, by name
    zedrail compare OURS KIT --kit-by-us LIB
                                our cell beside the kit's at the middle grid entry, a Markdown table
    zedrail verilog [CELL ...]  each cell's Verilog with specify delays from the tt Liberty in
                                --lib-dir (lib), to --out (build/verilog)
"""

import argparse
import os
import sys
from pathlib import Path

from zedrail.cells import GENERATORS, write_gds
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
    l.add_argument("--out", default="lef")
    sub.add_parser("cells", help="list the cells")
    lb = sub.add_parser("liberty", help="characterise cells into one Liberty file a corner")
    lb.add_argument("cells", nargs="*")
    lb.add_argument("--corner", action="append", help="a corner of the configuration (default all)")
    lb.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice processes at once (default: the cores this process may use)")
    lb.add_argument("--out", default="build/lib")
    lb.add_argument("--name", default=None, help="library base name (default zedrail_12t)")
    vg = sub.add_parser("verilog", help="write Verilog with specify delays from the tt Liberty")
    vg.add_argument("cells", nargs="*")
    vg.add_argument("--lib-dir", default="lib", help="folder of the tt Liberty (default lib)")
    vg.add_argument("--out", default="build/verilog")
    cp = sub.add_parser("compare", help="our cell beside the kit's at the middle grid entry (Markdown)")
    cp.add_argument("ours")
    cp.add_argument("kit")
    cp.add_argument("--lib", default=None, help="our tt Liberty (default: lib/'s)")
    cp.add_argument("--kit-by-us", required=True, help="the kit cell's Liberty from zedrail liberty")
    args = ap.parse_args(argv)
    if args.step == "compare":
        from zedrail.char.compare import table
        from zedrail.char.verilog import tt_corner, tt_lib
        lib = Path(args.lib) if args.lib else tt_lib()
        print(table(args.ours, args.kit, lib, Path(args.kit_by_us), tt_corner().name), end="")
        return 0
    if args.step == "cells":
        print("\n".join(GENERATORS))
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
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "zr12t.lef").write_text(site_lef())
        for c in cells:
            print(write_lef(Path(args.gds) / f"{c}.gds", Path("cells") / c / f"{c}.cdl", c,
                            out / f"{c}.lef"))
    return 0


def liberty(args) -> int:
    from zedrail import template as T
    from zedrail.char import corners as C
    from zedrail.char.library import characterise_corner
    if args.j < 1:
        print("zedrail: -j must be at least 1", file=sys.stderr)
        return 2
    try:
        chosen = [C.corner(n) for n in args.corner] if args.corner else C.corners()
        for corner in chosen:
            print(characterise_corner(args.cells or list(GENERATORS), corner, Path(args.out),
                                      args.j, base=args.name or T.LIB_NAME))
    except (ValueError, RuntimeError, FileNotFoundError) as e:
        print(f"zedrail liberty: {e}", file=sys.stderr)
        return 1
    return 0


def verilog(args) -> int:
    from zedrail.char.verilog import write_verilog
    try:
        for c in args.cells or list(GENERATORS):
            print(write_verilog(c, Path(args.lib_dir), Path(args.out)))
    except (ValueError, FileNotFoundError) as e:
        print(f"zedrail verilog: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
