"""The row daily-run-repeats: the `repeat` stage counts the daily outputs in reports/ and lib/
that git status shows changed (modified, new or deleted; figures.md, CI's record and the other
runs' reports left out) into reports/repeat.json, and the row of the library's spec judges the
count: 0 met, 1 not; an output changed after the count makes it stale; a project that is not a
git checkout, a git that cannot start or prints a line not understood writes nothing."""
import json
import os
import tomllib

import pytest

from conftest import commit_all, git
from resize_tspc.common import errors, paths
from resize_tspc.reports import figures, repeat

ROW_ID = "daily-run-repeats"


def _library_row_text() -> str:
    """The [[row]] table of daily-run-repeats, as the library's spec writes it."""
    text = (paths.SPEC_DIR / "targets.toml").read_text()
    start = text.rindex("[[row]]", 0, text.index(f'id = "{ROW_ID}"'))
    end = text.find("\n[[", start + 1)
    block = text[start:end if end > 0 else len(text)]
    return "\n".join(line for line in block.splitlines() if not line.startswith("#")) + "\n"


@pytest.fixture
def clone(tmp_path):
    """A scratch git project holding the library's row, two reports, a Liberty and figures.md."""
    root = tmp_path / "p"
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "targets.toml").write_text(_library_row_text())
    (root / "cells").mkdir()
    (root / "reports").mkdir()
    (root / "lib").mkdir()
    (root / "reports" / "cells.md").write_text("# cells\n")
    (root / "reports" / "montecarlo.md").write_text("# mc\n")
    for other in ("figures.md", "ci.md", "ci.json", "faults.md", "sizing.md"):
        (root / "reports" / other).write_text(f"# {other}, not a daily output\n")
    (root / "lib" / "rtspc_typ.lib").write_text("library (rtspc_typ) {}\n")
    (root / ".gitignore").write_text("build/\n")
    commit_all(root, "outputs of a daily run")
    return root


def _verdict(root):
    [v] = [v for v in figures.evaluate(root) if v.row.id == ROW_ID]
    return v


def test_the_row_is_the_specs():
    row = tomllib.loads(_library_row_text())["row"][0]
    assert (row["op"], row["limit"], row["source"], row["key"]) == ("==", 0, str(repeat.RESULT), "changed_files")


def test_nothing_changed_is_met(clone):
    repeat.stage_repeat(clone)
    data = json.loads((clone / repeat.RESULT).read_text())
    assert data["changed_files"] == 0 and data["files"] == []
    assert sorted(data["inputs"]) == ["lib/rtspc_typ.lib", "reports/cells.md", "reports/montecarlo.md"]
    v = _verdict(clone)
    assert v.met and v.measured == 0, v


@pytest.mark.parametrize("change, name", [
    (lambda r: (r / "lib" / "rtspc_typ.lib").write_text("library (rtspc_typ) { /* other */ }\n"), "lib/rtspc_typ.lib"),
    (lambda r: (r / "reports" / "montecarlo.md").write_text("# mc, other draws\n"), "reports/montecarlo.md"),
    (lambda r: (r / "reports" / "mc_new.png").write_bytes(b"\x89PNG"), "reports/mc_new.png"),     # a new file
    (lambda r: (r / "reports" / "cells.md").unlink(), "reports/cells.md"),                        # a lost file
])
def test_one_changed_file_is_one_past_the_limit(clone, change, name):
    change(clone)
    repeat.stage_repeat(clone)
    data = json.loads((clone / repeat.RESULT).read_text())
    assert (data["changed_files"], data["files"]) == (1, [name])
    v = _verdict(clone)
    assert not v.met and v.measured == 1, v


def test_other_runs_reports_and_other_folders_are_not_counted(clone):
    for other in ("figures.md", "ci.md", "ci.json", "faults.md", "sizing.md"):
        (clone / "reports" / other).write_text("rewritten by its own run\n")
    (clone / "spec" / "targets.toml").write_text(_library_row_text() + "\n# an edit\n")
    repeat.stage_repeat(clone)
    assert json.loads((clone / repeat.RESULT).read_text())["changed_files"] == 0


def test_an_output_changed_after_the_count_makes_it_stale(clone):
    repeat.stage_repeat(clone)
    (clone / "reports" / "montecarlo.md").write_text("# mc, rewritten later\n")
    v = _verdict(clone)
    assert not v.met and v.reason == figures.STALE and "reports/montecarlo.md" in v.why, v


def test_a_second_run_on_its_own_outputs_rewrites_the_same_bytes(clone):
    """repeat.json holds no commit or time: committed with the outputs, the next run leaves it."""
    repeat.stage_repeat(clone)
    commit_all(clone, "the daily run's record")
    first = (clone / repeat.RESULT).read_bytes()
    repeat.stage_repeat(clone)
    assert (clone / repeat.RESULT).read_bytes() == first
    assert repeat.changed_files(clone) == []


def test_not_a_git_checkout_writes_nothing(clone):
    import shutil
    shutil.rmtree(clone / ".git")
    with pytest.raises(errors.StageError, match="git status failed"):
        repeat.stage_repeat(clone)
    assert not (clone / repeat.RESULT).exists()
    v = _verdict(clone)
    assert not v.met and v.reason == figures.MISSING, v


def _fake_git(tmp_path, monkeypatch, script: str):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "git").write_text("#!/bin/sh\n" + script)
    (bin_dir / "git").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def test_git_that_cannot_start_writes_nothing(clone, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "no-such-bin"))
    with pytest.raises(errors.StageError, match="repeat: git status failed.*leash: cannot start git"):
        repeat.stage_repeat(clone)
    assert not (clone / repeat.RESULT).exists()


def test_a_status_line_not_understood_writes_nothing(clone, tmp_path, monkeypatch):
    _fake_git(tmp_path, monkeypatch, 'printf "garbled\\0"\n')
    with pytest.raises(errors.StageError, match="not understood: 'garbled'"):
        repeat.stage_repeat(clone)
    assert not (clone / repeat.RESULT).exists()


def test_a_git_that_fails_writes_nothing(clone, tmp_path, monkeypatch):
    _fake_git(tmp_path, monkeypatch, 'echo "fatal: index file corrupt" >&2; exit 128\n')
    with pytest.raises(errors.StageError, match="git status failed.*: fatal: index file corrupt"):
        repeat.stage_repeat(clone)
    assert not (clone / repeat.RESULT).exists()


def test_a_rename_counts_both_names(clone):
    git(clone, "mv", "reports/cells.md", "reports/cells2.md")
    assert repeat.changed_files(clone) == ["reports/cells.md", "reports/cells2.md"]
