"""A cell is a folder: cells/<name>/ holds its schematic (<name>.sp), its Verilog model (<name>.v)
and spec.toml, which says how every stage treats it. This module reads spec.toml and checks it
against the cell's kind (one module of this package per kind) and its schematic; a bad spec
stops with one line naming the cell and the field. No stage spells a cell's name: they ask
here which cells have a bench, a kind, a planted fault.

The fields (docs/cell-spec.md has an example of each kind):
  name, kind, description, function     the cell; kind is a module of this package
  [pins]        pin = role               input, clock, output, power, ground
  [model]       state, state_is_output   the Verilog model's state register (clocked kinds)
  [rated]       <corner> = MHz, worst_slew_ps, holds_ns
  [benches]     data / toggle = {pin = net}, chain = {length, clock, output}; function = [...],
                metrics, montecarlo, faults = a hook-up's name
  [layout]      metal2, placer, attempt (lclayout), sites (generated kinds)
  [liberty]     broken.<corner> = why the cell has no timing there (measured)
  [faults]      planted = [...]          the planted faults this cell hosts (faults/planted.py)
  [sizing]      report = [...]           the parts of reports/sizing.md it stands in
  [[figure]]    rows of the figures list (spec/targets.toml's format; cell defaults to this one)
"""
from __future__ import annotations

import functools
import importlib
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from types import ModuleType

from resize_tspc.common import library, netlist, paths, tech
from resize_tspc.common.errors import StageError

ROLES = ("input", "clock", "output", "power", "ground")
RAILS = {"VDD": "power", "VSS": "ground"}
HOOKUPS = ("data", "toggle", "chain")       # the bench forms a cell can be wired into
DRIVEN = ("D", "CLK")                       # nets the benches drive: the data sequence and the clock
RUNS = ("metrics", "montecarlo", "faults")  # benches that each take one hook-up
SECTIONS = {"name", "kind", "description", "function", "pins", "model", "rated", "benches", "layout",
            "liberty", "faults", "sizing", "figure"}
LAYOUT_FIELDS = {"metal2": bool, "placer": str, "attempt": str, "sites": int}
SIZING_PARTS = ("divide-by-two", "small-latch", "fast-divider", "split-output")


class CellSpecError(StageError):
    """A cell folder whose spec.toml cannot be used: one line naming the cell and the field."""


def kinds() -> list[str]:
    """Every kind: the modules of this package other than this one."""
    here = Path(__file__).parent
    return sorted(p.stem for p in here.glob("*.py") if p.stem not in ("__init__", "spec"))


def kind_module(kind: str) -> ModuleType:
    return importlib.import_module(f"resize_tspc.kinds.{kind}")


def stem(name: str) -> str:
    """The short name of a cell's benches: the library prefix and a drive-1 suffix dropped
    (rtspc_<x>_1 -> <x>), so that bench and figure names read as before."""
    short = name.removeprefix(f"{tech.LIBRARY}_")
    return short.removesuffix("_1") or short


@dataclass(frozen=True)
class Chain:
    """A ripple chain of the cell: bit k's clock pin is bit k-1's output."""
    length: int
    clock: str
    output: str


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    description: str
    function: str
    pins: dict[str, str]
    model: dict = field(default_factory=dict)
    rated: dict = field(default_factory=dict)
    hookups: dict[str, dict[str, str]] = field(default_factory=dict)    # data / toggle: pin -> net
    chain: Chain | None = None
    function_benches: tuple[str, ...] = ()     # hook-ups run against the Verilog model
    runs: dict[str, str] = field(default_factory=dict)                 # metrics / montecarlo / faults -> hook-up
    layout: dict = field(default_factory=dict)
    broken: dict[str, str] = field(default_factory=dict)               # corner -> why no timing there
    faults: tuple[str, ...] = ()
    sizing: tuple[str, ...] = ()
    figures: tuple[dict, ...] = ()

    @property
    def module(self) -> ModuleType:
        return kind_module(self.kind)

    @property
    def clocked(self) -> bool:
        return self.module.CLOCKED

    @property
    def state_is_output(self) -> bool | None:
        return self.model.get("state_is_output")

    def role(self, role: str) -> list[str]:
        return [p for p, r in self.pins.items() if r == role]

    @property
    def inputs(self) -> list[str]:
        return self.role("input")

    @property
    def outputs(self) -> list[str]:
        return self.role("output")

    @property
    def output(self) -> str | None:
        """The output the benches read (the first output pin)."""
        outs = self.outputs
        return outs[0] if outs else None

    def bench_name(self, hookup: str) -> str:
        """The name of a bench of this cell: <stem>_data, <stem>_toggle, <stem>_ripple<N>."""
        if hookup == "chain":
            return f"{stem(self.name)}_ripple{self.chain.length}"
        return f"{stem(self.name)}_{hookup}"

    def run(self, bench: str) -> str | None:
        """The hook-up a bench (metrics, montecarlo, faults) runs the cell in, or None."""
        return self.runs.get(bench)


def _fail(name: str, where: str, why: str):
    raise CellSpecError(f"cells/{name}/spec.toml: {where}: {why}")


def _table(name: str, data: dict, key: str) -> dict:
    value = data.get(key, {})
    if not isinstance(value, dict):
        _fail(name, key, f"is a {type(value).__name__}, not a table")
    return value


def _hookups(name: str, benches: dict, pins: dict[str, str], kind: str) -> tuple[dict, Chain | None]:
    signal = {p: r for p, r in pins.items() if r not in ("power", "ground")}
    hookups: dict[str, dict[str, str]] = {}
    chain = None
    for form in ("data", "toggle"):
        if form not in benches:
            continue
        nets = benches[form]
        where = f"benches.{form}"
        if not isinstance(nets, dict) or not all(isinstance(v, str) for v in nets.values()):
            _fail(name, where, "is not a table of pin = net")
        for pin in nets:
            if pin not in signal:
                _fail(name, f"{where}.{pin}", f"names a pin the schematic lacks or a rail "
                                              f"(signal pins: {', '.join(signal) or 'none'})")
        missing = [p for p in signal if p not in nets]
        if missing:
            _fail(name, where, f"leaves pin(s) {', '.join(missing)} unconnected")
        clocks = [p for p, r in signal.items() if r == "clock"]
        if [nets[p] for p in clocks] != ["CLK"] * len(clocks) or not clocks:
            _fail(name, where, "the clock pin must be on the bench's net CLK")
        outputs = {nets[p] for p, r in signal.items() if r == "output"}
        for pin, role in signal.items():
            if role == "input" and nets[pin] not in outputs and nets[pin] != "D":
                _fail(name, f"{where}.{pin}", f"net '{nets[pin]}' is neither the bench's D nor an output")
        if form == "data" and "D" not in nets.values():
            _fail(name, where, "no pin on the bench's data net D")
        hookups[form] = dict(nets)
    if "chain" in benches:
        c = benches["chain"]
        where = "benches.chain"
        if not isinstance(c, dict) or set(c) != {"length", "clock", "output"}:
            _fail(name, where, "must be { length = N, clock = PIN, output = PIN }")
        if not isinstance(c["length"], int) or isinstance(c["length"], bool) or c["length"] < 2:
            _fail(name, f"{where}.length", f"{c['length']!r} is not a whole number of at least 2")
        for part, role in (("clock", "clock"), ("output", "output")):
            if signal.get(c[part]) != role:
                _fail(name, f"{where}.{part}", f"'{c[part]}' is not a pin of role {role} of the schematic")
        if len(signal) != 2:
            _fail(name, where, "a chain wires one clock and one output: the cell has other signal pins")
        chain = Chain(c["length"], c["clock"], c["output"])
    need = [b for b in kind_module(kind).BENCHES if b not in hookups and not (b == "chain" and chain)]
    if need:
        _fail(name, "benches", f"a {kind} needs hook-up(s) {', '.join(need)}")
    return hookups, chain


def read(name: str, cells_dir: Path | None = None) -> CellSpec:
    """cells/<name>/spec.toml, checked; CellSpecError (one line) when it cannot be used."""
    folder = (cells_dir or paths.CELLS_DIR) / name
    path = folder / "spec.toml"
    if not path.is_file():
        raise CellSpecError(f"cells/{name}: no spec.toml")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CellSpecError(f"cells/{name}/spec.toml: {err}") from None
    unknown = sorted(set(data) - SECTIONS)
    if unknown:
        _fail(name, unknown[0], f"unknown field (have: {', '.join(sorted(SECTIONS))})")
    if data.get("name") != name:
        _fail(name, "name", f"'{data.get('name')}' is not the folder's name")
    kind = data.get("kind")
    if kind not in kinds():
        _fail(name, "kind", f"'{kind}' is not a kind (have: {', '.join(kinds())})")
    module = kind_module(kind)
    pins = _table(name, data, "pins")
    for pin, role in pins.items():
        if role not in ROLES:
            _fail(name, f"pins.{pin}", f"role '{role}' is not one of {', '.join(ROLES)}")
    for rail, role in RAILS.items():
        if pins.get(rail) != role:
            _fail(name, f"pins.{rail}", f"must be {role}")
    schematic = folder / f"{name}.sp"
    if schematic.is_file():
        try:
            have = netlist.parse(schematic).pins
        except netlist.NetlistError:
            have = None                  # the draw stage reports a bad schematic with its line
        if have is not None and set(have) != set(pins):
            _fail(name, "pins", f"{', '.join(sorted(pins))} are not the schematic's pins "
                                f"({', '.join(sorted(have))})")
    for role in module.ROLES:
        if role not in pins.values():
            _fail(name, "pins", f"a {kind} needs a pin of role '{role}'")
    extra = sorted({r for r in pins.values() if r not in module.ROLES and r not in RAILS.values()})
    if extra:
        _fail(name, "pins", f"a {kind} has no pin of role {', '.join(extra)}")
    model = _table(name, data, "model")
    rated = _table(name, data, "rated")
    for key, value in rated.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            _fail(name, f"rated.{key}", f"{value!r} is not a positive number")
    if module.CLOCKED:
        if not isinstance(model.get("state"), str) or not isinstance(model.get("state_is_output"), bool):
            _fail(name, "model", "a clocked cell names its model's state register (state, state_is_output)")
        if "worst_slew_ps" not in rated:
            _fail(name, "rated.worst_slew_ps", "a clocked cell states the worst clock edge it is rated for")
    benches = _table(name, data, "benches")
    unknown = sorted(set(benches) - set(HOOKUPS) - {"function", *RUNS})
    if unknown:
        _fail(name, f"benches.{unknown[0]}", f"unknown (have: {', '.join(HOOKUPS + ('function',) + RUNS)})")
    hookups, chain = _hookups(name, benches, pins, kind)
    declared = set(hookups) | ({"chain"} if chain else set())
    function_benches = benches.get("function", [])
    if not isinstance(function_benches, list):
        _fail(name, "benches.function", "is not a list of hook-ups")
    for b in function_benches:
        if b not in declared:
            _fail(name, "benches.function", f"'{b}' is not a hook-up of the cell (have: {', '.join(sorted(declared)) or 'none'})")
    runs = {}
    for bench in RUNS:
        if bench in benches:
            if benches[bench] not in declared:
                _fail(name, f"benches.{bench}", f"'{benches[bench]}' is not a hook-up of the cell "
                                                 f"(have: {', '.join(sorted(declared)) or 'none'})")
            runs[bench] = benches[bench]
    if module.CLOCKED and ("metrics" not in runs or not function_benches):
        _fail(name, "benches", "a clocked cell names its function benches and its metrics hook-up")
    if "metrics" in runs and runs["metrics"] == "chain":
        _fail(name, "benches.metrics", "the metrics take the cell alone (data or toggle), not a chain")
    layout = _table(name, data, "layout")
    for key, value in layout.items():
        want = LAYOUT_FIELDS.get(key)
        if want is None or isinstance(value, bool) != (want is bool) or not isinstance(value, want):
            _fail(name, f"layout.{key}", f"{value!r}: fields are " + ", ".join(f"{k} ({t.__name__})" for k, t in LAYOUT_FIELDS.items()))
    if module.DRAWN == "generator" and not (isinstance(layout.get("sites"), int) and layout["sites"] >= 1):
        _fail(name, "layout.sites", f"a {kind} is drawn by the generator: say how many sites wide")
    broken = _table(name, _table(name, data, "liberty"), "broken")
    for corner, why in broken.items():
        if not isinstance(why, str) or not why.strip():
            _fail(name, f"liberty.broken.{corner}", "give the measured reason")
    faults = _table(name, data, "faults").get("planted", [])
    sizing = _table(name, data, "sizing").get("report", [])
    for part in sizing:
        if part not in SIZING_PARTS:
            _fail(name, "sizing.report", f"'{part}' is not one of {', '.join(SIZING_PARTS)}")
    figures = data.get("figure", [])
    if not isinstance(figures, list) or not all(isinstance(f, dict) for f in figures):
        _fail(name, "figure", "must be [[figure]] tables")
    return CellSpec(name, kind, str(data.get("description", "")), str(data.get("function", "")), dict(pins),
                    dict(model), dict(rated), hookups, chain, tuple(function_benches), runs, dict(layout),
                    dict(broken), tuple(faults), tuple(sizing), tuple(figures))


@functools.cache
def _cached(name: str, cells_dir: str) -> CellSpec:
    return read(name, Path(cells_dir))


def get(name: str, cells_dir: Path | None = None) -> CellSpec:
    """The cell's spec, read once per process."""
    return _cached(name, str(cells_dir or paths.CELLS_DIR))


def names(cells_dir: Path | None = None) -> list[str]:
    """Every cell folder (one with a schematic)."""
    return library.cell_folders(cells_dir or paths.CELLS_DIR)


def every(cells_dir: Path | None = None) -> list[CellSpec]:
    return [get(n, cells_dir) for n in names(cells_dir)]


def of_kind(*wanted: str, cells_dir: Path | None = None) -> list[str]:
    return [s.name for s in every(cells_dir) if s.kind in wanted]


def one_of_kind(kind: str, cells_dir: Path | None = None) -> str:
    """The library's one cell of a kind (the tap cell)."""
    found = of_kind(kind, cells_dir=cells_dir)
    if len(found) != 1:
        raise CellSpecError(f"the library needs exactly one cell of kind '{kind}', has {len(found)}: {', '.join(found)}")
    return found[0]


def with_run(bench: str, cells_dir: Path | None = None) -> list[str]:
    """Cells that take part in a bench (metrics, montecarlo, faults)."""
    return [s.name for s in every(cells_dir) if bench in s.runs]
