"""Prove no cell of ours is a kit cell: XOR of Activ, GatPoly and Metal1.

Each of our cells is compared, origin to origin, with every cell of the kit's
sg13g2_stdcell GDS. A pair is 'equal' when all three layers XOR to nothing.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from resize_tspc.common import tech

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def _layer_regions(layout: db.Layout, cell: db.Cell) -> tuple[db.Region, ...]:
    regions = []
    for name in XOR_LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        regions.append(region.merged())
    return tuple(regions)


def equal_pairs(our_gds: Path, kit_gds: Path | None = None) -> list[tuple[str, str]]:
    """(our cell, kit cell) pairs whose Activ, GatPoly and Metal1 are identical."""
    kit_gds = kit_gds or tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    ours, kit = db.Layout(), db.Layout()
    ours.read(str(our_gds))
    kit.read(str(kit_gds))
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise ValueError(f"database units differ: {ours.dbu} vs {kit.dbu}")
    kit_cells = [(c.name, _layer_regions(kit, c)) for c in kit.each_cell() if not c.is_empty()]
    found = []
    for cell in ours.each_cell():
        mine = _layer_regions(ours, cell)
        if all(r.is_empty() for r in mine):
            continue  # nothing drawn on these layers: nothing a kit cell could equal
        for name, theirs in kit_cells:
            if all((a ^ b).is_empty() for a, b in zip(mine, theirs)):
                found.append((cell.name, name))
    return found
