"""What every result in build/ was made from, and the refusal of a result made from other inputs.

Beside each result the stage that wrote it leaves <result>.made-from.json: the SHA-256 of the
result itself and of every input it was made from (layouts, netlists, schematics, specs,
benches, the corners table) and of the project's modules that were loaded when it was written
(the code). A stage that reads a result first checks it here (`check`): a result without a
record, a result changed after it was written, or one whose inputs are not today's files is
refused in one line naming the file and the input that changed, and the stage to rerun.

The record is written after the result (record), so a run stopped between the two leaves a
result whose record names another file: refused, never taken for today's.
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from resize_tspc.common import paths
from resize_tspc.common.errors import StageError

SUFFIX = ".made-from.json"
PACKAGE = Path(__file__).resolve().parents[1]        # resize_tspc/


class StaleResult(StageError):
    """A result that is not of today's inputs (or has no record): rerun the stage that made it."""


def sidecar(result: Path) -> Path:
    return result.with_name(result.name + SUFFIX)


def _name(path: Path, root: Path) -> str:
    """How a record names a file: relative to the project when inside it (so a copy of the
    project checks the same), else its absolute path (the kit's files, the code of a project
    judged from outside)."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def _path(name: str, root: Path) -> Path | Part:
    name, mark, keys = name.partition(PART_MARK)
    path = Path(name) if os.path.isabs(name) else Path(root) / name
    return Part(path, tuple(keys.split(","))) if mark else path


def _input_name(source: Path | Part, root: Path) -> str:
    if isinstance(source, Part):
        return _name(source.path, root) + PART_MARK + ",".join(source.keys)
    return _name(source, root)


@dataclass(frozen=True)
class Part:
    """Some top-level keys of a TOML file, as an input: a result made from those alone (a layout
    is drawn from a cell's kind and [layout], never from its clock ratings or figure rows)."""
    path: Path
    keys: tuple[str, ...]


PART_MARK = "#"          # a record names a Part as "<file>#key,key"

_digests: dict[tuple[str, int, int, tuple[str, ...] | None], str] = {}


def digest(path: Path | Part) -> str | None:
    """SHA-256 of a file's bytes, or of a Part's keys (their values as sorted JSON); None if the
    file is not there. Cached by path, size and time."""
    keys = path.keys if isinstance(path, Part) else None
    path = path.path if isinstance(path, Part) else path
    try:
        st = os.stat(path)
    except FileNotFoundError:
        return None
    key = (str(path), st.st_size, st.st_mtime_ns, keys)
    if key not in _digests:
        data = Path(path).read_bytes()
        if keys is not None:
            try:
                table = tomllib.loads(data.decode())
            except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
                raise StageError(f"{path}: cannot be read: {err}") from None
            data = json.dumps({k: table.get(k) for k in keys}, sort_keys=True).encode()
        _digests[key] = hashlib.sha256(data).hexdigest()
    return _digests[key]


def code_files() -> list[Path]:
    """The project's modules loaded in this process: the code a result is made by."""
    found = set()
    for module in list(sys.modules.values()):
        file = getattr(module, "__file__", None)
        if file and Path(file).resolve().is_relative_to(PACKAGE):
            found.add(Path(file).resolve())
    return sorted(found)


def record(result: Path, inputs: Iterable[Path | Part], merge: bool = False, root: Path | None = None) -> Path:
    """Write the record of `result` (already written whole): its own digest, the digests of
    `inputs` and of the code. merge: a stage that rewrote part of a result (the lvs of some
    cells) keeps the inputs of the earlier record it did not replace; a kept entry that no
    longer matches today's file still refuses the result. `root`: the project the result belongs
    to (the one this code runs in, but for the figures list judging another)."""
    root = root or paths.ROOT
    made = {}
    side = sidecar(result)
    if merge and side.is_file():
        try:
            made = json.loads(side.read_text())["inputs"]
        except (ValueError, KeyError, TypeError):
            made = {"(an unreadable earlier record)": "unreadable"}
    for source in [*inputs, *code_files()]:
        value = digest(source)
        if value is None:
            raise StageError(f"{_name(result, root)}: its input {_input_name(source, root)} is missing")
        made[_input_name(source, root)] = value
    data = {"result": digest(result), "inputs": dict(sorted(made.items()))}
    tmp = side.with_name(side.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, side)
    return side


def stale(result: Path, root: Path | None = None) -> str | None:
    """Why `result` is not of today's inputs (one phrase), or None when it is."""
    root = root or paths.ROOT

    def name(path: Path) -> str:
        return _name(path, root)
    side = sidecar(result)
    if not Path(result).is_file():
        return f"{name(result)} is missing"
    if not side.is_file():
        return f"{name(result)} has no record of its inputs ({side.name})"
    try:
        data = json.loads(side.read_text())
        made, own = dict(data["inputs"]), data["result"]
    except (ValueError, KeyError, TypeError):
        return f"{name(result)}: its record {side.name} cannot be read"
    if digest(result) != own:
        return f"{name(result)} was changed after it was made (its record names another file)"
    for input_name, value in made.items():
        now = digest(_path(input_name, root))
        if now is None:
            return f"{name(result)} was made from {input_name}, which is gone"
        if now != value:
            return f"{name(result)} was made from another {input_name} than today's"
    return None


def check(result: Path, stage: str) -> Path:
    """`result` if it is of today's inputs; else StaleResult, one line naming the file, the
    input that changed and the stage to rerun."""
    why = stale(result)
    if why:
        raise StaleResult(f"{why}: rerun '{stage}'")
    return Path(result)
