"""Find again the just-past pairs of a domino cell's variants file on a netlist, by bisection.

    PYTHONPATH=src python3 tests/cases/variants/calibrate.py CELL --netlist PATH
        [--corner tt_025C_1v80] [-j 3] [--only NAME ...] [--write]

A variant whose case is one edit ending in a number (keeper w X, couple A B X, leak N X) is searched
on a grid of STEPS[its name], the resolution of dr_and2_1's committed values: the least grid value
whose case fails the variant's row is the past case, the one a step below the twin (every such
case fails for larger values). The file's past value is the first guess, and the search widens by
doubling until it holds the limit, so a pair that moved a few steps is found in a few runs. Each
value is judged as tests/test_study_sim.py judges it:
- keeper_trip_pct, cs_droop_pct, cs_glitch_pct: the figure of the bench part over all its cases,
  against the row; the past case is then run again on the twin's worst case alone, which is all the
  test runs of it, and its figure there is printed (it must fail too);
- hold_leak_x of a variant without `miss`: survival of every hold case at the row's bound (one
  10 ms run a case, stopping at the first that does not survive);
- hold_leak_x of a variant with `miss` (hold_as_searched): the search's figure against the bound.
A variant whose case is no such edit (one_rail's tie) is run as it stands and its figure printed;
a listed miss with no such edit is reported as a miss. A file's pair that lies on either side of
the least pair found is reported as wider (dr_and2_1's hold pair, 2.62n/2.55n about the least pair
2.61n/2.6n, has the twin of hold_as_searched). --write puts the pairs found into the file.
"""

import argparse
import itertools
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zedrail.study.bench import Bench, dual_rail
from zedrail.study.netlist import spice_number
from zedrail.study.sim import setup_for

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parent
# grid of each variant's value, as dr_and2_1's pairs were found (keeper w 3.65/3.6, couple f dT
# 1.75f/1.7f, couple yT yF 7.8f/7.7f, the search's leak 2.6n/2.55n; the survival bound 0.01n)
STEPS = {"keeper_trip": 0.05, "cs_droop": 0.05e-15, "cs_glitch": 0.1e-15, "hold": 0.01e-9,
         "hold_as_searched": 0.05e-9}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
MAX_STEPS = 4000            # a value this many steps above the first guess: no edit crosses
RUNNERS = {"margins:keeper": "keeper_trip", "margins:sharing": "charge_sharing",
           "margins:hold": "hold", "onehot": "one_rail"}
PER_CASE = {"keeper_trip_pct": "keeper_cases", "cs_droop_pct": "droop_cases",
            "cs_glitch_pct": "glitch_cases"}


def limits() -> dict:
    with open(ROOT / "signoff/zedrail.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f)["spec"]}


def meets(row: dict, value: float) -> bool:
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def split_edit(edit: str) -> tuple[str, float, str] | None:
    """(the edit without its value, the value, its SPICE suffix), or None for an edit that ends
    in no number."""
    form, _, last = edit.rpartition(" ")
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", last, re.I)
    if not form or not m:
        return None
    return form, spice_number(last), m.group(2).lower()


def written(value: float, suffix: str) -> str:
    scaled = value / SUFFIXES.get(suffix, 1.0)
    return f"{scaled:.10g}{suffix}"


class Calibration:
    def __init__(self, cell: str, netlist: Path, corner: str, folder: Path):
        self.cell, self.netlist, self.setup = cell, netlist, setup_for(corner)
        self.folder, self.counter = folder, itertools.count(1)
        self.rows = limits()

    def bench(self, edits: list, tag: str) -> Bench:
        return Bench(dual_rail(self.cell), self.netlist, self.setup,
                     self.folder / f"{tag}_{next(self.counter)}", edits)

    def run(self, edits: list, tag: str, method: str, *args):
        b = self.bench(edits, tag)
        try:
            return getattr(b, method)(*args)
        finally:
            b.close()

    def judge(self, name: str, v: dict, edits: list) -> tuple[bool, str, dict]:
        """(whether the case fails its row, its figure as text, the bench's result)."""
        row = self.rows[v["row"]]
        if v["bench"] == "margins:hold" and "miss" not in v:
            lived = self.run(edits, name, "survives", row["min"], None, True)
            dead = [case for case, ok in lived.items() if not ok]
            text = (f"survives {row['min']:g} x in every case" if not dead else
                    f"fails {row['min']:g} x in {dead[0]}")
            return bool(dead), text, lived
        result = self.run(edits, name, RUNNERS[v["bench"]])
        value = result[v["figure"]]
        return not meets(row, value), f"{v['figure']} = {value:.6g}", result

    def calibrate(self, name: str, v: dict) -> dict:
        split = split_edit(v["past"][0]) if len(v["past"]) == 1 else None
        if split is None or name not in STEPS:
            if "miss" in v:
                return {"name": name, "miss": v["miss"]}
            out = {"name": name, "fixed": True}
            for side in ("past", "twin"):
                failed, text, _ = self.judge(name, v, v[side])
                out[side] = (v[side], failed, text)
            return out
        form, first, suffix = split
        step = STEPS[name]
        seen = {}

        def fails(k: int) -> bool:
            if k not in seen:
                seen[k] = self.judge(name, v, [f"{form} {written(k * step, suffix)}"])
            return seen[k][0]

        k0 = max(1, round(first / step))
        if fails(k0):
            hi, d = k0, 1
            lo = max(1, hi - d)
            while fails(lo):
                if lo == 1:
                    raise SystemExit(f"{name}: the cell fails {v['row']} with "
                                     f"{form} {written(step, suffix)}")
                hi, d = lo, 2 * d
                lo = max(1, hi - d)
        else:
            lo, d = k0, 1
            hi = lo + d
            while not fails(hi):
                lo, d = hi, 2 * d
                hi = lo + d
                if hi - k0 > MAX_STEPS:
                    return {"name": name, "miss": f"no {form} up to {written(hi * step, suffix)} "
                            f"fails {v['row']}"}
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if fails(mid):
                hi = mid
            else:
                lo = mid
        past, twin = (f"{form} {written(k * step, suffix)}" for k in (hi, lo))
        out = {"name": name, "past": ([past], True, seen[hi][1]),
               "twin": ([twin], False, seen[lo][1]), "runs": len(seen)}
        if v["figure"] in PER_CASE:
            # the test runs the past case on the twin's worst case only
            cases = seen[lo][2][PER_CASE[v["figure"]]]
            worst = max(cases, key=cases.get) if "max" in self.rows[v["row"]] else \
                min(cases, key=cases.get)
            alone = self.run([past], f"{name}_on_worst", RUNNERS[v["bench"]], [worst])
            value = alone[v["figure"]]
            out["on_worst"] = (worst, value, not meets(self.rows[v["row"]], value))
        return out


def straddles(found: dict, v: dict) -> bool:
    """Whether the file's pair of a searched variant lies on either side of the pair found, so
    that it straddles the limit too (a case fails for larger values)."""
    try:
        (past,), (twin,) = v["past"], v["twin"]
        (new_past,), (new_twin,) = found["past"][0], found["twin"][0]
        return (split_edit(past)[1] >= split_edit(new_past)[1] and
                split_edit(twin)[1] <= split_edit(new_twin)[1])
    except (TypeError, ValueError):
        return False


def write(path: Path, found: list[dict]) -> None:
    """The pairs found, in place of each variant's past and twin lines."""
    text = path.read_text()
    for f in found:
        if "past" not in f or f.get("fixed"):
            continue
        m = re.search(rf"(?ms)^\[{re.escape(f['name'])}\]\n(.*?)(?=^\[|\Z)", text)
        body = m.group(1)
        for side in ("past", "twin"):
            edits = ", ".join(f'"{e}"' for e in f[side][0])
            body = re.sub(rf"(?m)^{side} = \[.*\]$", f"{side} = [{edits}]", body)
        text = text[:m.start(1)] + body + text[m.end(1):]
    path.write_text(text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", required=True, help="the netlist to find the pairs on")
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--cases", help="the variants file (default tests/cases/variants/CELL.toml)")
    ap.add_argument("--only", nargs="*", help="the variants to find (default every one)")
    ap.add_argument("-j", type=int, default=min(3, len(os.sched_getaffinity(0))),
                    help="ngspice sessions at once (default the cores this may use, at most 3)")
    ap.add_argument("--out", default=None, help="run folder (default build/calibrate/CELL)")
    ap.add_argument("--write", action="store_true", help="write the pairs found into the file")
    args = ap.parse_args(argv)
    path = Path(args.cases or CASES / f"{args.cell}.toml")
    with open(path, "rb") as f:
        variants = tomllib.load(f)
    names = args.only or list(variants)
    cal = Calibration(args.cell, Path(args.netlist), args.corner,
                      Path(args.out or ROOT / "build/calibrate" / args.cell))
    start = time.time()
    # the hold searches first: they are the longest
    order = sorted(names, key=lambda n: variants[n]["bench"] != "margins:hold")
    with ThreadPoolExecutor(args.j) as pool:
        futures = {n: pool.submit(cal.calibrate, n, variants[n]) for n in order}
        found = [futures[n].result() for n in names]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {args.cell} on {args.netlist} at {args.corner}")
    same_all = True
    for f in found:
        v = variants[f["name"]]
        if "miss" in f and "past" not in f:
            print(f"[{f['name']}] miss: {f['miss']}")
            same_all = same_all and "miss" in v
            continue
        same = f["past"][0] == v["past"] and f["twin"][0] == v["twin"]
        wider = not same and straddles(f, v)
        same_all = same_all and same
        runs = f" ({f['runs']} runs)" if "runs" in f else ""
        verdict = "as in the file" if same else "the file's pair is wider" if wider else "MOVED"
        print(f"[{f['name']}]{runs} {verdict}")
        for side in ("past", "twin"):
            edits, failed, text = f[side]
            print(f"  {side} = {edits}: {text} ({'fails' if failed else 'meets'})")
        if not same:
            print(f"  the file: past = {v['past']}, twin = {v['twin']}"
                  f"{', which straddles the limit too' if wider else ''}")
        if "on_worst" in f:
            case, value, failed = f["on_worst"]
            print(f"  past on the twin's worst case {case}: {v['figure']} = {value:.6g} "
                  f"({'fails' if failed else 'MEETS: the test would not see it fail'})")
    print(f"# {time.time() - start:.0f} s, ngspice {usage.ru_utime + usage.ru_stime:.0f} CPU-s, "
          f"{next(cal.counter) - 1} benches; "
          f"{'every pair as in the file' if same_all else 'pairs moved'}")
    if args.write:
        write(path, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
