"""Parasitic extraction with klayout-pex (2.5D engine, RC mode), and the open-node check.

kpex runs in its own Python 3.12 environment (venvs/kpex); its exit code is 0
even when its internal LVS disagrees, so the netlist it writes is checked here:
every schematic pin must survive and no device terminal may be left floating.
"""
from __future__ import annotations

import collections
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from resize_tspc.common import paths, tech

ROOT = paths.ROOT
KPEX = Path(os.environ.get("RTSPC_KPEX", ROOT / "venvs" / "kpex" / "bin" / "kpex"))


class PexError(RuntimeError):
    """Extraction failed or produced a netlist that cannot be trusted."""


class OpenNetlist(PexError):
    """Extraction ran, and its netlist shows the layout broken: a pin lost, a net in pieces, a
    device terminal connected to nothing (a finding of the layout, not of the tool)."""


@dataclass
class Extracted:
    cell: str
    path: Path
    pins: list[str]
    devices: int
    resistors: int
    capacitors: int


def extract(cell: str, gds: Path, cdl: Path, out: Path, tie_butted: bool = False,
            pins: list[str] | None = None) -> Extracted:
    """Extract `cell` from `gds` into `out` (written whole or not at all).

    tie_butted: only for the kit's reference cell, whose sources butt against the
    tie strips without contacts of their own; kpex leaves those diffusions off
    the rail's resistor network, so they are tied to their rail with 1 mOhm
    (they are one diffusion with the contacted tie in silicon). Our own cells
    get no such help: there a split net is an error.
    """
    if not KPEX.exists():
        raise PexError(f"{cell}: {KPEX} not found: run 'make setup'")
    env = tech.kit_env()
    with tempfile.TemporaryDirectory(prefix=f"kpex_{cell}_") as tmp:
        cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds.resolve()), "--cell", cell,
               "--schematic", str(cdl.resolve()), "--2.5D", "--mode", "RC", "--out-dir", tmp,
               "-o", f"{tmp}/{cell}.pex.spice", "--check", "n"]
        proc = subprocess.run(cmd, capture_output=True, text=True, env=env)
        written = Path(tmp) / f"{cell}.pex.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{cell}.kpex.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not written.exists():
            raise PexError(f"{cell}: kpex failed (exit {proc.returncode}); see {out.parent}/{cell}.kpex.log")
        if tie_butted:
            _tie_split_nets(cell, written)
        result = check_netlist(cell, written, pins)
        shutil.copyfile(written, out.with_suffix(".tmp"))
    out.with_suffix(".tmp").replace(out)
    result.path = out
    return result


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def _base(node: str) -> str:
    """The schematic net an extracted node belongs to: 'VSS.P0.nSD' -> 'VSS'."""
    return node.split(".", 1)[0]


class _Parsed:
    def __init__(self, cell: str, path: Path):
        self.header: list[str] | None = None
        self.parent: dict[str, str] = {}
        self.device_nodes: list[tuple[str, str]] = []
        self.counts: collections.Counter[str] = collections.Counter()
        for line in _logical_lines(path.read_text()):
            words = line.split()
            key = words[0].upper()
            if key == ".SUBCKT" and words[1] == cell:
                self.header = words[2:]
            elif key[0] == "X":
                self.counts["devices"] += 1
                for n in [w for w in words[1:] if "=" not in w][:-1]:   # last bare word: model
                    self.device_nodes.append((words[0], n))
                    self._find(n)
            elif key[0] == "R":
                self.counts["R"] += 1
                self._union(words[1], words[2])
            elif key[0] == "C":
                self.counts["C"] += 1

    def _find(self, n: str) -> str:
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def _union(self, a: str, b: str) -> None:
        self.parent[self._find(a)] = self._find(b)

    def split_nets(self) -> dict[str, list[list[str]]]:
        """Nets whose extracted nodes fall into more than one resistor-connected piece."""
        pieces: dict[str, dict[str, list[str]]] = collections.defaultdict(lambda: collections.defaultdict(list))
        for node in sorted(self.parent):
            pieces[_base(node)][self._find(node)].append(node)
        return {net: sorted(p.values()) for net, p in pieces.items() if len(p) > 1}


def _tie_split_nets(cell: str, path: Path) -> None:
    parsed = _Parsed(cell, path)
    ties = []
    for net, pieces in parsed.split_nets().items():
        main = next((p for p in pieces if net in p), pieces[0])
        for piece in pieces:
            if piece is not main:
                ties.append(f"Rtie_{len(ties)} {piece[0]} {main[0]} 1m")
    if ties:
        text = path.read_text()
        end = text.rindex(".ENDS")
        note = "* butted source diffusions tied to their rail (see resize_tspc.signoff.pex.extract)\n"
        path.write_text(text[:end] + note + "\n".join(ties) + "\n" + text[end:])


def check_netlist(cell: str, path: Path, pins: list[str] | None = None) -> Extracted:
    """Parse an extracted netlist; fail on a lost pin or an open node.

    An open node is a net whose extracted nodes fall into separate resistor-connected
    pieces (a device terminal cut off from its net, e.g. a source without a contact),
    or a device terminal that nothing else touches.
    """
    parsed = _Parsed(cell, path)
    if parsed.header is None:
        raise PexError(f"{cell}: {path.name} has no .SUBCKT {cell}")
    missing = [p for p in (pins or []) if p not in parsed.header]
    if missing:
        raise OpenNetlist(f"{cell}: extraction lost pin(s) {', '.join(missing)}")
    split = parsed.split_nets()
    if split:
        detail = "; ".join(f"{net}: {len(p)} pieces" for net, p in sorted(split.items()))
        raise OpenNetlist(f"{cell}: open node(s) after extraction: {detail}")
    touches = collections.Counter(parsed._find(n) for _, n in parsed.device_nodes)
    ports = {parsed._find(p) for p in parsed.header if p in parsed.parent}
    lonely = sorted({f"{d}:{n}" for d, n in parsed.device_nodes
                     if touches[parsed._find(n)] < 2 and parsed._find(n) not in ports})
    if lonely:
        raise OpenNetlist(f"{cell}: device terminal(s) connected to nothing: {', '.join(lonely[:8])}")
    return Extracted(cell, path, parsed.header, parsed.counts["devices"], parsed.counts["R"], parsed.counts["C"])


def extract_magic(cell: str, gds: Path, out: Path) -> Path:
    """Magic's RC extraction (kit magicrc, extresist) into `out`: the second opinion."""
    import string
    script = string.Template((paths.SIM_DIR / "magic_rc.tcl").read_text())
    rc = tech.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    with tempfile.TemporaryDirectory(prefix=f"magic_{cell}_") as tmp:
        target = Path(tmp) / out.name
        (Path(tmp) / "rc.tcl").write_text(script.substitute(gds=gds.resolve(), cell=cell, out=target))
        env = tech.kit_env()
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "rc.tcl"], cwd=tmp,
                              capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{cell}.magic.log").write_text(proc.stdout + proc.stderr)
        if not target.exists():
            raise PexError(f"{cell}: Magic wrote no netlist (exit {proc.returncode}); see {out.parent}/{cell}.magic.log")
        shutil.copyfile(target, out.with_suffix(".tmp"))
    out.with_suffix(".tmp").replace(out)
    return out
