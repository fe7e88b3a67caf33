"""reports/postlayout.md and its pictures, from this run's build/ results only."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, files, library, paths
from resize_tspc.common.library import REFERENCE
from resize_tspc.common.paths import BUILD, GDS_DIR, PEX_DIR
from resize_tspc.kinds import spec as cellspec


def _fmt(value, digits=1) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return f"{value:.{digits}f}"


def _ratio(value, ref) -> str:
    if value is None or ref in (None, 0) or any(isinstance(v, float) and math.isnan(v) for v in (value, ref)):
        return ""
    return f" ({value / ref:.2f}x)"


def _setup_hold(sh) -> str:
    return "-" if not sh else f"{sh['setup']:.0f} / {sh['hold']:.0f}"


def _hold(mhz) -> str:
    from resize_tspc.sim.measure import HOLD_FLOOR_MHZ
    if mhz is None:
        return "-"
    return f"static (holds at {HOLD_FLOOR_MHZ * 1e3:g} kHz)" if mhz <= HOLD_FLOOR_MHZ else f"{mhz * 1e3:.1f} kHz"


def _clock(mhz: float) -> str:
    return f"{mhz / 1000:g} GHz" if mhz >= 1000 else f"{mhz:g} MHz"


def _per_corner(names: list[str], column: str) -> str:
    """'500 MHz (tt) / 250 MHz (ss)': a bench clock of the corner table at each corner."""
    return " / ".join(f"{_clock(getattr(corners.get(k), column))} ({k})" for k in names)


def write_report() -> Path:
    function = files.read_result(BUILD / "sim" / "function.json", "sim")
    measured = files.read_result(BUILD / "sim" / "measure.json", "measure")
    pex = files.read_result(PEX_DIR / "results.json", "pex")
    draw = files.read_result(GDS_DIR / "draw.json", "cells")["cells"]
    areas = {n: d["width"] * d["height"] for n, d in draw.items()}
    areas[REFERENCE] = library.reference_area()
    lines = ["# Post-layout results (extracted with klayout-pex 2.5D RC, ngspice, kit models)", "",
             "Regenerate: `make pex sim` (or `python3 -m resize_tspc pex sim measure postlayout`). Every figure below comes from the run that "
             "wrote this file; nothing is typed in.", "", "## Function against the Verilog models", "",
             "| bench | corner | clock (MHz) | cycles | result | output swing / VDD (smallest output) |",
             "|---|---|---|---|---|---|"]
    dc = {k: r for k, r in function.items() if "mismatched_states" in r}
    for key, r in sorted(function.items()):
        if key in dc:
            continue
        verdict = "match" if not r["mismatched_cycles"] else f"**MISMATCH** at cycles {r['mismatched_cycles']}"
        lines.append(f"| {r['bench']} | {r['corner']} | {r['mhz']} | {r['cycles']} | {verdict} | {r['swing']:.2f} |")
    lines += ["", "## Cells with no clock: every input state (DC operating point)", "",
              "Each output against the Verilog model and within 10% of VDD of its rail; the current the supply "
              "gives in each state (fill and tap cells: the whole test).", "",
              "| cell | corner | states | result | output levels (V) | supply current (nA) |", "|---|---|---|---|---|---|"]
    order = corners.names()
    for key, r in sorted(dc.items(), key=lambda kv: (kv[1]["cell"], order.index(kv[1]["corner"]))):
        verdict = "match" if not r["mismatched_states"] else f"**WRONG** in states {r['mismatched_states']}"
        levels = "; ".join(" ".join(f"{p} {v:.3f}" for p, v in lv.items()) for lv in r["levels"] if lv) or "-"
        lines.append(f"| {r['cell']} | {r['corner']} | {', '.join(r['states'])} | {verdict} | {levels} | "
                     f"{', '.join(f'{i:.3g}' for i in r['supply_na'])} |")
    measured_at = sorted({r["corner"] for r in measured.values()}, key=order.index)
    for corner in measured_at:
        ref = measured.get(f"{REFERENCE}_{corner}")
        lines += ["", f"## Metrics at {corner} (ratios to {REFERENCE})", "",
                  "| cell | area (um2) | clk-to-out rise / fall (ps), 20 ps clock, inv_1 load | "
                  "same, 100 ps clock | same, inv_1 + 10 fF | setup / hold of D (ps), pass/fail | setup / hold of D (ps), "
                  "clk-to-out +10% | fmax (MHz) | energy (fJ/cycle) | "
                  "CLK pin (fF) | leakage (nW) | lowest clock holding state |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in [c for c in sorted({r["cell"] for r in measured.values()}) if c != REFERENCE] + [REFERENCE]:
            r = measured.get(f"{cell}_{corner}")
            if r is None:
                continue
            d = r["delays"]

            def pair(key):
                return f"{_fmt(d[key]['rise'])} / {_fmt(d[key]['fall'])}"
            ref_d = ref["delays"]["slew20ps_loadinv1"] if ref else None
            mean = np.nanmean([d["slew20ps_loadinv1"]["rise"], d["slew20ps_loadinv1"]["fall"]])
            ref_mean = np.nanmean([ref_d["rise"], ref_d["fall"]]) if ref_d else None
            lines.append(
                f"| {cell} | {areas[cell]:.2f}{_ratio(areas[cell], areas[REFERENCE])} "
                f"| {pair('slew20ps_loadinv1')}{_ratio(mean, ref_mean)} | {pair('slew100ps_loadinv1')} "
                f"| {pair('slew20ps_loadinv1+10fF')} | {_setup_hold(r.get('setup_hold_ps'))} | {_setup_hold(r.get('setup_hold_pushout_ps'))} "
                f"| {_fmt(r['fmax_mhz'], 0)}{_ratio(r['fmax_mhz'], ref['fmax_mhz'] if ref else None)} "
                f"| {_fmt(r['energy_fj'])}{_ratio(r['energy_fj'], ref['energy_fj'] if ref else None)} "
                f"| {_fmt(r['clk_cap_ff'], 2)}{_ratio(r['clk_cap_ff'], ref['clk_cap_ff'] if ref else None)} "
                f"| {_fmt(r['leakage_nw'], 2)} | {_hold(r['min_hold_mhz'])} |")
    lines += ["", "Benches: delay with D alternating every cycle (latches) or toggling (dividers) at "
              f"{_per_corner(measured_at, 'delay_mhz')}; 50%-to-50% from the CLK rising edge, mean over 10 cycles "
              "after 2 warm-up cycles. fmax: bisection on the toggle connection (latch QN to D, dfrbp_1 "
              "Q_N to D, dividers as they are), pass = one output edge per clock edge and full swing "
              "(10% of the rails) for 8 cycles, load inv_1 + 2 fF. Setup / hold: one D step bisected "
              "to 1 ps around the measured edge; the boundary where the new value stops being captured "
              "(pass/fail criterion, worst of D rising and falling). Setup / hold by clk-to-out push-out: the D-to-CLK "
              "offset at which clk-to-out grows by 10% over its value with D half a period from the edge (setup: D "
              "steps in before the edge; hold: D steps back after it; a glitch or lost capture counts as too slow), "
              "bisected to 1 ps, worst of D rising and falling. Energy: from the cell's supply only "
              f"(the load inverter has its own), toggle bench at {_per_corner(measured_at, 'energy_mhz')}; dff9_1 with D "
              "alternating. CLK pin: charge drawn on a rising edge / VDD. Leakage: clock stopped 20 ns, "
              "mean of CLK low and high. Lowest holding frequency: bisection on the toggle bench "
              f"({', '.join(corners.where('holding'))} only).",
              "", f"## Second opinion: Magic RC extraction ({', '.join(corners.where('magic'))}, 20 ps clock, "
              "inv_1 load)", "",
              "| cell | kpex rise / fall (ps) | Magic rise / fall (ps) | largest difference |", "|---|---|---|---|"]
    for key, r in sorted(measured.items()):
        if "magic_delays" not in r:
            continue
        k, m = r["delays"]["slew20ps_loadinv1"], r["magic_delays"]
        diff = max(abs(m[e] - k[e]) / k[e] for e in ("rise", "fall"))
        flag = " **over 10%**" if diff > 0.10 else ""
        lines.append(f"| {r['cell']} | {_fmt(k['rise'])} / {_fmt(k['fall'])} | {_fmt(m['rise'])} / {_fmt(m['fall'])} "
                     f"| {diff * 100:.1f}%{flag} |")
    counter = _counter()
    lines += ["", f"Run times of the steps: {files.times_dir().relative_to(paths.ROOT)}/postlayout.md "
              "(not committed: they change from run to run).", ""]
    if counter:
        lines += [f"![{counter.chain.length}-bit ripple counter](counter_{corners.typical().name}.png)", ""]
    lines += ["![delay vs load](delay_vs_load.png)", ""]
    files.write_text(files.times_dir() / "postlayout.md", "\n".join(_run_times(pex, function, measured)) + "\n")
    files.reports_dir().mkdir(parents=True, exist_ok=True)
    if counter:
        _plot_counter(counter)
    _plot_delay(measured)
    return files.write_text(files.reports_dir() / "postlayout.md", "\n".join(lines))


MEASURE_BENCHES = ("delay", "energy", "leakage", "setup_hold", "setup_hold_pushout", "fmax", "min_hold", "magic")


def _run_times(pex: dict, function: dict, measured: dict) -> list[str]:
    """Wall seconds of every step, as the run that wrote the results timed them."""
    lines = ["# Post-layout run times", "",
             "Wall seconds as this run measured them (parallel jobs share the machine's cores, so a "
             "loaded machine shows longer times).", "",
             "Extraction (klayout-pex 2.5D RC, pins and open-node check included):", "",
             "| cell | seconds |", "|---|---|"]
    lines += [f"| {cell} | {r['seconds']} |" for cell, r in sorted(pex.items())]
    lines += ["", "Function benches (ngspice on the extracted netlists plus Icarus):", "",
              "| bench | " + " | ".join(corners.names()) + " |", "|---|" + "---|" * len(corners.names())]
    for bench in sorted({r["bench"] for r in function.values() if "bench" in r}):
        cols = [str(function.get(f"{bench}_{c}", {}).get("seconds", "-")) for c in corners.names()]
        lines.append(f"| {bench} | {' | '.join(cols)} |")
    lines += ["", "DC benches (every input state of the cells with no clock):", "",
              "| cell | corner | seconds |", "|---|---|---|"]
    lines += [f"| {r['cell']} | {r['corner']} | {r['seconds']} |"
              for _, r in sorted(function.items()) if "mismatched_states" in r]
    lines += ["", "Metric benches per cell and corner (- where the bench does not apply; magic = Magic "
              f"extraction and its delay bench, {', '.join(corners.where('magic'))} only). The benches of "
              "one cell run side by side; total is the sum of their seconds:", "",
              "| cell | corner | " + " | ".join(MEASURE_BENCHES) + " | total |",
              "|---|---|" + "---|" * (len(MEASURE_BENCHES) + 1)]
    for key, r in sorted(measured.items()):
        times = r.get("bench_seconds", {})
        lines.append(f"| {r['cell']} | {r['corner']} | "
                     + " | ".join(str(times.get(b, "-")) for b in MEASURE_BENCHES) + f" | {r['seconds']} |")
    return lines


def _counter() -> cellspec.CellSpec | None:
    """The counter whose ripple chain the report plots: the first cell of kind counter with a
    chain bench in its spec, or None (then the report has no counter plot)."""
    return next((s for s in cellspec.every() if s.kind == "counter" and s.chain), None)


def _plot_counter(counter: cellspec.CellSpec) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    typ = corners.typical()
    bits = counter.chain.length
    data = BUILD / "sim" / "function" / f"{counter.bench_name('chain')}_{typ.name}" / "samples.txt"
    d = np.loadtxt(library.need(data, "sim"), ndmin=2)
    fig, axes = plt.subplots(bits, 1, sharex=True, figsize=(9, 1.25 * bits), squeeze=False)
    for k, ax in enumerate(axes[:, 0]):
        ax.plot(d[:, 0] * 1e9, d[:, 2 * k + 1], lw=1)
        ax.set_ylabel(f"Q{k} (V)")
    axes[-1, 0].set_xlabel("time (ns)")
    fig.suptitle(f"{bits}-bit ripple counter of extracted {counter.name}, {typ.name}, {typ.vdd:g} V, {typ.temp:g} C")
    fig.tight_layout()
    fig.savefig(files.reports_dir() / f"counter_{typ.name}.png", dpi=90)
    plt.close(fig)


def _plot_delay(measured: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    typ = corners.typical().name
    for key, r in sorted(measured.items()):
        if r["corner"] != typ:
            continue
        loads = [0, 10]
        means = [np.nanmean(list(r["delays"][k].values())) for k in ("slew20ps_loadinv1", "slew20ps_loadinv1+10fF")]
        ax.plot(loads, means, marker="o", label=r["cell"])
    ax.set_xlabel("extra load beside the kit inv_1 input (fF)")
    ax.set_ylabel("mean clk-to-out (ps)")
    ax.set_title(f"Delay vs load, {typ}, 20 ps clock edges")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(files.reports_dir() / "delay_vs_load.png", dpi=90)
    plt.close(fig)
