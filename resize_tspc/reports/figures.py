"""The list of figures not yet met: the rows of spec/targets.toml judged on the latest results.

A row names one figure of one cell (or of the library, a block, the tool), its limit with a
direction (<=, >=, ==) and unit, the results file and key its measured value is read from, the
command that measures it and the release it belongs to. A row may stand for a family: `cells`,
`kinds`, `benches`, `corners` and `each` (a list of tables) expand it, their values filling
{cell}, {bench}, {corner} and {name} fields of its text. `kinds = [...]` expands over every cell
of those kinds, built (its spec's kind) or not ([not_built]), by name; `benches = "function"`
over every cell's function benches (a built cell's spec, a not-built cell's `benches`), filling
{bench} and {cell}; with `kinds`, over those of the cells of these kinds. Besides the rows of
spec/targets.toml, every cell brings its own: the [[figure]] tables of cells/<name>/spec.toml,
in the same format, whose `cell` is that cell and whose {cell} is its name. A value may be
reduced (max, min, sum, count) from a list or table, or divided by another (`per_source`,
`per_key`: a ratio to a reference). `when` states the conditions the measurement must have been
made under (for example `samples = ">= 1000"`), read from the same results file; a results
file that lists `inputs` (path -> sha256) is stale once one of them has changed, and so is a
result of build/ whose record (common/provenance.py) names other inputs than today's. A row whose
result is missing, stale or made under other conditions counts as not met, never as met.

The spec also names the cells of the specification that are not built yet (`[not_built.<cell>]`, with
their kind): their rows are listed as "not built" until cells/<cell>/ exists. Every row names
a cell that exists, a cell not built, a block under blocks/, or `library` or `tool`; and every
cell, built or not, has a row for each check its kind needs (`[coverage]`, matched by a row's
`check`). One list: a release is refused while any row, of any release, is not met.

  figures -> reports/figures.md, build/figures.json, and the rows not met on standard output;
             a Regression when a row the committed reports/figures.md shows as met is not met now
  release -> CHANGELOG.md entry and a git tag, refused while any row of the list is not met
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

from resize_tspc.common import files, paths, procs, provenance
from resize_tspc.kinds import spec as cellspec

ROOT = paths.ROOT
SPEC = Path("spec") / "targets.toml"
REPORT = Path("reports") / "figures.md"
RECORD = Path("build") / "figures.json"     # every verdict with its value, run times included
RUN_TIME_UNIT = "s"     # a run time: per-run noise, so its value stays out of the committed report
CHANGELOG = Path("CHANGELOG.md")
HEADING = "== Figures not yet met =="      # CI prints the list under this line, every run
OPS = ("<=", ">=", "==", "within")     # within: limit = [low, high], both ends met
REDUCERS = {"max": max, "min": min, "sum": sum, "count": len}
REQUIRED = ("id", "release", "cell", "corner", "figure", "op", "limit", "unit", "source", "key", "command")
OPTIONAL = ("per_source", "per_key", "reduce", "when", "check", "cells", "kinds", "benches", "corners", "each")
SUBJECTS = ("library", "tool")      # rows of no one cell: the library as a whole, the tool itself
# Why a row is not met; each is its own reason in the list and the report.
OUTSIDE, MISSING, STALE, CONDITIONS, NOT_BUILT = "outside the limit", "missing", "stale", "other conditions", "not built"
VERSION = re.compile(r"^\d+\.\d+\.\d+$")


class FiguresError(RuntimeError):
    """A spec that cannot be read, or a release that may not be cut; one line for the user."""


class Regression(RuntimeError):
    """Rows the committed reports/figures.md shows as met that are not met now."""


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
    check: str | None = None     # the kind of check the row is, for [coverage] (drc, lvs, function, ...)


@dataclass(frozen=True)
class Verdict:
    row: Row
    measured: float | str | None
    met: bool
    margin: float | None      # how far inside the limit (negative: outside), in the row's unit
    why: str = ""             # why a row is not met when no value was measured
    reason: str = ""          # OUTSIDE, MISSING, STALE, CONDITIONS or NOT_BUILT; "" when met


@dataclass(frozen=True)
class Spec:
    rows: list[Row]
    not_built: dict[str, dict]          # cell -> {kind, what}
    coverage: dict[str, list[str]]      # kind (or "every") -> the checks it needs


# --- the spec ------------------------------------------------------------------------------

def _fill(value, subs: dict):
    if isinstance(value, str):
        whole = re.fullmatch(r"\{(\w+)\}", value)
        if whole and whole.group(1) in subs:     # "{limit}" takes the value's own type
            return subs[whole.group(1)]
        try:
            return value.format(**subs)
        except (KeyError, IndexError) as err:
            raise FiguresError(f"field {{{err.args[0]}}} of '{value}' is not set by cells, kinds, benches, corners or each")
    if isinstance(value, dict):
        return {_fill(k, subs): _fill(v, subs) for k, v in value.items()}
    return value


@dataclass
class Library:
    """The cells a family row can expand over: every cell folder with a spec (its kind from the
    spec) and every cell of [not_built] (its `kind`), by name; their function benches are read
    from the specs (resize_tspc/kinds/spec.py) when a row first asks for them."""
    root: Path
    kinds: dict[str, str]                   # cell -> kind, built or not, sorted by name
    not_built: dict[str, dict]
    known: set[str]                          # every kind a `kinds` list may name
    _benches: list[dict] | None = None

    def of_kinds(self, wanted) -> list[str]:
        return [c for c, k in self.kinds.items() if k in wanted]

    def benches(self) -> list[dict]:
        """{bench, cell} of every built cell's function benches (its spec's [benches] function)
        and of every not-built cell's `benches` list, by cell name."""
        if self._benches is None:
            found = []
            for cell in self.kinds:
                if cell in self.not_built:
                    names = list(self.not_built[cell].get("benches", []))
                else:
                    names = self._function_benches(cell)
                found += [{"bench": b, "cell": cell} for b in names]
            self._benches = found
        return self._benches

    def _function_benches(self, cell: str) -> list[str]:
        data = _cell_spec(self.root, cell) or {}
        benches = data.get("benches", {})
        if not isinstance(benches, dict) or not benches.get("function"):
            return []
        try:
            spec = cellspec.read(cell, self.root / "cells")
        except cellspec.CellSpecError as err:
            raise FiguresError(str(err)) from None
        return [spec.bench_name(hookup) for hookup in spec.function_benches]


FAMILY = ("cells", "kinds", "benches", "corners", "each")     # the fields a family row expands over


def _expand(table: dict, cells: Library, where: str, base: dict | None = None) -> list[dict]:
    axes = [[dict(base)]] if base else []
    if "cells" in table:
        axes.append([{"cell": c} for c in table["cells"]])
    if "benches" in table:      # the function benches of the cells of `kinds` (of every cell without it)
        wanted = table.get("kinds")
        axes.append([b for b in cells.benches() if wanted is None or cells.kinds[b["cell"]] in wanted])
    elif "kinds" in table:
        axes.append([{"cell": c} for c in cells.of_kinds(table["kinds"])])
    if "corners" in table:
        axes.append([{"corner": c} for c in table["corners"]])
    if "each" in table:
        axes.append(list(table["each"]))
    out = []
    for combo in itertools.product(*axes):
        subs = {}
        for part in combo:
            subs.update(part)
        try:
            out.append({k: _fill(v, subs) for k, v in table.items() if k not in FAMILY})
        except FiguresError as err:
            raise FiguresError(f"{where}: {err}") from None
    return out


def _read_spec(spec: Path) -> dict:
    if not spec.is_file():
        raise FiguresError(f"{spec} is missing")
    try:
        return tomllib.loads(spec.read_text())
    except tomllib.TOMLDecodeError as err:
        raise FiguresError(f"{spec}: {err}")


def _limit_error(item: dict) -> str | None:
    """Why a row's limit does not suit its op, or None."""
    op, limit = item["op"], item["limit"]
    number = lambda v: isinstance(v, (int, float)) and not isinstance(v, bool)
    if op == "within":
        if not (isinstance(limit, list) and len(limit) == 2 and all(map(number, limit)) and limit[0] <= limit[1]):
            return f"a 'within' limit must be [low, high] with low <= high, not {limit!r}"
    elif op != "==" and not number(limit):
        return f"a '{op}' limit must be a number, not {limit!r}"
    return None


def _family_error(table: dict, cells: Library) -> str | None:
    """Why a row's `cells`, `kinds` or `benches` cannot be expanded, or None."""
    if "cells" in table and ("kinds" in table or "benches" in table):
        return "cells is a list of names: give it or kinds/benches, not both"
    if "kinds" in table:
        kinds = table["kinds"]
        if not isinstance(kinds, list) or not kinds or not all(isinstance(k, str) for k in kinds):
            return f"kinds must be a list of kinds, not {kinds!r}"
        unknown = [k for k in kinds if k not in cells.known]
        if unknown:
            return f"kinds: '{unknown[0]}' is not a kind (have: {', '.join(sorted(cells.known))})"
    if "benches" in table and table["benches"] != "function":
        return f"benches must be \"function\" (every cell's function benches), not {table['benches']!r}"
    return None


def _table_rows(table: dict, where: str, cells: Library, own: str | None = None) -> list[Row]:
    """The rows of one [[row]] table of spec/targets.toml, or (own = the cell) one [[figure]]
    table of a cell's spec: its `cell` defaults to that cell, whose name fills {cell}."""
    if own is not None:
        table = {"cell": "{cell}", **table}
        family = sorted(set(table) & {"cells", "kinds", "benches"})
        if family:
            raise FiguresError(f"{where}: {', '.join(family)}: a cell's [[figure]] rows are its own "
                               "(corners and each expand them)")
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
    bad = _family_error(table, cells)
    if bad:
        raise FiguresError(f"{where}: {bad}")
    rows = []
    for item in _expand(table, cells, where, {"cell": own} if own is not None else None):
        bad = _limit_error(item)
        if bad:
            raise FiguresError(f"{where}: {bad}")
        if isinstance(item["limit"], list):
            item["limit"] = tuple(item["limit"])
        for k, cond in item.get("when", {}).items():
            _condition(cond, f"{where}: when {k}")
        rows.append(Row(**{k: item[k] for k in REQUIRED},
                        **{k: item[k] for k in ("per_source", "per_key", "reduce", "when", "check") if k in item}))
    return rows


def _not_built(spec: Path, data: dict) -> dict[str, dict]:
    """[not_built.<cell>]: each with its kind and what it is; `benches` (optional) lists the
    function benches it will have."""
    not_built = data.get("not_built", {})
    for name, entry in not_built.items():
        lacks = [k for k in ("kind", "what") if k not in entry]
        if lacks:
            raise FiguresError(f"{spec.name}: [not_built.{name}] lacks {', '.join(lacks)}")
        benches = entry.get("benches", [])
        if not isinstance(benches, list) or not all(isinstance(b, str) for b in benches):
            raise FiguresError(f"{spec.name}: [not_built.{name}] benches must be a list of bench names")
    return not_built


def _library(root: Path, spec: Path, data: dict) -> Library:
    """The cells family rows expand over: the cell folders with a spec and the spec's [not_built]."""
    not_built = _not_built(spec, data)
    built = {c: k for c, k in cell_kinds(root).items() if k and isinstance(k, str)}
    kinds = dict(sorted({**{n: e["kind"] for n, e in not_built.items()}, **built}.items()))
    known = (set(cellspec.kinds()) | set(kinds.values()) | set(data.get("coverage", {}))) - {"every", ""}
    return Library(root, kinds, not_built, known)


def load_rows(spec: Path, data: dict | None = None, root: Path | None = None) -> list[Row]:
    """Every row of the spec and of every cell's own [[figure]] tables (cells/<name>/spec.toml),
    families expanded over the cells of `root` (the project, by default this one); a malformed
    row is a one-line error naming its file."""
    root = root or ROOT
    data = data if data is not None else _read_spec(spec)
    tables = data.get("row", [])
    if not tables:
        raise FiguresError(f"{spec}: no [[row]] tables")
    cells = _library(root, spec, data)
    rows: list[Row] = []
    for n, table in enumerate(tables, 1):
        rows += _table_rows(table, f"{spec.name} row {n} ({table.get('id', 'no id')})", cells)
    for cell in cell_kinds(root):
        own = (_cell_spec(root, cell) or {}).get("figure", [])
        path = f"cells/{cell}/spec.toml"
        if not isinstance(own, list) or not all(isinstance(t, dict) for t in own):
            raise FiguresError(f"{path}: figure must be [[figure]] tables")
        for n, table in enumerate(own, 1):
            rows += _table_rows(table, f"{path} figure {n} ({table.get('id', 'no id')})", cells, own=cell)
    twice = [i for i, c in collections.Counter(r.id for r in rows).items() if c > 1]
    if twice:
        raise FiguresError(f"{spec.name}: row id(s) used twice: {', '.join(twice[:5])}")
    return rows


def _cell_spec(root: Path, cell: str) -> dict | None:
    """cells/<cell>/spec.toml as read (None without one); a spec that is not TOML is one line."""
    path = root / "cells" / cell / "spec.toml"
    if not path.is_file():
        return None
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise FiguresError(f"{path.relative_to(root)}: {err}")


def cell_kinds(root: Path) -> dict[str, str]:
    """The kind of every cell folder (cells/<name>/spec.toml; "" for a folder without one)."""
    kinds = {}
    for folder in sorted((root / "cells").glob("*/")):
        data = _cell_spec(root, folder.name)
        kinds[folder.name] = data.get("kind", "") if data is not None else ""    # a folder without a spec still exists
    return kinds


def load_spec(root: Path, spec: Path | None = None) -> Spec:
    """The spec with its project checks: rows name known subjects, cells listed as not built
    have no folder yet, and every cell (built or not) has the rows its kind needs."""
    path = root / (spec or SPEC)
    data = _read_spec(path)
    not_built = _not_built(path, data)
    coverage = data.get("coverage", {})
    built = cell_kinds(root)
    for name in not_built:
        if name in built:
            raise FiguresError(f"{path.name}: {name} is listed as not built but cells/{name}/ exists: "
                               f"remove [not_built.{name}] so that its rows are judged")
    rows = load_rows(path, data, root)
    blocks = {p.name for p in (root / "blocks").glob("*/")} if (root / "blocks").is_dir() else set()
    for row in rows:
        if row.cell not in built and row.cell not in not_built and row.cell not in blocks and row.cell not in SUBJECTS:
            raise FiguresError(f"{path.name} row {row.id}: cell '{row.cell}' is not a folder under cells/, "
                               f"not listed in [not_built], not a block under blocks/, nor {' or '.join(SUBJECTS)}")
    result = Spec(rows, not_built, coverage)
    gaps = coverage_gaps(result, {**built, **{n: e["kind"] for n, e in not_built.items()}})
    if gaps:
        raise FiguresError(f"{path.name}: {gaps[0]}" + (f" (and {len(gaps) - 1} more cells)" if len(gaps) > 1 else ""))
    return result


def coverage_gaps(spec: Spec, kinds: dict[str, str]) -> list[str]:
    """One line per cell that lacks a row for a check its kind needs ([coverage] of the spec)."""
    if not spec.coverage:
        return []
    have = collections.defaultdict(set)
    for row in spec.rows:
        if row.check:
            have[row.cell].add(row.check)
    gaps = []
    for cell, kind in sorted(kinds.items()):
        if kind not in spec.coverage:
            gaps.append(f"cell {cell}: kind '{kind}' has no [coverage] entry")
            continue
        needs = list(spec.coverage.get("every", [])) + list(spec.coverage[kind])
        lacking = [need for need in needs if need not in have[cell]]
        if lacking:
            gaps.append(f"cell {cell} ({kind}) has no row for check {', '.join(lacking)}")
    return gaps


def _condition(text: str, where: str) -> tuple[str, float]:
    m = re.fullmatch(r"\s*(<=|>=|==)\s*(-?[0-9.eE+-]+)\s*", str(text))
    if not m:
        raise FiguresError(f"{where}: condition '{text}' is not '<op> <number>'")
    return m.group(1), float(m.group(2))


# --- the results ---------------------------------------------------------------------------

class _Missing(Exception):
    def __init__(self, why: str, reason: str = MISSING):
        super().__init__(why)
        self.reason = reason


UNREADABLE = object()      # a results file that is not valid JSON


def _liberty_cells(text: str) -> dict:
    """What a row may read of a Liberty file: per cell, present (1), dont_use (1 or 0), logic (1
    for a cell with an output pin; fill and tap cells are dont_use by nature), arcs (timing
    groups) and area."""
    cells = {}
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"^  cell \((\w+)\) \{", text, re.M)]
    for (a, name), (b, _) in zip(starts, starts[1:] + [(len(text), None)]):
        block = text[a:b]
        area = re.search(r"^\s+area : ([0-9.eE+-]+);", block, re.M)
        cells[name] = {"present": 1, "arcs": len(re.findall(r"^\s+timing \(\) \{", block, re.M)),
                       "dont_use": int(bool(re.search(r"^\s+dont_use : true;", block, re.M))),
                       "logic": int(bool(re.search(r"^\s+direction : \"?output\"?;", block, re.M))),
                       "area": float(area.group(1)) if area else None}
    return {"cells": cells, "dont_use": sum(c["dont_use"] for c in cells.values()),
            "dont_use_logic": sum(c["dont_use"] * c["logic"] for c in cells.values())}


def _lef_macros(text: str) -> dict:
    """What a row may read of a LEF file: per macro, present (1) and its pin count."""
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        macros[m.group(1)] = {"present": 1, "pins": len(re.findall(r"^\s+PIN \S+", m.group(2), re.M))}
    return {"macros": macros}


@dataclass(frozen=True)
class _Refused:
    """A result of build/ not made from today's inputs (common/provenance.py): why."""
    why: str


def _read(root: Path, source: str, cache: dict):
    if source not in cache:
        path = root / source
        refused = source.startswith("build/") and path.is_file() and provenance.stale(path, root)
        if not path.is_file():
            cache[source] = None
        elif refused:
            cache[source] = _Refused(refused)
        elif path.suffix == ".lib":
            cache[source] = _liberty_cells(path.read_text())
        elif path.suffix == ".lef":
            cache[source] = _lef_macros(path.read_text())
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
            raise _Missing(f"stale: {stale} changed since the run", STALE)
    return path[-1]


def file_inputs(root: Path, sources: list[Path]) -> dict[str, str]:
    """The `inputs` a committed record lists, so that a later change makes it stale."""
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest() for p in sources}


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

    def unmet(why: str, reason: str = MISSING, measured=None) -> Verdict:
        return Verdict(row, measured, False, None, why, reason)
    data = _read(root, row.source, cache)
    if data is None:
        return unmet(f"no results: {row.source} missing")
    if isinstance(data, _Refused):
        return unmet(f"stale: {data.why}", STALE)
    if data is UNREADABLE:
        return unmet(f"{row.source} is not valid JSON")
    try:
        for key, cond in row.when.items():
            op, want = _condition(cond, key)
            got = _number(lookup(root, data, key))
            if got is None or not _compare(got, op, want):
                return unmet(f"measured under other conditions: {key} = {got}, needs {cond}", CONDITIONS)
        value = _reduce(row.reduce, lookup(root, data, row.key))
        if row.per_source:
            ref = _read(root, row.per_source, cache)
            if ref is None:
                return unmet(f"no results: {row.per_source} missing")
            if isinstance(ref, _Refused):
                return unmet(f"stale: {ref.why}", STALE)
            base = _number(lookup(root, ref, row.per_key))
            num = _number(value)
            if num is None or not base:
                return unmet(f"no ratio: {row.key} = {value}, {row.per_key} = {base}")
            value = num / base
    except _Missing as err:
        return unmet(str(err), err.reason)
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return unmet(f"'{row.key}' holds no value")
    if row.op == "==" and isinstance(row.limit, str):
        met = str(value) == row.limit
        return Verdict(row, value, met, None, "", "" if met else OUTSIDE)
    num = _number(value)
    if num is None:
        return unmet(f"'{row.key}' = {value!r} is not a number", measured=value)
    if row.op == "==":
        margin = -abs(num - row.limit) or 0.0
    elif row.op == "within":
        low, high = row.limit
        margin = min(num - low, high - num)
    else:
        margin = row.limit - num if row.op == "<=" else num - row.limit
    met = _compare(num, row.op, row.limit)
    return Verdict(row, num, met, margin, "", "" if met else OUTSIDE)


def _compare(value: float, op: str, limit) -> bool:
    if op == "within":
        return limit[0] <= value <= limit[1]
    return value <= limit if op == "<=" else value >= limit if op == ">=" else value == limit


def not_built(row: Row) -> Verdict:
    return Verdict(row, None, False, None, f"not built: no cells/{row.cell}/ yet", NOT_BUILT)


def evaluate(root: Path = ROOT, spec: Path | None = None) -> list[Verdict]:
    """Every row judged; a row of a cell not built yet is never met, whatever its source holds."""
    loaded = load_spec(root, spec)
    cache: dict = {}
    return [not_built(r) if r.cell in loaded.not_built else judge(r, root, cache) for r in loaded.rows]


# --- output --------------------------------------------------------------------------------

def _fmt(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}" if abs(v) < 1e6 else f"{v:.4e}"
    return str(v)


def limit_text(r: Row) -> str:
    if r.op == "within":
        return f"within {_fmt(r.limit[0])} .. {_fmt(r.limit[1])} {r.unit}".rstrip()
    return f"{r.op} {_fmt(r.limit)} {r.unit}".rstrip()


def is_run_time(r: Row) -> bool:
    return r.unit == RUN_TIME_UNIT


def unmet_line(v: Verdict, stable: bool = False) -> str:
    """One row of the list; `stable` (the committed report) leaves a run time's value out."""
    r = v.row
    where = f"{r.cell}, {r.corner}" if r.corner != "-" else r.cell
    got = f"measured {_fmt(v.measured)}" if v.measured is not None else v.why
    if stable and v.measured is not None and is_run_time(r):
        got = f"measured a run time outside the limit (value in {RECORD})"
    return f"{r.id}: {r.figure} ({where}): {got}; limit {limit_text(r)} [{v.reason}]"


def the_list(verdicts: list[Verdict]) -> list[Verdict]:
    """The rows not met: those measured or missing first, then the cells not built yet."""
    unmet = [v for v in verdicts if not v.met]
    return [v for v in unmet if v.reason != NOT_BUILT] + [v for v in unmet if v.reason == NOT_BUILT]


def _tally(verdicts: list[Verdict]) -> str:
    unmet = [v for v in verdicts if not v.met]
    reasons = collections.Counter(v.reason for v in unmet)
    by_release = collections.defaultdict(lambda: [0, 0])
    for v in verdicts:
        by_release[v.row.release][0] += v.met
        by_release[v.row.release][1] += 1
    return (f"**{len(verdicts) - len(unmet)} of {len(verdicts)} rows met; {len(unmet)} not met"
            + (f" ({', '.join(f'{n} {k}' for k, n in sorted(reasons.items()))})" if unmet else "") + ".** "
            + "By release: " + "; ".join(f"{rel}: {m} of {n} met" for rel, (m, n) in
                                         sorted(by_release.items(), key=lambda kv: _version_key(kv[0]))) + ".")


def write_report(verdicts: list[Verdict], path: Path) -> Path:
    unmet = the_list(verdicts)
    lines = ["# Figures: every target against the latest results", "",
             "Written by `make figures` (`python -m resize_tspc figures`) from `spec/targets.toml` and the "
             "results files each row names. A row whose result is missing, stale or measured under other "
             "conditions is not met, and a row of a cell not built yet is never met. Margin: how far inside "
             "the limit (negative: outside), in the row's unit. Run times (unit s) show only their verdict "
             f"here: a rerun with the same inputs leaves this file as it was; their values are in {RECORD}. "
             "No release is cut while any row, of any release, is not met.",
             "", _tally(verdicts), "",
             "## Not met", ""]
    lines += [f"- {unmet_line(v, stable=True)}" for v in unmet] or ["(none)"]
    lines += ["", "## Every row", "",
              "| id | cell | corner | figure | limit | measured | margin | met | release | measured by |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        r = v.row
        got = _fmt(v.measured) if v.measured is not None else f"- ({v.why})"
        margin = _fmt(v.margin)
        if is_run_time(r) and v.measured is not None:
            got, margin = "(run time)", "-"
        lines.append(f"| {r.id} | {r.cell} | {r.corner} | {r.figure} | {limit_text(r)} | {got} | "
                     f"{margin} | {_met_text(v)} | {r.release} | `{r.command}` |")
    return files.write_text(path, "\n".join(lines) + "\n")


def _met_text(v: Verdict) -> str:
    return "yes" if v.met else "not built" if v.reason == NOT_BUILT else "**no**"


def write_record(verdicts: list[Verdict], path: Path, root: Path = ROOT) -> Path:
    """build/figures.json: every verdict with its measured value (run times too), and the
    record of the results it was judged from."""
    read = sorted({root / s for v in verdicts for s in (v.row.source, v.row.per_source) if s and "{" not in s})
    files.write_json(path, {v.row.id: {"met": v.met, "measured": v.measured, "margin": v.margin,
                                       "reason": v.reason, "why": v.why} for v in verdicts})
    provenance.record(path, [p for p in read if p.is_file()], root=root)
    return path


# --- the baseline: the committed report ----------------------------------------------------

def met_rows(report_text: str) -> set[str]:
    """The ids a figures report shows as met (its "Every row" table)."""
    met, in_table = set(), False
    for line in report_text.splitlines():
        if line.startswith("## "):
            in_table = line.strip() == "## Every row"
            continue
        cells = [c.strip() for c in line.split("|")]
        if in_table and len(cells) >= 12 and cells[1] not in ("id", "") and not set(cells[1]) <= set("-"):
            if cells[-4] == "yes":
                met.add(cells[1])
    return met


def committed_report(root: Path) -> tuple[str | None, str]:
    """reports/figures.md as committed at HEAD (text, where from); the file on disk when the
    tree is not a git checkout or the file is not committed; None when there is neither."""
    proc = _git(root, "show", f"HEAD:{REPORT.as_posix()}")
    if proc.returncode == 0:
        return proc.stdout, f"{REPORT} at HEAD"
    path = root / REPORT
    return (path.read_text(), str(REPORT)) if path.is_file() else (None, "no baseline")


def regressions(verdicts: list[Verdict], baseline_text: str) -> list[Verdict]:
    """Rows met in the baseline and not met now (a row already in its list is not one)."""
    was_met = met_rows(baseline_text)
    return [v for v in verdicts if not v.met and v.row.id in was_met]


def stage_figures(root: Path = ROOT, report: Path | None = None, baseline: Path | None = None) -> list[Verdict]:
    """Judge every row, write the report and build/figures.json, print the rows not met under
    the fixed heading; then raise Regression if a row the baseline (the committed report, read
    before it is rewritten) shows as met is not met now."""
    if baseline is not None:
        if not baseline.is_file():
            raise FiguresError(f"baseline {baseline} not found")
        base_text, base_name = baseline.read_text(), str(baseline)
    else:
        base_text, base_name = committed_report(root)
    verdicts = evaluate(root)
    path = write_report(verdicts, report or root / REPORT)
    write_record(verdicts, root / RECORD, root)
    unmet = the_list(verdicts)
    print(f"[figures] {_tally(verdicts).replace('**', '')} Report {path}")
    print(HEADING)
    for v in unmet:
        print(unmet_line(v))
    if not unmet:
        print("(none)")
    if base_text is None:
        print("[figures] no committed reports/figures.md to compare with: no regression check")
        return verdicts
    worse = regressions(verdicts, base_text)
    print(f"[figures] against {base_name}: " + (f"{len(worse)} row(s) met there are not met now"
                                                  if worse else "no row met there is unmet now"))
    if worse:
        raise Regression(f"{len(worse)} row(s) met in {base_name} are not met now: "
                         + "; ".join(f"{v.row.id} ({v.reason})" for v in worse))
    return verdicts


# --- release -------------------------------------------------------------------------------

def _version_key(v: str) -> tuple[int, ...]:
    return tuple(int(x) for x in v.split("."))


def _git(root: Path, *args: str) -> subprocess.CompletedProcess:
    return procs.run(["git", *args], cwd=root)


def release(version: str, root: Path = ROOT, today: datetime.date | None = None) -> str:
    """Cut a release: refused (FiguresError) while any row of the list, of any release, is not
    met: one list, so a release leaves nothing of the specification behind."""
    if not version or not VERSION.match(version):
        raise FiguresError(f"release version '{version}' is not X.Y.Z (make release VERSION=0.1.0)")
    verdicts = evaluate(root)
    write_report(verdicts, root / REPORT)
    if not any(v.row.release == version for v in verdicts):
        raise FiguresError(f"release {version} refused: spec/targets.toml has no row for it")
    unmet = the_list(verdicts)
    if unmet:
        reasons = collections.Counter(v.reason for v in unmet)
        raise FiguresError(f"release {version} refused: {len(unmet)} of {len(verdicts)} rows not met "
                           f"({', '.join(f'{n} {k}' for k, n in sorted(reasons.items()))}; "
                           f"{', '.join(v.row.id for v in unmet[:3])}{', ...' if len(unmet) > 3 else ''}); "
                           f"see {REPORT}")
    tag = f"v{version}"
    if _git(root, "rev-parse", "-q", "--verify", f"refs/tags/{tag}").returncode == 0:
        raise FiguresError(f"release {version} refused: tag {tag} exists")
    outputs, sources = _changed_files(root)
    if sources:
        raise FiguresError(f"release {version} refused: uncommitted changes to sources, commit or undo them first: "
                           f"{', '.join(sources[:6])}{', ...' if len(sources) > 6 else ''}")
    entry = _changelog_entry(version, root, verdicts, today or datetime.date.today())
    path = root / CHANGELOG
    earlier = path.read_text().partition("\n")[2].strip() if path.exists() else ""
    files.write_text(path, "# Changelog\n\n" + entry + (f"\n{earlier}\n" if earlier else ""))
    for args in (("add", str(CHANGELOG), str(REPORT), *outputs), ("commit", "-q", "-m", f"Release {version}"),
                 ("tag", "-a", tag, "-m", f"resize-tspc {version}")):
        proc = _git(root, *args)
        if proc.returncode:
            raise FiguresError(f"release {version}: git {args[0]} failed: {proc.stderr.strip().splitlines()[-1:]}")
    return tag


GENERATED = ("reports/", "lib/")     # what the flow rewrites: a release commits them with its tag


def _changed_files(root: Path) -> tuple[list[str], list[str]]:
    """Uncommitted changes as (the flow's outputs under reports/ and lib/, everything else
    tracked). Untracked files count only under reports/ and lib/ (a new plot)."""
    proc = _git(root, "status", "--porcelain", "--untracked-files=all")
    if proc.returncode:
        raise FiguresError(f"release refused: {root} is not a git work tree")
    outputs, sources = [], []
    for line in proc.stdout.splitlines():
        state, path = line[:2], line[3:].split(" -> ")[-1]
        if path.startswith(GENERATED):
            outputs.append(path)
        elif state != "??":
            sources.append(path)
    return outputs, sources


def _changelog_entry(version: str, root: Path, verdicts: list[Verdict], today: datetime.date) -> str:
    cells = []
    for spec in sorted((root / "cells").glob("*/spec.toml")):
        data = tomllib.loads(spec.read_text())
        cells.append(f"- `{data.get('name', spec.parent.name)}` ({data.get('kind', '?')}): {data.get('description', '')}")
    libs = sorted(p.stem for p in (root / "lib").glob("*.lib"))
    lines = [f"## {version} ({today.isoformat()})", "", "Cells:", "", *cells, "",
             "Corners (Liberty): " + (", ".join(f"`{n}`" for n in libs) or "none"), "",
             f"Figures ({len(verdicts)} rows, all met; reports/figures.md):", "",
             "| id | figure | limit | measured |", "|---|---|---|---|"]
    lines += [f"| {v.row.id} | {v.row.figure} | {limit_text(v.row)} | {_fmt(v.measured)} |"
              for v in verdicts]
    return "\n".join(lines) + "\n"
