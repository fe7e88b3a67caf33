"""The draw stage: schematic -> GDS for every rtspc cell.

Transistor cells are placed and routed by lclayout (in its own venv, run as a
subprocess) with the technology file from `resize_tspc.layout.lctech`; its output is
then mapped onto kit layers and given our row: Metal1 rails, contacted tie
bands under both rails, NWell and pSD strips, prBoundary and pin labels.
Fill and tap cells, and any cell lclayout cannot route, are drawn by the
klayout.db generator in this module (the row alone, or the row plus tap bars).

Output: <out_dir>/<cell>.gds per cell and <out_dir>/rtspc.gds with all cells.
Every file is written to a temporary name first and renamed, so a failed cell
leaves no partial output.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from resize_tspc.common import netlist, paths, procs, provenance
from resize_tspc.common.tech import DBU, LAYERS, ROW, rule, snap
from resize_tspc.kinds import spec as cellspec
from resize_tspc.layout import lctech

LIBRARY = "rtspc"
# lclayout (Metal2 allowed, placer, hash seed) attempts, tried in this order
# until one places, routes and passes lclayout's own LVS. Python's hash order
# drives lclayout's sets, so the seed picks among equally good routes. Metal1
# only first (leaves Metal2 to the block router); the split-output latches
# need Metal2 inside the cell.
# (Metal2 allowed, placer, seed). More hierarchical seeds with Metal2: a placement
# that routes may still box a pin in by Metal2 (no Via1 landing, measured on
# the split-output divider: 2 of 12 seeds usable); the flat placer rarely helps there.
ATTEMPTS = tuple((m2, p, seed) for m2, counts in ((False, {"hierarchical": 3, "flat": 3}),
                                                 (True, {"hierarchical": 8, "flat": 2}))
                 for p, seeds in counts.items() for seed in range(seeds))
PLACERS = ("hierarchical", "flat", "smt", "meta")    # lclayout's --placer choices
# The spec's placer: (Metal2 allowed, seeds), tried before ATTEMPTS. Measured on the 9T latch
# with smt: Metal1-only seed 1 of 0-7 routes; with Metal2, seeds 1 and 4 keep the rails clear.
FIRST_SEEDS = ((False, 3), (True, 5))
# Every attempt is bounded by counts, never by seconds, so a slow machine draws the same layouts.
# PathFinder rounds per placement: the library routes in 0 to 90; the 9T latch's smt/seed0
# fails at 100, so another value could change which attempt draws a cell.
ROUTE_MAX_ITER = 100
# Placements lclayout tries per attempt (its default): ATTEMPTS itself moves to the next placement.
PLACE_MAX_CANDIDATES = 1
# lclayout 0.0.18 has no count option inside a placer: the flat and hierarchical placers
# enumerate every Euler tour of the netlist (finite, no limit to set; meta only picks one of
# them) and smt runs Z3's optimiser with no limit; only the hang guard bounds those. Its Z3
# DRC cleaner, also unlimited, never runs: our tech file gives no min_area.
# A hang guard, not a budget: far above any normal attempt (1 to 60 s); reaching it fails the draw.
LCLAYOUT_HANG_GUARD = 1800      # s

# lclayout's private layers (lclayout.layout.layers.layermap) we read back.
LCL = {"ndiff": (3, 0), "pdiff": (4, 0), "poly": (5, 0), "pcont": (6, 0),
       "ncont": (6, 1), "polycont": (7, 0), "metal1": (8, 0),
       "label": (8, 1), "via1": (9, 0), "metal2": (10, 0), "box": (100, 0)}


# What of a cell's spec.toml the drawing reads: its kind (generator or lclayout, tap bars) and
# [layout] (placer, Metal2, sites); a layout's record names these alone (common/provenance.py)
SPEC_KEYS = ("kind", "layout")


class DrawError(RuntimeError):
    """A cell could not be drawn; the message starts with the cell name."""


class PinOffGrid(DrawError):
    """A routed attempt that cannot be used (a pin off the routing grid, a
    spacing below a rule): the next attempt is tried."""


def um(x: float) -> int:
    return int(round(x / DBU))


# ----------------------------------------------------------------- row -----

def well_edge() -> float:
    """Lower NWell / pSD edge of the PMOS half: the row middle, the same in
    every cell so abutted cells have straight NWell and pSD edges."""
    return snap(ROW.height / 2)


def contact_rows() -> tuple[float, float]:
    """y of the two Cont rows of a tie band, relative to its rail axis."""
    off = (rule("Cnt_a") + rule("Cnt_b")) / 2
    return (-off, off)


@dataclass
class Shapes:
    """Kit layer name -> Region, in database units."""
    regions: dict[str, db.Region] = field(default_factory=dict)
    texts: list[tuple[str, db.Text]] = field(default_factory=list)

    def add(self, layer: str, shape) -> None:
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def text(self, layer: str, text: str, x: int, y: int) -> None:
        self.texts.append((layer, db.Text(text, db.Trans(db.Point(x, y)))))

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.add(layer, db.Box(um(x1), um(y1), um(x2), um(y2)))

    def get(self, layer: str) -> db.Region:
        return self.regions.setdefault(layer, db.Region())


def cont_box(sh: Shapes, x: float, y: float) -> None:
    h = rule("Cnt_a") / 2
    sh.box("Cont", x - h, y - h, x + h, y + h)


def draw_row(sh: Shapes, width: float, pmos_psd: bool = True) -> None:
    """Rails, tie bands, NWell and pSD strips, boundary, for a cell `width` wide.

    The tie bands run the full width with one Cont column per site at the
    site centre, so cells of whole sites abut (and mirror) into unbroken
    contact rows at the legal Cont pitch.
    """
    h, rw, bh = ROW.height, ROW.rail_width, ROW.band_height
    sites = round(width / ROW.site_width)
    for y in (0.0, h):
        sh.box("Metal1", 0, y - rw / 2, width, y + rw / 2)
        sh.box("Activ", 0, y - bh / 2, width, y + bh / 2)
        for k in range(sites):
            x = ROW.site_width * (k + 0.5)
            for dy in contact_rows():
                cont_box(sh, x, y + dy)
    # Implants and well overhang the side edges by their enclosure of Activ
    # (Activ may reach the edge), so a cell alone is clean and abutted cells
    # overlap them into one strip.
    # p+ substrate tie under VSS: pSD encloses its Activ by pSD.c1.
    c1 = rule("pSD_c1")
    sh.box("pSD", -c1, -bh / 2 - c1, width + c1, bh / 2 + c1)
    # PMOS half: pSD encloses P+Activ by pSD.c and stops pSD.d1 short of the n+ band.
    c = rule("pSD_c")
    if pmos_psd:
        sh.box("pSD", -c, well_edge(), width + c, h - bh / 2 - rule("pSD_d1"))
    # NWell over the top edge, enclosing the n+ band by NW.e, so flipped rows
    # share it; NW.c past the sides.
    nw = rule("NW_c")
    sh.box("NWell", -nw, well_edge(), width + nw, h + bh / 2 + rule("NW_e"))
    sh.box("prBoundary", 0, 0, width, h)


def draw_tap_bars(sh: Shapes, width: float) -> None:
    """Close the bands of a row end with vertical tie bars at both sides.

    Each side gets a p+ bar rising from the VSS band (NW.f below the NWell)
    and an n+ bar hanging from the VDD band (NW.e inside the NWell), each a
    contacted column under a Metal1 strip. The bars keep pSD.d1 from the
    neighbour's pSD, which overhangs our edge by pSD.c.
    """
    bar = rule("Cnt_a") + 2 * rule("Cnt_c")
    pitch = rule("Cnt_a") + rule("Cnt_b")
    edge = well_edge()
    # p+ bar: NW.f to the NWell, and its pSD a pSD.b space from the PMOS pSD.
    p_top = edge - max(rule("NW_f"), rule("pSD_b") + rule("pSD_c1"))
    n_bot = edge + rule("NW_e")
    inset = rule("pSD_c") + rule("pSD_d1")
    for xc in (inset + bar / 2, width - inset - bar / 2):
        x1, x2 = xc - bar / 2, xc + bar / 2
        sh.box("Activ", x1, 0, x2, p_top)
        sh.box("Activ", x1, n_bot, x2, ROW.height)
        ys = []
        y = contact_rows()[1] + pitch
        while y + rule("Cnt_a") / 2 + rule("Cnt_c") <= p_top + 1e-9:
            ys.append(y)
            y += pitch
        y = ROW.height + contact_rows()[0] - pitch
        while y - rule("Cnt_a") / 2 - rule("Cnt_c") >= n_bot - 1e-9:
            ys.append(y)
            y -= pitch
        for y in ys:
            cont_box(sh, xc, snap(y))
        w = rule("M1_a") / 2
        sh.box("Metal1", xc - w, 0, xc + w, max(y for y in ys if y < edge) + rule("Cnt_a") / 2 + rule("M1_c1"))
        sh.box("Metal1", xc - w, min(y for y in ys if y > edge) - rule("Cnt_a") / 2 - rule("M1_c1"), xc + w, ROW.height)
    # One pSD over both p+ bars (no pSD.b notch between them), pSD.c1 past them.
    ins = inset - rule("pSD_c1")
    sh.box("pSD", ins, 0, width - ins, p_top + rule("pSD_c1"))


# ------------------------------------------------------------ netlists -----

def read_schematic(cell: str, cells_dir: Path) -> netlist.Cell:
    try:
        return netlist.parse(Path(cells_dir) / cell / f"{cell}.sp")
    except netlist.NetlistError as e:
        raise DrawError(str(e)) from e


def cell_spec(cell: str, cells_dir: Path) -> cellspec.CellSpec | None:
    """The cell's spec, or None for a folder with a schematic alone (drawn with the defaults)."""
    if not (Path(cells_dir) / cell / "spec.toml").is_file():
        return None
    return cellspec.read(cell, Path(cells_dir))


def wants_metal2(cell: str, cells_dir: Path) -> bool:
    """The cell's spec may say its routing needs Metal2 ([layout] metal2 = true):
    then the Metal1-only attempts, known to fail, are skipped to save minutes."""
    spec = cell_spec(cell, cells_dir)
    return bool(spec and spec.layout.get("metal2", False))


def generated_sites(spec: cellspec.CellSpec | None) -> int | None:
    """Sites of a cell the generator draws (its kind says so: the row alone, or with tap bars)."""
    if spec is not None and spec.module.DRAWN == "generator":
        return spec.layout["sites"]
    return None


# ------------------------------------------------------------ lclayout -----

def lclayout_venv() -> Path:
    """lclayout's venv in the project (made by `make setup`)."""
    return paths.ROOT / "venvs" / "lclayout"


LCLAYOUT_LINK_LEN = 25    # characters: the length of the venvs/lclayout path the library was drawn from


def lclayout_link() -> Path:
    """The fixed-length link to this clone's lclayout venv: the one file a run leaves outside
    the project (several runs share it); `make clean` removes it."""
    link = Path("/tmp") / f"rtspc-lcl-{hashlib.sha1(str(lclayout_venv()).encode()).hexdigest()[:10]}"
    assert len(str(link)) == LCLAYOUT_LINK_LEN
    return link


def lclayout_command() -> list[str]:
    """lclayout's interpreter and script, reached through a link whose path has one length.

    With addresses not randomised, lclayout's layouts still follow the length of its venv's
    path (the paths of the modules it loads move where its objects land, and so the order of
    its address-hashed sets): the counter bit came out in another layout from a clone whose venv
    path had 28 characters than from one with 25, and in the first layout again when the
    28-character venv was reached through a 25-character link. So every clone reaches its venv
    through /tmp/rtspc-lcl-<10 hex digits of the venv's path>, whatever its own path.
    """
    venv = lclayout_venv()
    if not (venv / "bin" / "lclayout").is_file():
        raise DrawError(f"lclayout: {venv / 'bin' / 'lclayout'} not found: run 'make setup'")
    link = lclayout_link()
    if not (link.is_symlink() and os.readlink(link) == str(venv)):
        # made aside (a name of this process and thread: the library draws in threads), then swapped in whole
        tmp = link.with_name(f"{link.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.unlink(missing_ok=True)
        tmp.symlink_to(venv)
        os.replace(tmp, link)
    return [str(link / "bin" / "python"), str(link / "bin" / "lclayout")]


def no_aslr() -> list[str]:
    """Prefix that turns off address randomisation: lclayout also keeps
    sets of objects hashed by address, so this makes its runs repeat."""
    exe = shutil.which("setarch")
    if exe and procs.run([exe, os.uname().machine, "-R", "true"]).returncode == 0:
        return [exe, os.uname().machine, "-R"]
    return []


# glibc picks AVX-512 variants of its routines where the CPU has them, and lclayout drew
# the counter bit otherwise on such a host (same seed, same attempt); with them off the host draws
# the layout of the hosts without AVX-512 that lib/ was made on.
NO_AVX512 = "glibc.cpu.hwcaps=-AVX512F,-AVX512DQ,-AVX512VL,-AVX512BW,-AVX512CD"


def lclayout_env(seed: int) -> dict[str, str]:
    """A fixed environment for lclayout: with addresses not randomised, its layout still
    followed the size of the caller's environment (pytest's, make's, the shell's), which
    moves where objects land and so the order of its address-hashed sets; and the CPU's
    AVX-512 (NO_AVX512)."""
    return {"PATH": "/usr/local/bin:/usr/bin:/bin", "LANG": "C.UTF-8", "GLIBC_TUNABLES": NO_AVX512,
            "PYTHONHASHSEED": str(seed), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


def first_placer(cell: str, cells_dir: Path) -> str | None:
    """The spec may name a placer to try before ATTEMPTS ([layout] placer = "smt"):
    lclayout's SMT placer searches the narrowest placement, one site less than the
    hierarchical one for the 9T latch, but it fails on some cells after minutes."""
    spec = cell_spec(cell, cells_dir)
    placer = spec.layout.get("placer") if spec else None
    if placer is not None and placer not in PLACERS:
        raise DrawError(f"{cell}: spec.toml names placer '{placer}' (have: {', '.join(PLACERS)})")
    return placer


def spec_attempt(cell: str, cells_dir: Path) -> tuple[bool, str, int] | None:
    """The lclayout attempt the spec names as the one that draws the cell ([layout] attempt =
    "hierarchical/seed6/metal2"), tried before all others: the same attempt draws the same
    layout, so a cell whose first attempts fail (the split-output divider: six) need
    not search each time. Should it stop drawing the cell, the search goes on in the usual
    order; tests/test_foundation.py checks that each cell is drawn by the attempt its spec names."""
    spec = cell_spec(cell, cells_dir)
    named = spec.layout.get("attempt") if spec else None
    if named is None:
        return None
    parts = named.split("/")
    if not (len(parts) in (2, 3) and parts[0] in PLACERS and re.fullmatch(r"seed\d+", parts[1])
            and parts[2:] in ([], ["metal2"])):
        raise DrawError(f"{cell}: spec.toml names attempt '{named}' (the form: placer/seedN or "
                        f"placer/seedN/metal2, placer one of {', '.join(PLACERS)})")
    metal2 = parts[2:] == ["metal2"]
    if wants_metal2(cell, cells_dir) and not metal2:
        raise DrawError(f"{cell}: spec.toml names attempt '{named}' without Metal2, and metal2 = true")
    return metal2, parts[0], int(parts[1][4:])


def run_within_hang_guard(cmd: list[str], env: dict[str, str], cwd: Path) -> int | None:
    """Run one lclayout attempt to its end and return its exit code (negative: the signal that
    killed it); None if it ran past LCLAYOUT_HANG_GUARD, and then its whole process group has
    been killed, so nothing of it keeps running."""
    try:
        return procs.run(cmd, env=env, cwd=cwd, timeout=LCLAYOUT_HANG_GUARD).returncode
    except subprocess.TimeoutExpired:
        return None


def lclayout_attempts(s: netlist.Cell, work: Path, causes: list[str], metal2_only: bool = False,
                      placer_first: str | None = None, known: tuple[bool, str, int] | None = None):
    """Place and route with lclayout, attempt after attempt (the spec's attempt, the spec's
    placer, then ATTEMPTS; each once); yield the GDS and the attempt's name of each that
    succeeds, note the causes of the others. An attempt that hangs past LCLAYOUT_HANG_GUARD
    stops the draw."""
    source = work / f"{s.name}.sp"
    source.write_text(netlist.to_lclayout(s))
    first = tuple((m2, placer_first, seed) for m2, seeds in FIRST_SEEDS for seed in range(seeds)) \
        if placer_first else ()
    order = ((known,) if known else ()) + tuple(a for a in first + ATTEMPTS if a != known)
    lclayout = lclayout_command()          # the link is checked once per cell, not per attempt
    for metal2, placer, seed in order:
        if metal2_only and not metal2:
            continue
        name = f"{placer}/seed{seed}" + ("/metal2" if metal2 else "")
        techfile = lctech.write_tech_file(work / f"lctech_m{2 if metal2 else 1}.py", metal2)
        out = work / name.replace("/", "_")
        out.mkdir(exist_ok=True)
        cmd = no_aslr() + lclayout + ["--cell", s.name, "--netlist", source.name,
               "--tech", techfile.name, "--output-dir", out.name, "--placer", placer,
               "--route-max-iter", str(ROUTE_MAX_ITER),
               "--place-max-candidates", str(PLACE_MAX_CANDIDATES), "--log", f"{out.name}/lclayout.log"]
        code = run_within_hang_guard(cmd, lclayout_env(seed), work)
        # Never the next attempt after these: which layout a cell gets must not depend on the
        # machine's speed, nor on a signal from outside (a kill, the memory killer) that has
        # nothing to say about this attempt's layout
        if code is None:
            raise DrawError(f"{s.name}: lclayout attempt {name} hung past the {LCLAYOUT_HANG_GUARD} s "
                            f"hang guard (normal attempts take 1 to 60 s); no further attempt was tried")
        if code < 0:
            raise DrawError(f"{s.name}: lclayout attempt {name} was killed by "
                            f"{procs.signal_name(-code)}; no further attempt was tried")
        gds = out / f"{s.name}.gds"
        if gds.is_file():
            yield gds, name
            continue
        log = (out / "lclayout.log").read_text(errors="replace") if (out / "lclayout.log").exists() else ""
        errs = [l for l in log.splitlines() if " ERROR: " in l]
        causes.append(f"{name}: {errs[-1].split('ERROR: ')[-1] if errs else 'no layout'}")


def import_lclayout(sh: Shapes, gds: Path) -> tuple[float, list[tuple[str, db.Point]]]:
    """Map lclayout's layers onto kit layers; return cell width and pin labels.

    lclayout's wells, well-tap implants and rails are dropped (the row draws
    its own), as are contacts that do not land on diffusion or poly (its
    well-tap contacts).
    """
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def region(name: str) -> db.Region:
        li = ly.find_layer(*LCL[name])
        r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        return r.merged()

    width = region("box").bbox().width() * ly.dbu
    diff = region("ndiff") + region("pdiff")
    poly = region("poly")
    cont = (region("ncont") + region("pcont")).inside(diff) + region("polycont").inside(poly)
    sh.get("Activ").insert(diff)
    sh.get("GatPoly").insert(poly)
    sh.get("Cont").insert(cont)
    sh.get("Metal1").insert(region("metal1"))
    sh.get("Via1").insert(region("via1"))
    sh.get("Metal2").insert(region("metal2"))
    labels = []
    li = ly.find_layer(*LCL["label"])
    if li is not None:
        for it in top.shapes(li).each(db.Shapes.STexts):
            labels.append((it.text.string, it.text.trans.disp.to_p()))
    return width, sorted(labels, key=lambda t: (t[0], t[1].x, t[1].y))


# ------------------------------------------------------------ pins ---------

def via_blocked(metal2: db.Region, x: int, y: int) -> bool:
    """A Via1 landing at (x, y) would touch or crowd the cell's own Metal2 (the
    block router reaches pins from Metal2, docs/row.md)."""
    a = um(rule("V1_a") / 2 + rule("V1_c1"))
    room = a + um(rule("Mn_b"))
    return not metal2.interacting(db.Region(db.Box(x - room, y - room, x + room, y + room))).is_empty()


def pin_point(poly: db.Polygon, fallback: db.Point, metal2: db.Region | None = None) -> db.Point | None:
    """The point of the pin's Metal1 nearest to lclayout's label that lies on a
    vertical track x = site/2 + k*site, on a horizontal track, with room for a
    Via1 pad clear of the cell's Metal2; None if there is none."""
    metal2 = metal2 if metal2 is not None else db.Region()
    # Via1 landing: V1.c on two sides, the V1.c1 end cap on the other two.
    a = um(rule("V1_a") / 2 + rule("V1_c"))
    b = um(rule("V1_a") / 2 + rule("V1_c1"))
    reg = db.Region(poly)
    bb = poly.bbox()
    site, half = um(ROW.site_width), um(ROW.site_width / 2)
    best = None
    for x in range(half, bb.right + 1, site):
        for y in range(um(ROW.track_pitch), um(ROW.height), um(ROW.track_pitch)):
            pads = (db.Box(x - a, y - b, x + a, y + b), db.Box(x - b, y - a, x + b, y + a))
            if any((db.Region(p) - reg).is_empty() for p in pads) and not via_blocked(metal2, x, y):
                d = abs(y - fallback.y) + abs(x - fallback.x)
                if best is None or d < best[0]:
                    best = (d, db.Point(x, y))
    return best[1] if best else None


def pin_stub(poly: db.Polygon, others: db.Region, width: float,
             metal2: db.Region | None = None) -> tuple[db.Point, db.Box] | None:
    """A short Metal1 stub from the pin to the nearest routing track where a Via1
    pad fits, clear of the cell's Metal2, and every other Metal1 stays M1.b away:
    horizontal if one fits, else vertical (a pin boxed in by Metal2); None if none."""
    a = um(rule("V1_a") / 2 + rule("V1_c"))
    b = um(rule("V1_a") / 2 + rule("V1_c1"))
    keep_out = others.sized(um(rule("M1_b")) - 1)
    reg = db.Region(poly)
    bb = poly.bbox()
    site, half = um(ROW.site_width), um(ROW.site_width / 2)
    edge = um(rule("M1_b") / 2)        # half the spacing to a neighbour cell's metal
    best = None
    for x in range(half, um(width), site):
        for y in range(um(ROW.track_pitch), um(ROW.height), um(ROW.track_pitch)):
            if not (bb.bottom + a <= y <= bb.top - a):
                continue
            stub = db.Box(min(x - b, bb.left), y - a, max(x + b, bb.right), y + a)
            inside = db.Region(stub) & reg
            if inside.is_empty() or stub.left < edge or stub.right > um(width) - edge:
                continue
            if not keep_out.interacting(db.Region(stub)).is_empty():
                continue
            if metal2 is not None and via_blocked(metal2, x, y):
                continue
            d = abs(x - bb.center().x)
            if best is None or d < best[0]:
                best = (d, db.Point(x, y), stub)
    if best is None:
        for x in range(half, um(width), site):
            if not (bb.left + a <= x <= bb.right - a):
                continue
            for y in range(um(ROW.track_pitch), um(ROW.height), um(ROW.track_pitch)):
                stub = db.Box(x - a, min(y - b, bb.bottom), x + a, max(y + b, bb.top))
                if not keep_out.interacting(db.Region(stub)).is_empty():
                    continue
                if metal2 is not None and via_blocked(metal2, x, y):
                    continue
                d = abs(y - bb.center().y)
                if best is None or d < best[0]:
                    best = (d, db.Point(x, y), stub)
    return (best[1], best[2]) if best else None


def draw_pins(sh: Shapes, s: netlist.Cell, width: float,
              labels: list[tuple[str, db.Point]]) -> dict[str, tuple[float, float]]:
    """Metal1 pin shapes (8/2) and texts (8/25) for signals and rails."""
    m1 = sh.get("Metal1").merged()
    m2 = sh.get("Metal2").merged()
    where = {}
    for net in s.signal_pins:
        pts = [p for n, p in labels if n == net]
        if not pts:
            raise DrawError(f"{s.name}: lclayout left no pin for {net}")
        hit = m1.interacting(db.Region(db.Box(pts[0], pts[0]).enlarged(1, 1)))
        if hit.is_empty():
            raise DrawError(f"{s.name}: pin {net} is not on Metal1")
        poly = next(iter(hit.each()))
        own = sh.get("Via1") & db.Region(poly)          # Metal2 of the pin's own net may stay
        foreign_m2 = m2.not_interacting(own)
        p = pin_point(poly, pts[0], foreign_m2)
        if p is None:      # reach the nearest track with a stub, if it fits
            stub = pin_stub(poly, m1 - db.Region(poly), width, foreign_m2)
            if stub is None:
                raise PinOffGrid(f"pin {net} holds no Via1 pad on a routing track")
            p = stub[0]
            sh.add("Metal1", stub[1])
            poly = (db.Region(poly) + db.Region(stub[1])).merged()[0]
            m1 = sh.get("Metal1").merged()
        sh.add("Metal1.pin", poly)
        sh.text("Metal1.text", net, p.x, p.y)
        where[net] = (p.x * DBU, p.y * DBU)
    rw = ROW.rail_width
    for net, y in (("VSS", 0.0), ("VDD", ROW.height)):
        sh.box("Metal1.pin", 0, y - rw / 2, width, y + rw / 2)
        sh.text("Metal1.text", net, um(width / 2), um(y))
        where[net] = (width / 2, y)
    return where


def ceil_grid(length_um: float) -> int:
    """Length in database units, rounded up to the manufacturing grid."""
    g = um(rule("grid"))
    return -(-um(length_um) // g) * g


def fix_min_area(sh: Shapes, cell: str) -> None:
    """Stretch Metal1 islands below M1.d (single contacts) to M1.d, on grid,
    in the first direction that keeps M1.b to all other Metal1."""
    m1 = sh.get("Metal1").merged()
    need = rule("M1_d")
    space = um(rule("M1_b"))
    add = db.Region()
    for poly in sorted(m1.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        if poly.area() >= um(need ** 0.5) ** 2:
            continue
        bb = poly.bbox()
        others = m1 - db.Region(poly)
        found = None
        # First a uniform rim (a Via1 pad is nearly square), then stretching.
        rim = ceil_grid((need ** 0.5 - min(bb.width(), bb.height()) * DBU) / 2)
        box = bb.enlarged(rim, rim)
        if box.area() * DBU ** 2 + 1e-9 >= need and \
                others.interacting(db.Region(box).sized(space - 1)).is_empty():
            found = box
        for vertical in (True, False):
            if found:
                break
            across = bb.width() if vertical else bb.height()
            along = bb.height() if vertical else bb.width()
            grow = max(0, ceil_grid(need / (across * DBU)) - along)
            for lo in (ceil_grid(grow * DBU / 2), 0, grow):     # centred, then one-sided
                hi = grow - lo
                box = (db.Box(bb.left, bb.bottom - lo, bb.right, bb.top + hi) if vertical
                       else db.Box(bb.left - lo, bb.bottom, bb.right + hi, bb.top))
                if box.area() * DBU ** 2 + 1e-9 < need:
                    continue
                if others.interacting(db.Region(box).sized(space - 1)).is_empty():
                    found = box
                    break
            if found:
                break
        if not found:
            raise DrawError(f"{cell}: no room to give Metal1 at {bb} its M1.d area")
        add.insert(found)
    sh.get("Metal1").insert(add)


def drop_close_contacts(sh: Shapes, cell: str) -> None:
    """Remove a Cont that sits closer than Cnt.b to another Cont on the same
    conductor (same poly or source/drain piece) and the same Metal1: the
    router can join one net twice side by side. Any other pair is an error."""
    cont = sh.get("Cont").merged()
    m1 = sh.get("Metal1").merged()
    poly = sh.get("GatPoly").merged()
    sd = (sh.get("Activ") - poly).merged()
    keep = []
    for c in sorted(cont.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        cr = db.Region(c)
        near = [k for k in keep if not db.Region(k).sized(um(rule("Cnt_b")) - 1).interacting(cr).is_empty()]
        if not near:
            keep.append(c)
            continue
        for k in near:
            both = db.Region(k) + cr
            same = any(layer.interacting(cr).count() == 1 and
                       not layer.interacting(cr).interacting(db.Region(k)).is_empty()
                       for layer in (poly, sd))
            if not (same and m1.interacting(both).count() == 1 and
                    not m1.interacting(cr).interacting(db.Region(k)).is_empty()):
                raise DrawError(f"{cell}: Cont at {c.bbox()} breaks Cnt.b to another net")
    sh.regions["Cont"] = db.Region(keep)


# ------------------------------------------------------------ output -------

def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    for name in sorted(LAYERS):
        ly.layer(*LAYERS[name])
    return ly


def write_gds(ly: db.Layout, path: Path) -> None:
    """Write atomically, with no timestamps so the bytes repeat."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = LIBRARY
    tmp = path.with_suffix(".gds.tmp")
    ly.write(str(tmp), opt)
    os.replace(tmp, path)


@dataclass
class Drawn:
    name: str
    shapes: Shapes
    width: float
    method: str               # "lclayout/<placer>" or "generator"
    seconds: float
    pins: dict


def draw_shapes(cell: str, cells_dir: Path, known_attempt: bool = True) -> Drawn:
    """The cell's layout; known_attempt False leaves out the spec's attempt (a sizing candidate:
    other widths than the schematic the attempt was found for)."""
    t0 = time.monotonic()
    s = read_schematic(cell, cells_dir)
    spec = cell_spec(cell, cells_dir)
    sites = generated_sites(spec)
    if sites or not s.devices:
        sh = Shapes()
        width = (sites or 1) * ROW.site_width
        bars = bool(spec and getattr(spec.module, "TAP_BARS", False))
        draw_row(sh, width, pmos_psd=not bars)   # tap: n+ bars there
        if bars:
            draw_tap_bars(sh, width)
        pins = draw_pins(sh, s, width, [])
        return Drawn(cell, sh, width, "generator", time.monotonic() - t0, pins)
    causes: list[str] = []
    with tempfile.TemporaryDirectory(prefix=f"lcl_{cell}_") as tmp:
        known = spec_attempt(cell, cells_dir) if known_attempt else None
        for gds, placer in lclayout_attempts(s, Path(tmp), causes, wants_metal2(cell, cells_dir),
                                             first_placer(cell, cells_dir), known):
            sh = Shapes()
            width, labels = import_lclayout(sh, gds)
            if abs(width / ROW.site_width - round(width / ROW.site_width)) > 1e-6:
                raise DrawError(f"{cell}: width {width} is not whole sites")
            check_devices_fit(cell, sh)
            step_activ_off_gates(sh)
            draw_row(sh, width)
            drop_close_contacts(sh, cell)
            fix_min_area(sh, cell)
            try:
                pins = draw_pins(sh, s, width, labels)
                screen_spacing(sh, width)
            except PinOffGrid as e:     # routed, but unusable: next attempt
                causes.append(f"{placer}: {e}")
                continue
            return Drawn(cell, sh, width, f"lclayout/{placer}", time.monotonic() - t0, pins)
    raise DrawError(f"{cell}: lclayout failed ({'; '.join(causes)})")


# Spacing rules lclayout's router has been seen to break (notches between
# routed shapes); a quick klayout.db screen rejects such an attempt before the
# kit DRC has to. The kit DRC stays the judge.
SCREENED = (("GatPoly", "Gat_b"), ("Metal1", "M1_b"), ("Cont", "Cnt_b"), ("Metal2", "Mn_b"))
# (and Activ within Gat.d of GatPoly, after step_activ_off_gates: see screen_spacing)


def screen_spacing(sh: Shapes, width: float) -> None:
    # Metal2 keeps half of Mn.b inside the boundary, so that abutted cells (rows flipped
    # about their shared rails) keep Mn.b between their Metal2; lclayout's grid has
    # tracks on the rails and has routed Metal2 along them (kit DRC of the abutment array)
    inset = um(rule("Mn_b") / 2)
    inner = db.Region(db.Box(inset, inset, um(width) - inset, um(ROW.height) - inset))
    outside = sh.get("Metal2") - inner
    if not outside.is_empty():
        raise PinOffGrid(f"Metal2 within Mn.b/2 of the cell boundary ({outside.count()} places)")
    for layer, name in SCREENED:
        region = sh.get(layer).merged()
        found = region.space_check(um(rule(name))) + region.notch_check(um(rule(name)))
        if not found.is_empty():
            raise PinOffGrid(f"{layer} below {name.replace('_', '.')} ({found.count()} places)")


def step_activ_off_gates(sh: Shapes) -> None:
    """Where two devices of different widths share a diffusion, lclayout puts the
    width step closer than Gat.d to the narrower gate. Move it to Gat.d: take away
    the Activ within Gat.d of a GatPoly that is not the continuation of a channel
    (S/D beside its gate, within the gate's own width). The kit DRC stays the judge."""
    d = um(rule("Gat_d"))
    poly = sh.get("GatPoly").merged()
    activ = sh.get("Activ").merged()
    beside = db.Region()
    for ch in (poly & activ).each():
        b = ch.bbox()
        beside.insert(db.Box(b.left - d, b.bottom, b.right + d, b.top))
    keepout = poly.sized(d) - beside.merged() - poly
    if not (activ & keepout).is_empty():
        sh.regions["Activ"] = activ - keepout


def check_devices_fit(cell: str, sh: Shapes) -> None:
    """Transistor Activ must clear the fixed well edge by NW.c / NW.d."""
    edge = um(well_edge())
    for poly in sh.get("Activ").merged().each():
        bb = poly.bbox()
        if bb.bottom < edge < bb.top or (
                bb.top <= edge and bb.top > edge - um(rule("NW_d"))) or (
                bb.bottom >= edge and bb.bottom < edge + um(rule("NW_c"))):
            raise DrawError(f"{cell}: Activ {bb} too close to the well edge y={well_edge()}")


def _insert(cell: db.Cell, ly: db.Layout, sh: Shapes) -> None:
    for layer in sorted(sh.regions):
        cell.shapes(ly.layer(*LAYERS[layer])).insert(sh.regions[layer].merged())
    for layer, text in sh.texts:
        cell.shapes(ly.layer(*LAYERS[layer])).insert(text)


def save_cell(d: Drawn, out_dir: Path) -> Path:
    ly = new_layout()
    _insert(ly.create_cell(d.name), ly, d.shapes)
    path = Path(out_dir) / f"{d.name}.gds"
    write_gds(ly, path)
    return path


def _draw_checked(name: str, cells_dir: Path) -> Drawn:
    try:
        return draw_shapes(name, cells_dir)
    except DrawError:
        raise
    except Exception as e:  # keep the cell name in every failure
        raise DrawError(f"{name}: {type(e).__name__}: {e}") from e


def draw_library(names, cells_dir: Path, out_dir: Path, log=print, jobs: int = 1,
                 library: list[str] | None = None) -> dict[str, Drawn]:
    """Draw `names` into per-cell GDS files, then <out_dir>/rtspc.gds from every
    cell of `library` (default: `names`). lclayout runs as a subprocess, so
    threads draw cells in parallel. Nothing is written unless every cell draws."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    drawn = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {name: pool.submit(_draw_checked, name, cells_dir) for name in sorted(names)}
        for name, future in futures.items():
            d = future.result()
            drawn[name] = d
            log(f"[cells] {name}: {d.method}, width {d.width:.2f} um, {d.seconds:.1f} s")
    for d in drawn.values():
        save_cell(d, out_dir)
    ly = new_layout()
    for name in sorted(library or names):
        if name in drawn:
            _insert(ly.create_cell(name), ly, drawn[name].shapes)
        else:   # drawn by an earlier run: take its file, if it is of today's sources
            path = out_dir / f"{name}.gds"
            if not path.is_file():
                raise DrawError(f"{name}: not drawn yet, so the library cannot be assembled")
            provenance.check(path, "cells")
            one = db.Layout()
            one.read(str(path))
            ly.create_cell(name).copy_tree(one.top_cell())
    write_gds(ly, out_dir / f"{LIBRARY}.gds")
    fallback = sorted(n for n, d in drawn.items() if d.method == "generator")
    log(f"[cells] drawn by the klayout.db generator (no lclayout): {', '.join(fallback) or 'none'}")
    return drawn
