"""Running ngspice with the kit's models: run folders, results (corners: common/corners.py)."""
from __future__ import annotations

import os
import string
from pathlib import Path

import numpy as np

from resize_tspc.common import paths, procs, tech

ROOT = paths.ROOT
SIM_DIR = paths.SIM_DIR


class SimError(RuntimeError):
    """ngspice failed or wrote no data."""


class TimestepTooSmall(SimError):
    """ngspice gave up on a transient ("Timestep too small"): seen on dynamic nodes that have
    decayed to mid-rail and fight under a very slow clock."""


def fill(template: str, **values) -> str:
    """A bench from sim/<template> with its $-placeholders filled (all must be given)."""
    return string.Template((SIM_DIR / template).read_text()).substitute(values)


def run(deck: str, run_dir: Path, name: str = "bench") -> Path:
    """Run one deck in `run_dir` (with the kit's .spiceinit beside it); return the log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit (PSP OSDI models), plus one line: one thread per ngspice.
    # The flow runs one ngspice per core; ngspice's own threads on shared cores
    # spin and made runs up to 75x slower (measured), while alone two threads
    # gain nothing on these small decks.
    init = tech.kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\n* resize-tspc: one thread per process\nset num_threads=1\n")
    (run_dir / f"{name}.sp").write_text(deck)
    env = tech.kit_env()
    proc = procs.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=env)
    log = run_dir / f"{name}.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        kind = TimestepTooSmall if "Timestep too small" in proc.stdout + proc.stderr else SimError
        raise kind(f"{name}: ngspice failed (exit {proc.returncode}); see {log}")
    return log


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """ngspice wrdata columns (time, value pairs) as arrays by probe name."""
    if not path.exists():
        raise SimError(f"ngspice wrote no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    out = {"time": data[:, 0]}
    for k, n in enumerate(names):
        out[n] = data[:, 2 * k + 1]
    return out
