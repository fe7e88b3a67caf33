"""The kit's sign-off checks, run as the kit ships them, with their results parsed.

The kit's scripts exit 0 whatever they find, so the verdict is read from the
DRC report database (items per rule) and the LVS log's Status line.
"""
from __future__ import annotations

import collections
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from resize_tspc.common import tech


class CheckError(RuntimeError):
    """A check that could not run (not a check that found faults)."""


def kit_python() -> str:
    """The Python that the kit's run_drc.py / run_lvs.py expect ($PYTHON_EXE)."""
    return os.environ.get("PYTHON_EXE") or sys.executable


KLAYOUT_CRASH = "ERROR: Signal number:"    # KLayout's own crash banner (segfault, abort)
KIT_ATTEMPTS = 3


def run_kit_script(cmd: list[str], log: Path, stale: str | None = None) -> subprocess.CompletedProcess:
    """Run one of the kit's check scripts; run it again, whole, when KLayout crashed.

    KLayout 0.30.8 segfaults now and then in the kit DRC (seen here while freeing its deep
    shape store, after every rule had reported; upstream KLayout issue 1907 is of the same
    kind). A crash is not a verdict: the same check runs again from scratch, at most
    KIT_ATTEMPTS times, and the log keeps every attempt. Any other failure is returned as is.
    Files matching `stale` beside the log are removed before each attempt (no report of an
    earlier run can be read as this one's).
    """
    outputs = []
    for attempt in range(1, KIT_ATTEMPTS + 1):
        for old in log.parent.glob(stale) if stale else ():
            old.unlink()
        proc = subprocess.run(cmd, capture_output=True, text=True, env=tech.kit_env())
        outputs.append(f"=== attempt {attempt}: exit {proc.returncode}\n{proc.stdout}{proc.stderr}")
        crashed = proc.returncode != 0 and KLAYOUT_CRASH in proc.stdout + proc.stderr
        if not crashed:
            break
        print(f"[check] KLayout crashed in {Path(cmd[1]).name} (attempt {attempt} of {KIT_ATTEMPTS}); "
              f"see {log}", file=sys.stderr, flush=True)
    log.write_text("\n".join(outputs))
    if crashed:
        raise CheckError(f"KLayout crashed in all {KIT_ATTEMPTS} runs of {Path(cmd[1]).name}; see {log}")
    return proc


@dataclass
class DrcResult:
    topcell: str
    errors: int
    by_rule: dict[str, int]
    report: Path

    @property
    def clean(self) -> bool:
        return self.errors == 0


def count_lyrdb(path: Path) -> dict[str, int]:
    """Items per rule category in a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: collections.Counter[str] = collections.Counter()
    for item in root.iter("item"):
        category = (item.findtext("category") or "?").strip("'\"")
        counts[category] += 1
    return dict(sorted(counts.items()))


def run_drc(gds: Path, topcell: str, run_dir: Path, jobs: int = 1) -> DrcResult:
    """Kit DRC (run_drc.py --no_density) on one top cell; density is a chip-level check."""
    script = tech.kit_path(*tech.KLAYOUT_TECH, "drc", "run_drc.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(script), f"--path={gds.resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir.resolve()}", "--no_density"]
    if jobs > 1:
        cmd.append(f"--mp={jobs}")
    proc = run_kit_script(cmd, run_dir / "run_drc.out", stale="*.lyrdb")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise CheckError(f"{topcell}: kit DRC wrote no report (exit {proc.returncode}); see {run_dir}/run_drc.out")
    by_rule = count_lyrdb(reports[0])
    return DrcResult(topcell, sum(by_rule.values()), by_rule, reports[0])


@dataclass
class LvsResult:
    topcell: str
    status: str
    log: Path

    @property
    def clean(self) -> bool:
        return self.status == "PASS"


_STATUS = re.compile(r"\|\s*Status\s*\|\s*(\w+)")


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, pins: list[str] | None = None,
            deep: bool = False) -> LvsResult:
    """Kit LVS (run_lvs.py) of a layout against a CDL schematic, W and L included.

    A cell without devices (fill, tap) has nothing to compare: the kit deck
    extracts an empty netlist and says FAIL. For those (`pins` given) the
    conductors are traced with klayout.db instead: each pin's label must sit on
    its own net (the rails are not shorted, every pin is drawn).
    `deep` runs the kit deck hierarchically (a block of cells against a CDL that
    holds the cells as subcircuits); flat mode would join the cells' pin labels
    into the block's net names, so its strict top-port check could never pass.
    """
    if pins is not None:
        run_dir.mkdir(parents=True, exist_ok=True)
        return LvsResult(topcell, "PASS" if _pins_on_separate_nets(gds, topcell, pins) else "FAIL", run_dir)
    script = tech.kit_path(*tech.KLAYOUT_TECH, "lvs", "run_lvs.py")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}"]
    if deep:
        cmd.append("--run_mode=deep")
    log = run_dir / "run_lvs.out"
    proc = run_kit_script(cmd, log)
    found = _STATUS.findall(proc.stdout + proc.stderr)
    if not found:
        raise CheckError(f"{topcell}: kit LVS printed no Status line (exit {proc.returncode}); see {log}")
    return LvsResult(topcell, found[-1], log)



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
