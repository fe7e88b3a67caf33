"""Read and check a cell's hand-written SPICE schematic.

Only the subset our schematics use: one .subckt with MOS lines
`Mname d g s b model W=.. L=..` in um. Anything else is an error that names
the cell, the line and the cause, so a typo never reaches the layout tools.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from resize_tspc.common import tech


class NetlistError(ValueError):
    """A schematic that cannot be used, with the cell and the cause."""


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float

    @property
    def is_nmos(self) -> bool:
        return self.model == tech.NMOS


@dataclass
class Cell:
    name: str
    pins: list[str]
    devices: list[Mos] = field(default_factory=list)

    @property
    def signal_pins(self) -> list[str]:
        return [p for p in self.pins if p not in ("VDD", "VSS")]

    def nets(self) -> set[str]:
        nets = set(self.pins)
        for m in self.devices:
            nets |= {m.drain, m.gate, m.source, m.bulk}
        return nets


_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}  # to um


def _length_um(text: str, where: str) -> float:
    match = _NUMBER.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise NetlistError(f"{where}: '{text}' is not a length")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def parse(path: Path) -> Cell:
    """Parse one schematic; the cell name is taken from the file name."""
    name = path.stem
    if not path.is_file():
        raise NetlistError(f"{name}: schematic {path} not found")
    cell: Cell | None = None
    ended = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0].strip()
        where = f"{name}: {path.name}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"{where}: one .subckt with a name expected")
            if words[1] != name:
                raise NetlistError(f"{where}: .subckt {words[1]} does not match file name {name}")
            cell = Cell(name, words[2:])
        elif key == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
        elif key[0] == "m":
            if cell is None or ended:
                raise NetlistError(f"{where}: device outside the .subckt")
            cell.devices.append(_mos(words, where))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if cell is None or not ended:
        raise NetlistError(f"{name}: {path.name}: no complete .subckt ... .ends")
    for pin in ("VDD", "VSS"):
        if pin not in cell.pins:
            raise NetlistError(f"{name}: supply pin {pin} missing from .subckt line")
    used = set()
    for m in cell.devices:
        used |= {m.drain, m.gate, m.source, m.bulk}
    for pin in cell.signal_pins:
        if pin not in used:
            raise NetlistError(f"{name}: pin {pin} is connected to no device")
    return cell


def _mos(words: list[str], where: str) -> Mos:
    if len(words) < 8:
        raise NetlistError(f"{where}: MOS line needs 'M d g s b model W= L='")
    name, d, g, s, b, model = words[:6]
    if model not in tech.DEVICES:
        raise NetlistError(f"{where}: unknown device '{model}' (expected one of {', '.join(tech.DEVICES)})")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: parameter '{word}' is not key=value")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: W and L are required")
    if set(params) - {"w", "l"}:
        raise NetlistError(f"{where}: unsupported parameters {sorted(set(params) - {'w', 'l'})}")
    bulk = "VSS" if model == tech.NMOS else "VDD"
    if b != bulk:
        raise NetlistError(f"{where}: {model} bulk must be {bulk}, not {b}")
    w, l = _length_um(params["w"], where), _length_um(params["l"], where)
    problems = tech.device_rule_problems(w, l)
    if problems:      # refused here, before any drawing: the kit's DRC would find it minutes later
        raise NetlistError(f"{where}: {name}: {'; '.join(problems)}")
    return Mos(name, d, g, s, b, model, w, l)


def _write(cell: Cell, prefix: str = "", model=lambda m: m.model) -> str:
    """The subcircuit with lengths in um ('u'), one device per line."""
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for m in cell.devices:
        lines.append(f"{prefix}{m.name} {m.drain} {m.gate} {m.source} {m.bulk} {model(m)} "
                     f"W={m.w:g}u L={m.l:g}u")
    lines += [".ends", ""]
    return "\n".join(lines)


# A wider device belongs to a stronger cell of its own (a _4 drive), not to a folded _1 cell.
MAX_FINGERS = 4


def finger_widths(w: float, w_max: float | None = None) -> list[float]:
    """A device of width `w` as the fewest equal fingers of at most `w_max` (the row's
    finger_w_max), on the manufacturing grid, summing to `w` exactly."""
    w_max = tech.ROW.finger_w_max if w_max is None else w_max
    n = max(1, math.ceil(w / w_max - 1e-9))
    if n > MAX_FINGERS:
        raise NetlistError(f"W={w:g} um needs {n} fingers of at most {w_max:g} um (at most {MAX_FINGERS})")
    steps = round(w / tech.GRID)
    return [round((steps // n + (1 if k < steps % n else 0)) * tech.GRID, 6) for k in range(n)]


def folded(cell: Cell) -> Cell:
    """The cell with every device wider than a finger split into parallel fingers
    (<name>_f1, <name>_f2, ...). Layout and LVS netlist are both folded (the kit's LVS
    would also combine parallel fingers, so the total width is what it compares)."""
    devices = []
    for m in cell.devices:
        try:
            widths = finger_widths(m.w)
        except NetlistError as err:
            raise NetlistError(f"{cell.name}: {m.name}: {err}") from None
        if len(widths) == 1:
            devices.append(m)
            continue
        devices += [Mos(f"{m.name}_f{k}", m.drain, m.gate, m.source, m.bulk, m.model, w, m.l)
                    for k, w in enumerate(widths, 1)]
    return Cell(cell.name, cell.pins, devices)


def to_cdl(cell: Cell) -> str:
    """The schematic as CDL for the kit's LVS deck (M devices, kit model names),
    folded as the layout is."""
    return _write(folded(cell))


def to_ngspice(cell: Cell) -> str:
    """The schematic for ngspice: the kit's sg13_lv devices are subcircuits (X lines)."""
    return _write(cell, prefix="X")


def to_lclayout(cell: Cell) -> str:
    """The schematic as lclayout reads it: it picks the device type from the
    model's first letter, so the kit's names become nmos/pmos. Wide devices are
    folded into fingers (folded())."""
    return _write(folded(cell), model=lambda m: "nmos" if m.is_nmos else "pmos")
