"""Running ngspice with the kit's models: run folders, results (corners: common/corners.py)."""
from __future__ import annotations

import functools
import hashlib
import os
import re
import string
import tempfile
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, paths, procs, tech

ROOT = paths.ROOT
SIM_DIR = paths.SIM_DIR
# one section of the kit's corner library per file, its includes written out (models())
MODELS_DIR = paths.BUILD / "models"


class SimError(RuntimeError):
    """ngspice failed or wrote no data."""


class TimestepTooSmall(SimError):
    """ngspice gave up on a transient ("Timestep too small"): seen on dynamic nodes that have
    decayed to mid-rail and fight under a very slow clock."""


@functools.lru_cache(maxsize=None)
def _section_text(section: str) -> str:
    """The statements of one `.LIB` section of the kit's cornerMOSlv.lib with every `.include`
    replaced by the included file (recursively, from the models folder, as ngspice does)."""
    lib = tech.kit_path(*corners.MODEL_LIB)
    found = re.search(rf"^\.LIB[ \t]+{re.escape(section)}[ \t]*\n(.*?)^\.ENDL\b", lib.read_text(),
                      re.M | re.I | re.S)
    if found is None:
        raise tech.KitError(f"{lib}: no section '{section}'")

    def written_out(text: str, where: Path, depth: int = 0) -> str:
        out = []
        for line in text.splitlines(keepends=True):
            include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if re.match(r"\s*\.lib\b", line, re.I) or (include and depth > 8):
                raise tech.KitError(f"{lib}: section '{section}' holds '{line.strip()}', which models() "
                                    "does not write out")
            if include:
                if not (where / include.group(1)).is_file():
                    raise tech.KitError(f"{lib}: section '{section}' includes {include.group(1)}, "
                                        f"which is not in {where}")
                out.append(written_out((where / include.group(1)).read_text(), where, depth + 1))
            else:
                out.append(line if line.endswith("\n") else line + "\n")
        return "".join(out)
    return written_out(found.group(1), lib.parent)


def models(section: str) -> str:
    """The bench lines that load one section of the kit's cornerMOSlv.lib.

    Why not `.lib cornerMOSlv.lib <section>`: ngspice reads every section of that file with all
    their includes (each section includes the 94 kB parameter file several times) before it takes
    the one asked for, 0.25 s of every run where a characterisation run of a small cell takes
    0.05-0.5 s. The same statements in the same order, written out once into build/models/, give
    the same bytes of output (tests/test_spice_models.py) in a sixth of the load time."""
    text = _section_text(section)
    path = MODELS_DIR / f"cornerMOSlv.{section}.{hashlib.sha256(text.encode()).hexdigest()[:12]}.lib"
    if not path.is_file():          # named by its content: a file there is this text
        MODELS_DIR.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=MODELS_DIR, prefix=f".{path.name}.")
        with os.fdopen(fd, "w") as f:
            f.write(f"* the kit's {tech.kit_path(*corners.MODEL_LIB)}, section {section}, with its "
                    "includes written out (resize_tspc.sim.spice.models)\n" + text)
        os.replace(tmp, path)       # whole or not at all, whichever worker writes it
    return f"* the kit's models: cornerMOSlv.lib section {section}\n.include {path}"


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
