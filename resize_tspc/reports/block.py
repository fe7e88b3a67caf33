"""reports/block.md and reports/block.png: the routed block's figures and picture."""
from __future__ import annotations

from pathlib import Path

from resize_tspc.common import files, library, paths, tech
from resize_tspc.kinds import spec as cellspec

PLACED_BY_FLOW = ("fill", "tap")    # kinds the flow inserts; every other cell is logic


def write_png(gds: Path, out: Path, width_px: int = 1400) -> Path:
    """The merged block with the kit's layer colours (KLayout LayoutView, no GUI)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(tech.kit_path(*tech.KLAYOUT_TECH, "sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    out.parent.mkdir(exist_ok=True)
    view.save_image(str(out), width_px, int(width_px * box.height() / box.width()))
    return out


def _untimed_note(cells: dict[str, int], timing: dict[str, dict]) -> str:
    """Why a generated clock has no path from its master: the cells of the block that have no
    timing arcs in our Liberty at a corner where STA said so (their spec's [liberty.broken])."""
    warned = [c for c, t in timing.items() if any("missing paths from master clock" in w for w in t.get("warnings", []))]
    untimed = [(s, corner) for s in cellspec.every() if s.name in cells for corner in warned if corner in s.broken]
    if not untimed:
        return (f"A generated clock without a path from its master at {', '.join(warned)}: no cell of the block "
                "is without timing arcs there (cells/*/spec.toml [liberty.broken]); see the STA log.")
    which = "; ".join(f"`{s.name}` at {corner} ({s.broken[corner]})" for s, corner in untimed)
    outputs = sorted({s.output for s, _ in untimed if s.output})
    return (f"A generated clock without a path from its master is the output of a cell with no timing arcs in "
            f"our Liberty: {which}, so what it clocks is timed from its {'/'.join(outputs) or 'output'} on.")


def write(name: str, r: dict, gds: Path) -> Path:
    cells = r["cells"]
    kinds = {s.name: s.kind for s in cellspec.every()}
    logic = {c: n for c, n in cells.items() if kinds.get(c) not in PLACED_BY_FLOW}
    taps = ", ".join(f"{cells.get(c, 0)} {c}" for c in cellspec.of_kind("tap")) or "0 tap"
    fill = sum(n for c, n in cells.items() if kinds.get(c) == "fill")
    x0, y0, x1, y1 = r["die_um"]
    cx0, cy0, cx1, cy1 = r["core_um"]
    steps = r["steps_s"]
    lines = [f"# Block `{name}`: placed and routed by OpenROAD, signed off with the kit's decks", "",
             f"Source `blocks/{name}/` (structural Verilog, SDC), flow `blocks/flow.tcl` (plain OpenROAD Tcl), "
             "`lib/rtspc.lef`, `lib/rtspc_*.lib`. Regenerate: `make block`.", "",
             "| item | value |", "|---|---|",
             f"| cells | {sum(cells.values())} ({sum(logic.values())} logic of which {r.get('cts_cells', 0)} from CTS and {r.get('hold_buffers', 0)} hold buffers, "
             f"{taps}, {fill} fill) |",
             f"| die / core | {x1 - x0:.2f} x {y1 - y0:.2f} um / {cx1 - cx0:.2f} x {cy1 - cy0:.2f} um "
             f"({(cx1 - cx0) * (cy1 - cy0):.0f} um2) |",
             f"| cell area, utilisation | {r['cell_area_um2']:.0f} um2, {r['utilization_pct']:.0f}% of the core "
             "(OpenROAD report_design_area, fill excluded) |",
             f"| routed wire length | {r['wire_length_um']:.0f} um (Metal1-Metal4 signal routing) |",
             f"| detailed-route violations | {r['route_violations']} |",
             f"| kit DRC (run_drc.py --no_density) | {r['drc_errors']} errors {r['drc_by_rule'] or ''} |",
             f"| kit LVS (run_lvs.py, deep mode) | {r['lvs']} |",
             f"| LEF of the drawn cells equal to lib/rtspc.lef | {'yes' if r.get('lef_matches_lib') else 'no (block used the LEF of the drawn cells)'} |", ""]
    lines += ["## Cells used", "", "| cell | count |", "|---|---|"]
    lines += [f"| {c} | {n} |" for c, n in cells.items()]
    lines += ["", "## Timing (OpenSTA in OpenROAD, our Liberty, wire RC from the kit's tech LEF on placement estimates)", "",
              "| corner | Liberty | WNS setup (ns) | TNS (ns) | WNS hold (ns) | unconstrained endpoints | unclocked registers |",
              "|---|---|---|---|---|---|---|"]
    for corner, t in r["timing"].items():
        lines.append(f"| {corner} | {t.get('liberty', '')} | {t['wns_ns']:.3f} | {t['tns_ns']:.3f} | {t['whs_ns']:.3f} | {t['unconstrained_endpoints']} "
                     f"| {t['unclocked_registers']} |")
    warnings = sorted({w for t in r["timing"].values() for w in t.get("warnings", [])})
    if warnings:
        lines += ["", "OpenSTA warnings:", ""] + [f"- `{w}`" for w in warnings]
        if any("missing paths from master clock" in w for w in warnings):
            lines += ["", _untimed_note(cells, r["timing"])]
    for corner, t in r["timing"].items():
        if t["critical_path"]:
            lines += ["", f"Worst setup path at {corner}:", "", "```", t["critical_path"], "```"]
    times = ["# Block run time per step (s)", "", f"One run on {library.cores()} cores.", "", "| step | s |", "|---|---|"]
    times += [f"| openroad: {k} | {v:.1f} |" for k, v in steps.items()]
    times += [f"| {k} | {v:.1f} |" for k, v in r["step_s"].items()]
    files.write_text(files.times_dir() / "block.md", "\n".join(times) + "\n")
    lines += ["", f"Run time per step: {files.times_dir().relative_to(paths.ROOT)}/block.md (not committed: it "
              "changes from run to run).", "", "![routed block](block.png)", ""]
    reports = files.reports_dir()
    reports.mkdir(parents=True, exist_ok=True)
    write_png(gds, reports / "block.png")
    return files.write_text(reports / "block.md", "\n".join(lines))
