"""The corner table, spec/corners.toml: one row a corner, read here and nowhere else.

Every other module asks this one for a corner's values (models, supply, temperature, Liberty
files, bench clocks) or for the corners a stage runs at (those the daily Monte Carlo runs at,
the one the holding clock is measured at, ...), so that a corner is added by adding a row.
A row that names a model section or a kit Liberty the kit does not have stops with one line
naming the row.
"""
from __future__ import annotations

import functools
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from resize_tspc.common import paths, tech

TABLE = paths.SPEC_DIR / "corners.toml"
MODEL_LIB = ("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
KIT_LIBERTY_DIR = ("libs.ref", "sg13g2_stdcell", "lib")
CI_RUNS = ("function", "metrics", "montecarlo", "liberty", "liberty-subset")
SPREADS = ("mismatch", "global")      # Monte Carlo: device mismatch, or global process spread


class CornerError(RuntimeError):
    """A corner that is not in the table, or a row of the table that is wrong."""


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    mismatch: str
    statistical: str
    vdd: float
    temp: float
    liberty: str
    kit_liberty: str
    wire_rc: str
    settle_ns: float
    delay_mhz: float
    energy_mhz: float
    montecarlo: bool
    holding: bool
    magic: bool
    sizing: bool
    ci: tuple[str, ...]

    def section(self, spread: str | None = None) -> str:
        """The cornerMOSlv.lib section of a nominal run (spread None) or of a Monte Carlo spread."""
        if spread is None:
            return self.models
        if spread not in SPREADS:
            raise CornerError(f"unknown spread '{spread}' (have: {', '.join(SPREADS)})")
        return self.mismatch if spread == "mismatch" else self.statistical


_TYPES = {f.name: f.type for f in fields(Corner)}


def _row(k: int, raw: dict, rc_sets: dict, kit_sections: set[str], where: Path) -> Corner:
    label = f"{where.name} row {k + 1} ({raw.get('name', 'no name')})"
    missing = [n for n in _TYPES if n not in raw]
    extra = sorted(set(raw) - set(_TYPES))
    if missing or extra:
        raise CornerError(f"{label}: " + "; ".join(
            ([f"missing {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(extra)}"] if extra else [])))
    values = {}
    for name, kind in _TYPES.items():
        value = raw[name]
        if kind == "float" and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        ok = {"str": isinstance(value, str), "float": isinstance(value, float), "bool": isinstance(value, bool),
              "tuple[str, ...]": isinstance(value, list) and all(isinstance(v, str) for v in value)}[kind]
        if not ok:
            raise CornerError(f"{label}: {name} = {value!r} is not a {kind.replace('tuple[str, ...]', 'list of words')}")
        values[name] = tuple(value) if isinstance(value, list) else value
    row = Corner(**values)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", row.name):
        raise CornerError(f"{label}: name '{row.name}' is not a lower-case word")
    for field in ("models", "mismatch", "statistical"):
        section = getattr(row, field)
        if (section or field == "models") and section not in kit_sections:
            raise CornerError(f"{label}: {field} section '{section}' is not in the kit's cornerMOSlv.lib")
    if not (0.5 <= row.vdd <= 2.0):
        raise CornerError(f"{label}: vdd = {row.vdd} V is not a supply of the kit's 1.2 V devices")
    if not (-55.0 <= row.temp <= 175.0):
        raise CornerError(f"{label}: temp = {row.temp} C is outside the models' range")
    for name in ("settle_ns", "delay_mhz", "energy_mhz"):
        if not getattr(row, name) > 0:
            raise CornerError(f"{label}: {name} must be above 0")
    if row.wire_rc and row.wire_rc not in rc_sets:
        raise CornerError(f"{label}: wire_rc '{row.wire_rc}' is no [wire_rc.<name>] of the table "
                          f"(have: {', '.join(rc_sets) or 'none'})")
    unknown = [v for v in row.ci if v not in CI_RUNS]
    if unknown:
        raise CornerError(f"{label}: ci {unknown} (have: {', '.join(CI_RUNS)})")
    if not (tech.kit_path(*KIT_LIBERTY_DIR) / row.kit_liberty).is_file():
        raise CornerError(f"{label}: kit_liberty '{row.kit_liberty}' is not in the kit's {'/'.join(KIT_LIBERTY_DIR)}")
    return row


def read(path: Path) -> tuple[dict[str, Corner], dict[str, dict]]:
    """(corners by name, wire-RC sets by name) of a corner table, every row checked."""
    if not path.is_file():
        raise CornerError(f"{path} is missing: the corner table")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CornerError(f"{path}: {err}") from None
    rc_sets = data.get("wire_rc", {})
    rows = data.get("corner", [])
    if not rows:
        raise CornerError(f"{path}: no [[corner]] row")
    kit_sections = set(re.findall(r"^\.LIB\s+(\S+)", tech.kit_path(*MODEL_LIB).read_text(), re.M | re.I))
    table: dict[str, Corner] = {}
    for k, raw in enumerate(rows):
        row = _row(k, raw, rc_sets, kit_sections, path)
        if row.name in table:
            raise CornerError(f"{path.name} row {k + 1}: corner '{row.name}' is already row "
                              f"{list(table).index(row.name) + 1}")
        table[row.name] = row
    return table, rc_sets


@functools.lru_cache(maxsize=None)
def _load(path: Path) -> tuple[dict[str, Corner], dict[str, dict]]:
    return read(path)


def table() -> dict[str, Corner]:
    """Every corner by name, in the table's order."""
    return _load(TABLE)[0]


def names() -> list[str]:
    return list(table())


def get(name: str) -> Corner:
    rows = table()
    if name not in rows:
        raise CornerError(f"unknown corner '{name}' (have: {', '.join(rows)})")
    return rows[name]


def typical() -> Corner:
    """The first row: the corner a stage takes when it needs one and is given none."""
    return next(iter(table().values()))


def where(flag: str) -> list[str]:
    """Names of the corners whose row sets a yes/no column (montecarlo, holding, magic, sizing)."""
    if _TYPES.get(flag) != "bool":
        raise CornerError(f"'{flag}' is not a yes/no column of the corner table")
    return [c.name for c in table().values() if getattr(c, flag)]


def ci(run: str) -> list[str]:
    """Names of the corners at which CI's tests do `run` (one of CI_RUNS)."""
    if run not in CI_RUNS:
        raise CornerError(f"unknown CI run '{run}' (have: {', '.join(CI_RUNS)})")
    return [c.name for c in table().values() if run in c.ci]


def timed_in_block() -> dict[str, Corner]:
    """The corners the block's static timing runs at (a wire-RC set named), in table order."""
    return {n: c for n, c in table().items() if c.wire_rc}


def wire_rc(name: str) -> dict:
    rc_sets = _load(TABLE)[1]
    if name not in rc_sets:
        raise CornerError(f"unknown wire-RC set '{name}' (have: {', '.join(rc_sets)})")
    return rc_sets[name]
