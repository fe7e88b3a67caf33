"""reports/montecarlo.md and a clk-to-Q histogram per cell, from one Monte Carlo run."""
from __future__ import annotations

import json
from pathlib import Path

from resize_tspc.common import corners, files, paths
from resize_tspc.common.paths import ROOT
from resize_tspc.kinds import spec as cellspec

SHOWN_SEEDS = 20          # failing seeds listed per cell and corner (all are in build/mc/results.json)


def _f(x, digits=1) -> str:
    return "-" if x is None else f"{x:.{digits}f}"


def _write(path: Path, text: str) -> None:
    files.write_text(path, text)


def histogram(groups: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(groups), figsize=(3.2 * len(groups), 3.0), squeeze=False)
    for ax, g in zip(axes[0], groups):      # one panel per corner: their spreads differ 2x
        values = g["tcq_fast_all_ps"]
        if values:
            ax.hist(values, bins=25, color="tab:blue" if g["corner"] == corners.typical().name else "tab:red")
        ax.set_title(f"{g['corner']} {g['mhz']:.0f} MHz, {len(values)} samples", fontsize=9)
        ax.set_xlabel("clk-to-Q, 50 ps clock edges (ps)", fontsize=8)
        ax.set_ylabel("samples", fontsize=8)
    fig.suptitle(f"{groups[0]['cell']}: {groups[0]['spread']} Monte Carlo", fontsize=10)
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(path)


NUMBERS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


def _plural(word: str, n: int) -> str:
    if n == 1:
        return word
    return word + ("es" if word.endswith(("ch", "sh", "s", "x")) else "s")


def _and(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_text(specs: list | None = None) -> str:
    """What each cell's counting bench is, from the specs' montecarlo hook-ups: 'latch A in
    toggle connection, dividers B and C, D with a 15-bit LFSR sequence on D, four E in a ripple
    chain'. A cell with a Monte Carlo bench appears here by its spec alone."""
    specs = [s for s in (cellspec.every() if specs is None else specs) if s.run("montecarlo")]
    parts = []
    toggle = [s for s in specs if s.run("montecarlo") == "toggle"]
    for kind in dict.fromkeys(s.kind for s in toggle):          # kinds in the order of their first cell
        names = [s.name for s in toggle if s.kind == kind]
        how = "" if kind == "divider" else " in toggle connection"    # a divider toggles as it is
        parts.append(f"{_plural(kind, len(names))} {_and(names)}{how}")
    data = [s.name for s in specs if s.run("montecarlo") == "data"]
    if data:
        parts.append(f"{_and(data)} with a 15-bit LFSR sequence on D")
    for s in specs:
        if s.run("montecarlo") == "chain":
            n = s.chain.length
            parts.append(f"{NUMBERS.get(n, str(n))} {s.name} in a ripple chain")
    return ", ".join(parts)


RECORD = "montecarlo.json"
RECORD_FIELDS = ("cell", "corner", "mhz", "worst_slew_ps", "samples", "passed", "failed", "errors", "not_passed")


def record_inputs(cell: str) -> dict[str, str]:
    """The files a group's verdict depends on: a later change to one makes the record stale."""
    from resize_tspc.reports import figures
    return figures.file_inputs(ROOT, [paths.CELLS_DIR / cell / f"{cell}.sp", paths.CELLS_DIR / cell / "spec.toml",
                                      paths.SIM_DIR / "montecarlo.sp", corners.TABLE])


def write_record(data: dict, report_dir: Path | None = None) -> Path:
    """montecarlo.json beside the report: each mismatch group's counts, its run seed and the
    hashes of its inputs, merged into the groups an earlier run recorded (a one-cell rerun
    keeps the others). The figures list reads the daily rows from it."""
    path = Path(report_dir or files.reports_dir()) / RECORD
    old = json.loads(path.read_text()).get("groups", {}) if path.exists() else {}
    meta = data["meta"]
    new = {key: {**{f: g[f] for f in RECORD_FIELDS}, "seed": meta["seed"], "spread": meta["spread"],
                 "inputs": record_inputs(g["cell"])}
           for key, g in data["groups"].items()}
    files.write_json(path, {"groups": dict(sorted({**old, **new}.items()))})
    return path


def write_report(data: dict, report_dir: Path | None = None) -> Path:
    out = Path(report_dir or files.reports_dir())
    out.mkdir(parents=True, exist_ok=True)
    meta, groups = data["meta"], data["groups"]
    section = "mos_<corner>_mismatch" if meta["spread"] == "mismatch" else "mos_<corner>_stat"
    lines = [
        "# Monte Carlo on the extracted cells",
        "",
        f"{meta['samples']} samples per cell and corner, run seed {meta['seed']}, kit section `{section}` of "
        "cornerMOSlv.lib (each device instance draws its own threshold, mobility, W and L; `stat`: global "
        "process spread). Extracted netlists (klayout-pex RC) from `build/pex`. Regenerate with "
        f"`python3 -m resize_tspc mc --samples {meta['samples']} --seed {meta['seed']}`"
        + (" --spread global`" if meta["spread"] != "mismatch" else "") + ".",
        "",
        f"Bench: the cell's counting bench ({bench_text()}) at the rated "
        "frequency of its spec, 2 fF on each output, 2 warm-up cycles, then the measured cycles with 50 ps "
        "clock edges, then as many with the rated worst slew (`worst_slew_ps` in the spec; 16 warm-up cycles for the chain, whose bit 3 is flushed only by rising edges of Q2). Pass: in every "
        "measured cycle each output makes exactly the edges the model asks for, inside the window from the "
        "start of that clock edge to the start of the next one, and sits within 10% of its rail just before "
        "the next edge; the chain must count through all 16 states in the run (8 cycles at each slew: only bit 0 sees the clock's slew). A sample whose ngspice dies "
        "or whose transient stops short is an error, never a pass.",
        "",
        "clk-to-Q: CLK 50% to output 50%, mean over the sample's output edges at 50 ps clock edges (for the "
        "chain: CLK to Q0); with the 50 ps transient step clk-to-Q is within 4 ps of a 10 ps step run (measured on the chain at tt; the ripple to Q3 within 12 ps). Timing slack (the margin): the rated period's window minus the latest output "
        "crossing of any measured cycle, both slews, worst sample; it says how much the output timing may "
        "still grow before an edge lands in the wrong cycle. It is not an fmax: the internal dynamic nodes "
        "can limit first (nominal fmax is in reports/postlayout.md). Swing margin: the worst sample's "
        "distance of an output level from the 10% band, in % of VDD.",
        "",
        "| cell | corner | MHz | worst slew ps | samples | pass | fail | error | nominal clk-to-Q ps "
        "| mean | sigma | min | max | max clk-to-Q, any slew | worst slack ps (% of period) | worst swing margin % |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for g in groups.values():
        t = g["tcq_fast_ps"]
        nom = g["nominal"] or {}
        period_ps = 1e6 / g["mhz"]
        slack = g["worst_slack_ps"]
        slack_txt = "-" if slack is None else f"{slack:.0f} ({100 * slack / period_ps:.0f}%)"
        swing = g["worst_swing_margin"]
        nominal = _f(nom.get("tcq_fast_ps")) + ("" if nom.get("status") == "pass" else f" ({nom.get('status', 'missing')})")
        lines.append(f"| {g['cell']} | {g['corner']} | {g['mhz']:.0f} | {g['worst_slew_ps']:.0f} | {g['samples']} "
                     f"| {g['passed']} | {g['failed']} | {g['errors']} | {nominal} | {_f(t['mean'])} "
                     f"| {_f(t['sigma'], 2)} | {_f(t['min'])} | {_f(t['max'])} | {_f(g['tcq_worst_slew_max_ps'])} "
                     f"| {slack_txt} | {_f(None if swing is None else 100 * swing)} |")
    lines.append("")
    bad = {k: g for k, g in groups.items() if g["bad_samples"] or (g["nominal"] or {}).get("status") != "pass"}
    if bad:
        lines += ["## Failing samples", "",
                  "Rerun one with its waveforms kept: `python3 -m resize_tspc mc --cell CELL --corner CORNER "
                  "--ngspice-seed SEED` (files in `build/mc/`).", ""]
        for key, g in bad.items():
            nom = g["nominal"] or {}
            if nom.get("status") != "pass":
                lines.append(f"- {key}: the nominal run (no mismatch) also {nom.get('status', 'is missing')}: "
                             f"{nom.get('reason', '')}")
            shown = g["bad_samples"][:SHOWN_SEEDS]
            if shown:
                more = len(g["bad_samples"]) - len(shown)
                lines.append(f"- {key}: {len(g['bad_samples'])} samples; seeds "
                             + ", ".join(f"{s['seed']} ({s['status']})" for s in shown)
                             + (f" and {more} more in build/mc/results.json" if more > 0 else ""))
                lines.append(f"  - first: {shown[0]['reason']}")
        lines.append("")
    speed = ["# Monte Carlo run time", "",
              f"{meta['samples_per_core_second']} samples per second per core (all runs, nominal included, over "
              f"the summed wall time of the batches); {meta.get('samples_per_cpu_second', '-')} samples per CPU-second of "
              f"ngspice ({_f(meta.get('cpu_seconds'), 0)} s CPU: the cost on idle cores); {meta['wall_seconds']:.0f} s wall on "
              + (f"the Dask cluster at {meta['scheduler']}" if meta["scheduler"] else f"{meta['jobs']} processes")
              + f". Transient step {meta['tstep_ps']:.0f} ps; many samples per ngspice process "
              "(`setseed`, `mc_source`, `tran`, `wrdata` per sample; `mc_source` re-reads the netlist, about 0.1 s). "
              "The machine was shared with other jobs: the wall-time figures are pessimistic.", ""]
    speed += ["| cell | corner | ngspice CPU s | per sample s |", "|---|---|---|---|"]
    for g in groups.values():
        speed.append(f"| {g['cell']} | {g['corner']} | {_f(g.get('cpu_seconds'), 0)} | {_f(g['cpu_seconds'] / (g['samples'] + 1) if g.get('cpu_seconds') else None, 2)} |")
    files.write_text(files.times_dir() / "montecarlo.md", "\n".join(speed) + "\n")
    lines += [f"Run time: {files.times_dir().relative_to(ROOT)}/montecarlo.md (not committed: it changes from run to run).", ""]
    cells = sorted({g["cell"] for g in groups.values()})
    for cell in cells:
        png = out / f"mc_{cell}.png"
        histogram([g for g in groups.values() if g["cell"] == cell], png)
        lines.append(f"![{cell}]({png.name})")
    lines.append("")
    path = out / "montecarlo.md"
    _write(path, "\n".join(lines))
    return path


def write_all(data: dict, report_dir: Path | None = None) -> None:
    """The report and plots of a Monte Carlo run; the daily record too for a mismatch run."""
    print(write_report(data, report_dir))
    if data["meta"]["spread"] == "mismatch":
        print(write_record(data, report_dir))
