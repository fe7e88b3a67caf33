"""The flow's stages. Each reads the files of the stage before and writes its own.

  cells -> build/gds/<cell>.gds, build/gds/rtspc.gds, build/gds/draw.json
  drc   -> build/drc/ (check layout, kit report), build/drc/results.json
  lvs   -> build/lvs/<cell>/ (CDL, kit log), build/lvs/results.json
  xor   -> build/xor/results.json
  report-> reports/cells.md, reports/abutment.png
"""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arrays, checks, netlist, tech

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"
LIBRARY_GDS = GDS_DIR / "rtspc.gds"


class StageError(RuntimeError):
    """A stage that ran and found the design wrong."""


def jobs() -> int:
    return int(os.environ.get("RTSPC_JOBS", max(1, (os.cpu_count() or 2) // 2)))


def cell_names(selected: list[str] | None = None) -> list[str]:
    names = sorted(p.name for p in CELLS_DIR.iterdir() if (p / f"{p.name}.sp").is_file())
    if not selected:
        return names
    unknown = sorted(set(selected) - set(names))
    if unknown:
        raise StageError(f"unknown cell(s): {', '.join(unknown)} (have: {', '.join(names)})")
    return [n for n in names if n in selected]


def schematic(name: str) -> netlist.Cell:
    return netlist.parse(CELLS_DIR / name / f"{name}.sp")


def _write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)


def _need(path: Path, stage: str) -> Path:
    if not path.exists():
        raise StageError(f"{path} is missing: run '{stage}' first")
    return path


def stage_cells(selected: list[str] | None = None) -> dict:
    from . import draw
    names = cell_names(selected)
    for name in names:          # every schematic must read before any layout is touched
        schematic(name)
    return draw.draw_library(names, CELLS_DIR, GDS_DIR)


def stage_drc() -> dict:
    run_dir = BUILD / "drc"
    run_dir.mkdir(parents=True, exist_ok=True)
    check_gds = run_dir / "RTSPC_CHECK.gds"
    structures = arrays.build_check_layout(_need(LIBRARY_GDS, "cells"), check_gds)
    start = time.monotonic()
    print(f"[drc] kit DRC on {len(structures)} structures (cells alone, between taps, abutment array)", flush=True)
    result = checks.run_drc(check_gds, "RTSPC_CHECK", run_dir / "kit", jobs=jobs())
    charged = arrays.charge_errors(result.report, structures)
    summary = {"errors": result.errors, "by_rule": result.by_rule, "by_structure": charged,
               "seconds": round(time.monotonic() - start, 1)}
    _write_json(run_dir / "results.json", summary)
    for label, rules in charged.items():
        if rules:
            print(f"[drc] {label}: {rules}")
    print(f"[drc] {result.errors} errors in {summary['seconds']} s")
    if result.errors:
        raise StageError(f"kit DRC: {result.errors} errors {result.by_rule}")
    return summary


def _lvs_one(name: str) -> dict:
    cell = schematic(name)
    run_dir = BUILD / "lvs" / name
    run_dir.mkdir(parents=True, exist_ok=True)
    cdl = run_dir / f"{name}.cdl"
    cdl.write_text(netlist.to_cdl(cell))
    gds = _need(GDS_DIR / f"{name}.gds", "cells")
    start = time.monotonic()
    result = checks.run_lvs(gds, cdl, name, run_dir / "kit")
    return {"status": result.status, "seconds": round(time.monotonic() - start, 1)}


def stage_lvs(selected: list[str] | None = None) -> dict:
    names = cell_names(selected)
    results = {}
    with ProcessPoolExecutor(jobs()) as pool:
        for name, res in zip(names, pool.map(_lvs_one, names)):
            print(f"[lvs] {name}: {res['status']} ({res['seconds']} s)", flush=True)
            results[name] = res
    _write_json(BUILD / "lvs" / "results.json", results)
    failed = [n for n, r in results.items() if r["status"] != "PASS"]
    if failed:
        raise StageError(f"kit LVS failed for {', '.join(failed)}")
    return results


def stage_xor() -> dict:
    from . import xor
    pairs = xor.equal_pairs(_need(LIBRARY_GDS, "cells"))
    _write_json(BUILD / "xor" / "results.json", {"equal_pairs": pairs})
    print(f"[xor] Activ/GatPoly/Metal1 equal to a kit cell: {pairs or 'none'}")
    if pairs:
        raise StageError(f"cells equal to kit cells: {pairs}")
    return {"equal_pairs": pairs}
