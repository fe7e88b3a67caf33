"""Short reports a designer reads: reports/cells.md and the abutment picture."""
from __future__ import annotations

from pathlib import Path

from resize_tspc.common import files, library, tech
from resize_tspc.common.paths import BUILD, GDS_DIR


def write_cells_report() -> Path:
    draw = files.read_result(GDS_DIR / "draw.json", "cells")
    drc = files.read_result(BUILD / "drc" / "results.json", "drc")
    lvs = files.read_result(BUILD / "lvs" / "results.json", "lvs")
    lines = ["# Cells: area, kit DRC and LVS", "",
             f"Row {tech.ROW.height} um high, site {tech.ROW.site_name} {tech.ROW.site_width} um "
             "(docs/row.md). Regenerate: `make cells drc lvs report`.", "",
             "| cell | sites | W x H (um) | area (um2) | devices | drawn by | DRC alone | DRC between taps | LVS |",
             "|---|---|---|---|---|---|---|---|---|"]
    times = ["# Run times of the last cells, drc and lvs stages (s)", "", "| cell | draw | LVS |", "|---|---|---|"]
    for name, d in sorted(draw["cells"].items()):
        alone = sum(drc["by_structure"].get(f"{name} alone", {}).values())
        taps = sum(drc["by_structure"].get(f"{name} between taps", {}).values())
        l = lvs.get(name, {})
        lines.append(f"| {name} | {d['sites']} | {d['width']:.2f} x {d['height']:.2f} | {d['width'] * d['height']:.2f} "
                     f"| {d['devices']} | {d['generator']} | {alone} | {taps} | {l.get('status', '-')} |")
        times.append(f"| {name} | {d['seconds']:.1f} | {l.get('seconds', '-')} |")
    array = sum(drc["array_errors_by_cell"].values())
    lines += ["", f"Abutment array (every cell beside every other, both orientations, rows sharing rails): "
              f"{array} DRC errors. Whole kit DRC run: {drc['errors']} errors.",
              "", "![abutment array](abutment.png)", ""]
    times += ["", f"Whole kit DRC run: {drc['seconds']} s; drawing the library: {draw.get('seconds', '-')} s.", ""]
    files.write_text(files.times_dir() / "cells.md", "\n".join(times))
    return files.write_text(files.reports_dir() / "cells.md", "\n".join(lines))


def write_abutment_png(rows: int = 4, width_um: float = 60.0) -> Path:
    """Picture of the start of the abutment array, with the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay
    gds = library.need(BUILD / "drc" / "RTSPC_CHECK.gds", "drc")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    view.load_layer_props(str(tech.kit_path(*tech.KLAYOUT_TECH, "sg13g2.lyp")))
    view.max_hier()
    top = layout.top_cell().dbbox()
    # the array is the last structure, at the top of the check layout
    view.zoom_box(db.DBox(-1, top.top - rows * tech.ROW.height - 0.5, width_um, top.top + 0.5))
    out = files.reports_dir() / "abutment.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 1600, int(1600 * (rows * tech.ROW.height + 1) / (width_um + 1)))
    return out
