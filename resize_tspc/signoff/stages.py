"""Stages `drc`, `lvs`, `xor` and `pex`: the kit's decks on the drawn cells, and their extraction.

  drc -> build/drc/ (check layout, kit report), build/drc/results.json
  lvs -> build/lvs/<cell>/ (CDL, kit log), build/lvs/results.json
  xor -> build/xor/results.json
  pex -> build/pex/<cell>.pex.spice, build/pex/results.json
"""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from resize_tspc.common import files, netlist, procs, provenance
from resize_tspc.common.errors import Finding
from resize_tspc.common.library import REFERENCE, cell_names, cell_sources, drc_processes, jobs, need, reference_sources, schematic
from resize_tspc.common.paths import BUILD, CELLS_DIR, GDS_DIR, LIBRARY_GDS, PEX_DIR
from resize_tspc.kinds import spec as cellspec
from resize_tspc.layout import arrays
from resize_tspc.signoff import checks


def stage_drc() -> dict:
    run_dir = BUILD / "drc"
    run_dir.mkdir(parents=True, exist_ok=True)
    check_gds = run_dir / "RTSPC_CHECK.gds"
    structures = arrays.build_check_layout(need(LIBRARY_GDS, "cells"), check_gds)
    provenance.record(check_gds, [LIBRARY_GDS])       # the report's abutment picture reads it
    start = time.monotonic()
    print(f"[drc] kit DRC on {len(structures)} structures (cells alone, between taps, abutment array)", flush=True)
    result = checks.run_drc(check_gds, "RTSPC_CHECK", run_dir / "kit", jobs=drc_processes())
    charged = arrays.charge_errors(result.items, structures, "RTSPC_CHECK")
    names = cell_names()
    by_cell = {n: sum(sum(charged.get(f"{n} {where}", {}).values()) for where in ("alone", "between taps"))
               for n in names}
    in_array = {n: sum(charged.get(f"{n} {arrays.ARRAY_ROW}", {}).values()) for n in names}
    summary = {"errors": result.errors, "by_rule": result.by_rule, "by_structure": charged,
               "errors_by_cell": by_cell, "array_errors_by_cell": in_array,
               "seconds": round(time.monotonic() - start, 1)}
    files.write_json(run_dir / "results.json", summary, made_from=[LIBRARY_GDS])
    for label, rules in charged.items():
        if rules:
            print(f"[drc] {label}: {rules}")
    print(f"[drc] {result.errors} errors in {summary['seconds']} s")
    if result.errors:
        raise Finding(f"kit DRC: {result.errors} errors {result.by_rule}")
    return summary


def _lvs_one(name: str) -> dict:
    cell = schematic(name)
    run_dir = BUILD / "lvs" / name
    run_dir.mkdir(parents=True, exist_ok=True)
    cdl = run_dir / f"{name}.cdl"
    cdl.write_text(netlist.to_cdl(cell))
    gds = need(GDS_DIR / f"{name}.gds", "cells")
    start = time.monotonic()
    result = lvs_cell(name, gds, cdl, run_dir / "kit")
    return {"status": result.status, "seconds": round(time.monotonic() - start, 1),
            "compared": "netlists, through the interface of spec.toml [pins]" if cell.devices
                        else "rails only (no devices)",
            "findings": [str(f) for f in result.findings[:10]]}


def lvs_cell(name: str, gds: Path, cdl: Path, run_dir: Path) -> checks.LvsResult:
    """Kit LVS of one cell of the library (or a copy of it): a cell with devices against its
    CDL, instantiated through the pin order its spec.toml declares; a cell without devices by
    its rails. The lvs stage, the planted faults and the sizing loop all judge a cell here."""
    pins = list(cellspec.get(name).pins)
    if cdl.is_file() and not re.search(r"^\s*[MX]", cdl.read_text(), re.M | re.I):
        return checks.run_lvs(gds, cdl, name, run_dir, pins=pins)
    return checks.run_lvs(gds, cdl, name, run_dir, interface=pins)


def stage_lvs(selected: list[str] | None = None) -> dict:
    names = cell_names(selected)
    path = BUILD / "lvs" / "results.json"
    earlier = {}
    if selected and path.exists():   # the other cells' verdicts from their last run stay
        earlier = {n: r for n, r in json.loads(path.read_text()).items() if n not in names}
    results = {}
    with procs.process_pool(jobs()) as pool:
        for name, res in zip(names, pool.map(_lvs_one, names)):
            found = f": {'; '.join(res['findings'][:2])}" if res["findings"] else ""
            print(f"[lvs] {name}: {res['status']} ({res['seconds']} s){found}", flush=True)
            results[name] = res
    results = {**earlier, **results}
    # the layout, the schematic and the pin order of spec.toml (the interface LVS compares through)
    made_from = [p for n in names for p in (GDS_DIR / f"{n}.gds", *cell_sources(n, spec=("pins",)))]
    files.write_json(path, results, made_from=made_from, merge=bool(earlier))
    failed = [n for n in names if results[n]["status"] != "PASS"]
    if failed:
        raise Finding(f"kit LVS failed for {', '.join(failed)}")
    return results


def stage_xor() -> dict:
    from resize_tspc.signoff import xor
    pairs = xor.equal_pairs(need(LIBRARY_GDS, "cells"))
    files.write_json(BUILD / "xor" / "results.json", {"equal_pairs": pairs}, made_from=[LIBRARY_GDS])
    print(f"[xor] Activ/GatPoly/Metal1 equal to a kit cell: {pairs or 'none'}")
    if pairs:
        raise Finding(f"cells equal to kit cells: {pairs}")
    return {"equal_pairs": pairs}


def _pex_one(name: str) -> dict:
    from resize_tspc.signoff import pex
    start = time.monotonic()
    if name == REFERENCE:
        gds, cdl = reference_sources()
        pins = None
        sources = [gds, cdl]
    else:
        cell = schematic(name)
        gds = need(GDS_DIR / f"{name}.gds", "cells")
        cdl = PEX_DIR / f"{name}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(netlist.to_cdl(cell))
        pins = cell.pins
        sources = [gds, CELLS_DIR / name / f"{name}.sp"]     # the layout and what it is compared with
    out = PEX_DIR / f"{name}.pex.spice"
    result = pex.extract(name, gds, cdl, out, tie_butted=name == REFERENCE, pins=pins)
    provenance.record(out, sources)
    return {"devices": result.devices, "resistors": result.resistors, "capacitors": result.capacitors,
            "seconds": round(time.monotonic() - start, 1)}


def stage_pex(selected: list[str] | None = None) -> dict:
    """klayout-pex RC extraction of every cell (fill and tap too: their DC bench reads it), and
    of the kit reference."""
    names = cell_names(selected) + [REFERENCE]
    results = {}
    with procs.process_pool(jobs()) as pool:
        for name, res in zip(names, pool.map(_pex_one, names)):
            print(f"[pex] {name}: {res['devices']} devices, {res['resistors']} R, "
                  f"{res['capacitors']} C ({res['seconds']} s)", flush=True)
            results[name] = res
    path = PEX_DIR / "results.json"
    kept = bool(selected and path.exists())
    if kept:                         # keep the other cells' figures from their last extraction
        results = {**json.loads(path.read_text()), **results}
    files.write_json(path, results, made_from=[PEX_DIR / f"{n}.pex.spice" for n in names], merge=kept)
    return results
