"""Check layouts: every cell alone, the abutment array, tapless cells between taps.

All go into one layout, far enough apart not to interact, so that one run of
the kit DRC checks them all; each placement keeps a label and a box so that
errors can be charged to the structure they fall in.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from resize_tspc.common import tech
from resize_tspc.kinds import spec as cellspec

ARRAY_ROW = "in abutment array"   # label of cell A's row of the abutment array: "<A> in abutment array"
GAP = 10.0   # um between structures: beyond every interaction distance of the FEOL/BEOL rules
H = tech.ROW.height


@dataclass
class Structure:
    label: str
    box: db.DBox


def _width(cell: db.Cell) -> float:
    boundary = cell.layout().find_layer(*tech.LAYERS["prBoundary"])
    return cell.dbbox_per_layer(boundary).width()


def _place_row(top: db.Cell, cells: list[tuple[db.Cell, bool]], x0: float, y0: float, flip_row: bool) -> float:
    """Abut cells left to right from (x0, y0); mirrored cells (MY) and flipped rows (MX)."""
    x = x0
    for cell, mirror in cells:
        w = _width(cell)
        # trans: mirror about y (MY) = rotate 180 + mirror x; compose to keep the cell in [x, x+w]
        if flip_row and mirror:
            t = db.DCplxTrans(1, 180, False, x + w, y0 + H)
        elif flip_row:
            t = db.DCplxTrans(1, 0, True, x, y0 + H)
        elif mirror:
            t = db.DCplxTrans(1, 180, True, x + w, y0)
        else:
            t = db.DCplxTrans(1, 0, False, x, y0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        x += w
    return x


def build_check_layout(library_gds: Path, out_gds: Path, topname: str = "RTSPC_CHECK",
                       tap_cell: str | None = None) -> list[Structure]:
    """The check layout; the rows are closed by the library's cell of kind tap."""
    tap_cell = tap_cell or cellspec.one_of_kind("tap")
    layout = db.Layout()
    layout.read(str(library_gds))
    cells = {c.name: c for c in layout.top_cells()}
    if tap_cell not in cells:
        raise ValueError(f"{library_gds}: no {tap_cell} cell to close the rows")
    top = layout.create_cell(topname)
    names = sorted(cells)
    tap = (cells[tap_cell], False)
    structures: list[Structure] = []
    y = 0.0
    # 1. each cell alone, and each between two tap cells (the tap policy's unit)
    x = 0.0
    for name in names:
        w = _width(cells[name])
        _place_row(top, [(cells[name], False)], x, y, False)
        structures.append(Structure(f"{name} alone", db.DBox(x, y, x + w, y + H)))
        x += w + GAP
    y += H + GAP
    x = 0.0
    for name in names:
        end = _place_row(top, [tap, (cells[name], False), tap], x, y, False)
        structures.append(Structure(f"{name} between taps", db.DBox(x, y, end, y + H)))
        x = end + GAP
    y += H + GAP
    # 2. abutment array: row per cell A: taps at the ends; A beside every B in
    #    both orientations; rows stacked in pairs that share a rail (odd rows flipped);
    #    each row is a structure of its own, so an error is charged to the cell A of its row
    for k, a in enumerate(names):
        row = [tap]
        for b in names:
            row += [(cells[b], False), (cells[a], True), (cells[b], True), (cells[a], False)]
        row.append(tap)
        end = _place_row(top, row, 0.0, y, k % 2 == 1)
        structures.append(Structure(f"{a} {ARRAY_ROW}", db.DBox(0, y, end, y + H)))
        y += H
    layout.write(str(out_gds), _only_tree(layout, top))
    return structures


def _only_tree(layout: db.Layout, top: db.Cell) -> db.SaveLayoutOptions:
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    return options


def charge_errors(items, structures: list[Structure], top: str) -> dict[str, dict[str, int]]:
    """Errors per structure and rule, from the DRC report's items (signoff.checks.DrcItem: rule,
    cell, points in um): an item found inside a library cell is that cell's own fault; one in
    the top cell `top` counts against the structure its first point lies in."""
    result: dict[str, dict[str, int]] = {s.label: {} for s in structures}
    result["outside"] = {}
    for item in items:
        if item.cell != top:        # found inside a library cell: a fault of the cell itself
            label = f"{item.cell} alone"
            result.setdefault(label, {})
            result[label][item.rule] = result[label].get(item.rule, 0) + 1
            continue
        label = "outside"
        if item.points:
            p = db.DPoint(*item.points[0])
            for s in structures:
                if s.box.enlarged(0.5, 0.5).contains(p):
                    label = s.label
                    break
        result[label][item.rule] = result[label].get(item.rule, 0) + 1
    return result
