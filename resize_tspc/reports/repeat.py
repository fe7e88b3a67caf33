"""Whether the daily run repeats: the files of reports/ and lib/ it left changed against the
commit it ran on (git status), for the row daily-run-repeats.

Run after every other daily stage and before `figures`. In a fresh clone nothing else writes
there, so a changed file is one the run wrote with other bytes than the commit holds: a figure
that moved, or a result that depends on the machine or the run (the kpex net order did that
before extracted netlists were written in one canonical order). reports/figures.md is left out:
the next stage writes it from these files.

A project that is not a git checkout, or a git that fails, is an error: no result is written and
the row reads missing, never 0.
"""
from __future__ import annotations

from pathlib import Path

from resize_tspc.common import files, paths, procs, provenance
from resize_tspc.common.errors import StageError

WATCHED = ("reports", "lib")               # the committed outputs of the daily run
WRITTEN_AFTER = ("reports/figures.md",)    # written by `figures`, from the others
RESULT = Path("build/daily/repeat.json")


def changed_files(root: Path) -> list[str]:
    """The files under WATCHED that `git status` shows as modified, added, deleted or untracked
    (ignored files are not outputs), sorted, less WRITTEN_AFTER."""
    try:
        done = procs.run(["git", "status", "--porcelain=v1", "-z", "--untracked-files=all", "--", *WATCHED], cwd=root)
    except OSError as err:
        raise StageError(f"repeat: git cannot be run in {root}: {err}") from None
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
    return sorted(n for n in names if n not in WRITTEN_AFTER)


def stage_repeat(root: Path = paths.ROOT) -> Path:
    """Write build/daily/repeat.json: the count and names of the changed files, and the commit;
    recorded as made from every output file now present (a later edit makes it stale)."""
    changed = changed_files(root)
    head = procs.run(["git", "rev-parse", "HEAD"], cwd=root)
    if head.returncode != 0:
        raise StageError(f"repeat: git rev-parse HEAD failed in {root}: {head.stderr.strip()}")
    outputs = sorted(p for d in WATCHED for p in (root / d).rglob("*")
                     if p.is_file() and str(p.relative_to(root)) not in WRITTEN_AFTER)
    path = files.write_json(root / RESULT, {"changed_files": len(changed), "files": changed,
                                            "commit": head.stdout.strip()})
    provenance.record(path, outputs, root=root)
    print(f"[repeat] {len(changed)} file(s) of {', '.join(WATCHED)} differ from commit {head.stdout.strip()[:10]}"
          + ("".join(f"\n  {n}" for n in changed)))
    return path
