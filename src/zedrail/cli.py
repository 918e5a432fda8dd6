"""The `zedrail` command: build the library's views one step at a time.

    zedrail gds [CELL ...]      flat GDS to build/gds/<cell>.gds
    zedrail lef [CELL ...]      LEF from build/gds and cells/<cell>/<cell>.cdl to --out (lef/)
    zedrail cells               the cell names, one a line
"""

import argparse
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
    args = ap.parse_args(argv)
    if args.step == "cells":
        print("\n".join(GENERATORS))
        return 0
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


if __name__ == "__main__":
    sys.exit(main())
