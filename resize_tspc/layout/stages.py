"""Stage `cells`: every cell drawn, build/gds/<cell>.gds, build/gds/rtspc.gds, build/gds/draw.json."""
from __future__ import annotations

import json
import time

from resize_tspc.common import files, provenance, tech
from resize_tspc.common.library import cell_names, cell_sources, cores, jobs, schematic
from resize_tspc.common.paths import CELLS_DIR, GDS_DIR


def stage_cells(selected: list[str] | None = None) -> dict:
    from resize_tspc.layout import draw
    names = cell_names(selected)
    for name in names:          # every schematic must read before any layout is touched
        schematic(name)
    start = time.monotonic()
    drawn = draw.draw_library(names, CELLS_DIR, GDS_DIR, jobs=cores(), library=cell_names())
    for name in drawn:
        provenance.record(GDS_DIR / f"{name}.gds", cell_sources(name, spec=draw.SPEC_KEYS))
    every_gds = [GDS_DIR / f"{n}.gds" for n in cell_names()]
    provenance.record(GDS_DIR / f"{draw.LIBRARY}.gds", every_gds)
    summary = {"seconds": round(time.monotonic() - start, 1), "cells": {
        n: {"width": round(d.width, 3), "height": tech.ROW.height, "sites": round(d.width / tech.ROW.site_width),
            "devices": len(schematic(n).devices), "generator": d.method, "seconds": round(d.seconds, 1)}
        for n, d in drawn.items()}}
    old = GDS_DIR / "draw.json"
    if selected and old.exists():     # keep the other cells' figures from their last drawing
        kept = json.loads(old.read_text())["cells"]
        summary["cells"] = {**kept, **summary["cells"]}
    files.write_json(old, summary, made_from=[GDS_DIR / f"{n}.gds" for n in drawn], merge=bool(selected))
    return summary
