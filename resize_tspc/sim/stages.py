"""Stages `sim` and `measure`: the extracted cells against their Verilog models, and their
post-layout metrics beside the kit's dfrbp_1.

  sim     -> build/sim/function.json
  measure -> build/sim/measure.json
"""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import as_completed
from pathlib import Path

from resize_tspc.common import corners, files, procs, provenance
from resize_tspc.common.errors import Finding, StageError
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


# the benches of one cell at one corner, each a task of its own (a cell's benches then run side by
# side: sg13g2_dfrbp_1 alone took 150 s one bench after another, its fmax bisection 78 s of it);
# longest first, so that the pool ends together
MEASURE_PARTS = ("fmax", "setup_hold", "setup_hold_pushout", "min_hold", "leakage", "delay", "magic", "energy")


def _measure_parts(cell: str, corner: str, setup_hold: bool) -> list[tuple]:
    """The benches measured of one cell at one corner: (part, ...) tuples."""
    from resize_tspc.sim import measure
    hook = measure.hookup(cell)
    row = corners.get(corner)
    wanted = {"fmax": bool(hook.toggle), "setup_hold": bool(hook.data and setup_hold),
              "setup_hold_pushout": bool(hook.data and setup_hold), "min_hold": row.holding,
              "leakage": True, "delay": True, "magic": row.magic, "energy": True}
    parts = []
    for part in MEASURE_PARTS:
        if part == "delay":
            parts += [("delay", slew, cload) for slew in measure.SLEWS for cload in measure.LOADS]
        elif wanted[part]:
            parts.append((part,))
    return parts


def _measure_part(job: tuple[str, str, tuple]) -> tuple[str, str, tuple, dict, float]:
    """One bench of one cell at one corner, in its own run folder: (cell, corner, part, the
    result entries it gives, seconds)."""
    from resize_tspc.sim import measure
    cell, corner, part = job
    netlist_path = need(PEX_DIR / f"{cell}.pex.spice", "pex")
    run_dir = BUILD / "sim" / "measure" / f"{cell}_{corner}" / "_".join(
        [part[0]] + [f"{x * 1e12:.0f}ps" if k == 1 else f"{x * 1e15:.0f}fF" for k, x in enumerate(part[1:], 1)])
    hook = measure.hookup(cell)
    row = corners.get(corner)
    mode = "data" if hook.data else "toggle"
    start = time.monotonic()
    kind = part[0]
    if kind == "delay":
        slew, cload = part[1:]
        w = measure.simulate(cell, netlist_path, corner, mode, row.delay_mhz, run_dir, slew=slew, cload=cload)
        key = f"slew{slew * 1e12:.0f}ps_load{'inv1' if cload == 0 else f'inv1+{cload * 1e15:.0f}fF'}"
        out = {"delays": {key: measure.delays(w)}}
    elif kind == "energy":
        power_mode = "toggle" if hook.toggle else "data"
        w = measure.simulate(cell, netlist_path, corner, power_mode, row.energy_mhz, run_dir)
        out = dict(energy_fj=measure.energy_per_cycle(w), energy_mhz=row.energy_mhz,
                   energy_bench=power_mode, clk_cap_ff=measure.clock_pin_cap(w))
    elif kind == "leakage":
        out = {"leakage_nw": measure.leakage_nw(cell, netlist_path, corner, run_dir)}
    elif kind == "setup_hold":
        out = {"setup_hold_ps": measure.setup_hold_ps(cell, netlist_path, corner, run_dir)}
    elif kind == "setup_hold_pushout":
        out = {"setup_hold_pushout_ps": measure.setup_hold_pushout_ps(cell, netlist_path, corner, run_dir)}
    elif kind == "fmax":
        out = {"fmax_mhz": measure.fmax(cell, netlist_path, corner, run_dir)}
    elif kind == "min_hold":         # every clocked cell, at the slow, hot corner: the dynamic nodes leak fastest
        out = {"min_hold_mhz": measure.min_hold_mhz(cell, netlist_path, corner, run_dir)}
    elif kind == "magic":            # second opinion: the same delay bench on Magic's RC extraction
        from resize_tspc.signoff import pex
        gds = need(PEX_DIR / "ref" / f"{REFERENCE}.gds" if cell == REFERENCE else GDS_DIR / f"{cell}.gds",
                   "pex" if cell == REFERENCE else "cells")
        magic = pex.extract_magic(cell, gds, PEX_DIR / "magic" / f"{cell}.magic.spice")
        w = measure.simulate(cell, magic, corner, mode, row.delay_mhz, run_dir)
        out = {"magic_delays": measure.delays(w)}
    else:
        raise ValueError(f"unknown measure part {part}")
    return cell, corner, part, out, time.monotonic() - start


def _measure_result(cell: str, corner: str, parts: list[tuple], done: dict[tuple, tuple[dict, float]]) -> dict:
    """One cell's entry of measure.json from its benches' results, in the order of the benches."""
    from resize_tspc.sim import measure
    hook = measure.hookup(cell)
    result: dict = {"cell": cell, "corner": corner, "delay_bench": "data" if hook.data else "toggle",
                    "delays": {}, "bench_seconds": {}}
    result["setup_hold_ps"] = result["setup_hold_pushout_ps"] = None
    result["fmax_mhz"] = result["min_hold_mhz"] = None
    for part in parts:
        out, seconds = done[part]
        result["delays"].update(out.get("delays", {}))
        result.update({k: v for k, v in out.items() if k != "delays"})
        result["bench_seconds"][part[0]] = round(result["bench_seconds"].get(part[0], 0.0) + seconds, 1)
    first = result["delays"][measure.HEADLINE_DELAY]
    edges = (first["rise"], first["fall"])               # NaN for an edge that was never seen
    result["tcq_worst_ps"] = None if any(math.isnan(e) for e in edges) else round(max(edges), 2)
    result["area_um2"] = reference_area() if cell == REFERENCE else cell_area(cell)
    # the benches' own seconds, added: what the cell costs on one core
    result["seconds"] = round(sum(s for _, s in done.values()), 1)
    return result


def stage_measure(names: list[str] | None = None, setup_hold: bool = True, selected: list[str] | None = None) -> dict:
    """Post-layout metrics of every TSPC cell and of the kit's dfrbp_1, same benches, at each
    corner (default every row of the corner table). Without setup_hold the D setup/hold
    bisections (over half of the stage's time, read by the post-layout report only) are left out.
    With `selected`, only those cells are measured; the others keep their last results."""
    from resize_tspc.sim import measure
    names = list(names or corners.names())
    for k in names:
        corners.get(k)                 # an unknown corner is one error line before any run
    every = measure.measured_cells()
    unknown = sorted(set(selected or []) - set(every))
    if unknown:
        raise StageError(f"no metrics bench: {', '.join(unknown)} (measured: {', '.join(every)})")
    cells = [c for c in every if not selected or c in selected]
    for c in cells:
        need(PEX_DIR / f"{c}.pex.spice", "pex")          # one line before any run
    parts = {(c, k): _measure_parts(c, k, setup_hold) for c in cells for k in names}
    order = sorted(((c, k, p) for (c, k), ps in parts.items() for p in ps),
                   key=lambda job: MEASURE_PARTS.index(job[2][0]))
    done: dict[tuple[str, str], dict] = {ck: {} for ck in parts}
    results = {}
    with procs.process_pool(sim_jobs()) as pool:
        futures = [pool.submit(_measure_part, job) for job in order]
        for future in as_completed(futures):
            cell, corner, part, out, seconds = future.result()
            done[(cell, corner)][part] = (out, seconds)
            if len(done[(cell, corner)]) < len(parts[(cell, corner)]):
                continue
            res = _measure_result(cell, corner, parts[(cell, corner)], done[(cell, corner)])
            print(f"[measure] {cell} {corner}: fmax {res['fmax_mhz']} MHz, {res['energy_fj']:.1f} fJ/cycle, "
                  f"CLK {res['clk_cap_ff']:.2f} fF ({res['seconds']} s of benches)", flush=True)
            results[f"{cell}_{corner}"] = res
    results = {f"{c}_{k}": results[f"{c}_{k}"] for c, k in parts}      # the order of cells and corners
    path = BUILD / "sim" / "measure.json"
    kept = bool(selected and path.exists())
    if kept:                           # keep the other cells' results from their last run
        results = {**json.loads(path.read_text()), **results}
    gds = [PEX_DIR / "ref" / f"{REFERENCE}.gds" if c == REFERENCE else GDS_DIR / f"{c}.gds" for c in cells]
    files.write_json(path, results, made_from=simulated_inputs(cells) + gds, merge=kept)
    return results
