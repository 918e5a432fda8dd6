"""Views written from the drawn cells: CDL reading, LEF; and where each view lives in a tree of
views, the committed one at the project's root or a built one in build/."""

from pathlib import Path

from zedrail import template as T


def cell_view(root: Path, cell: str, ext: str) -> Path:
    """A cell's view of one kind, beside its other views: ROOT/cells/CELL/CELL.EXT."""
    return Path(root) / "cells" / cell / f"{cell}.{ext}"


def site_lef_file(root: Path) -> Path:
    return Path(root) / "lef" / f"{T.SITE_NAME}.lef"
