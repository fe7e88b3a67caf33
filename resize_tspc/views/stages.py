"""Stages `lef` and `liberty`: lib/rtspc.lef from the drawn layouts, lib/<library>_<corner>.lib
from the extracted netlists."""
from __future__ import annotations

import time
from pathlib import Path

from resize_tspc.common import corners, files, netlist, provenance, tech
from resize_tspc.common.errors import StageError
from resize_tspc.common.library import bench_sources, cell_area, cell_names, cell_sources, need, sim_jobs
from resize_tspc.common.paths import BUILD, CELLS_DIR, GDS_DIR, LIB_DIR, PEX_DIR, ROOT


def stage_lef() -> Path:
    """lib/rtspc.lef from the drawn layouts: pins and obstructions from the layout's nets."""
    from resize_tspc.views import lef
    for name in cell_names():
        need(GDS_DIR / f"{name}.gds", "cells")
    path = lef.write_lef(cell_names(), GDS_DIR, CELLS_DIR, LIB_DIR / lef.LEF_NAME)
    print(f"[lef] {path.relative_to(ROOT)}: site {tech.ROW.site_name}, {len(cell_names())} macros", flush=True)
    return path


def stage_liberty(corner_names: list[str] | None = None, out_dir: Path | None = None,
                  selected: list[str] | None = None) -> list[Path]:
    """lib/<library>_<corner>.lib for each corner: every cell characterised from its
    extracted netlist (characterise.py), one ngspice per core, a line per finished cell.
    With `selected`, only those cells are simulated; the others come from their last
    results in build/char."""
    from resize_tspc.views import characterise, liberty
    names = cell_names()
    chosen = cell_names(selected)
    specs = {n: characterise.cell_spec(CELLS_DIR, n) for n in names}
    areas = {n: cell_area(n) for n in names}
    written = []
    corner_names = list(corner_names or corners.names())
    for corner in corner_names:
        corners.get(corner)             # an unknown corner is one error line before any run
    for n in chosen:
        need(PEX_DIR / f"{n}.pex.spice", "pex")
    for corner in corner_names:
        start = time.monotonic()
        results = liberty.characterise(chosen, corner, CELLS_DIR, PEX_DIR, BUILD, sim_jobs(),
                                       log=lambda m: print(m, flush=True))
        liberty.save_results(BUILD, corner, results)
        for n in chosen:
            provenance.record(BUILD / "char" / corner / f"{n}.json",
                              [PEX_DIR / f"{n}.pex.spice", *cell_sources(n), *bench_sources()])
        for n in set(names) - set(chosen):
            kept = BUILD / "char" / corner / f"{n}.json"
            if not kept.is_file():
                raise StageError(f"{n}: no earlier {corner} characterisation in {kept}: run 'liberty' without --cell")
            results[n] = files.read_result(kept, "liberty")
        path = (out_dir or LIB_DIR) / f"{liberty.file_name(corner)}.lib"
        liberty.write_liberty(path, corner, names, specs, areas, results)
        print(f"[liberty] {path.name}: {len(names)} cells in {time.monotonic() - start:.0f} s", flush=True)
        written.append(path)
    if out_dir is None:
        print(liberty.write_report(BUILD, names, files.reports_dir() / "views.md"), flush=True)
    return written
