"""Writing a result file whole or not at all: a run that dies half-way leaves the last
good file (or none), never a truncated one that a later stage would read as real.
And where the committed reports go."""
from __future__ import annotations

import json
import os
from pathlib import Path

from resize_tspc.common import errors, paths, provenance

ROOT = paths.ROOT


def reports_dir() -> Path:
    """reports/, the committed reports. RTSPC_REPORTS sends them elsewhere: the tests set it,
    so that a test run (CI sizes, scratch cells) leaves the committed reports as they are."""
    return Path(os.environ.get("RTSPC_REPORTS") or ROOT / "reports")


def times_dir() -> Path:
    """build/times/: the run times of the last run of each stage. They are per-run noise, so
    they stay out of the committed reports (CI's own report, reports/ci.md, shows its times)."""
    return paths.BUILD / "times"


def write_text(path: Path, text: str, made_from: list[Path] | None = None, merge: bool = False) -> Path:
    """`text` into `path` through a temporary file beside it, then a rename. `made_from`: the
    inputs of a result in build/, recorded after it (provenance.record; `merge` as there)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    except OSError as err:      # a full disk fails in write(), which names no file: name it
        raise OSError(err.errno, err.strerror, str(err.filename or tmp)) from None
    finally:
        tmp.unlink(missing_ok=True)
    if made_from is not None:
        provenance.record(path, made_from, merge)
    return path


def write_json(path: Path, data, made_from: list[Path] | None = None, merge: bool = False) -> Path:
    return write_text(path, json.dumps(data, indent=1, sort_keys=True) + "\n", made_from, merge)


def read_result(path: Path, stage: str):
    """A JSON result of `stage`, made from today's inputs (provenance.check), else one line."""
    if not path.is_file():
        raise errors.StageError(f"{path} is missing: run '{stage}' first")
    provenance.check(path, stage)
    try:
        return json.loads(path.read_text())
    except ValueError as err:
        raise errors.StageError(f"{path} cannot be read ({err}): rerun '{stage}'") from None
