"""Each master pin's access points in a routed OpenROAD database, written for zedrail.block.

Run by OpenROAD's Python: openroad -python -exit -no_init -no_splash odb_access_points.py ODB OUT
"""

import ctypes
import sys

from openroad import Design, Tech

HEAD = ("# Access points of each signal pin of each master, as the detailed router stored them in "
        "{odb}.\n# master pin orientation count, then layer:x,y of each point (database units, "
        "placed instance's frame, origin at its lower left)\n")
SUPPLY_TYPES = ("POWER", "GROUND")


def words(address: int, n: int) -> list[int]:
    return list((ctypes.c_uint64 * n).from_address(address)) if n else []


def bounds(address: int) -> tuple[int, int]:
    """Begin and end of a std::vector's elements, as libstdc++ lays a vector out."""
    begin, end, _ = words(address, 3)
    return begin, end


def pin_access(mpin, by_address: dict) -> list[list]:
    """[[access point]] of each pin access pattern of an MPin.

    dbMPin.getPinAccess returns a vector of vectors that the Python binding leaves unwrapped, so
    its memory is read as libstdc++ lays a vector out (begin, end and capacity pointers), and
    every pointer found must be an access point of the block, or the script stops.
    """
    outer = int(mpin.getPinAccess())
    begin, end = bounds(outer)
    patterns = []
    for inner in range(begin, end, 24):
        first, last = bounds(inner)
        pointers = words(first, (last - first) // 8)
        stray = [p for p in pointers if p not in by_address]
        if stray:
            raise SystemExit(f"{len(stray)} access point pointers of {mpin.getMTerm().getName()} "
                             "are none of the block's access points")
        patterns.append([by_address[p] for p in pointers])
    return patterns


def main(odb: str, out: str) -> None:
    # hold the Tech: a Design made from a temporary one crashes in readDb
    tech = Tech()
    design = Design(tech)
    design.readDb(odb)
    block = design.getBlock()
    points = block.getAccessPoints()
    by_address = {int(ap.this): ap for ap in points}

    # the orientation of each pattern, from the instances that use it
    orients = {}
    for inst in block.getInsts():
        key = (inst.getMaster().getName(), inst.getPinAccessIdx())
        orients.setdefault(key, set()).add(inst.getOrient())

    lines, seen = [], 0
    for lib in block.getDataBase().getLibs():
        for master in lib.getMasters():
            for mterm in master.getMTerms():
                if mterm.getSigType() in SUPPLY_TYPES:
                    continue
                for mpin in mterm.getMPins():
                    for idx, aps in enumerate(pin_access(mpin, by_address)):
                        placed = orients.get((master.getName(), idx), set())
                        if len(placed) != 1:
                            raise SystemExit(f"{master.getName()} pattern {idx}: instances in "
                                             f"orientations {sorted(placed)}, not one")
                        seen += len(aps)
                        text = " ".join(f"{ap.getLayer().getName()}:{ap.getPoint()[0]},"
                                        f"{ap.getPoint()[1]}" for ap in aps)
                        lines.append(f"{master.getName()} {mterm.getName()} {next(iter(placed))} "
                                     f"{len(aps)} {text}".rstrip())
    of_masters = sum(1 for ap in points if ap.getMPin() is not None
                     and ap.getMPin().getMTerm().getSigType() not in SUPPLY_TYPES)
    if seen != of_masters:
        raise SystemExit(f"{seen} access points read by pattern, {of_masters} in the block")
    with open(out, "w") as f:
        f.write(HEAD.format(odb=odb) + "\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: odb_access_points.py ODB OUT")
    main(sys.argv[1], sys.argv[2])
