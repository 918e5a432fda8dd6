"""The run that a generated document names: a make step at a commit of a clean tree."""

import argparse
import subprocess
import sys
from pathlib import Path

SHOWN_FILES = 10


class DirtyTree(RuntimeError):
    """A tree whose figures no one could make again from a commit."""


def _git(args: list[str], root: Path) -> str:
    try:
        r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as e:
        raise DirtyTree(f"git can't run: {e}") from None
    if r.returncode != 0:
        raise DirtyTree(f"git {' '.join(args)}: {r.stderr.strip() or f'exit {r.returncode}'}")
    return r.stdout


def changed_files(root: Path) -> list[str]:
    """Tracked files that differ from HEAD and untracked files that are not ignored."""
    out = _git(["status", "--porcelain", "--untracked-files=all"], root)
    return [line[3:] for line in out.splitlines() if line.strip()]


def run_name(step: str, root: Path = Path("."), strict: bool = True) -> str:
    """'STEP at COMMIT'. A tree that differs from its commit is refused, naming the files, or,
    with strict off, named with them; a tree without git is refused or named as such."""
    try:
        commit = _git(["rev-parse", "--short=7", "HEAD"], root).strip()
        changed = changed_files(root)
    except DirtyTree as e:
        if strict:
            raise DirtyTree(f"{step}: no commit to name ({e})") from None
        return f"{step} in a tree with no git commit"
    if not changed:
        return f"{step} at {commit}"
    shown = ", ".join(changed[:SHOWN_FILES])
    if len(changed) > SHOWN_FILES:
        shown += f" and {len(changed) - SHOWN_FILES} more"
    if strict:
        raise DirtyTree(f"{step}: the tree differs from {commit} in {shown}; commit first, so "
                        "that the document names a run that can be made again")
    return f"{step} at {commit} with changes in {shown}"


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="name the run of a make step")
    ap.add_argument("step", help='the step, e.g. "make compare"')
    ap.add_argument("--loose", action="store_true",
                    help="name a changed tree with its files instead of refusing it")
    a = ap.parse_args()
    try:
        print(run_name(a.step, strict=not a.loose))
    except DirtyTree as e:
        sys.exit(f"refused: {e}")
