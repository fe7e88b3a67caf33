"""The list of figures not yet met: the rows of spec/targets.toml judged on the latest results.

A row names one figure of one cell (or of the library, a block, the tool), its limit with a
direction (<=, >=, ==) and unit, the results file and key its measured value is read from, the
command that measures it and the release it belongs to. A row may stand for a family: `cells`,
`corners` and `each` (a list of tables) expand it, their values filling {cell}, {corner} and
{name} fields of its text. A value may be reduced (max, min, sum, count) from a list or table,
or divided by another (`per_source`, `per_key`: a ratio to a reference). `when` states the
conditions the measurement must have been made under (for example `samples = ">= 1000"`), read
from the same results file; a results file that lists `inputs` (path -> sha256) is stale once
one of them has changed. A row whose result is missing, stale or made under other conditions
counts as not met, never as met.

  figures -> reports/figures.md, and the rows not met on standard output
  release -> CHANGELOG.md entry and a git tag, refused while a row of the release is not met
"""
from __future__ import annotations

import collections
import datetime
import hashlib
import itertools
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import files

ROOT = Path(__file__).resolve().parent.parent
SPEC = Path("spec") / "targets.toml"
REPORT = Path("reports") / "figures.md"
CHANGELOG = Path("CHANGELOG.md")
HEADING = "== Figures not yet met =="      # CI prints the list under this line, every run
OPS = ("<=", ">=", "==")
REDUCERS = {"max": max, "min": min, "sum": sum, "count": len}
REQUIRED = ("id", "release", "cell", "corner", "figure", "op", "limit", "unit", "source", "key", "command")
OPTIONAL = ("per_source", "per_key", "reduce", "when", "cells", "corners", "each")
VERSION = re.compile(r"^\d+\.\d+\.\d+$")


class FiguresError(RuntimeError):
    """A spec that cannot be read, or a release that may not be cut; one line for the user."""


@dataclass(frozen=True)
class Row:
    id: str
    release: str
    cell: str
    corner: str
    figure: str
    op: str
    limit: float | str
    unit: str
    source: str
    key: str
    command: str
    per_source: str | None = None
    per_key: str | None = None
    reduce: str | None = None
    when: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Verdict:
    row: Row
    measured: float | str | None
    met: bool
    margin: float | None      # how far inside the limit (negative: outside), in the row's unit
    why: str = ""             # why a row is not met when no value was measured


# --- the spec ------------------------------------------------------------------------------

def _fill(value, subs: dict):
    if isinstance(value, str):
        whole = re.fullmatch(r"\{(\w+)\}", value)
        if whole and whole.group(1) in subs:     # "{limit}" takes the value's own type
            return subs[whole.group(1)]
        try:
            return value.format(**subs)
        except (KeyError, IndexError) as err:
            raise FiguresError(f"field {{{err.args[0]}}} of '{value}' is not set by cells, corners or each")
    if isinstance(value, dict):
        return {_fill(k, subs): _fill(v, subs) for k, v in value.items()}
    return value


def _expand(table: dict) -> list[dict]:
    axes = []
    if "cells" in table:
        axes.append([{"cell": c} for c in table["cells"]])
    if "corners" in table:
        axes.append([{"corner": c} for c in table["corners"]])
    if "each" in table:
        axes.append(list(table["each"]))
    out = []
    for combo in itertools.product(*axes):
        subs = {}
        for part in combo:
            subs.update(part)
        out.append({k: _fill(v, subs) for k, v in table.items() if k not in ("cells", "corners", "each")})
    return out


def load_rows(spec: Path) -> list[Row]:
    """Every row of the spec, families expanded; a malformed row is a one-line error."""
    if not spec.is_file():
        raise FiguresError(f"{spec} is missing")
    try:
        tables = tomllib.loads(spec.read_text()).get("row", [])
    except tomllib.TOMLDecodeError as err:
        raise FiguresError(f"{spec}: {err}")
    if not tables:
        raise FiguresError(f"{spec}: no [[row]] tables")
    rows: list[Row] = []
    for n, table in enumerate(tables, 1):
        where = f"{spec.name} row {n} ({table.get('id', 'no id')})"
        missing = [k for k in REQUIRED if k not in table]
        unknown = sorted(set(table) - set(REQUIRED) - set(OPTIONAL))
        if missing or unknown:
            raise FiguresError(f"{where}: " + "; ".join(
                ([f"missing {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(unknown)}"] if unknown else [])))
        if table["op"] not in OPS:
            raise FiguresError(f"{where}: op '{table['op']}' is not one of {', '.join(OPS)}")
        if table.get("reduce") not in (None, *REDUCERS):
            raise FiguresError(f"{where}: reduce '{table['reduce']}' is not one of {', '.join(REDUCERS)}")
        if ("per_source" in table) != ("per_key" in table):
            raise FiguresError(f"{where}: per_source and per_key go together")
        if not VERSION.match(str(table["release"])):
            raise FiguresError(f"{where}: release '{table['release']}' is not X.Y.Z")
        for item in _expand(table):
            if item["op"] != "==" and (isinstance(item["limit"], bool) or not isinstance(item["limit"], (int, float))):
                raise FiguresError(f"{where}: a '{item['op']}' limit must be a number, not {item['limit']!r}")
            for k, cond in item.get("when", {}).items():
                _condition(cond, f"{where}: when {k}")
            rows.append(Row(**{k: item[k] for k in REQUIRED},
                            **{k: item[k] for k in ("per_source", "per_key", "reduce", "when") if k in item}))
    twice = [i for i, c in collections.Counter(r.id for r in rows).items() if c > 1]
    if twice:
        raise FiguresError(f"{spec.name}: row id(s) used twice: {', '.join(twice[:5])}")
    return rows


def _condition(text: str, where: str) -> tuple[str, float]:
    m = re.fullmatch(r"\s*(<=|>=|==)\s*(-?[0-9.eE+-]+)\s*", str(text))
    if not m:
        raise FiguresError(f"{where}: condition '{text}' is not '<op> <number>'")
    return m.group(1), float(m.group(2))


# --- the results ---------------------------------------------------------------------------

class _Missing(Exception):
    pass


UNREADABLE = object()      # a results file that is not valid JSON


def _liberty_cells(text: str) -> dict:
    """What a row may read of a Liberty file: per cell, dont_use (1 or 0), logic (1 for a cell
    with an output pin; fill and tap cells are dont_use by nature) and area."""
    cells = {}
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"^  cell \((\w+)\) \{", text, re.M)]
    for (a, name), (b, _) in zip(starts, starts[1:] + [(len(text), None)]):
        block = text[a:b]
        area = re.search(r"^\s+area : ([0-9.eE+-]+);", block, re.M)
        cells[name] = {"dont_use": int(bool(re.search(r"^\s+dont_use : true;", block, re.M))),
                       "logic": int(bool(re.search(r"^\s+direction : \"?output\"?;", block, re.M))),
                       "area": float(area.group(1)) if area else None}
    return {"cells": cells, "dont_use": sum(c["dont_use"] for c in cells.values()),
            "dont_use_logic": sum(c["dont_use"] * c["logic"] for c in cells.values())}


def _read(root: Path, source: str, cache: dict):
    if source not in cache:
        path = root / source
        if not path.is_file():
            cache[source] = None
        elif path.suffix == ".lib":
            cache[source] = _liberty_cells(path.read_text())
        else:
            try:
                cache[source] = json.loads(path.read_text())
            except json.JSONDecodeError:
                cache[source] = UNREADABLE
    return cache[source]


def _stale(root: Path, node) -> str | None:
    """The first recorded input whose file has changed since the run, if any."""
    if isinstance(node, dict) and isinstance(node.get("inputs"), dict):
        for rel, digest in node["inputs"].items():
            path = root / rel
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                return rel
    return None


def lookup(root: Path, data, key: str):
    """The value at a dotted key; every table on the way is checked for stale inputs."""
    path = [data]
    for part in key.split("."):
        node = path[-1]
        if isinstance(node, dict) and part in node:
            path.append(node[part])
        elif isinstance(node, list) and part.isdigit() and int(part) < len(node):
            path.append(node[int(part)])
        else:
            raise _Missing(f"no '{key}'")
    for node in path:
        stale = _stale(root, node)
        if stale:
            raise _Missing(f"stale: {stale} changed since the run")
    return path[-1]


def file_inputs(root: Path, paths: list[Path]) -> dict[str, str]:
    """The `inputs` a committed record lists, so that a later change makes it stale."""
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest() for p in paths}


def _number(value) -> float | None:
    if isinstance(value, bool) or value is None:
        return None
    if isinstance(value, (int, float)):
        return None if math.isnan(value) else float(value)
    return None


def _reduce(how: str | None, value):
    if how is None:
        return value
    items = list(value.values()) if isinstance(value, dict) else value
    if not isinstance(items, list):
        raise _Missing(f"cannot take {how} of a single value")
    if how == "count":
        return len(items)
    nums = []
    for it in items:         # a list of [name, value] pairs counts by its values
        v = it[-1] if isinstance(it, (list, tuple)) and it else it
        n = _number(v)
        if n is None:
            raise _Missing(f"a {how} over a value that is not a number ({v!r})")
        nums.append(n)
    if not nums:
        return 0.0 if how == "sum" else None
    return REDUCERS[how](nums)


def judge(row: Row, root: Path, cache: dict | None = None) -> Verdict:
    cache = {} if cache is None else cache
    data = _read(root, row.source, cache)
    if data is None:
        return Verdict(row, None, False, None, f"no results: {row.source} missing")
    if data is UNREADABLE:
        return Verdict(row, None, False, None, f"{row.source} is not valid JSON")
    try:
        for key, cond in row.when.items():
            op, want = _condition(cond, key)
            got = _number(lookup(root, data, key))
            if got is None or not _compare(got, op, want):
                return Verdict(row, None, False, None, f"measured under other conditions: {key} = {got}, needs {cond}")
        value = _reduce(row.reduce, lookup(root, data, row.key))
        if row.per_source:
            ref = _read(root, row.per_source, cache)
            if ref is None:
                return Verdict(row, None, False, None, f"no results: {row.per_source} missing")
            base = _number(lookup(root, ref, row.per_key))
            num = _number(value)
            if num is None or not base:
                return Verdict(row, None, False, None, f"no ratio: {row.key} = {value}, {row.per_key} = {base}")
            value = num / base
    except _Missing as err:
        return Verdict(row, None, False, None, str(err))
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return Verdict(row, None, False, None, f"'{row.key}' holds no value")
    if row.op == "==":
        if isinstance(row.limit, str):
            met = str(value) == row.limit
            return Verdict(row, value, met, None)
        num = _number(value)
        if num is None:
            return Verdict(row, value, False, None, f"'{row.key}' = {value!r} is not a number")
        return Verdict(row, num, num == row.limit, -abs(num - row.limit) or 0.0)
    num = _number(value)
    if num is None:
        return Verdict(row, value, False, None, f"'{row.key}' = {value!r} is not a number")
    margin = row.limit - num if row.op == "<=" else num - row.limit
    return Verdict(row, num, _compare(num, row.op, row.limit), margin)


def _compare(value: float, op: str, limit: float) -> bool:
    return value <= limit if op == "<=" else value >= limit if op == ">=" else value == limit


def evaluate(root: Path = ROOT, spec: Path | None = None) -> list[Verdict]:
    rows = load_rows(root / (spec or SPEC))
    cache: dict = {}
    return [judge(r, root, cache) for r in rows]


# --- output --------------------------------------------------------------------------------

def _fmt(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}" if abs(v) < 1e6 else f"{v:.4e}"
    return str(v)


def unmet_line(v: Verdict) -> str:
    r = v.row
    where = f"{r.cell}, {r.corner}" if r.corner != "-" else r.cell
    got = f"measured {_fmt(v.measured)}" if v.measured is not None else v.why
    return f"{r.id}: {r.figure} ({where}): {got}; limit {r.op} {_fmt(r.limit)} {r.unit}".rstrip()


def write_report(verdicts: list[Verdict], path: Path) -> Path:
    unmet = [v for v in verdicts if not v.met]
    lines = ["# Figures: every target against the latest results", "",
             "Written by `make figures` (`python -m resize_tspc figures`) from `spec/targets.toml` and the "
             "results files each row names. A row whose result is missing, stale or measured under other "
             "conditions is not met. Margin: how far inside the limit (negative: outside), in the row's unit.",
             "", f"**{len(verdicts) - len(unmet)} of {len(verdicts)} rows met; {len(unmet)} not met.**", "",
             "## Not met", ""]
    lines += [f"- {unmet_line(v)}" for v in unmet] or ["(none)"]
    lines += ["", "## Every row", "",
              "| id | cell | corner | figure | limit | measured | margin | met | release | measured by |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        r = v.row
        got = _fmt(v.measured) if v.measured is not None else f"- ({v.why})"
        lines.append(f"| {r.id} | {r.cell} | {r.corner} | {r.figure} | {r.op} {_fmt(r.limit)} {r.unit} | {got} | "
                     f"{_fmt(v.margin)} | {'yes' if v.met else '**no**'} | {r.release} | `{r.command}` |")
    return files.write_text(path, "\n".join(lines) + "\n")


def stage_figures(root: Path = ROOT, report: Path | None = None) -> list[Verdict]:
    """Judge every row, write the report, print the rows not met under the fixed heading."""
    verdicts = evaluate(root)
    path = write_report(verdicts, report or root / REPORT)
    unmet = [v for v in verdicts if not v.met]
    print(f"[figures] {len(verdicts) - len(unmet)} of {len(verdicts)} rows met; report {path}")
    print(HEADING)
    for v in unmet:
        print(unmet_line(v))
    if not unmet:
        print("(none)")
    return verdicts


# --- release -------------------------------------------------------------------------------

def _version_key(v: str) -> tuple[int, ...]:
    return tuple(int(x) for x in v.split("."))


def _git(root: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)


def release(version: str, root: Path = ROOT, today: datetime.date | None = None) -> str:
    """Cut a release: refused (FiguresError) while a row of this or an earlier release is not met."""
    if not version or not VERSION.match(version):
        raise FiguresError(f"release version '{version}' is not X.Y.Z (make release VERSION=0.1.0)")
    verdicts = evaluate(root)
    write_report(verdicts, root / REPORT)
    due = [v for v in verdicts if _version_key(v.row.release) <= _version_key(version)]
    unmet = [v for v in due if not v.met]
    if unmet:
        raise FiguresError(f"release {version} refused: {len(unmet)} of {len(due)} figures not met "
                           f"({', '.join(v.row.id for v in unmet[:3])}{', ...' if len(unmet) > 3 else ''}); "
                           f"see {REPORT}")
    if not due:
        raise FiguresError(f"release {version} refused: spec/targets.toml has no row for it")
    tag = f"v{version}"
    if _git(root, "rev-parse", "-q", "--verify", f"refs/tags/{tag}").returncode == 0:
        raise FiguresError(f"release {version} refused: tag {tag} exists")
    if _git(root, "status", "--porcelain", "--untracked-files=no").stdout.strip():
        raise FiguresError(f"release {version} refused: the work tree has uncommitted changes")
    entry = _changelog_entry(version, root, due, today or datetime.date.today())
    path = root / CHANGELOG
    earlier = path.read_text().partition("\n")[2].strip() if path.exists() else ""
    files.write_text(path, "# Changelog\n\n" + entry + (f"\n{earlier}\n" if earlier else ""))
    for args in (("add", str(CHANGELOG), str(REPORT)), ("commit", "-q", "-m", f"Release {version}"),
                 ("tag", "-a", tag, "-m", f"resize-tspc {version}")):
        proc = _git(root, *args)
        if proc.returncode:
            raise FiguresError(f"release {version}: git {args[0]} failed: {proc.stderr.strip().splitlines()[-1:]}")
    return tag


def _changelog_entry(version: str, root: Path, due: list[Verdict], today: datetime.date) -> str:
    cells = []
    for spec in sorted((root / "cells").glob("*/spec.toml")):
        data = tomllib.loads(spec.read_text())
        cells.append(f"- `{data.get('name', spec.parent.name)}` ({data.get('kind', '?')}): {data.get('description', '')}")
    libs = sorted(p.stem for p in (root / "lib").glob("*.lib"))
    lines = [f"## {version} ({today.isoformat()})", "", "Cells:", "", *cells, "",
             "Corners (Liberty): " + (", ".join(f"`{n}`" for n in libs) or "none"), "",
             f"Figures ({len(due)} rows, all met; reports/figures.md):", "",
             "| id | figure | limit | measured |", "|---|---|---|---|"]
    lines += [f"| {v.row.id} | {v.row.figure} | {v.row.op} {_fmt(v.row.limit)} {v.row.unit} | {_fmt(v.measured)} |"
              for v in due]
    return "\n".join(lines) + "\n"
