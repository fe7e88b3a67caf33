"""Parasitic extraction with klayout-pex (2.5D engine, RC mode), and the open-node check.

kpex runs in its own Python 3.12 environment (venvs/kpex); its exit code is 0
even when its internal LVS disagrees, so the netlist it writes is checked here:
every schematic pin must survive and no device terminal may be left floating.
"""
from __future__ import annotations

import collections
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parent.parent
KPEX = Path(os.environ.get("RTSPC_KPEX", ROOT / "venvs" / "kpex" / "bin" / "kpex"))


class PexError(RuntimeError):
    """Extraction failed or produced a netlist that cannot be trusted."""


@dataclass
class Extracted:
    cell: str
    path: Path
    pins: list[str]
    devices: int
    resistors: int
    capacitors: int


def extract(cell: str, gds: Path, cdl: Path, out: Path) -> Extracted:
    """Extract `cell` from `gds` into `out` (written whole or not at all)."""
    if not KPEX.exists():
        raise PexError(f"{cell}: {KPEX} not found: run 'make setup'")
    env = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"), PDK_ROOT=str(tech.pdk_root().parent))
    with tempfile.TemporaryDirectory(prefix=f"kpex_{cell}_") as tmp:
        cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds.resolve()), "--cell", cell,
               "--schematic", str(cdl.resolve()), "--2.5D", "--mode", "RC", "--out-dir", tmp,
               "-o", f"{tmp}/{cell}.pex.spice"]
        proc = subprocess.run(cmd, capture_output=True, text=True, env=env)
        written = Path(tmp) / f"{cell}.pex.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{cell}.kpex.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not written.exists():
            raise PexError(f"{cell}: kpex failed (exit {proc.returncode}); see {out.parent}/{cell}.kpex.log")
        result = check_netlist(cell, written)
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


def check_netlist(cell: str, path: Path, pins: list[str] | None = None) -> Extracted:
    """Parse an extracted netlist; fail on a lost pin or a floating device terminal.

    A node is floating when only one element terminal touches it and it is not a
    port: a transistor terminal there connects to nothing (an open contact).
    """
    header = None
    touches: collections.Counter[str] = collections.Counter()
    device_nodes: list[tuple[str, str]] = []
    counts = collections.Counter()
    for line in _logical_lines(path.read_text()):
        words = line.split()
        key = words[0].upper()
        if key == ".SUBCKT" and words[1] == cell:
            header = words[2:]
        elif key[0] == "X":
            nodes = [w for w in words[1:] if "=" not in w][:-1]   # last bare word is the model
            counts["devices"] += 1
            for n in nodes:
                touches[n] += 1
                device_nodes.append((words[0], n))
        elif key[0] in "RC":
            counts["R" if key[0] == "R" else "C"] += 1
            for n in words[1:3]:
                if key[0] == "R" or n != "0":
                    touches[n] += 1 if key[0] == "R" else 0
    if header is None:
        raise PexError(f"{cell}: {path.name} has no .SUBCKT {cell}")
    missing = [p for p in (pins or []) if p not in header]
    if missing:
        raise PexError(f"{cell}: extraction lost pin(s) {', '.join(missing)}")
    ports = set(header)
    floating = sorted({f"{dev}:{n}" for dev, n in device_nodes if touches[n] < 2 and n not in ports})
    if floating:
        raise PexError(f"{cell}: floating device terminal(s) after extraction: {', '.join(floating[:8])}")
    return Extracted(cell, path, header, counts["devices"], counts["R"], counts["C"])
