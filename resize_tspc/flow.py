"""The flow's stages. Each reads the files of the stage before and writes its own.

  cells -> build/gds/<cell>.gds, build/gds/rtspc.gds, build/gds/draw.json
  drc   -> build/drc/ (check layout, kit report), build/drc/results.json
  lvs   -> build/lvs/<cell>/ (CDL, kit log), build/lvs/results.json
  xor   -> build/xor/results.json
  report-> reports/cells.md, reports/abutment.png
"""
from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arrays, checks, files, netlist, tech

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"
LIBRARY_GDS = GDS_DIR / "rtspc.gds"


class StageError(RuntimeError):
    """A stage that cannot run: an input missing, a name unknown."""


class Finding(StageError):
    """A stage that ran to its end, wrote its results and found the design wrong (DRC errors,
    an LVS mismatch, a bench that differs). With --keep-going the run goes on and the figures
    list judges it."""


def cores() -> int:
    """Cores this process may run on (taskset and CI limits included)."""
    return len(os.sched_getaffinity(0))


def jobs() -> int:
    """Parallel kit-tool runs: KLayout's DRC/LVS and kpex keep about two threads busy each."""
    return int(os.environ.get("RTSPC_JOBS", max(1, cores() // 2)))


def sim_jobs() -> int:
    """Parallel ngspice runs: one thread each (spice.run), so one per core."""
    return int(os.environ.get("RTSPC_JOBS", cores()))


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


def _need(path: Path, stage: str) -> Path:
    if not path.exists():
        raise StageError(f"{path} is missing: run '{stage}' first")
    return path


def stage_cells(selected: list[str] | None = None) -> dict:
    from . import draw
    names = cell_names(selected)
    for name in names:          # every schematic must read before any layout is touched
        schematic(name)
    start = time.monotonic()
    drawn = draw.draw_library(names, CELLS_DIR, GDS_DIR, jobs=cores(), library=cell_names())
    summary = {"seconds": round(time.monotonic() - start, 1), "cells": {
        n: {"width": round(d.width, 3), "height": tech.ROW.height, "sites": round(d.width / tech.ROW.site_width),
            "devices": len(schematic(n).devices), "generator": d.method, "seconds": round(d.seconds, 1)}
        for n, d in drawn.items()}}
    old = GDS_DIR / "draw.json"
    if selected and old.exists():     # keep the other cells' figures from their last drawing
        kept = json.loads(old.read_text())["cells"]
        summary["cells"] = {**kept, **summary["cells"]}
    files.write_json(old, summary)
    return summary


def stage_drc() -> dict:
    run_dir = BUILD / "drc"
    run_dir.mkdir(parents=True, exist_ok=True)
    check_gds = run_dir / "RTSPC_CHECK.gds"
    structures = arrays.build_check_layout(_need(LIBRARY_GDS, "cells"), check_gds)
    start = time.monotonic()
    print(f"[drc] kit DRC on {len(structures)} structures (cells alone, between taps, abutment array)", flush=True)
    result = checks.run_drc(check_gds, "RTSPC_CHECK", run_dir / "kit", jobs=jobs())
    charged = arrays.charge_errors(result.report, structures)
    names = cell_names()
    by_cell = {n: sum(sum(charged.get(f"{n} {where}", {}).values()) for where in ("alone", "between taps"))
               for n in names}
    in_array = {n: sum(charged.get(f"{n} {arrays.ARRAY_ROW}", {}).values()) for n in names}
    summary = {"errors": result.errors, "by_rule": result.by_rule, "by_structure": charged,
               "errors_by_cell": by_cell, "array_errors_by_cell": in_array,
               "seconds": round(time.monotonic() - start, 1)}
    files.write_json(run_dir / "results.json", summary)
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
    gds = _need(GDS_DIR / f"{name}.gds", "cells")
    start = time.monotonic()
    deviceless = None if cell.devices else cell.pins
    result = checks.run_lvs(gds, cdl, name, run_dir / "kit", pins=deviceless)
    return {"status": result.status, "seconds": round(time.monotonic() - start, 1),
            "compared": "netlists" if cell.devices else "rails only (no devices)"}


def stage_lvs(selected: list[str] | None = None) -> dict:
    names = cell_names(selected)
    results = {}
    with ProcessPoolExecutor(jobs()) as pool:
        for name, res in zip(names, pool.map(_lvs_one, names)):
            print(f"[lvs] {name}: {res['status']} ({res['seconds']} s)", flush=True)
            results[name] = res
    path = BUILD / "lvs" / "results.json"
    if selected and path.exists():   # keep the other cells' verdicts from their last run
        results = {**json.loads(path.read_text()), **results}
    files.write_json(path, results)
    failed = [n for n in names if results[n]["status"] != "PASS"]
    if failed:
        raise Finding(f"kit LVS failed for {', '.join(failed)}")
    return results


def stage_xor() -> dict:
    from . import xor
    pairs = xor.equal_pairs(_need(LIBRARY_GDS, "cells"))
    files.write_json(BUILD / "xor" / "results.json", {"equal_pairs": pairs})
    print(f"[xor] Activ/GatPoly/Metal1 equal to a kit cell: {pairs or 'none'}")
    if pairs:
        raise Finding(f"cells equal to kit cells: {pairs}")
    return {"equal_pairs": pairs}


PEX_DIR = BUILD / "pex"
REFERENCE = "sg13g2_dfrbp_1"     # the kit's flip-flop every cell is measured beside


def _reference_sources() -> tuple[Path, Path]:
    """The kit's dfrbp_1 layout and CDL, written to the build folder (never into git)."""
    import klayout.db as db
    ref_dir = PEX_DIR / "ref"
    ref_dir.mkdir(parents=True, exist_ok=True)
    gds, cdl = ref_dir / f"{REFERENCE}.gds", ref_dir / f"{REFERENCE}.cdl"
    kit = db.Layout()
    kit.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    one = db.Layout()
    one.dbu = kit.dbu
    one.create_cell(REFERENCE).copy_tree(kit.cell(REFERENCE))
    one.write(str(gds))
    text = tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl").read_text()
    start = text.index(f".SUBCKT {REFERENCE} ")
    cdl.write_text(text[start:text.index(".ENDS", start) + len(".ENDS")] + "\n")
    return gds, cdl


def reference_area() -> float:
    """um2 of the kit reference cell inside its prBoundary, from the kit's layout."""
    import klayout.db as db
    gds = PEX_DIR / "ref" / f"{REFERENCE}.gds"
    if not gds.exists():
        _reference_sources()
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    return round(box.width() * box.height(), 4)


def _pex_one(name: str) -> dict:
    from . import pex
    start = time.monotonic()
    if name == REFERENCE:
        gds, cdl = _reference_sources()
        pins = None
    else:
        cell = schematic(name)
        gds = _need(GDS_DIR / f"{name}.gds", "cells")
        cdl = PEX_DIR / f"{name}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(netlist.to_cdl(cell))
        pins = cell.pins
    result = pex.extract(name, gds, cdl, PEX_DIR / f"{name}.pex.spice", tie_butted=name == REFERENCE, pins=pins)
    return {"devices": result.devices, "resistors": result.resistors, "capacitors": result.capacitors,
            "seconds": round(time.monotonic() - start, 1)}


def stage_pex(selected: list[str] | None = None) -> dict:
    """klayout-pex RC extraction of every cell (fill and tap too: their DC bench reads it), and
    of the kit reference."""
    names = cell_names(selected) + [REFERENCE]
    results = {}
    with ProcessPoolExecutor(jobs()) as pool:
        for name, res in zip(names, pool.map(_pex_one, names)):
            print(f"[pex] {name}: {res['devices']} devices, {res['resistors']} R, "
                  f"{res['capacitors']} C ({res['seconds']} s)", flush=True)
            results[name] = res
    path = PEX_DIR / "results.json"
    if selected and path.exists():   # keep the other cells' figures from their last extraction
        results = {**json.loads(path.read_text()), **results}
    files.write_json(path, results)
    return results


def _function_one(job: tuple[str, str]) -> dict:
    from . import function
    bench_name, corner = job
    bench = function.benches()[bench_name]
    cell = bench.cells[0]
    freq = function.spec(cell)["rated"][corner]
    netlists = {c: _need(PEX_DIR / f"{c}.pex.spice", "pex") for c in bench.cells}
    run_dir = BUILD / "sim" / "function" / f"{bench_name}_{corner}"
    start = time.monotonic()
    spice_bits, model_bits, mismatches, swing = function.compare(bench, corner, netlists, run_dir, freq)
    return {"bench": bench_name, "corner": corner, "mhz": freq, "cycles": len(spice_bits),
            "mismatched_cycles": mismatches, "swing": round(swing, 3),
            "spice": ["".join(map(str, r)) for r in spice_bits],
            "model": ["".join("x" if v < 0 else str(v) for v in r) for r in model_bits],
            "seconds": round(time.monotonic() - start, 1)}


def _dc_one(job: tuple[str, str]) -> dict:
    from . import function
    cell, corner = job
    start = time.monotonic()
    result = function.compare_dc(cell, corner, _need(PEX_DIR / f"{cell}.pex.spice", "pex"),
                                 BUILD / "sim" / "function" / f"dc_{cell}_{corner}")
    return {"cell": cell, "corner": corner, **result, "seconds": round(time.monotonic() - start, 1)}


def stage_sim(corners: tuple[str, ...] = ("tt", "ss", "ff")) -> dict:
    """Post-layout function: every TSPC bench against its Verilog model at each corner
    (the fast corner too: a cell that stops dividing there is a figure not met), and the DC
    bench of every cell with no clock."""
    from . import function
    dc_cells = [n for n in cell_names() if function.spec(n)["kind"] in function.DC_KINDS]
    jobs_list = [(b, c) for b in function.benches() for c in corners]
    results = {}
    with ProcessPoolExecutor(sim_jobs()) as pool:
        for res in pool.map(_function_one, jobs_list):
            verdict = "match" if not res["mismatched_cycles"] else f"MISMATCH at cycles {res['mismatched_cycles']}"
            print(f"[sim] {res['bench']} {res['corner']} {res['mhz']} MHz: {verdict} ({res['seconds']} s)", flush=True)
            results[f"{res['bench']}_{res['corner']}"] = res
        for res in pool.map(_dc_one, [(n, c) for n in dc_cells for c in corners]):
            verdict = "match" if not res["mismatched_states"] else f"WRONG in states {res['mismatched_states']}"
            print(f"[sim] dc {res['cell']} {res['corner']}: {verdict}, supply up to {res['supply_na_max']:.3g} nA "
                  f"({res['seconds']} s)", flush=True)
            results[f"dc_{res['cell']}_{res['corner']}"] = res
    files.write_json(BUILD / "sim" / "function.json", results)
    bad = [k for k, r in results.items() if r.get("mismatched_cycles") or r.get("mismatched_states")]
    if bad:
        raise Finding(f"post-layout function differs from the Verilog model: {', '.join(bad)}")
    return results


def _measure_one(job: tuple[str, str, bool]) -> dict:
    from . import measure
    cell, corner, setup_hold = job
    netlist_path = _need(PEX_DIR / f"{cell}.pex.spice", "pex")
    run_dir = BUILD / "sim" / "measure" / f"{cell}_{corner}"
    hook = measure.HOOKUPS[cell]
    mode = "data" if hook.data else "toggle"
    start = time.monotonic()
    result: dict = {"cell": cell, "corner": corner, "delay_bench": mode, "delays": {}, "bench_seconds": {}}
    clock = [time.monotonic()]

    def timed(bench: str) -> None:     # seconds since the previous bench ended
        now = time.monotonic()
        result["bench_seconds"][bench] = round(now - clock[0], 1)
        clock[0] = now
    for slew in measure.SLEWS:
        for cload in measure.LOADS:
            w = measure.simulate(cell, netlist_path, corner, mode, measure.DELAY_MHZ[corner], run_dir,
                                 slew=slew, cload=cload)
            key = f"slew{slew * 1e12:.0f}ps_load{'inv1' if cload == 0 else f'inv1+{cload * 1e15:.0f}fF'}"
            result["delays"][key] = measure.delays(w)
    timed("delay")
    power_mode = "toggle" if hook.toggle else "data"
    w = measure.simulate(cell, netlist_path, corner, power_mode, measure.ENERGY_MHZ[corner], run_dir)
    result.update(energy_fj=measure.energy_per_cycle(w), energy_mhz=measure.ENERGY_MHZ[corner],
                  energy_bench=power_mode, clk_cap_ff=measure.clock_pin_cap(w))
    timed("energy")
    result["leakage_nw"] = measure.leakage_nw(cell, netlist_path, corner, run_dir)
    timed("leakage")
    result["setup_hold_ps"] = result["setup_hold_pushout_ps"] = None
    if hook.data and setup_hold:
        result["setup_hold_ps"] = measure.setup_hold_ps(cell, netlist_path, corner, run_dir)
        timed("setup_hold")
        result["setup_hold_pushout_ps"] = measure.setup_hold_pushout_ps(cell, netlist_path, corner, run_dir)
        timed("setup_hold_pushout")
    result["fmax_mhz"] = result["min_hold_mhz"] = None
    if hook.toggle:
        result["fmax_mhz"] = measure.fmax(cell, netlist_path, corner, run_dir)
        timed("fmax")
    if corner == "ss":      # every clocked cell: the dynamic nodes leak fastest at the slow, hot corner
        result["min_hold_mhz"] = measure.min_hold_mhz(cell, netlist_path, corner, run_dir)
        timed("min_hold")
    first = result["delays"][measure.HEADLINE_DELAY]
    edges = (first["rise"], first["fall"])               # NaN for an edge that was never seen
    result["tcq_worst_ps"] = None if any(math.isnan(e) for e in edges) else round(max(edges), 2)
    result["area_um2"] = reference_area() if cell == REFERENCE else cell_area(cell)
    if corner == "tt":    # second opinion: the same delay bench on Magic's RC extraction
        from . import pex
        gds = PEX_DIR / "ref" / f"{REFERENCE}.gds" if cell == REFERENCE else GDS_DIR / f"{cell}.gds"
        magic = pex.extract_magic(cell, gds, PEX_DIR / "magic" / f"{cell}.magic.spice")
        w = measure.simulate(cell, magic, corner, mode, measure.DELAY_MHZ[corner], run_dir / "magic")
        result["magic_delays"] = measure.delays(w)
        timed("magic")
    result["seconds"] = round(time.monotonic() - start, 1)
    return result


def stage_measure(corners: tuple[str, ...] | list[str] | None = None, setup_hold: bool = True) -> dict:
    """Post-layout metrics of every TSPC cell and of the kit's dfrbp_1, same benches, at each
    corner (default tt, ss, ff). Without setup_hold the D setup/hold bisections (over half of
    the stage's time, read by the post-layout report only) are left out."""
    from . import measure, spice
    corners = list(corners or ("tt", "ss", "ff"))
    for k in corners:
        spice.corner(k)                 # an unknown corner is one error line before any run
    jobs_list = [(c, k, setup_hold) for c in measure.HOOKUPS for k in corners]
    results = {}
    with ProcessPoolExecutor(sim_jobs()) as pool:
        for res in pool.map(_measure_one, jobs_list):
            print(f"[measure] {res['cell']} {res['corner']}: fmax {res['fmax_mhz']} MHz, "
                  f"{res['energy_fj']:.1f} fJ/cycle, CLK {res['clk_cap_ff']:.2f} fF ({res['seconds']} s)", flush=True)
            results[f"{res['cell']}_{res['corner']}"] = res
    files.write_json(BUILD / "sim" / "measure.json", results)
    return results


LIB_DIR = ROOT / "lib"


def stage_lef() -> Path:
    """lib/rtspc.lef from the drawn layouts: pins and obstructions from the layout's nets."""
    from . import lef
    for name in cell_names():
        _need(GDS_DIR / f"{name}.gds", "cells")
    path = lef.write_lef(cell_names(), GDS_DIR, CELLS_DIR, LIB_DIR / lef.LEF_NAME)
    print(f"[lef] {path.relative_to(ROOT)}: site {tech.ROW.site_name}, {len(cell_names())} macros", flush=True)
    return path


def cell_area(name: str) -> float:
    """um2 inside the drawn prBoundary."""
    from . import lef
    dbu, box, *_ = lef.net_shapes(_need(GDS_DIR / f"{name}.gds", "cells"))
    return round(box.width() * dbu * box.height() * dbu, 4)


def stage_liberty(corners: list[str] | None = None, out_dir: Path | None = None,
                  selected: list[str] | None = None) -> list[Path]:
    """lib/<library>_<corner>.lib for each corner: every cell characterised from its
    extracted netlist (characterise.py), one ngspice per core, a line per finished cell.
    With `selected`, only those cells are simulated; the others come from their last
    results in build/char."""
    from . import characterise, liberty
    names = cell_names()
    chosen = cell_names(selected)
    specs = {n: characterise.cell_spec(CELLS_DIR, n) for n in names}
    areas = {n: cell_area(n) for n in names}
    written = []
    for corner in corners or list(liberty.LIB_NAMES):
        if corner not in liberty.LIB_NAMES:
            raise StageError(f"unknown corner '{corner}' (have: {', '.join(liberty.LIB_NAMES)})")
        start = time.monotonic()
        results = liberty.characterise(chosen, corner, CELLS_DIR, PEX_DIR, BUILD, sim_jobs(),
                                       log=lambda m: print(m, flush=True))
        liberty.save_results(BUILD, corner, results)
        for n in set(names) - set(chosen):
            kept = BUILD / "char" / corner / f"{n}.json"
            if not kept.is_file():
                raise StageError(f"{n}: no earlier {corner} characterisation in {kept}: run 'liberty' without --cell")
            results[n] = json.loads(kept.read_text())
        path = (out_dir or LIB_DIR) / f"{liberty.LIB_NAMES[corner]}.lib"
        liberty.write_liberty(path, corner, names, specs, areas, results)
        print(f"[liberty] {path.name}: {len(names)} cells in {time.monotonic() - start:.0f} s", flush=True)
        written.append(path)
    if out_dir is None:
        print(liberty.write_report(BUILD, names, files.reports_dir() / "views.md"), flush=True)
    return written
