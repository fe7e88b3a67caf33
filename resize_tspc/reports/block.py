"""reports/block.md and reports/block.png: the routed block's figures and picture."""
from __future__ import annotations

from pathlib import Path

from resize_tspc.common import files, library, paths, tech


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


def write(name: str, r: dict, gds: Path) -> Path:
    cells = r["cells"]
    logic = {c: n for c, n in cells.items() if c not in ("rtspc_tap", "rtspc_fill_1", "rtspc_fill_2")}
    x0, y0, x1, y1 = r["die_um"]
    cx0, cy0, cx1, cy1 = r["core_um"]
    steps = r["steps_s"]
    lines = [f"# Block `{name}`: placed and routed by OpenROAD, signed off with the kit's decks", "",
             f"Source `blocks/{name}/` (structural Verilog, SDC), flow `blocks/flow.tcl` (plain OpenROAD Tcl), "
             "`lib/rtspc.lef`, `lib/rtspc_*.lib`. Regenerate: `make block`.", "",
             "| item | value |", "|---|---|",
             f"| cells | {sum(cells.values())} ({sum(logic.values())} logic of which {r.get('cts_cells', 0)} from CTS and {r.get('hold_buffers', 0)} hold buffers, "
             f"{cells.get('rtspc_tap', 0)} rtspc_tap, {cells.get('rtspc_fill_1', 0) + cells.get('rtspc_fill_2', 0)} fill) |",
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
            lines += ["", "A generated clock without a path from its master is the divider chain's first bit: "
                      "`rtspc_div2s_1` has no timing arcs in our Liberty (dont_use; it does not divide after "
                      "extraction, reports/postlayout.md), so the chain is timed from its Q on."]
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
