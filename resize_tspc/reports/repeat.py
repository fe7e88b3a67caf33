"""Whether the daily run repeats: the files of reports/ and lib/ it left changed against the
commit it ran on (git status), for the row daily-run-repeats.

Run after every other daily stage and before `figures`. In a fresh clone nothing else writes
there, so a changed file is one the run wrote with other bytes than the commit holds: a figure
that moved, or a result that depends on the machine or the run (the kpex net order did that
before extracted netlists were written in one canonical order).

The result is a committed report, reports/repeat.json, like reports/montecarlo.json: CI judges
the row on the daily run's record. It lists the digests of the outputs it counted as `inputs`,
so a later edit of any of them makes it stale. Its bytes hold no commit or time: on the commit
that holds a daily run's own outputs, the next run rewrites it unchanged.

A project that is not a git checkout, or a git that fails or prints a line not understood, is an
error: nothing is written, and the row keeps the last record (stale once an output changed).
"""
from __future__ import annotations

from pathlib import Path

from resize_tspc.common import files, paths, procs
from resize_tspc.common.errors import StageError
from resize_tspc.reports import figures

WATCHED = ("reports", "lib")               # the committed outputs of the daily run
RESULT = "reports/repeat.json"
# files there that the daily run does not write before this stage: figures.md (`figures`, next,
# from the others), CI's record (.ci/run), the planted-fault report (`make faults`), the record
# of the sizing studies (`make size`), and this file
NOT_DAILY_OUTPUTS = ("reports/figures.md", "reports/ci.md", "reports/ci.json", "reports/faults.md",
                     "reports/sizing.md", RESULT)


def changed_files(root: Path) -> list[str]:
    """The daily outputs under WATCHED that `git status` shows as modified, added, deleted or
    untracked (ignored files are not outputs), sorted."""
    done = procs.run(["git", "status", "--porcelain=v1", "-z", "--untracked-files=all", "--", *WATCHED], cwd=root)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise StageError(f"repeat: git status failed in {root}: {reason}")
    names, entries = set(), done.stdout.split("\0")
    i = 0
    while i < len(entries):
        entry = entries[i]
        i += 1
        if not entry:
            continue
        if len(entry) < 4 or entry[2] != " ":
            raise StageError(f"repeat: git status line not understood: {entry!r}")
        status, name = entry[:2], entry[3:]
        if "R" in status or "C" in status:     # a rename or copy: the next entry is its source
            names.add(entries[i])
            i += 1
        names.add(name)
    return sorted(n for n in names if n not in NOT_DAILY_OUTPUTS)


def daily_outputs(root: Path) -> list[Path]:
    """The daily outputs under WATCHED now on disk."""
    return sorted(p for d in WATCHED for p in (root / d).rglob("*")
                  if p.is_file() and str(p.relative_to(root)) not in NOT_DAILY_OUTPUTS)


def stage_repeat(root: Path = paths.ROOT) -> Path:
    """Write reports/repeat.json: the count and names of the changed files, and the digests of
    the outputs it counted."""
    changed = changed_files(root)
    path = files.write_json(root / RESULT, {"changed_files": len(changed), "files": changed,
                                            "inputs": figures.file_inputs(root, daily_outputs(root))})
    print(f"[repeat] {len(changed)} file(s) of {' and '.join(WATCHED)} differ from the commit checked out"
          + "".join(f"\n  {n}" for n in changed))
    return path
