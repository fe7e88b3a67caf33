"""Parasitic extraction with klayout-pex (2.5D engine, RC mode), and the open-node check.

kpex runs in its own Python 3.12 environment (venvs/kpex); its exit code is 0
even when its internal LVS disagrees, so the netlist it writes is checked here:
every schematic pin must survive and no device terminal may be left floating.
"""
from __future__ import annotations

import collections
import hashlib
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from resize_tspc.common import paths, procs, tech

ROOT = paths.ROOT
KPEX = Path(os.environ.get("RTSPC_KPEX", ROOT / "venvs" / "kpex" / "bin" / "kpex"))


class PexError(RuntimeError):
    """Extraction failed or produced a netlist that cannot be trusted."""


class OpenNetlist(PexError):
    """Extraction ran, and its netlist shows the layout broken: a pin lost, a net in pieces, a
    device terminal connected to nothing (a finding of the layout, not of the tool)."""


@dataclass
class Extracted:
    cell: str
    path: Path
    pins: list[str]
    devices: int
    resistors: int
    capacitors: int


def extract(cell: str, gds: Path, cdl: Path, out: Path, tie_butted: bool = False,
            pins: list[str] | None = None) -> Extracted:
    """Extract `cell` from `gds` into `out` (written whole or not at all).

    tie_butted: only for the kit's reference cell, whose sources butt against the
    tie strips without contacts of their own; kpex leaves those diffusions off
    the rail's resistor network, so they are tied to their rail with 1 mOhm
    (they are one diffusion with the contacted tie in silicon). Our own cells
    get no such help: there a split net is an error.
    """
    if not KPEX.exists():
        raise PexError(f"{cell}: {KPEX} not found: run 'make setup'")
    env = tech.kit_env()
    with tempfile.TemporaryDirectory(prefix=f"kpex_{cell}_") as tmp:
        cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds.resolve()), "--cell", cell,
               "--schematic", str(cdl.resolve()), "--2.5D", "--mode", "RC", "--out-dir", tmp,
               "-o", f"{tmp}/{cell}.pex.spice", "--check", "n"]
        proc = procs.run(cmd, env=env)
        written = Path(tmp) / f"{cell}.pex.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{cell}.kpex.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not written.exists():
            raise PexError(f"{cell}: kpex failed (exit {proc.returncode}); see {out.parent}/{cell}.kpex.log")
        written.write_text(canonical_netlist(cell, written.read_text()))
        if tie_butted:
            _tie_split_nets(cell, written)
        result = check_netlist(cell, written, pins)
        shutil.copyfile(written, out.with_suffix(".tmp"))
    out.with_suffix(".tmp").replace(out)
    result.path = out
    return result


def _logical_lines(text: str, comments: bool = False) -> list[str]:
    """The netlist's lines with their '+' continuations joined; comment lines only if asked."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and (comments or not raw.startswith("*")):
            lines.append(raw)
    return lines


def _base(node: str) -> str:
    """The schematic net an extracted node belongs to: 'VSS.P0.nSD' -> 'VSS'."""
    return node.split(".", 1)[0]


class _Parsed:
    def __init__(self, cell: str, path: Path):
        self.header: list[str] | None = None
        self.parent: dict[str, str] = {}
        self.device_nodes: list[tuple[str, str]] = []
        self.counts: collections.Counter[str] = collections.Counter()
        for line in _logical_lines(path.read_text()):
            words = line.split()
            key = words[0].upper()
            if key == ".SUBCKT" and words[1] == cell:
                self.header = words[2:]
            elif key[0] == "X":
                self.counts["devices"] += 1
                for n in [w for w in words[1:] if "=" not in w][:-1]:   # last bare word: model
                    self.device_nodes.append((words[0], n))
                    self._find(n)
            elif key[0] == "R":
                self.counts["R"] += 1
                self._union(words[1], words[2])
            elif key[0] == "C":
                self.counts["C"] += 1

    def _find(self, n: str) -> str:
        self.parent.setdefault(n, n)
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def _union(self, a: str, b: str) -> None:
        self.parent[self._find(a)] = self._find(b)

    def split_nets(self) -> dict[str, list[list[str]]]:
        """Nets whose extracted nodes fall into more than one resistor-connected piece."""
        pieces: dict[str, dict[str, list[str]]] = collections.defaultdict(lambda: collections.defaultdict(list))
        for node in sorted(self.parent):
            pieces[_base(node)][self._find(node)].append(node)
        return {net: sorted(p.values()) for net, p in pieces.items() if len(p) > 1}


# ------------------------------------------------------------ one order for every run

# kpex numbers the nets that carry no label ($3, $7, ...) and the nodes of every net's RC network
# (VSS.P2.nSD: a device terminal of VSS on nSD; Q.$5.Metal1: an inner node of Q) in an order
# that changes from run to run on one GDS (the 9T latch: two net orders, 12 to 8 in 20 runs), and
# which terminal of a net without a label carries the net's bare name changes too (dfrbp_1: a
# gate in one run, a drain in the next, that drain then written \$11.P0.nSD). It sorts its
# resistors and capacitors by those names: the same layout gave other bytes, and ngspice's
# mismatch draws, taken in the order of the netlist, landed on other devices. So the netlist is
# rewritten in one order: every node named by what it connects (labelled nets, device terminals,
# the values of its parasitics and what they reach), not by the extractor's count.
UNLABELLED = re.compile(r"^\\?\$\d+$")     # kpex writes \$3: a net KLayout gave no name
NUMBERED_PLACE = re.compile(r"^\.(P|\$)(\d+)(?:\.(\w+))?$")   # .P2.nSD, .$5.Metal1: kind, number, layer
TERMINAL = "?terminal"      # a terminal of an unlabelled net: the bare name or .P<n> (its layer is not kept)


def _split_node(node: str) -> tuple[str, str]:
    """'\\$7.$3.Metal1' -> ('\\$7', '.$3.Metal1'): the net and the node's place on it."""
    base, dot, rest = node.partition(".")
    return base, dot + rest


@dataclass
class _Element:
    kind: str                   # X, R or C
    name: str
    nodes: list[str]
    tail: str                   # model and parameters, or value


def _elements(cell: str, text: str) -> tuple[list[str], str, list[_Element], list[str]]:
    """The header comments, the .SUBCKT line, the elements and the other comments of a kpex netlist."""
    head, subckt, elements, notes = [], None, [], []
    for line in _logical_lines(text, comments=True):
        words = line.split()
        key = words[0].upper()
        if line.startswith("*"):
            (notes if subckt else head).append(line)
        elif key == ".SUBCKT" and words[1] == cell:
            subckt = " ".join(words)
        elif key == ".ENDS":
            continue
        elif key[0] == "X":
            bare = [w for w in words[1:] if "=" not in w]
            nodes = bare[:-1]
            elements.append(_Element("X", words[0], nodes, " ".join(words[1 + len(nodes):])))
        elif key[0] in "RC" and len(words) == 4:
            elements.append(_Element(key[0], words[0], words[1:3], words[3]))
        else:
            raise PexError(f"{cell}: cannot read the extracted netlist line '{line[:80]}'")
    if subckt is None:
        raise PexError(f"{cell}: the extracted netlist has no .SUBCKT {cell}")
    return head, subckt, elements, notes


def _start_colour(node: str) -> str:
    """What a node's name says that does not depend on the run: a labelled net's name and the
    kind and layer of a numbered place on it; on an unlabelled net, an inner node's layer, and
    for the bare name and the terminals only that they are terminals (either may be the bare
    one). A node of another form keeps its whole name (labelled) or place (unlabelled)."""
    base, place = _split_node(node)
    numbered = NUMBERED_PLACE.match(place)
    if UNLABELLED.match(base):
        if not place or (numbered and numbered[1] == "P"):
            return TERMINAL
        return "?" + (f".$.{numbered[3]}" if numbered else place)
    return "=" + base + (f".{numbered[1]}.{numbered[3]}" if numbered else place)


def _free(node: str) -> bool:
    """A node whose name the extractor chose: on an unlabelled net, or at a numbered place."""
    base, place = _split_node(node)
    return bool(UNLABELLED.match(base) or NUMBERED_PLACE.match(place))


def _refine(elements: list[_Element], colour: dict[str, str]) -> dict[str, str]:
    """Colour refinement: each free node's colour becomes a digest of its colour, of what it
    connects (the elements touching it, with the colours of their other nodes) and of the
    colours of the other nodes of its net, until no further node can be told apart."""
    touching: dict[str, list[tuple[int, int]]] = collections.defaultdict(list)
    for k, e in enumerate(elements):
        for t, node in enumerate(e.nodes):
            touching[node].append((k, t))
    net_of: dict[str, list[str]] = collections.defaultdict(list)
    for node in colour:
        net_of[_split_node(node)[0]].append(node)
    classes = len(set(colour.values()))
    while True:
        new = {}
        for node in colour:
            if not _free(node):
                new[node] = colour[node]
                continue
            seen = []
            for k, t in touching[node]:
                e = elements[k]
                if e.kind == "X":       # terminals in their order: drain, gate, source, bulk
                    seen.append(f"X {e.tail} {t} {' '.join(colour[n] for n in e.nodes)}")
                else:                   # a resistor or capacitor has no sense: this end, the other
                    seen.append(f"{e.kind} {e.tail} {colour[e.nodes[t]]} {colour[e.nodes[1 - t]]}")
            net = sorted(colour[n] for n in net_of[_split_node(node)[0]])
            new[node] = "~" + hashlib.sha256("\n".join([colour[node], *sorted(seen), "net", *net]).encode()).hexdigest()[:16]
        colour = new
        count = len(set(colour.values()))
        if count == classes:
            return colour
        classes = count


# Leaves of the search over nodes that refinement cannot tell apart: none in the library's
# netlists (measured: every free node has a colour of its own); a count, not a time.
MOST_ORDERINGS = 4096


def _discrete_colourings(elements: list[_Element], colour: dict[str, str], budget: list[int]):
    """Every colouring that tells all free nodes apart, reached by individualising, in turn,
    each member of the first class of free nodes that share a colour, then refining again
    (individualisation-refinement). The class and the mark depend on the colours alone, never
    on the extractor's names, so the set of leaves is the same for any numbering of the input."""
    colour = _refine(elements, colour)
    shared = collections.defaultdict(list)
    for node, c in colour.items():
        if _free(node):
            shared[c].append(node)
    tied = sorted(c for c, nodes in shared.items() if len(nodes) > 1)
    if not tied:
        budget[0] -= 1
        if budget[0] < 0:
            raise PexError(f"more than {MOST_ORDERINGS} orderings of interchangeable nodes")
        yield colour
        return
    for node in shared[tied[0]]:
        yield from _discrete_colourings(elements, {**colour, node: colour[node] + "!"}, budget)


def _names(colour: dict[str, str], start: dict[str, str]) -> dict[str, str]:
    """Each node's name in colour order. Unlabelled nets: \\$1, \\$2, ... (by the least colour of
    their nodes); on each, the first terminal gets the bare name, the others .P0, .P1, ... and
    the inner nodes .$0.<layer>, ... Labelled nets keep their name and their bare node; their
    numbered places are renumbered 0, 1, ... per kind (P, $), their layers kept."""
    nets: dict[str, list[str]] = collections.defaultdict(list)
    for node in colour:
        nets[_split_node(node)[0]].append(node)
    unlabelled = sorted((n for n in nets if UNLABELLED.match(n)), key=lambda n: min(colour[m] for m in nets[n]))
    base_name = {n: f"\\${k}" for k, n in enumerate(unlabelled, 1)}
    names = {}
    for net, nodes in nets.items():
        counters: collections.Counter[str] = collections.Counter()
        bare_given = not UNLABELLED.match(net)
        for node in sorted(nodes, key=lambda m: colour[m]):
            place = _split_node(node)[1]
            numbered = NUMBERED_PLACE.match(place)
            if start[node] == TERMINAL:
                if not bare_given:
                    place, bare_given = "", True
                else:
                    place = f".P{counters['P']}"
                    counters["P"] += 1
            elif numbered:
                layer = f".{numbered[3]}" if numbered[3] else ""
                place = f".{numbered[1]}{counters[numbered[1]]}{layer}"
                counters[numbered[1]] += 1
            names[node] = base_name.get(net, net) + place
    return names


def _write_in_order(cell: str, head: list[str], subckt: str, elements: list[_Element], notes: list[str],
                    colour: dict[str, str], start: dict[str, str]) -> str:
    names = _names(colour, start)
    lines = [l for l in head if not l.lstrip("*").strip().startswith("Date:")]   # the run's date: not the netlist's
    lines.append(subckt)
    counters: collections.Counter[str] = collections.Counter()
    for kind in "XRC":
        rows = []
        for e in elements:
            if e.kind != kind:
                continue
            nodes = [names[n] for n in e.nodes]
            if kind != "X":
                nodes.sort()        # a resistor's or capacitor's two ends in one order
            prefix = e.name.rstrip("0123456789").rstrip("$_")
            rows.append((prefix, nodes, e.tail))
        for prefix, nodes, tail in sorted(rows):
            counters[prefix] += 1
            sep = "$" if kind == "X" else "_"
            lines.append(f"{prefix}{sep}{counters[prefix]} {' '.join(nodes)} {tail}")
    return "\n".join(lines + notes + [f".ENDS {cell}", ""])


def canonical_netlist(cell: str, text: str) -> str:
    """A kpex netlist in one order: unlabelled nets renamed \\$1, \\$2, ... and every net's
    nodes renamed by their colours (_names), devices, resistors and capacitors sorted by
    their nodes and renumbered, the run's date dropped. Two extractions of one layout give the
    same bytes, whatever numbering kpex chose. Nodes that refinement cannot tell apart are
    ordered every way they can be (_discrete_colourings) and the least text is taken: the same
    for every input numbering."""
    head, subckt, elements, notes = _elements(cell, text)
    start = {n: _start_colour(n) for e in elements for n in e.nodes}
    try:
        return min(_write_in_order(cell, head, subckt, elements, notes, colour, start)
                   for colour in _discrete_colourings(elements, start, [MOST_ORDERINGS]))
    except PexError as err:
        raise PexError(f"{cell}: the extracted netlist cannot be put in one order: {err}") from None


def _tie_split_nets(cell: str, path: Path) -> None:
    parsed = _Parsed(cell, path)
    ties = []
    for net, pieces in parsed.split_nets().items():
        main = next((p for p in pieces if net in p), pieces[0])
        for piece in pieces:
            if piece is not main:
                ties.append(f"Rtie_{len(ties)} {piece[0]} {main[0]} 1m")
    if ties:
        text = path.read_text()
        end = text.rindex(".ENDS")
        note = "* butted source diffusions tied to their rail (see resize_tspc.signoff.pex.extract)\n"
        path.write_text(text[:end] + note + "\n".join(ties) + "\n" + text[end:])


def check_netlist(cell: str, path: Path, pins: list[str] | None = None) -> Extracted:
    """Parse an extracted netlist; fail on a lost pin or an open node.

    An open node is a net whose extracted nodes fall into separate resistor-connected
    pieces (a device terminal cut off from its net, e.g. a source without a contact),
    or a device terminal that nothing else touches.
    """
    parsed = _Parsed(cell, path)
    if parsed.header is None:
        raise PexError(f"{cell}: {path.name} has no .SUBCKT {cell}")
    missing = [p for p in (pins or []) if p not in parsed.header]
    if missing:
        raise OpenNetlist(f"{cell}: extraction lost pin(s) {', '.join(missing)}")
    split = parsed.split_nets()
    if split:
        detail = "; ".join(f"{net}: {len(p)} pieces" for net, p in sorted(split.items()))
        raise OpenNetlist(f"{cell}: open node(s) after extraction: {detail}")
    touches = collections.Counter(parsed._find(n) for _, n in parsed.device_nodes)
    ports = {parsed._find(p) for p in parsed.header if p in parsed.parent}
    lonely = sorted({f"{d}:{n}" for d, n in parsed.device_nodes
                     if touches[parsed._find(n)] < 2 and parsed._find(n) not in ports})
    if lonely:
        raise OpenNetlist(f"{cell}: device terminal(s) connected to nothing: {', '.join(lonely[:8])}")
    return Extracted(cell, path, parsed.header, parsed.counts["devices"], parsed.counts["R"], parsed.counts["C"])


def extract_magic(cell: str, gds: Path, out: Path) -> Path:
    """Magic's RC extraction (kit magicrc, extresist) into `out`: the second opinion."""
    import string
    script = string.Template((paths.SIM_DIR / "magic_rc.tcl").read_text())
    rc = tech.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    with tempfile.TemporaryDirectory(prefix=f"magic_{cell}_") as tmp:
        target = Path(tmp) / out.name
        (Path(tmp) / "rc.tcl").write_text(script.substitute(gds=gds.resolve(), cell=cell, out=target))
        env = tech.kit_env()
        proc = procs.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "rc.tcl"], cwd=tmp, env=env)
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{cell}.magic.log").write_text(proc.stdout + proc.stderr)
        if not target.exists():
            raise PexError(f"{cell}: Magic wrote no netlist (exit {proc.returncode}); see {out.parent}/{cell}.magic.log")
        shutil.copyfile(target, out.with_suffix(".tmp"))
    out.with_suffix(".tmp").replace(out)
    return out
