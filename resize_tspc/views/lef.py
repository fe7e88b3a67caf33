"""Stage `lef`: lib/rtspc.lef from the drawn layouts in build/gds.

Pins are not retyped: each pin label (Metal1.text) names a net, and the pin's
shapes are every Metal1 shape of that net, found by klayout.db connectivity
(Metal1 - Via1 - Metal2). All other Metal1 and all Metal2 become OBS.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from resize_tspc.common import files, netlist
from resize_tspc.common.tech import LAYERS, ROW
from resize_tspc.kinds import spec as cellspec

LEF_NAME = "rtspc.lef"
DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "clock": ("INPUT", "CLOCK"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


class LefError(RuntimeError):
    """A layout that cannot be turned into a LEF macro."""


def spec(cells_dir: Path, name: str) -> cellspec.CellSpec:
    return cellspec.get(name, cells_dir)


def _fmt(v_dbu: int, dbu: float) -> str:
    return f"{v_dbu * dbu:.3f}".rstrip("0").rstrip(".") if v_dbu else "0"


def _rects(region: db.Region) -> list[db.Box]:
    """Manhattan region as non-overlapping rectangles, in a stable order."""
    boxes = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            bb = part.bbox()
            if part.area() != bb.area():
                raise LefError(f"non-Manhattan shape {poly}")
            boxes.append(bb)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def net_shapes(gds: Path) -> tuple[float, db.Box, dict[str, db.Region], db.Region, db.Region]:
    """(dbu, prBoundary, Metal1 of each labelled net, all Metal1, all Metal2) of one cell."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    boundary = top.shapes(ly.layer(*LAYERS["prBoundary"])).each()
    boxes = [s.bbox() for s in boundary]
    if len(boxes) != 1:
        raise LefError(f"{top.name}: expected one prBoundary, found {len(boxes)}")
    # copied out polygon by polygon: a Region on the layout dies with it
    flat = {layer: db.Region(list(db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[layer]))).each()))
            for layer in ("Metal1", "Metal2")}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    m1 = l2n.make_layer(ly.layer(*LAYERS["Metal1"]), "Metal1")
    v1 = l2n.make_layer(ly.layer(*LAYERS["Via1"]), "Via1")
    m2 = l2n.make_layer(ly.layer(*LAYERS["Metal2"]), "Metal2")
    labels = l2n.make_text_layer(ly.layer(*LAYERS["Metal1.text"]), "labels")
    l2n.connect(m1)
    l2n.connect(m2)
    l2n.connect(m1, v1)
    l2n.connect(v1, m2)
    l2n.connect(m1, labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    pins: dict[str, db.Region] = {}
    for net in circuit.each_net():
        name = net.name
        if not name:
            continue
        if "," in name:
            raise LefError(f"{top.name}: labels {name} short together")
        pins[name] = db.Region([p for p in l2n.shapes_of_net(net, m1, True).each()])
    return ly.dbu, boxes[0], pins, flat["Metal1"], flat["Metal2"]


def macro(name: str, gds: Path, cells_dir: Path) -> list[str]:
    s = spec(cells_dir, name)
    cell = netlist.parse(cells_dir / name / f"{name}.sp")
    dbu, box, pins, m1, m2 = net_shapes(gds)
    f = lambda v: _fmt(v, dbu)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary does not start at the origin: {box}")
    cls = s.module.LEF_CLASS
    if isinstance(cls, dict):           # a tie cell: by the level its function gives the output
        cls = cls[s.function.split("=")[-1].strip()]
    out = [f"MACRO {name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {f(box.width())} BY {f(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {ROW.site_name} ;"]
    used = db.Region()
    for pin in cell.pins:
        kind = s.pins.get(pin)
        if kind not in DIRECTIONS:
            raise LefError(f"{name}: pin {pin} has no known kind in spec.toml")
        if pin not in pins or pins[pin].is_empty():
            raise LefError(f"{name}: pin {pin} has no labelled Metal1 shape in the layout")
        direction, use = DIRECTIONS[kind]
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if kind in ("power", "ground"):
            out.append("    SHAPE ABUTMENT ;")
        gate = sum(m.w * m.l for m in cell.devices if m.gate == pin)
        if gate and kind in ("input", "clock"):
            out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;" for b in _rects(pins[pin])]
        out += ["    END", f"  END {pin}"]
        used += pins[pin]
    extra = sorted(set(pins) - set(cell.pins))
    if extra:
        raise LefError(f"{name}: labels {extra} are not pins of the schematic")
    obs = [("Metal1", m1 - used), ("Metal2", m2)]
    if any(not r.is_empty() for _, r in obs):
        out.append("  OBS")
        for layer, region in obs:
            if region.is_empty():
                continue
            out.append(f"    LAYER {layer} ;")
            out += [f"      RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;" for b in _rects(region)]
        out.append("  END")
    out.append(f"END {name}")
    return out


def write_lef(names: list[str], gds_dir: Path, cells_dir: Path, out: Path) -> Path:
    """Write the library LEF (site and one macro per cell); temp file, then rename."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {ROW.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {ROW.site_width:g} BY {ROW.height:g} ;", f"END {ROW.site_name}", ""]
    for name in names:
        gds = gds_dir / f"{name}.gds"
        if not gds.is_file():
            raise LefError(f"{name}: {gds} is missing: run 'cells' first")
        lines += macro(name, gds, cells_dir) + [""]
    lines.append("END LIBRARY")
    return files.write_text(out, "\n".join(lines) + "\n")
