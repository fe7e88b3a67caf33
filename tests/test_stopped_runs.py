"""A run that is stopped or killed never leaves a wrong result, and the same inputs give the
same bytes (issue 34).

- Ctrl-C (SIGINT to the foreground group) or SIGTERM (to the flow alone) stops a stage and every
  program it started: one line, exit 130 or 143, the results of build/ as they were.
- After a SIGKILL of the flow, no program it started writes again (nor its pool's).
- An lclayout attempt killed by a signal is an error of the cell, never a reason for the next seed.
- kpex's run-to-run net order is gone: the extracted netlist is written in one order.
- A result made from other inputs than today's is refused in one line naming the input.

The long external tools are stood in for by tests/cases/slow_tool/slow_tool.py, which with a
child of its own appends to a tick file until killed; the tests watch that file and the pids in it.
"""
import collections
import hashlib
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import CASES, run_cli
from resize_tspc.common import paths, provenance
from resize_tspc.layout import draw
from resize_tspc.signoff import pex

SLOW_TOOL = CASES / "slow_tool" / "slow_tool.py"
POLLS = 600              # hang guard of the waits below: 600 polls of 0.1 s, never a pass


def _alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state != "Z"


def _ticks(path: Path) -> list[str]:
    return path.read_text().splitlines() if path.is_file() else []


def _wait_for(condition, what: str) -> None:
    for _ in range(POLLS):
        if condition():
            return
        time.sleep(0.1)
    pytest.fail(f"hang guard: {what} not seen after {POLLS} polls")


def _copy_build(project: Path, *folders: str) -> None:
    """This session's results (with their records) into a scratch project."""
    for folder in folders:
        shutil.copytree(paths.BUILD / folder, project / "build" / folder)


def _start(project: Path, args: list[str], env: dict) -> subprocess.Popen:
    """The command line in a session of its own, as a shell starts a foreground job."""
    return subprocess.Popen([sys.executable, "-m", "resize_tspc", *args], cwd=project, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)


def _stop_and_judge(proc: subprocess.Popen, ticks: Path, how: str) -> tuple[int, str]:
    """Wait until the stand-in tool ticks, stop the flow `how`, and check that nothing it
    started ticks on. Returns the exit code and stderr."""
    _wait_for(lambda: len(_ticks(ticks)) >= 4, "the stand-in tool's ticks")
    if how == "ctrl-c":
        os.killpg(proc.pid, signal.SIGINT)          # what the terminal sends: the whole group
    else:
        os.kill(proc.pid, {"term": signal.SIGTERM, "kill": signal.SIGKILL}[how])   # the flow alone
    try:
        _, err = proc.communicate(timeout=POLLS * 0.1)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        pytest.fail(f"hang guard: the flow did not exit after {how}")
    pids = {int(line.split()[1]) for line in _ticks(ticks)}
    _wait_for(lambda: not any(_alive(p) for p in pids), f"the end of the tool's processes {sorted(pids)} after {how}")
    seen = len(_ticks(ticks))
    time.sleep(0.5)                                   # five of the tool's ticks
    assert len(_ticks(ticks)) == seen, f"a process of the flow still writes after {how}"
    return proc.returncode, err


def _env(ticks: Path, **extra) -> dict:
    return {**os.environ, "RTSPC_TEST_TICKS": str(ticks), **extra}


@pytest.fixture
def project_with_layouts(scratch_project, built):
    _copy_build(scratch_project, "gds")
    return scratch_project


@pytest.fixture
def project_with_netlists(scratch_project, extracted):
    _copy_build(scratch_project, "gds", "pex")
    return scratch_project


def _snapshot(folder: Path) -> dict[str, bytes]:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("how, code", [("ctrl-c", 130), ("term", 143), ("kill", -signal.SIGKILL)])
def test_a_stopped_drc_stops_the_kit_run_and_keeps_the_last_verdict(project_with_layouts, how, code):
    """The kit DRC (here the stand-in, with a child as run_drc.py has KLayout) stops with the
    flow, even a flow killed by SIGKILL; the earlier verdict in build/drc stays as it was, byte
    for byte."""
    project = project_with_layouts
    drc = project / "build" / "drc"
    drc.mkdir()
    (drc / "results.json").write_text('{"errors": 0}\n')         # an earlier run's verdict
    ticks = project / "build" / "ticks"
    before = _snapshot(project / "build" / "gds")
    proc = _start(project, ["drc"], _env(ticks, PYTHON_EXE=str(SLOW_TOOL)))
    rc, err = _stop_and_judge(proc, ticks, how)
    assert rc == code, err
    if how != "kill":                    # a killed flow says nothing
        assert len(err.strip().splitlines()) == 1 and "stopped by SIG" in err, err
    assert (drc / "results.json").read_text() == '{"errors": 0}\n'
    assert _snapshot(project / "build" / "gds") == before


@pytest.mark.parametrize("how, code", [("ctrl-c", 130), ("term", 143)])
def test_a_stopped_pex_stops_its_pool_and_keeps_the_netlists(project_with_netlists, how, code):
    """kpex runs in pool workers: they and their kpex runs stop with the flow, within the
    hang guard, and every netlist of build/pex is the one of before."""
    project = project_with_netlists
    ticks = project / "build" / "ticks"
    before = _snapshot(project / "build" / "pex")
    proc = _start(project, ["pex"], _env(ticks, RTSPC_KPEX=str(SLOW_TOOL)))
    rc, err = _stop_and_judge(proc, ticks, how)
    assert rc == code, err
    assert len(err.strip().splitlines()) == 1 and "stopped by SIG" in err and "Traceback" not in err, err
    after = _snapshot(project / "build" / "pex")
    assert {k: v for k, v in after.items() if not k.endswith(".kpex.log")} == \
        {k: v for k, v in before.items() if not k.endswith(".kpex.log")}


def test_after_a_sigkill_of_the_flow_no_pool_worker_or_tool_writes_again(project_with_netlists):
    """kill -9 of the flow: its pool workers die with it (PR_SET_PDEATHSIG) and so do the tools
    they started, with their children (the leash)."""
    project = project_with_netlists
    ticks = project / "build" / "ticks"
    proc = _start(project, ["pex"], _env(ticks, RTSPC_KPEX=str(SLOW_TOOL)))
    rc, _ = _stop_and_judge(proc, ticks, "kill")
    assert rc == -signal.SIGKILL


def test_ctrl_c_stops_mc_at_once_and_writes_nothing(project_with_netlists):
    """Monte Carlo: ngspice in pool workers; Ctrl-C stops every batch, no result is written."""
    project = project_with_netlists
    ticks = project / "build" / "ticks"
    proc = _start(project, ["mc", "--samples", "40", "--cell", "rtspc_dff9_1"],
                  _env(ticks, RTSPC_NGSPICE=str(SLOW_TOOL)))
    rc, err = _stop_and_judge(proc, ticks, "ctrl-c")
    assert rc == 130 and len(err.strip().splitlines()) == 1, err
    assert not (project / "build" / "mc" / "results.json").exists()


def _fake_lclayout(project: Path, ticks: Path) -> None:
    """venvs/lclayout of the scratch project replaced by the stand-in (its own folder, not the
    shared environment)."""
    (project / "venvs").unlink()
    bin_dir = project / "venvs" / "lclayout" / "bin"
    bin_dir.mkdir(parents=True)
    for name in ("python", "lclayout"):
        (bin_dir / name).write_text(f"#!/bin/sh\nRTSPC_TEST_TICKS={ticks} exec {sys.executable} {SLOW_TOOL}\n")
        (bin_dir / name).chmod(0o755)


def test_ctrl_c_stops_lclayout_in_its_own_group(scratch_project):
    """lclayout runs in a process group of its own (so the terminal's Ctrl-C does not reach
    it): the flow kills it, at once."""
    ticks = scratch_project / "build" / "ticks"
    _fake_lclayout(scratch_project, ticks)
    proc = _start(scratch_project, ["cells", "--cell", "rtspc_inv_1"], _env(ticks))
    try:
        rc, err = _stop_and_judge(proc, ticks, "ctrl-c")
    finally:
        venv = str((scratch_project / "venvs" / "lclayout").resolve())
        (Path("/tmp") / f"rtspc-lcl-{hashlib.sha1(venv.encode()).hexdigest()[:10]}").unlink(missing_ok=True)
    assert rc == 130 and len(err.strip().splitlines()) == 1, err
    assert not (scratch_project / "build" / "gds" / "rtspc_inv_1.gds").exists()


# --- a killed drawing attempt is the cell's error ------------------------------------------

def test_an_lclayout_attempt_killed_by_a_signal_is_an_error_not_the_next_seed(monkeypatch, tmp_path):
    """The first attempt dies by SIGKILL (as from the memory killer or a kill): the cell fails
    with the attempt named, and no second attempt runs (it would draw another layout)."""
    attempts = tmp_path / "attempts"
    fake = tmp_path / "lclayout"
    fake.write_text(f"#!/bin/sh\necho attempt >> {attempts}\nkill -KILL $$\n")
    fake.chmod(0o755)
    monkeypatch.setattr(draw, "lclayout_command", lambda: [str(fake)])
    with pytest.raises(draw.DrawError, match=r"rtspc_inv_1: lclayout attempt \S+ was killed by SIGKILL; no further"):
        draw.draw_shapes("rtspc_inv_1", paths.CELLS_DIR)
    assert attempts.read_text().count("attempt") == 1


# --- one order for the extracted netlist -----------------------------------------------------

def _element_nodes(words: list[str]) -> list[str]:
    return words[1:3] if words[0][0] in "RC" else [w for w in words[1:] if "=" not in w][:-1]


def _as_another_run(text: str, seed: int) -> str:
    """The netlist as another kpex run could write it: the unlabelled nets numbered in another
    order, each net's numbered places (.P2.nSD, .$5.Metal1) numbered otherwise, on a net without
    a label another terminal carrying the bare name, every element's line elsewhere, a
    capacitor's or resistor's ends swapped, another date (as seen: kpex did each of these)."""
    rng = random.Random(seed)
    lines = pex._logical_lines(text, comments=True)      # continuation lines joined
    body = [l for l in lines if l[0] in "XRC"]
    nets = collections.defaultdict(set)
    for line in body:
        for node in _element_nodes(line.split()):
            nets[node.split(".", 1)[0]].add(node)
    unlabelled = sorted(n for n in nets if re.fullmatch(r"\\\$\d+", n))
    shuffled = unlabelled[:]
    rng.shuffle(shuffled)
    rename = {}
    for net, nodes in sorted(nets.items()):
        base = dict(zip(unlabelled, shuffled)).get(net, net)
        numbered = collections.defaultdict(list)       # kind -> [(node, number, layer)]
        for node in sorted(nodes):
            m = re.fullmatch(r"[^.]+\.(P|\$)(\d+)\.(\w+)", node)
            if m:
                numbered[m[1]].append((node, m[3]))
            else:
                rename[node] = base + node[len(net):]
        for kind, members in numbered.items():
            order = list(range(len(members)))
            rng.shuffle(order)
            for (node, layer), k in zip(members, order):
                rename[node] = f"{base}.{kind}{k}.{layer}"
        terminals = [n for n, _ in numbered.get("P", [])]
        if net in unlabelled and net in nodes and terminals:    # another terminal takes the bare name
            other = rng.choice(terminals)
            rename[net], rename[other] = rename[other], rename[net]
    body = [" ".join(rename.get(w, w) for w in line.split()) for line in body]
    rng.shuffle(body)
    body = [(" ".join([w[0], w[2], w[1], w[3]]) if w[0][0] in "RC" and rng.random() < 0.5 else " ".join(w))
            for w in (l.split() for l in body)]
    rest_head = [l for l in lines if l.startswith("*") or l.startswith(".SUBCKT")]
    head = [l if "Date:" not in l else f"***     Date: 2031-0{seed % 9 + 1}-01 12:00:00" for l in rest_head]
    cell = lines[[l.startswith(".SUBCKT") for l in lines].index(True)].split()[1]
    return "\n".join(head + body + [f".ENDS {cell}", ""])


@pytest.mark.parametrize("cell", ["rtspc_dff9_1", "sg13g2_dfrbp_1"])
def test_two_extractions_in_different_orders_give_the_same_bytes(extracted, monkeypatch, tmp_path, cell):
    """A stand-in kpex writes this session's netlist of `cell` as two other runs would (nets
    numbered otherwise, lines elsewhere): extract() writes the same bytes both times."""
    source = (paths.PEX_DIR / f"{cell}.pex.spice").read_text()
    outs = []
    for seed in (1, 2):
        variant = tmp_path / f"variant{seed}.spice"
        variant.write_text(_as_another_run(source, seed))
        assert variant.read_text() != source
        fake = tmp_path / f"kpex{seed}"
        fake.write_text(f"#!/bin/sh\nfor a; do case $prev in -o) cp {variant} $a;; esac; prev=$a; done\n")
        fake.chmod(0o755)
        monkeypatch.setattr(pex, "KPEX", fake)
        if cell.startswith("sg13g2"):         # the kit's reference, as the pex stage wrote it
            gds, cdl = paths.PEX_DIR / "ref" / f"{cell}.gds", paths.PEX_DIR / "ref" / f"{cell}.cdl"
        else:
            gds, cdl = paths.GDS_DIR / f"{cell}.gds", paths.PEX_DIR / f"{cell}.cdl"
        out = tmp_path / f"out{seed}" / f"{cell}.pex.spice"
        pex.extract(cell, gds, cdl, out, tie_butted=cell.startswith("sg13g2"))
        outs.append(out.read_bytes())
    assert outs[0] == outs[1]
    assert b"Date:" not in outs[0]


def test_canonical_order_tells_apart_nets_refinement_cannot():
    """Four unlabelled nets in a ring, one of them tied to a pin: the two beside it look alike
    to refinement; two numberings of the same ring give the same text, a different ring another."""
    def ring(order, pin_on):
        lines = [".SUBCKT c A", f"Cx_1 A \\${pin_on} 1f"]
        lines += [f"Rext_{k} \\${a} \\${b} 5" for k, (a, b) in enumerate(zip(order, order[1:] + order[:1]), 1)]
        return "\n".join(lines + [".ENDS c", ""])
    a = pex.canonical_netlist("c", ring([1, 2, 3, 4], 1))
    b = pex.canonical_netlist("c", ring([3, 1, 4, 2], 3))         # the same ring, numbered otherwise
    assert a == b
    c = pex.canonical_netlist("c", ring([1, 2, 3, 4], 1).replace("Rext_4 \\$4 \\$1 5", "Rext_4 \\$4 \\$1 6"))
    assert c != a


def test_an_unreadable_netlist_line_is_an_error():
    with pytest.raises(pex.PexError, match="cannot read the extracted netlist line 'L1 a b 1n'"):
        pex.canonical_netlist("c", ".SUBCKT c A\nL1 a b 1n\n.ENDS c\n")


# --- results of other inputs are refused --------------------------------------------------

def test_a_record_names_what_changed(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    source, result = tmp_path / "cells" / "a.sp", tmp_path / "build" / "r.json"
    source.parent.mkdir()
    result.parent.mkdir()
    source.write_text("* a\n")
    result.write_text("{}\n")
    provenance.record(result, [source], root=tmp_path)
    assert provenance.stale(result, tmp_path) is None
    source.write_text("* a, resized\n")
    assert provenance.stale(result, tmp_path) == "build/r.json was made from another cells/a.sp than today's"
    with pytest.raises(provenance.StaleResult, match=r"^build/r.json was made from another cells/a.sp than today's: rerun 'x'$"):
        provenance.check(result, "x")
    source.write_text("* a\n")
    assert provenance.stale(result, tmp_path) is None
    result.write_text('{"x": 1}\n')                       # rewritten after its record
    assert "was changed after it was made" in provenance.stale(result, tmp_path)
    provenance.record(result, [source], root=tmp_path)
    source.unlink()
    assert provenance.stale(result, tmp_path) == "build/r.json was made from cells/a.sp, which is gone"
    provenance.sidecar(result).write_text("{not json")
    assert "cannot be read" in provenance.stale(result, tmp_path)
    provenance.sidecar(result).unlink()
    assert "has no record of its inputs" in provenance.stale(result, tmp_path)


def test_a_layout_is_made_from_its_cells_kind_and_layout_table_alone(tmp_path):
    """A clock rating added to spec.toml leaves the layout of today's inputs; a [layout] edit
    or another kind does not."""
    spec, result = tmp_path / "spec.toml", tmp_path / "c.gds"
    spec.write_text('name = "c"\nkind = "latch"\n[layout]\nplacer = "smt"\n[rated]\ntt = 1000\n')
    result.write_text("layout")
    provenance.record(result, [provenance.Part(spec, ("kind", "layout"))], root=tmp_path)
    spec.write_text(spec.read_text() + "ss = 500\n")
    assert provenance.stale(result, tmp_path) is None
    spec.write_text(spec.read_text().replace('"smt"', '"flat"'))
    assert provenance.stale(result, tmp_path) == "c.gds was made from another spec.toml#kind,layout than today's"
    spec.write_text(spec.read_text().replace('"flat"', '"smt"').replace('"latch"', '"flipflop"'))
    assert provenance.stale(result, tmp_path) == "c.gds was made from another spec.toml#kind,layout than today's"
    spec.write_text(spec.read_text().replace('"flipflop"', '"latch"'))
    assert provenance.stale(result, tmp_path) is None


def test_a_partial_rerun_keeps_the_earlier_inputs_it_did_not_replace(tmp_path, monkeypatch):
    """lvs --cell b after a's layout changed: the merged record still names a's old layout."""
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    a, b, result = tmp_path / "a.gds", tmp_path / "b.gds", tmp_path / "results.json"
    for p in (a, b, result):
        p.write_text(p.name)
    provenance.record(result, [a, b], root=tmp_path)
    a.write_text("a, redrawn")
    result.write_text("b checked again")
    provenance.record(result, [b], merge=True, root=tmp_path)
    assert provenance.stale(result, tmp_path) == "results.json was made from another a.gds than today's"


def test_report_and_sim_refuse_results_of_an_earlier_layout(project_with_netlists):
    """The reproduction: a cell redrawn with `cells` alone; `report` and `sim` then read the
    DRC verdict and the netlist of the earlier layout. Each refuses in one line naming the file
    and the input that changed; before the redraw both read them."""
    project = project_with_netlists
    _copy_build(project, "drc", "lvs")
    assert run_cli("report", cwd=project).returncode == 0
    sp = project / "cells" / "rtspc_inv_1" / "rtspc_inv_1.sp"
    assert "MN0 Y A VSS VSS sg13_lv_nmos W=0.74 L=0.13" in sp.read_text()
    sp.write_text(sp.read_text().replace("W=0.74", "W=0.80"))           # the cell re-sized
    proc = run_cli("cells", "--cell", "rtspc_inv_1", cwd=project)
    assert proc.returncode == 0, proc.stderr
    report = run_cli("report", cwd=project)
    assert report.returncode == 2 and report.stderr.strip().splitlines() == [
        "resize-tspc: error: build/drc/results.json was made from another build/gds/rtspc.gds than today's: "
        "rerun 'drc'"], report.stderr
    sim = run_cli("sim", "--cell", "rtspc_inv_1", "--corner", "tt", cwd=project)
    assert sim.returncode == 2 and sim.stderr.strip().splitlines() == [
        "resize-tspc: error: build/pex/rtspc_inv_1.pex.spice was made from another build/gds/rtspc_inv_1.gds "
        "than today's: rerun 'pex'"], sim.stderr


# --- the leash passes on how its program ended ----------------------------------------------

@pytest.mark.parametrize("how, code", [("exit 3", 3), ("kill -KILL $$", -signal.SIGKILL),
                                       ("kill -SEGV $$", -signal.SIGSEGV), ("kill -TERM $$", -signal.SIGTERM)])
def test_a_program_ends_for_the_flow_as_it_ended(how, code):
    """The leash stands between the flow and each program: an exit code or a killing signal
    (a crash, the memory killer) reaches the flow as if there were no leash."""
    from resize_tspc.common import procs
    done = procs.run(["sh", "-c", f"echo out; echo err >&2; {how}"])
    assert (done.returncode, done.stdout, done.stderr) == (code, "out\n", "err\n")


def test_a_program_that_cannot_start_exits_127_with_one_line():
    from resize_tspc.common import procs
    done = procs.run(["rtspc-no-such-program"])
    assert done.returncode == 127
    assert done.stderr == "leash: cannot start rtspc-no-such-program: No such file or directory\n"
