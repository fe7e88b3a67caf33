"""reports/sizing.md from the sizing loop's results (build/sizing/<cell>/<run>/result.json).

Every figure is read from those files, written by the runs themselves; nothing is typed in.
"""
from __future__ import annotations

import functools
import math
import os
from pathlib import Path

from resize_tspc.common import corners, files, library, paths, tech
from resize_tspc.kinds import spec as cellspec


def standing_in(part: str) -> list[str]:
    """The cells that stand in a part of this report (their spec's sizing.report: divide-by-two,
    small-latch, fast-divider, split-output), in name order."""
    if part not in cellspec.SIZING_PARTS:
        raise ValueError(f"'{part}' is not a part of the sizing report (have: {', '.join(cellspec.SIZING_PARTS)})")
    return [s.name for s in cellspec.every() if part in s.sizing]


def load_runs() -> list[dict]:
    runs = []
    for path in sorted((paths.BUILD / "sizing").glob("*/*/result.json")):
        data = files.read_result(path, "size")
        data["path"] = str(path.relative_to(paths.ROOT))
        runs.append(data)
    return runs


def _f(x, fmt="{:.0f}"):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return fmt.format(x)


def reference_area() -> float | None:
    """Area of the kit's dfrbp_1 from its prBoundary (the GDS the pex stage wrote from the kit)."""
    gds = paths.PEX_DIR / "ref" / f"{library.REFERENCE}.gds"
    if not gds.is_file():
        return None
    library.need(gds, "pex")
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*tech.LAYERS["prBoundary"])
    box = ly.top_cell().dbbox_per_layer(li) if li is not None else ly.top_cell().dbbox()
    return round(box.width() * box.height(), 2)


def _unfolded(run: dict) -> bool:
    """A run whose widths all fit one finger (no folded devices)."""
    return run["goal"]["max_w"] <= tech.ROW.finger_w_max + 1e-9


def _run_name(run: dict) -> str:
    return Path(run["path"]).parent.name


def _d_load(cell: str, widths) -> str:
    from resize_tspc.sizing import elmore
    c = library.schematic(cell)
    if widths is None or "D" not in c.pins:
        return "-"
    return f"{elmore.pin_gate_load_f(c, widths, 'D') * 1e15:.2f}"


def _in_schematic(run: dict) -> str:
    """Are the best confirmed widths the ones in the cell's schematic now (written and kept)?"""
    from resize_tspc.common import netlist
    best = _best(run)
    if best is None:
        return "no (none confirmed)"
    now = [m.w for m in library.schematic(run["goal"]["cell"]).devices]
    if now == [round(w, 2) for w in best["widths"]]:
        return "yes, in the schematic"
    return "written, then reverted on review" if run["written"] else "no"


def _best(run: dict) -> dict | None:
    return next((c for c in run["candidates"] if c["label"] == run["best"]), None)


def _capital(text: str) -> str:
    return text[:1].upper() + text[1:]


def _top_text(run: dict, rnd: str, t: dict) -> str:
    """One screen's top choice against the best candidate it proposed, on the goal's figure."""
    where = "screen" if rnd == "1" else f"recalibrated screen of round {rnd}"
    skipped = f" ({', '.join(t['failed_above'])} ranked above it, not confirmed)" if t["failed_above"] else ""
    head = f"{where}: top choice {t['label']}{skipped}"
    if t["label"] == t["best"]:
        return f"{head} is the best it proposed"
    if t["gap_pct"] is None:
        return f"{head} misses the {t['on']}; {t['best']} meets it"
    figure = {"fmax": "lower max clock rate", "area": "more area", "energy": "more energy"}[t["on"]]
    return f"{head}: **{t['gap_pct']:.1f}%** {figure} than the best it proposed, {t['best']}"


def _miss(value, target, higher_is_better: bool) -> str:
    if value is None or target is None or (isinstance(value, float) and math.isnan(value)):
        return "not measured"
    ok = value >= target if higher_is_better else value <= target
    if ok:
        return "met"
    if higher_is_better:
        return f"missed: {100 * (1 - value / target):.0f}% short (needs {target / value:.2f}x)"
    return f"missed: {100 * (value / target - 1):.0f}% over"


def _sizing_corners() -> list[str]:
    """The corners every candidate is measured at (sizing = true), the faster first."""
    return corners.where("sizing")


def write_report(path: Path | None = None) -> Path:
    path = path or files.reports_dir() / "sizing.md"
    runs = load_runs()
    at = _sizing_corners()
    ref_area = reference_area()
    lines = ["# Sizing loop (Elmore screen, lclayout, kit DRC/LVS, klayout-pex, ngspice)", "",
             "Regenerate: `python3 -m resize_tspc size --cell CELL [--mode fastest|smallest|energy] "
             f"[--corner {'|'.join(at)}] [--target-mhz F] [--k 4]`, then `python3 -m resize_tspc sizing-report`. "
             "Every figure comes from `build/sizing/<cell>/<run>/result.json`, written by the run.", "",
             "The screen is the switch-level Elmore model of `resize_tspc/sizing/elmore.py` with the device data "
             "of `sim/devicefit.json` (made by `python3 -m resize_tspc.sizing.devicefit`). Unsized = "
             "the schematic as the library flow built and extracted it (`build/pex`) when the run started, "
             "measured on the same benches as the candidates and dfrbp_1; sized = the best candidate that was drawn, passed kit DRC "
             "and LVS, was extracted and measured.", ""]
    if not runs:
        lines += ["No sizing run found.", ""]
    # --------------------------------------------------------------- Table II --
    lines += ["## Unsized vs sized (like Table II of the first reference)", "",
              "| cell | run | " + " | ".join(("max clock rate " if i == 0 else "") + f"{k} (MHz) U / S"
                                             for i, k in enumerate(at)) + " | sum of widths (um) U / S | "
              "D input load, model (fF) U / S | CLK pin, measured (fF) U / S | area (um2) U / S | "
              "sized widths in the schematic |", "|---" * (7 + len(at)) + "|"]
    for run in runs:
        g, b, s = run["goal"], run["baseline"], _best(run)
        sz = s or {}
        lines.append(
            f"| {g['cell']} | {_run_name(run)} | "
            + "".join(f"{_f(b['fmax_mhz'].get(k))} / {_f(sz.get('fmax_mhz', {}).get(k))} | " for k in at) +
            f"{_f(b['sum_w'], '{:.2f}')} / {_f(sz.get('sum_w'), '{:.2f}')} | "
            f"{_d_load(g['cell'], b['widths'])} / {_d_load(g['cell'], sz.get('widths'))} | "
            f"{_f(b['clk_cap_ff'], '{:.2f}')} / {_f(sz.get('clk_cap_ff'), '{:.2f}')} | "
            f"{_f(b['area_um2'], '{:.2f}')} / {_f(sz.get('area_um2'), '{:.2f}')} | "
            f"{_in_schematic(run)} |")
    lines += ["", "Max clock rate: toggle bench (latch QN to D, dividers as they are; dff9_1, which has no "
              "toggle connection, on the data bench), load kit inv_1 + 2 fF, 20 ps clock edges, bisection "
              "(resize_tspc.sim.measure.fmax). D input load is the gate capacitance on D from the device data "
              "(dividers have no D). CLK pin: charge per rising edge over VDD at the energy frequency.", ""]
    # ------------------------------------------------------------ candidates --
    lines += ["## Elmore prediction vs ngspice, every candidate", ""]
    for run in runs:
        g = run["goal"]
        c0 = g["corner"]
        rho = run["rank_correlation"]
        lines += [f"### {g['cell']}, {g['mode']} at {c0}"
                  f"{', target ' + _f(g['target_mhz']) + ' MHz' if g['target_mhz'] else ''}, K = {g['k']} "
                  f"(`{_run_name(run)}`)", "",
                  f"Devices in order: {', '.join(run['devices'])}. Widths {g['min_w']:.2f} to {g['max_w']:.2f} um. "
                  f"Rank correlation (Spearman) of predicted vs measured max clock rate at {c0} over the "
                  f"confirmed candidates: **{_f(rho, '{:.2f}')}**"
                  + (" (fewer than 3 confirmed: not defined)" if rho is None else "") + ". "
                  + "".join(f"{_capital(_top_text(run, rnd, t))}. " for rnd, t in run["top_choice"].items()) +
                  f"Model calibration factor (measured / predicted, target modes only): {run['scale']:.2f}.", "",
                  f"| candidate | widths (um) | predicted fmax {c0} (MHz) | measured {' / '.join(at)} (MHz) | "
                  f"clk-to-out rise / fall (ps) | energy (fJ/cycle) predicted / measured | CLK pin (fF) | "
                  f"area (um2) | result |", "|---|---|---|---|---|---|---|---|---|"]
        b = run["baseline"]
        lines.append(f"| unsized | {' '.join(f'{w:.2f}' for w in b['widths'])} | {_f(b['predicted_mhz'])} | "
                     f"{' / '.join(_f(b['fmax_mhz'].get(k)) for k in at)} | "
                     f"{_f(b['delay_ps'].get('rise'), '{:.1f}')} / {_f(b['delay_ps'].get('fall'), '{:.1f}')} | "
                     f"- / {_f(b['energy_fj'], '{:.1f}')} | {_f(b['clk_cap_ff'], '{:.2f}')} | "
                     f"{_f(b['area_um2'], '{:.2f}')} | library build |")
        for c in run["candidates"]:
            res = ("**best**" if c["label"] == run["best"] else "confirmed") if c["ok"] else f"FAILED ({c['failed']})"
            fm = c.get("fmax_mhz", {})
            dl = c.get("delay_ps", {})
            lines.append(f"| {c['label']} (rank {c['rank']}) | {' '.join(f'{w:.2f}' for w in c['widths'])} | "
                         f"{_f(c['predicted_mhz'])} | {' / '.join(_f(fm.get(k)) for k in at)} | "
                         f"{_f(dl.get('rise'), '{:.1f}')} / {_f(dl.get('fall'), '{:.1f}')} | "
                         f"{_f(c['predicted_energy_fj'], '{:.1f}')} / {_f(c.get('energy_fj'), '{:.1f}')} | "
                         f"{_f(c.get('clk_cap_ff'), '{:.2f}')} | {_f(c.get('area_um2'), '{:.2f}')} | {res} |")
        lines.append("")
        slow = []
        for label, d in [("unsized", b)] + [(c["label"], c) for c in run["candidates"]]:
            tr = d.get("predicted_transitions_ps")
            if tr:
                name = max(tr, key=tr.get)
                slow.append(f"{label}: {name} ({tr[name]:.0f} ps)")
        if slow:
            lines += ["Slowest predicted state transition (what limits the clock in the model): "
                      + "; ".join(slow) + ".", ""]
    lines += _targets(runs, ref_area)
    lines += [f"Run times (screen, candidates, the whole loop, and the one-loop time limit): "
              f"{files.times_dir().relative_to(paths.ROOT)}/sizing.md, not committed (they change from run to run).", ""]
    files.write_text(files.times_dir() / "sizing.md", "\n".join(_run_times(runs)) + "\n")
    return files.write_text(path, "\n".join(lines) + "\n")


def _run_times(runs: list[dict]) -> list[str]:
    lines = ["# Sizing run times", ""]
    lines += [
              "| cell | run | cores | screen (s) | candidates, in parallel (s) | then unsized + dfrbp_1 (s) | whole loop (s) | "
              "per candidate: draw / DRC / LVS / pex / sim (s) |", "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        g, t = run["goal"], run["times_s"]
        per = "; ".join(f"{c['label']} " + " / ".join(_f(c['seconds'].get(k), '{:.0f}')
                                                     for k in ("draw", "drc", "lvs", "pex", "sim"))
                        for c in run["candidates"])
        lines.append(f"| {g['cell']} | {_run_name(run)} | {run['cores']} | {t.get('screen')} | "
                     f"{t.get('candidates')} | {t.get('rest', '-')} | {t.get('loop')} | {per} |")
    lines += ["", "Cores: the CPUs the run was allowed (taskset). The unsized cell and sg13g2_dfrbp_1 are "
              "measured on the same benches and the same pool, after the candidates, once per build (kept "
              "by a hash of their extracted netlist, the benches, the measuring code and the kit models; "
              "a run that found them kept spent no time on them; at the first sizing corner the figures of the "
              "measure stage's same benches, build/sim/measure.json, are taken when they are of today's "
              "inputs) (the target modes measure the "
              "unsized cell first: the screen's frequency is calibrated on it, so their screen time includes "
              "it). The machine was shared with other jobs, so the times are pessimistic.", ""]
    loop_s = target("sizing-loop-time")
    # one loop is one screen and its K >= 4 candidates: runs with later rounds are several loops
    one = [r for r in runs if r["cores"] <= 2 and r["goal"]["k"] >= 4 and r["goal"]["rounds"] == 1]
    lines += ["| target | measured | result | run |", "|---|---|---|---|"]
    for r in one:
        t = r["times_s"]["loop"]
        lines.append(f"| one loop (screen + K={r['goal']['k']}) <= {loop_s:g} s on 2 cores | {t:.0f} s | "
                     f"{_miss(t, loop_s, False)} | {r['goal']['cell']} {_run_name(r)} |")
    ok = [(r, c) for r in runs for c in r["candidates"] if c["ok"]]
    times = [c["seconds"] for _, c in ok]
    if times:
        def med(k):
            v = sorted(t.get(k, 0) for t in times)
            return v[len(v) // 2]
        lines += ["", f"Per confirmed candidate (median over {len(times)}): draw {med('draw'):.0f} s, "
                  f"kit DRC {med('drc'):.0f} s, LVS {med('lvs'):.0f} s, kpex {med('pex'):.0f} s, ngspice "
                  f"{med('sim'):.0f} s; K = 4 on 2 cores is two waves of these plus the unsized cell and "
                  "dfrbp_1 (one-minute load average at the end of each run: "
                  + ", ".join(f"{r['load_average']}" for r in runs if "load_average" in r)
                  + f" on {os.cpu_count()} cores)."]
    return lines + [""]



@functools.cache
def _limits() -> dict[str, float]:
    from resize_tspc.reports import figures
    return {r.id: r.limit for r in figures.load_rows(figures.ROOT / figures.SPEC)}


def target(row_id: str) -> float:
    """A limit of the library's targets (spec/targets.toml): the sizing runs are judged by the
    same numbers as the library's cells, never by a copy of them."""
    return _limits()[row_id]


def latch_targets() -> dict[str, float]:      # x sg13g2_dfrbp_1
    return {"area": target("latch-area-vs-dfrbp"), "delay": target("latch-clk-to-q-vs-dfrbp"),
            "energy": target("latch-energy-vs-dfrbp"), "clk": target("latch-clk-pin-vs-dfrbp")}


def _latch_ratios(r: dict, c: dict, ref_area: float | None) -> dict[str, float]:
    ref = r["reference"]
    return {"area": c["area_um2"] / ref_area if ref_area else math.inf,
            "delay": max(c["delay_ps"].values()) / max(ref["delay_ps"].values()),
            "energy": c["energy_fj"] / ref["energy_fj"],
            "clk": c["clk_cap_ff"] / ref["clk_cap_ff"]}


def _targets(runs: list[dict], ref_area: float | None) -> list[str]:
    out = ["## Sizing runs against the library's targets (limits from spec/targets.toml; measured after "
           "extraction, beside sg13g2_dfrbp_1 in the same run)", "",
           "| target | measured | result | run |", "|---|---|---|---|"]
    at = _sizing_corners()
    typ = at[0]
    # the divide-by-two rows of spec/targets.toml, one per sizing corner that has one
    div_limits = {k: _limits()[f"div2-fmax-{k}"] for k in at if f"div2-fmax-{k}" in _limits()}
    top_gap = target("sizing-top-choice")
    lt = latch_targets()

    def best_of(cell, mode=None):
        found = [(r, _best(r)) for r in runs if r["goal"]["cell"] == cell and (mode is None or r["goal"]["mode"] == mode)]
        found = [(r, c) for r, c in found if c]
        return found

    # divide-by-two: the fastest of the cells that stand in it (the 9T latch in its toggle
    # connection, the fast and the split-output divider)
    div = [(r, c) for cell in standing_in("divide-by-two") for r, c in best_of(cell)]
    if div:
        r, c = max(div, key=lambda rc: rc[1]["fmax_mhz"][typ])
        ref = r["reference"]["fmax_mhz"]
        for k, limit in div_limits.items():
            f = c["fmax_mhz"][k]
            out.append(f"| divide-by-two fmax {k} >= {limit:g} MHz (dfrbp_1 here {ref[k]:.0f}) | {f:.0f} MHz "
                       f"({f / ref[k]:.2f}x) | {_miss(f, limit, True)} | {r['goal']['cell']} {c['label']} |")
    else:
        out.append(f"| divide-by-two fmax {' / '.join(f'{k} >= {v:g}' for k, v in div_limits.items())} MHz "
                   f"| - | not run | - |")
    # the latch targets: runs whose devices fit one finger (a folded latch is the fast divider,
    # not the small latch), in any mode: the targets ask for one sizing, not for a mode
    latch = [(r, c) for cell in standing_in("small-latch") for r, c in best_of(cell) if _unfolded(r)]
    if latch:
        # one sizing must meet them together: the fastest that meets the most of them
        r, c = max(latch, key=lambda rc: (sum(_latch_ratios(*rc, ref_area)[k] <= lt[k]
                                              for k in lt), rc[1]["fmax_mhz"][typ]))
        ref = r["reference"]
        cell = r["goal"]["cell"]
        a_ratio = c["area_um2"] / ref_area if ref_area else None
        d_ratio = max(c["delay_ps"].values()) / max(ref["delay_ps"].values())
        e_ratio = c["energy_fj"] / ref["energy_fj"]
        k_ratio = c["clk_cap_ff"] / ref["clk_cap_ff"]
        out += [f"| sized 9T latch area <= {lt['area']:.2f}x | {c['area_um2']:.2f} um2 ({_f(a_ratio, '{:.2f}')}x) | "
                f"{_miss(a_ratio, lt['area'], False)} | {cell} {c['label']} |",
                f"| sized 9T latch clk-to-Q <= {lt['delay']:g}x (slower edge of each) | "
                f"{max(c['delay_ps'].values()):.1f} ps ({d_ratio:.2f}x) | {_miss(d_ratio, lt['delay'], False)} | "
                f"{cell} {c['label']} |",
                f"| sized 9T latch energy per cycle <= {lt['energy']:g}x | {c['energy_fj']:.1f} fJ ({e_ratio:.2f}x) | "
                f"{_miss(e_ratio, lt['energy'], False)} | {cell} {c['label']} |",
                f"| sized 9T latch CLK pin <= {lt['clk']:g}x | {c['clk_cap_ff']:.2f} fF ({k_ratio:.2f}x) | "
                f"{_miss(k_ratio, lt['clk'], False)} | {cell} {c['label']} |"]
    else:
        out.append("| sized 9T latch area / clk-to-Q / energy / CLK pin | - | not run | - |")
    slow = at[-1]           # the sizing corners run faster first: the last is the slowest
    small = [(r, c) for r in runs if r["goal"]["mode"] == "smallest" and r["goal"]["corner"] == slow
             and (r["goal"]["target_mhz"] or 0) >= 2000 for c in [_best(r)] if c]
    if small:
        r, c = min(small, key=lambda rc: rc[1]["area_um2"])
        f = c["fmax_mhz"][slow]
        out.append(f"| smallest mode meets 2000 MHz at {slow} with the least area | {f:.0f} MHz at {slow}, "
                   f"{c['area_um2']:.2f} um2 (unsized {_f(r['baseline']['area_um2'], '{:.2f}')}) | "
                   f"{_miss(f, 2000, True)} | {r['goal']['cell']} {c['label']} |")
    else:
        out.append(f"| smallest mode meets 2000 MHz at {slow} | - | not run | - |")
    for r in runs:
        if not r["top_choice"]:
            out.append(f"| screen's top choice within {top_gap:g}% of the best confirmed | nothing confirmed | not measured | "
                       f"{r['goal']['cell']} {_run_name(r)} |")
        for rnd, t in r["top_choice"].items():
            gap = t["gap_pct"]
            result = (f"missed: misses the {t['on']}, {t['best']} meets it" if gap is None else
                      "met" if gap <= top_gap else f"missed by {gap - top_gap:.1f} points")
            out.append(f"| screen's top choice within {top_gap:g}% of the best confirmed | {_top_text(r, rnd, t)} | "
                       f"{result} | {r['goal']['cell']} {_run_name(r)} |")
    out.append("")
    out += _why(runs, ref_area, [row for row in out if "| missed" in row])
    return out


def _why(runs: list[dict], ref_area: float | None, missed: list[str]) -> list[str]:
    """Causes of the misses and notes on the runs, each worded from the figures of these runs."""
    out = ["## Why targets are missed (from these runs)" if missed else
           "## Notes on the runs (every target above is met)", ""]
    ok = [(r, c) for r in runs for c in r["candidates"] if c["ok"]]
    ratios = sorted(c["fmax_mhz"][r["goal"]["corner"]] / c["predicted_mhz"] for r, c in ok
                    if r["scale"] == 1.0 and c["predicted_mhz"])
    if ratios:
        mid = ratios[len(ratios) // 2]
        lean = ("optimistic" if mid < 0.9 else "pessimistic" if mid > 1.1 else "right on the median")
        rhos = [r["rank_correlation"] for r in runs if r["rank_correlation"] is not None]
        out.append(f"- **Model accuracy.** Measured / predicted max clock rate over the {len(ratios)} "
                   f"confirmed candidates of the uncalibrated runs: {ratios[0]:.2f} to {ratios[-1]:.2f}, "
                   f"median {mid:.2f} (the model is {lean}). Rank correlation within a run: "
                   + (f"{min(rhos):.2f} to {max(rhos):.2f}" if rhos else "not defined") + ". The switch-level "
                   "model has no fight currents while a clocked stage switches and no charge sharing; the "
                   "candidates of one screen lie near one optimum, often closer together than that spread, "
                   "so their order among themselves is the weakest part.")
    beat = [r for r in runs if _best(r) and _best(r)["fmax_mhz"][r["goal"]["corner"]]
            > r["baseline"]["fmax_mhz"][r["goal"]["corner"]]]
    if runs:
        out.append(f"- **Against the library's widths.** In {len(beat)} of {len(runs)} runs the best confirmed "
                   "candidate has a higher max clock rate at the run's corner than the cell as it is "
                   "(in a target mode a slower, smaller one can be the better).")
    small_latch, fast_divider = standing_in("small-latch"), standing_in("fast-divider")
    div = [(r, _best(r)) for r in runs if r["goal"]["cell"] in small_latch and r["goal"]["mode"] == "fastest"]
    div = [(r, c) for r, c in div if c]
    if div:
        typ = _sizing_corners()[0]
        r, c = max(div, key=lambda rc: rc[1]["fmax_mhz"][typ])
        at_max = [n for n, w in zip(r["devices"], c["widths"]) if w >= r["goal"]["max_w"] - 1e-9]
        gain = c["fmax_mhz"][typ] / r["baseline"]["fmax_mhz"][typ]
        folded = [f"{n} {w:.2f}" for n, w in zip(r["devices"], c["widths"]) if w > tech.ROW.finger_w_max + 1e-9]
        out.append(f"- **Divider speed.** The fastest confirmed 9T latch in the toggle connection "
                   f"({_run_name(r)} {c['label']}) runs {gain:.2f}x the library latch's max clock rate at {typ}, "
                   f"on {c['area_um2']:.2f} um2 and {c['clk_cap_ff']:.2f} fF of CLK pin"
                   + (f", with {', '.join(folded)} um drawn as fingers of at most {tech.ROW.finger_w_max} um"
                      if folded else "")
                   + ". Its speed comes from wide devices, so it is a cell of its own"
                   + (f" ({', '.join(fast_divider)})" if fast_divider else "") + ", not the small latch. "
                   + (f"Devices at the stated maximum width: {', '.join(at_max)}." if at_max else
                      "No device is at the stated maximum width."))
    unfolded = [(r, c) for r, c in ok if _unfolded(r)]
    sites = sorted({round(c["width_um"] / tech.ROW.site_width) for _, c in unfolded if c.get("width_um")})
    if sites and ref_area:
        area_limit = target("latch-area-vs-dfrbp")
        need = area_limit * ref_area / (tech.ROW.height * tech.ROW.site_width)
        fits = [n for n in sites if n <= need]
        out.append(f"- **Area.** The confirmed latches without folded devices are {', '.join(map(str, sites))} "
                   f"sites wide; {area_limit:.2f}x of dfrbp_1 is {need:.1f} sites of {tech.ROW.site_width} um in the "
                   f"{tech.ROW.height} um row, so "
                   + (f"the {max(fits)}-site placements meet it and the wider ones do not."
                      if fits and len(fits) < len(sites) else "every one of them meets it." if fits else
                      "none meets it: the latch needs a denser placement (one column less), not other widths."))
    clk = [(r, c) for r, c in unfolded if r["goal"]["cell"] in small_latch]
    if clk:
        r, c = max(clk, key=lambda rc: rc[1]["clk_cap_ff"])
        _, lo_c = min(clk, key=lambda rc: rc[1]["clk_cap_ff"])
        ref = r["reference"]["clk_cap_ff"]
        div2 = [(q, _best(q)) for q in runs if q["goal"]["cell"] in fast_divider and _best(q)]
        heavy = max(div2, key=lambda qb: qb[1]["clk_cap_ff"]) if div2 else None
        out.append(f"- **CLK pin.** Widening the clocked devices for speed raises the CLK pin: the confirmed "
                   f"latches span {lo_c['clk_cap_ff']:.2f} to {c['clk_cap_ff']:.2f} fF against {ref:.2f} fF "
                   "for dfrbp_1. The screen takes a limit (`--max-clk-ff`) to trade speed for clock load. "
                   "The split-output divider, which would halve it, divides only with ratioed widths and "
                   "only at low clock rates (reports/postlayout.md)"
                   + (f"; the fast divider {heavy[0]['goal']['cell']} pays for its speed with "
                      f"{heavy[1]['clk_cap_ff'] / ref:.1f}x dfrbp_1's clock load." if heavy else "."))
    for r in runs:
        best = _best(r)
        if r["written"] and best and _in_schematic(r).startswith("written"):
            cell = library.schematic(r["goal"]["cell"])
            changed = [f"{m.name} {w:.2f} (now {m.w:.2f}) um" for m, w in zip(cell.devices, best["widths"])
                       if abs(w - m.w) > 1e-9]
            out.append(f"- **{r['goal']['cell']}: {_run_name(r)} written, then reverted on review.** Its best "
                       f"sizing had {', '.join(changed) or 'the same widths'}; the cell's schematic keeps its "
                       "own widths (see the README for the reason).")
    split = standing_in("split-output")
    divs = [(r, c) for r in runs if r["goal"]["cell"] in split for c in r["candidates"]]
    if divs:
        failed = [c for _, c in divs if not c["ok"]]
        out.append(f"- **Split-output divider.** {len(failed)} of {len(divs)} candidates failed "
                   f"({'; '.join(sorted({c['failed'].split(':')[0] for c in failed})) or 'none'}); "
                   "the switch-level model cannot see its known defect (each clocked pass device loses a "
                   "threshold), so the screen believes it divides.")
    out.append("")
    return out
