"""Stages `sim` and `measure`: the extracted cells against their Verilog models, and their
post-layout metrics beside the kit's dfrbp_1.

  sim     -> build/sim/function.json
  measure -> build/sim/measure.json
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from resize_tspc.common import corners, files, procs, provenance
from resize_tspc.common.errors import Finding
from resize_tspc.common.library import (REFERENCE, bench_sources, cell_area, cell_names, cell_sources, need,
                                        reference_area, sim_jobs)
from resize_tspc.common.paths import BUILD, GDS_DIR, PEX_DIR


def simulated_inputs(cells: list[str], *suffixes: str) -> list[Path]:
    """What a simulated result is made from: the cells' extracted netlists and sources (and
    their files of `suffixes`), the benches and the corner table."""
    return ([PEX_DIR / f"{c}.pex.spice" for c in cells]
            + [p for c in cells if c != REFERENCE for p in cell_sources(c, *suffixes)] + bench_sources())


def _function_one(job: tuple[str, str]) -> dict:
    from resize_tspc.sim import function
    bench_name, corner = job
    bench = function.benches()[bench_name]
    cell = bench.cells[0]
    freq = function.rated_mhz(cell, corner)
    netlists = {c: need(PEX_DIR / f"{c}.pex.spice", "pex") for c in bench.cells}
    run_dir = BUILD / "sim" / "function" / f"{bench_name}_{corner}"
    start = time.monotonic()
    spice_bits, model_bits, mismatches, swing = function.compare(bench, corner, netlists, run_dir, freq)
    if (run_dir / "samples.txt").is_file():      # the waveform the post-layout report plots
        provenance.record(run_dir / "samples.txt", simulated_inputs(bench.cells, ".v"))
    return {"bench": bench_name, "corner": corner, "mhz": freq, "cycles": len(spice_bits),
            "mismatched_cycles": mismatches, "swing": round(swing, 3),
            "spice": ["".join(map(str, r)) for r in spice_bits],
            "model": ["".join("x" if v < 0 else str(v) for v in r) for r in model_bits],
            "seconds": round(time.monotonic() - start, 1)}


def _dc_one(job: tuple[str, str]) -> dict:
    from resize_tspc.sim import function
    cell, corner = job
    start = time.monotonic()
    result = function.compare_dc(cell, corner, need(PEX_DIR / f"{cell}.pex.spice", "pex"),
                                 BUILD / "sim" / "function" / f"dc_{cell}_{corner}")
    return {"cell": cell, "corner": corner, **result, "seconds": round(time.monotonic() - start, 1)}


def stage_sim(names: list[str] | None = None, selected: list[str] | None = None) -> dict:
    """Post-layout function: every TSPC bench against its Verilog model at each corner (default
    every row of the corner table: a cell that stops dividing at the fast corner is a figure not
    met), and the DC bench of every cell with no clock. With `selected`, only those cells'
    benches run; the others keep their last results."""
    from resize_tspc.sim import function
    names = list(names or corners.names())
    cells = cell_names(selected)
    for k in names:
        corners.get(k)                  # an unknown corner is one error line before any run
    benches = function.function_benches(cells)
    for c in cells:
        if function.spec(c).clocked:
            for k in names:
                function.rated_mhz(c, k)     # and so is a cell not rated there
    dc_cells = [n for n in cells if not function.spec(n).clocked]
    simulated = sorted({c for b in benches for c in function.benches()[b].cells} | set(dc_cells))
    for c in simulated:
        need(PEX_DIR / f"{c}.pex.spice", "pex")          # one line before any run
    jobs_list = [(b, c) for b in benches for c in names]
    results = {}
    with procs.process_pool(sim_jobs()) as pool:
        for res in pool.map(_function_one, jobs_list):
            verdict = "match" if not res["mismatched_cycles"] else f"MISMATCH at cycles {res['mismatched_cycles']}"
            print(f"[sim] {res['bench']} {res['corner']} {res['mhz']} MHz: {verdict} ({res['seconds']} s)", flush=True)
            results[f"{res['bench']}_{res['corner']}"] = res
        for res in pool.map(_dc_one, [(n, c) for n in dc_cells for c in names]):
            verdict = "match" if not res["mismatched_states"] else f"WRONG in states {res['mismatched_states']}"
            print(f"[sim] dc {res['cell']} {res['corner']}: {verdict}, supply up to {res['supply_na_max']:.3g} nA "
                  f"({res['seconds']} s)", flush=True)
            results[f"dc_{res['cell']}_{res['corner']}"] = res
    path = BUILD / "sim" / "function.json"
    ran = results
    kept = bool(selected and path.exists())
    if kept:                           # keep the other cells' results from their last run
        results = {**json.loads(path.read_text()), **results}
    files.write_json(path, results, made_from=simulated_inputs(simulated, ".v"), merge=kept)
    bad = [k for k, r in ran.items() if r.get("mismatched_cycles") or r.get("mismatched_states")]
    if bad:
        raise Finding(f"post-layout function differs from the Verilog model: {', '.join(bad)}")
    return results


def _measure_one(job: tuple[str, str, bool]) -> dict:
    from resize_tspc.sim import measure
    cell, corner, setup_hold = job
    netlist_path = need(PEX_DIR / f"{cell}.pex.spice", "pex")
    run_dir = BUILD / "sim" / "measure" / f"{cell}_{corner}"
    hook = measure.hookup(cell)
    row = corners.get(corner)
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
            w = measure.simulate(cell, netlist_path, corner, mode, row.delay_mhz, run_dir,
                                 slew=slew, cload=cload)
            key = f"slew{slew * 1e12:.0f}ps_load{'inv1' if cload == 0 else f'inv1+{cload * 1e15:.0f}fF'}"
            result["delays"][key] = measure.delays(w)
    timed("delay")
    power_mode = "toggle" if hook.toggle else "data"
    w = measure.simulate(cell, netlist_path, corner, power_mode, row.energy_mhz, run_dir)
    result.update(energy_fj=measure.energy_per_cycle(w), energy_mhz=row.energy_mhz,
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
    if row.holding:         # every clocked cell, at the slow, hot corner: the dynamic nodes leak fastest
        result["min_hold_mhz"] = measure.min_hold_mhz(cell, netlist_path, corner, run_dir)
        timed("min_hold")
    first = result["delays"][measure.HEADLINE_DELAY]
    edges = (first["rise"], first["fall"])               # NaN for an edge that was never seen
    result["tcq_worst_ps"] = None if any(math.isnan(e) for e in edges) else round(max(edges), 2)
    result["area_um2"] = reference_area() if cell == REFERENCE else cell_area(cell)
    if row.magic:         # second opinion: the same delay bench on Magic's RC extraction
        from resize_tspc.signoff import pex
        gds = need(PEX_DIR / "ref" / f"{REFERENCE}.gds" if cell == REFERENCE else GDS_DIR / f"{cell}.gds",
                   "pex" if cell == REFERENCE else "cells")
        magic = pex.extract_magic(cell, gds, PEX_DIR / "magic" / f"{cell}.magic.spice")
        w = measure.simulate(cell, magic, corner, mode, row.delay_mhz, run_dir / "magic")
        result["magic_delays"] = measure.delays(w)
        timed("magic")
    result["seconds"] = round(time.monotonic() - start, 1)
    return result


def stage_measure(names: list[str] | None = None, setup_hold: bool = True) -> dict:
    """Post-layout metrics of every TSPC cell and of the kit's dfrbp_1, same benches, at each
    corner (default every row of the corner table). Without setup_hold the D setup/hold
    bisections (over half of the stage's time, read by the post-layout report only) are left out."""
    from resize_tspc.sim import measure
    names = list(names or corners.names())
    for k in names:
        corners.get(k)                 # an unknown corner is one error line before any run
    for c in measure.measured_cells():
        need(PEX_DIR / f"{c}.pex.spice", "pex")          # one line before any run
    jobs_list = [(c, k, setup_hold) for c in measure.measured_cells() for k in names]
    results = {}
    with procs.process_pool(sim_jobs()) as pool:
        for res in pool.map(_measure_one, jobs_list):
            print(f"[measure] {res['cell']} {res['corner']}: fmax {res['fmax_mhz']} MHz, "
                  f"{res['energy_fj']:.1f} fJ/cycle, CLK {res['clk_cap_ff']:.2f} fF ({res['seconds']} s)", flush=True)
            results[f"{res['cell']}_{res['corner']}"] = res
    cells = measure.measured_cells()
    gds = [PEX_DIR / "ref" / f"{REFERENCE}.gds" if c == REFERENCE else GDS_DIR / f"{c}.gds" for c in cells]
    files.write_json(BUILD / "sim" / "measure.json", results, made_from=simulated_inputs(cells) + gds)
    return results
