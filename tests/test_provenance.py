"""The run a generated document names."""

import subprocess

import pytest

from zedrail.provenance import SHOWN_FILES, DirtyTree, run_name


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=zedrail", "-c", "user.email=zedrail@localhost", *args],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / ".gitignore").write_text("build/\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def head(root) -> str:
    return subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, check=True,
                          capture_output=True, text=True).stdout.strip()


def test_a_clean_tree_names_its_commit(repo):
    (repo / "build").mkdir()
    (repo / "build/ignored.txt").write_text("built\n")
    assert run_name("make compare", repo) == f"make compare at {head(repo)}"


@pytest.mark.parametrize("change", ["edit", "untracked"])
def test_a_changed_tree_is_refused_naming_the_file(repo, change):
    name = "a.txt" if change == "edit" else "b.txt"
    (repo / name).write_text("changed\n")
    with pytest.raises(DirtyTree, match=f"differs from {head(repo)} in {name}"):
        run_name("make compare", repo)
    assert run_name("make block", repo, strict=False) == \
        f"make block at {head(repo)} with changes in {name}"


def test_many_changed_files_are_counted_past_the_ones_shown(repo):
    for k in range(SHOWN_FILES + 2):
        (repo / f"new_{k:02d}.txt").write_text("x\n")
    with pytest.raises(DirtyTree, match="and 2 more"):
        run_name("make study", repo)


def test_a_tree_without_git(tmp_path):
    with pytest.raises(DirtyTree, match="no commit to name"):
        run_name("make study", tmp_path)
    assert run_name("make block", tmp_path, strict=False) == \
        "make block in a tree with no git commit"
