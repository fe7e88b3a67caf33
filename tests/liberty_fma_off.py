"""One cell's typical-corner Liberty block, characterised with libm's FMA and AVX code paths
turned off: what a CPU without them prints.

glibc's libm picks its exp/log/pow code by CPU (FMA with AVX2, else FMA4, else AVX, else
SSE2), and the kit's PSP models spend their time in those functions; the last digits of the
Liberty follow. With all four turned off through GLIBC_TUNABLES, libm takes its SSE2 path,
which every x86-64 CPU runs. The tunables are read when a process starts, so the cell is
characterised in a child process (ngspice, started by it, inherits them).

Used by tests/test_views.py, and run as a script to write the case file it compares with
(tests/cases/liberty_fma_off/README.md):

    PDK=ihp-sg13g2 .venv/bin/python tests/liberty_fma_off.py rtspc_inv_1 \\
        > tests/cases/liberty_fma_off/rtspc_inv_1.lib
"""
from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

FMA_OFF = "glibc.cpu.hwcaps=-AVX2,-FMA,-AVX,-FMA4"

# progress to stderr, so that stdout is the cell block alone
_CHILD = """\
import sys
from pathlib import Path
from resize_tspc.common import library, paths
from resize_tspc.views import characterise as ch, liberty
cell, run_dir = sys.argv[1], Path(sys.argv[2])
results = liberty.characterise([cell], "tt", paths.CELLS_DIR, paths.PEX_DIR, run_dir, library.sim_jobs(),
                               log=lambda line: print(line, file=sys.stderr))
spec = ch.cell_spec(paths.CELLS_DIR, cell)
sys.stdout.write("\\n".join(liberty.cell_text(spec, library.cell_area(cell), results[cell], "tt")) + "\\n")
"""


def characterise(cell: str, run_dir: Path, root: Path) -> str:
    """The `cell (...) { ... }` group of `cell` at tt, from the project at `root` (its build/pex),
    simulated under `run_dir`."""
    env = dict(os.environ, GLIBC_TUNABLES=FMA_OFF, PDK="ihp-sg13g2")
    proc = subprocess.run([sys.executable, "-c", _CHILD, cell, str(run_dir)], capture_output=True,
                          text=True, env=env, cwd=root, timeout=600)
    if proc.returncode != 0:
        raise RuntimeError(f"{cell} with FMA/AVX off: exit {proc.returncode}\n{proc.stderr[-3000:]}")
    return proc.stdout


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    with tempfile.TemporaryDirectory(prefix="liberty_fma_off_") as scratch:
        sys.stdout.write(characterise(sys.argv[1], Path(scratch), root))
