"""The kit's sign-off checks, run as the kit ships them, judged only on what this run wrote.

Each run has a folder of its own: locked against a second run of the same folder, emptied, then
written by this run alone, so no earlier run's log or report can be read as this one's. The kit
script's exit code is checked, and the verdict is read from the result database this run wrote:
for DRC its report database (the items per rule, with their places), for LVS the
cross-reference in its LVS database (read with klayout.db). The kit's own verdict, from this
run's log, must agree with that reading. A run that did not compare or did not finish (a tool
missing, an unreadable layout, a crash, no report, a report of another layout) is a CheckError
with one line, never PASS or 0 errors.

Why not the kit's summary: run_lvs.py (December 2026) judges from a log that KLayout appends to
on every run, and turns "no explicit PASS/FAIL signature found" into Status PASS (it tests for
the substring "PASS"); run_drc.py in --mp mode drops a table whose KLayout run failed and
merges the rest (docs/design-notes.md, "Sign-off verdicts").
"""
from __future__ import annotations

import collections
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

from resize_tspc.common import procs, tech


class CheckError(RuntimeError):
    """A check that could not run (not a check that found faults)."""


def kit_python() -> str:
    """The Python that the kit's run_drc.py / run_lvs.py expect ($PYTHON_EXE)."""
    return os.environ.get("PYTHON_EXE") or sys.executable


KLAYOUT_CRASH = "ERROR: Signal number:"    # KLayout's own crash banner (segfault, abort)
# attempts of one kit check; its sg13g2_maximal table crashed in 1 of 6 back-to-back runs of
# the library's check layout here (run_drc.py --mp=2), so five leave about 1 in 8000 to chance
KIT_ATTEMPTS = 5

# KLayout's default tolerance for the primary parameters of a device (W and L of a MOS4): the
# kit's LVS deck sets none for its MOS devices (mos_extraction.lvs extracts them with mos4 and no
# compare delegate; rule_decks/custom_devices.lvs sets 5% for inductors and 1% for diodes
# only), so KLayout's EqualDeviceParameters default applies: relative 1e-6 of the mean of the
# two values, absolute 0 (dbDeviceClass.cc, default_relative_tolerance). The planted W and L
# faults sit just past it and their twins just inside (faults/planted.py).
LVS_MOS_RELATIVE_TOLERANCE = 1e-6

# the suffix of the wrapper cell that instantiates a cell through its declared interface
INTERFACE_SUFFIX = "_iface"


# ---------------------------------------------------------------- one run, one folder

@contextlib.contextmanager
def fresh_run_dir(run_dir: Path) -> Iterator[Path]:
    """`run_dir`, emptied and held by this run until the block ends.

    A second run of the same folder (two stages, a test and a stage) waits for the lock, then
    empties the folder itself: each run reads only what it wrote. The lock is released by the
    system when its holder dies, so a killed run never blocks the next."""
    run_dir.parent.mkdir(parents=True, exist_ok=True)
    with open(run_dir.parent / f".{run_dir.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        yield run_dir


def _empty(folder: Path, keep: set[str]) -> None:
    for path in folder.iterdir():
        if path.name in keep:
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


def run_kit_script(cmd: list[str], log: Path, keep: set[str] = frozenset()) -> subprocess.CompletedProcess:
    """Run one of the kit's check scripts in the folder of `log`; run it again, whole, when
    KLayout crashed.

    KLayout 0.30.8 segfaults now and then in the kit DRC (seen here while freeing its deep
    shape store, after every rule had reported; upstream KLayout issue 1907 is of the same
    kind). A crash is not a verdict: the same check runs again from scratch, at most
    KIT_ATTEMPTS times, and the log keeps every attempt. Before each attempt the folder is
    emptied but for the inputs named in `keep`, so that nothing of an earlier attempt (KLayout
    appends to its logs) can be read as this one's. Any other failure is returned as is: the
    caller judges the exit code and the output.
    """
    outputs = []
    for attempt in range(1, KIT_ATTEMPTS + 1):
        _empty(log.parent, set(keep))
        try:
            proc = procs.run(cmd, env=tech.kit_env())
        except OSError as err:       # the kit's Python itself cannot be started
            raise CheckError(f"cannot start {cmd[0]} for {Path(cmd[1]).name}: {err.strerror}") from None
        outputs.append(f"=== attempt {attempt}: exit {proc.returncode}\n{proc.stdout}{proc.stderr}")
        # in --mp mode run_drc.py logs a crashed table, merges the others and exits 0: the
        # banner, not the exit code, says a KLayout run crashed
        crashed = KLAYOUT_CRASH in proc.stdout + proc.stderr
        if not crashed:
            break
        print(f"[check] KLayout crashed in {Path(cmd[1]).name} (attempt {attempt} of {KIT_ATTEMPTS}); "
              f"see {log}", file=sys.stderr, flush=True)
    log.write_text("\n".join(outputs))
    if crashed:
        raise CheckError(f"KLayout crashed in all {KIT_ATTEMPTS} runs of {Path(cmd[1]).name}; see {log}")
    return proc


_KIT_ERROR = re.compile(r"(?:ERROR\s*\|\s*(?:-\s*)?|^ERROR:\s*)(.+)$", re.M)


def _cause(output: str) -> str:
    """The kit script's first error line, short, for the one-line message."""
    found = _KIT_ERROR.search(output)
    return found.group(1).strip()[:160] if found else "no error line"


def _readable_layout(gds: Path, topcell: str) -> None:
    """One line, before any kit run, for a layout that KLayout cannot read or that lacks the
    top cell (the kit scripts say so only in their logs)."""
    import klayout.db as db
    if not gds.is_file():
        raise CheckError(f"{topcell}: layout {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise CheckError(f"{topcell}: cannot read {gds}: {str(err).split(' in Layout')[0]}") from None
    if not layout.has_cell(topcell):
        raise CheckError(f"{topcell}: no cell {topcell} in {gds}")


# ---------------------------------------------------------------- DRC

@dataclass(frozen=True)
class DrcItem:
    """One marker of the report: its rule, the cell it was found in, its points in um."""
    rule: str
    cell: str
    points: tuple[tuple[float, float], ...]

    def box(self):
        import klayout.db as db
        box = db.DBox()
        for x, y in self.points:
            box += db.DPoint(x, y)
        return box


@dataclass
class DrcResult:
    topcell: str
    report: Path
    items: list[DrcItem] = field(default_factory=list)

    @property
    def errors(self) -> int:
        return len(self.items)

    @property
    def by_rule(self) -> dict[str, int]:
        return dict(sorted(collections.Counter(i.rule for i in self.items).items()))

    @property
    def clean(self) -> bool:
        return self.errors == 0


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
GEOMETRY_VALUES = ("box", "edge", "edge-pair", "polygon", "path")     # value kinds of a report item


def read_lyrdb(path: Path, topcell: str | None = None) -> list[DrcItem]:
    """The items of a KLayout report database; a report that cannot be read, or that is of
    another top cell, is a CheckError."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as err:
        raise CheckError(f"DRC report {path} cannot be read: {err}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise CheckError(f"DRC report {path} is not a KLayout report database with items")
    top = (root.findtext("top-cell") or "").strip()
    if topcell is not None and top != topcell:
        raise CheckError(f"DRC report {path} is of top cell '{top}', not {topcell}")
    items = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'\"")
        if not rule:
            raise CheckError(f"DRC report {path}: an item without a rule")
        numbers: list[float] = []
        for value in item.iter("value"):       # shapes only: a 'float:' or 'text:' value is no place
            kind, _, shape = (value.text or "").partition(":")
            if kind.strip() in GEOMETRY_VALUES:
                numbers += [float(v) for v in _NUMBER.findall(shape)]
        points = tuple(zip(numbers[0::2], numbers[1::2]))
        items.append(DrcItem(rule, (item.findtext("cell") or top).strip(), points))
    return items


DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "KLayout DRC Check Failed: Violations were detected"
DRC_TABLE_FAILED = "generated an exception"        # run_drc.py --mp: a table's KLayout run failed
DRC_TABLE_DONE = re.compile(r"KLayout DRC run for .* completed in")


def drc_kit_verdict(returncode: int, output: str) -> bool:
    """Whether the kit script says it found violations (True) or none (False), from its exit
    code and its own closing line; anything else (a crash, a missing tool, a failed table) is a
    CheckError."""
    if DRC_TABLE_FAILED in output:
        raise CheckError(f"a table of the kit DRC failed: {_cause(output)}")
    if returncode == 0 and DRC_PASSED in output:
        return False
    if returncode == 1 and DRC_FAILED in output:
        return True
    raise CheckError(f"kit DRC did not finish (exit {returncode}): {_cause(output)}")


def _drc_tables_done(run_dir: Path, gds: Path, topcell: str) -> None:
    """Every table the kit started in this folder ran on this layout and finished."""
    logs = sorted(run_dir.glob(f"{gds.stem}_{topcell}_*.log"))
    if not logs:
        raise CheckError(f"{topcell}: the kit DRC ran no table (no KLayout log in {run_dir})")
    for log in logs:
        text = log.read_text(errors="replace")
        if f"runset on {gds.resolve()}" not in text:
            raise CheckError(f"{topcell}: {log.name} is not a run on {gds}")
        if not DRC_TABLE_DONE.search(text):
            raise CheckError(f"{topcell}: the kit DRC table of {log.name} did not finish")


def run_drc(gds: Path, topcell: str, run_dir: Path, jobs: int = 1) -> DrcResult:
    """Kit DRC (run_drc.py --no_density) on one top cell; density is a chip-level check."""
    script = tech.kit_path(*tech.KLAYOUT_TECH, "drc", "run_drc.py")
    _readable_layout(gds, topcell)
    with fresh_run_dir(run_dir):
        cmd = [kit_python(), str(script), f"--path={gds.resolve()}", f"--topcell={topcell}",
               f"--run_dir={run_dir.resolve()}", "--no_density"]
        if jobs > 1:
            cmd.append(f"--mp={jobs}")
        log = run_dir / "run_drc.out"
        proc = run_kit_script(cmd, log)
        try:
            violations = drc_kit_verdict(proc.returncode, proc.stdout + proc.stderr)
        except CheckError as err:
            raise CheckError(f"{topcell}: {err}; see {log}") from None
        _drc_tables_done(run_dir, gds, topcell)
        reports = sorted(run_dir.glob(f"{gds.stem}_{topcell}_*.lyrdb"))
        full = [r for r in reports if r.name.endswith("_full.lyrdb")]
        if len(reports) != 1 and len(full) != 1:
            raise CheckError(f"{topcell}: kit DRC left {len(reports)} reports and no one merged report; see {log}")
        report = full[0] if full else reports[0]
        items = read_lyrdb(report, topcell)
    if bool(items) != violations:
        raise CheckError(f"{topcell}: the kit DRC says {'violations' if violations else 'clean'} but its "
                         f"report holds {len(items)} items; see {log}")
    return DrcResult(topcell, report, items)


# ---------------------------------------------------------------- LVS

@dataclass(frozen=True)
class LvsFinding:
    """One difference of layout and schematic: `kind` circuit, net, device, pin (unpaired or
    unmatched) or port (a top-level pin paired with a pin of another name)."""
    kind: str
    circuit: str
    layout: str
    schematic: str
    status: str

    def __str__(self) -> str:
        if self.kind == "port":
            return f"{self.circuit}: layout pin {self.layout} is schematic pin {self.schematic}"
        if self.kind == "device" and self.status == "MatchWithWarning":
            return f"{self.circuit}: device {self.schematic} (layout {self.layout}): parameters differ"
        return f"{self.circuit}: {self.kind} {self.layout or '-'} / {self.schematic or '-'} {self.status}"


@dataclass
class LvsResult:
    topcell: str
    status: str
    log: Path
    findings: list[LvsFinding] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.status == "PASS"

    def summary(self, most: int = 3) -> str:
        shown = "; ".join(str(f) for f in self.findings[:most])
        more = len(self.findings) - most
        return f"{shown}{f' (+{more} more)' if more > 0 else ''}" if self.findings else "netlists match"


def lvsdb_findings(path: Path, topcell: str) -> list[LvsFinding]:
    """The differences recorded in an LVS database, read with klayout.db; empty when the
    netlists match. What the kit deck asks (compare, then flag_missing_ports): every circuit
    pair matched, and every top-level pin paired with a pin of the same name. A database
    without a comparison is a CheckError."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"{topcell}: LVS database {path} cannot be read: {err}") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise CheckError(f"{topcell}: LVS database {path} holds no comparison")
    X = db.NetlistCrossReference
    ok = (X.Match, X.MatchWithWarning)
    findings: list[LvsFinding] = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise CheckError(f"{topcell}: LVS database {path} compared no circuit")
    top_seen = False
    for cp in pairs:
        a, b = cp.first(), cp.second()
        circuit = (a or b).name
        is_top = circuit.upper() == topcell.upper()
        top_seen |= is_top and a is not None and b is not None
        matched = cp.status() in ok and a is not None and b is not None
        if not matched:
            findings.append(LvsFinding("circuit", circuit, a.name if a else "", b.name if b else "",
                                       str(cp.status())))
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                           ("pin", xref.each_pin_pair)):
            for p in each(cp):
                names = (_obj_name(p.first()), _obj_name(p.second()))
                if not matched and (p.status() != X.Match or not all(names)):
                    # in a circuit that does not match, every item KLayout could not pair, or
                    # paired with a warning (a device whose W or L differs), says where
                    findings.append(LvsFinding(kind, circuit, *names, str(p.status())))
                if kind == "pin" and is_top and all(names) and names[0].upper() != names[1].upper():
                    findings.append(LvsFinding("port", circuit, *names, str(p.status())))
    if not top_seen:
        findings.insert(0, LvsFinding("circuit", topcell, "", "", "top cell not paired"))
    return findings


def _obj_name(obj) -> str:
    """The name of a net, device or pin of a netlist ('' for none)."""
    if obj is None:
        return ""
    if hasattr(obj, "expanded_name"):
        return obj.expanded_name()
    return obj.name()


LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"


def lvs_kit_verdict(log: Path) -> bool:
    """The deck's own verdict in this run's KLayout log: exactly one signature, else a CheckError."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = [s for s in (LVS_MATCH, LVS_MISMATCH) if s in text]
    if len(found) != 1 or text.count(found[0]) != 1:
        raise CheckError(f"the kit LVS log {log} holds {'no' if not found else 'more than one'} verdict")
    return found[0] == LVS_MATCH


def interface_wrapper(gds: Path, cdl: Path, topcell: str, interface: list[str], run_dir: Path) -> tuple[Path, Path]:
    """The cell as a user instantiates it: a top cell holding one instance of `topcell` and its
    pin labels, and a schematic whose top instantiates the cell's subcircuit by position in the
    order of `interface` (the spec's [pins]). LVS is blind to the order of the ports in a
    .subckt line (it pairs pins by their nets); through the wrapper two swapped ports connect
    the wrong nets and fail."""
    import klayout.db as db
    name = topcell + INTERFACE_SUFFIX
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(topcell)
    wrapper = layout.create_cell(name)
    wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                wrapper.shapes(layer).insert(shape.text)
    out_gds = run_dir / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(wrapper.cell_index())
    layout.write(str(out_gds), options)
    out_cdl = run_dir / f"{name}.cdl"
    ports = " ".join(interface)
    out_cdl.write_text(f".subckt {name} {ports}\nX0 {ports} {topcell}\n.ends\n\n{cdl.read_text()}")
    return out_gds, out_cdl


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, pins: list[str] | None = None,
            deep: bool = False, interface: list[str] | None = None) -> LvsResult:
    """Kit LVS (run_lvs.py) of a layout against a CDL schematic, W and L included.

    A cell without devices (fill, tap) has nothing to compare: the kit deck
    extracts an empty netlist and says FAIL. For those (`pins` given) the
    conductors are traced with klayout.db instead: each pin's label must sit on
    its own net (the rails are not shorted, every pin is drawn).
    `interface` (a cell's pins in their declared order) compares the cell through a wrapper
    that instantiates it by position (interface_wrapper), so the port order of its .subckt
    line is checked too; the run is then hierarchical.
    `deep` runs the kit deck hierarchically (a block of cells against a CDL that
    holds the cells as subcircuits); flat mode would join the cells' pin labels
    into the block's net names, so its strict top-port check could never pass.
    """
    _readable_layout(gds, topcell)
    if pins is not None:
        status = "PASS" if _pins_on_separate_nets(gds, topcell, pins) else "FAIL"
        findings = [] if status == "PASS" else [LvsFinding("net", topcell, ", ".join(pins), "", "pins not on separate nets")]
        return LvsResult(topcell, status, run_dir, findings)
    if not cdl.is_file():
        raise CheckError(f"{topcell}: schematic {cdl} not found")
    script = tech.kit_path(*tech.KLAYOUT_TECH, "lvs", "run_lvs.py")
    with fresh_run_dir(run_dir):
        keep: set[str] = set()
        top = topcell
        if interface is not None:
            gds, cdl = interface_wrapper(gds, cdl, topcell, interface, run_dir)
            top, keep, deep = topcell + INTERFACE_SUFFIX, {gds.name, cdl.name}, True
        cmd = [kit_python(), str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
        if deep:
            cmd.append("--run_mode=deep")
        log = run_dir / "run_lvs.out"
        proc = run_kit_script(cmd, log, keep)
        if proc.returncode != 0:
            raise CheckError(f"{topcell}: kit LVS did not finish (exit {proc.returncode}): "
                             f"{_cause(proc.stdout + proc.stderr)}; see {log}")
        lvsdb = run_dir / f"{gds.stem}.lvsdb"
        if not lvsdb.is_file():
            raise CheckError(f"{topcell}: kit LVS wrote no LVS database; see {log}")
        findings = lvsdb_findings(lvsdb, top)
        try:
            kit_match = lvs_kit_verdict(run_dir / f"{gds.stem}.log")
        except CheckError as err:
            raise CheckError(f"{topcell}: {err}") from None
    if kit_match == bool(findings):
        raise CheckError(f"{topcell}: the kit LVS says {'match' if kit_match else 'no match'} but its "
                         f"LVS database {'differs' if findings else 'matches'}: {findings[:2]}; see {log}")
    return LvsResult(topcell, "FAIL" if findings else "PASS", log, findings)


def _pins_on_separate_nets(gds: Path, topcell: str, pins: list[str]) -> bool:
    """Trace Activ-Cont-Metal1-Via1-Metal2 and find the net under each pin label."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(topcell), []))
    def layer(name):
        return l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal1.text"]), "labels")
    chain = [layer(n) for n in ("Activ", "Cont", "Metal1", "Via1", "Metal2")]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(chain[-1])
    l2n.connect(chain[2], labels)
    l2n.extract_netlist()
    top = l2n.netlist().circuit_by_name(topcell)
    nets = [top.net_by_name(p) if top else None for p in pins]
    return all(n is not None for n in nets) and len({n.cluster_id for n in nets}) == len(pins)
