"""The daily run as a user meets it: one line for every bad input (exit 2), a page per stage,
the exit code of a daily run (a regression against the committed figures report fails it, a
row already in the list does not), reports free of per-run noise, `make all` rerunning only
what changed, and nothing left outside the project."""
import errno
import json
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from conftest import CASES, ROOT, run_cli
from resize_tspc import cli
from resize_tspc.common import errors, files, netlist, paths, provenance, tech
from resize_tspc.reports import figures
from resize_tspc.signoff import stages as signoff_stages


def _one_error_line(proc, *needles):
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2, (proc.returncode, proc.stderr)
    assert len(lines) == 1 and lines[0].startswith("resize-tspc: error: "), proc.stderr
    for needle in needles:
        assert needle in lines[0], lines[0]
    assert "usage:" not in proc.stdout + proc.stderr
    return lines[0]


# --- bad input: one line, exit 2 -------------------------------------------------------------

@pytest.mark.parametrize("args, needles", [
    (["nosuch"], ["unknown stage 'nosuch'"]),
    (["cells", "nosuch"], ["unknown stage 'nosuch'"]),
    ([], ["no stage given"]),
    (["mc", "--samples", "abc"], ["--samples", "'abc' is not a whole number"]),
    (["mc", "--samples", "0"], ["--samples", "0 is not at least 1"]),
    (["mc", "--batch", "-3"], ["--batch", "-3 is not at least 1"]),
    (["mc", "--spread", "wide"], ["--spread", "invalid choice: 'wide'"]),
    (["measure", "--corner", "nokit"], ["--corner", "unknown corner 'nokit'"]),
    (["measure", "--cell", "rtspc_inv_1"], ["no metrics bench: rtspc_inv_1"]),
    (["size", "--cell", "rtspc_dff9n_1", "--mode", "quick"], ["--mode", "invalid choice: 'quick'"]),
    (["size", "--cell", "rtspc_dff9n_1", "--target-mhz", "-5"], ["--target-mhz", "-5 is not above 0"]),
    (["cells", "--samples", "10"], ["--samples is an option of mc, not of cells"]),
    (["drc", "--bogus"], ["unrecognized arguments: --bogus"]),
])
def test_bad_command_line_is_one_line(args, needles):
    _one_error_line(run_cli(*args), *needles)


def test_a_bad_make_variable_is_one_line():
    proc = subprocess.run(["make", "-s", "mc", "MC_SAMPLES=abc"], cwd=ROOT, capture_output=True, text=True)
    ours = [ln for ln in proc.stderr.splitlines() if ln.startswith("resize-tspc")]
    assert proc.returncode != 0 and ours == ["resize-tspc: error: --samples: 'abc' is not a whole number"], proc.stderr
    assert "usage:" not in proc.stdout + proc.stderr


def test_every_stage_has_its_own_page():
    pages = {}
    for stage in cli.STAGE_LIST:
        proc = run_cli(stage.name, "--help")
        assert proc.returncode == 0 and not proc.stderr, proc.stderr
        page = proc.stdout
        assert page.startswith(f"usage: resize-tspc {stage.name} ") and "reads:" in page and "writes:" in page, page
        for name in cli.OPTIONS:
            flag = cli.OPTIONS[name][0][0]
            listed = re.search(rf"^\s+{re.escape(flag)}( |$)", page, re.M) is not None
            assert listed is (name in stage.options), (stage.name, flag)
        pages[stage.name] = page
    assert "--samples" in pages["mc"] and "--mode" not in pages["mc"]
    assert "--mode" in pages["size"] and "--samples" not in pages["size"]
    assert "build/mc/results.json" in pages["mc"] and "reports/sizing.md" in pages["size"]
    assert len(set(pages.values())) == len(pages)
    top = run_cli("--help").stdout
    assert all(f"  {s.name} " in top for s in cli.STAGE_LIST)


def test_build_folder_that_cannot_be_written(scratch_project):
    (scratch_project / "build").write_text("a file where the build folder goes\n")
    _one_error_line(run_cli("xor", cwd=scratch_project), "build", "is not a folder")


def test_full_disk_is_one_line_and_keeps_the_last_report(scratch_project):
    """reports/figures.md's temporary file is /dev/full: a real ENOSPC while writing it."""
    report = scratch_project / "reports" / "figures.md"
    before = report.read_text()
    (scratch_project / "reports" / "figures.md.tmp").symlink_to("/dev/full")
    line = _one_error_line(run_cli("figures", cwd=scratch_project), "cannot write", "No space left on device")
    assert "figures.md.tmp" in line
    assert report.read_text() == before


def test_missing_tool_is_named(tmp_path):
    """ngspice not on PATH: the sim stage stops before it starts, naming the tool."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    env = dict(os.environ, PATH=str(bin_dir))
    _one_error_line(run_cli("sim", env=env), "ngspice not found on PATH", "stage sim")


@pytest.mark.parametrize("w, l, rule", [
    (0.74, 0.125, "Gat.a"),         # one grid step under the minimum gate length
    (0.74, 0.10, "Gat.a"),
    (0.74, 0.135, "lclayout draws every gate at 0.13"),     # one step over: legal, but not drawable
    (0.145, 0.13, "Act.a"),         # one grid step under the minimum Activ width
    (0.295, 0.13, "Cnt.a + 2 Cnt.c"),                       # one step under a contacted diffusion
])
def test_device_rules_one_step_past(w, l, rule):
    problems = tech.device_rule_problems(w, l)
    assert len(problems) == 1 and rule in problems[0], problems
    assert tech.device_rule_problems(0.30, 0.13) == []      # at both limits: fine
    assert tech.device_rule_problems(tech.rule("Act_a") + 0.15, tech.rule("Gat_a")) == []


def test_schematic_breaking_a_kit_rule_is_refused_before_drawing(scratch_project):
    with pytest.raises(netlist.NetlistError) as err:
        netlist.parse(CASES / "rtspc_shortl_1" / "rtspc_shortl_1.sp")
    assert "MN0: L=0.1 um is below the kit's minimum gate length (Gat.a = 0.13 um)" in str(err.value)
    cell_dir = scratch_project / "cells" / "rtspc_shortl_1"
    cell_dir.mkdir()
    (cell_dir / "rtspc_shortl_1.sp").write_text((CASES / "rtspc_shortl_1" / "rtspc_shortl_1.sp").read_text())
    inv = (scratch_project / "cells" / "rtspc_inv_1" / "spec.toml").read_text()     # an inverter's pins
    (cell_dir / "spec.toml").write_text(inv.replace('"rtspc_inv_1"', '"rtspc_shortl_1"'))
    proc = run_cli("cells", "--cell", "rtspc_shortl_1", cwd=scratch_project)
    _one_error_line(proc, "rtspc_shortl_1", "MN0", "L=0.1 um", "Gat.a = 0.13 um")
    assert "[cells]" not in proc.stdout                  # nothing was drawn
    assert not (scratch_project / "build" / "gds").exists()


# --- --keep-going: a finding goes to the list ------------------------------------------------

def test_a_finding_stops_a_stage_run_but_not_the_daily_run(monkeypatch, capsys):
    def finds(*_):
        raise errors.Finding("cells equal to kit cells: [('rtspc_inv_1', 'sg13g2_inv_1')]")
    monkeypatch.setattr(signoff_stages, "stage_xor", finds)
    assert cli.main(["xor"]) == 1
    assert "cells equal to kit cells" in capsys.readouterr().err
    assert cli.main(["--keep-going", "xor"]) == 0
    assert "[xor] finding (for the figures list): cells equal to kit cells" in capsys.readouterr().out


# --- the exit code of a daily run: regressions against the committed report ------------------

def _row(rid, limit):
    return (f'[[row]]\nid = "{rid}"\nrelease = "0.1.0"\ncell = "c"\ncorner = "tt"\nfigure = "f"\nop = "<="\n'
            f'limit = {limit}\nunit = "u"\nsource = "build/r.json"\nkey = "x"\ncommand = "make x"\n')


def _result(root: Path, data: dict) -> None:
    """build/r.json as a stage leaves it: the result and its record."""
    files.write_json(root / "build" / "r.json", data)
    provenance.record(root / "build" / "r.json", [], root=root)


def _project(root: Path, limits: dict, value: float) -> Path:
    (root / "spec").mkdir(parents=True, exist_ok=True)
    (root / "spec" / "targets.toml").write_text("\n".join(_row(r, lim) for r, lim in limits.items()))
    (root / "cells" / "c").mkdir(parents=True, exist_ok=True)
    _result(root, {"x": value})
    return root


def test_a_row_that_was_met_and_is_not_now_fails_the_run(tmp_path, capsys):
    root = _project(tmp_path, {"a": 1, "b": 2}, 1.5)            # a (<= 1) not met, b (<= 2) met
    baseline = tmp_path / "committed.md"
    figures.write_report(figures.evaluate(root), baseline)
    assert figures.met_rows(baseline.read_text()) == {"b"}
    figures.stage_figures(root, baseline=baseline)               # a is already in the list: no failure
    assert "a: f (c, tt): measured 1.5; limit <= 1 u [outside the limit]" in capsys.readouterr().out
    _project(tmp_path, {"a": 1, "b": 2}, 2.01)                   # b is now one step past its limit
    with pytest.raises(figures.Regression, match=r"1 row\(s\) met in .*committed.md are not met now: b \(outside"):
        figures.stage_figures(root, baseline=baseline)
    _result(root, {"y": 0})        # b's result gone: missing is a regression too
    with pytest.raises(figures.Regression, match=r"b \(missing\)"):
        figures.stage_figures(root, baseline=baseline)
    _project(tmp_path, {"a": 1, "b": 2}, 0.99)                   # both met: fine
    figures.stage_figures(root, baseline=baseline)


def test_the_baseline_is_the_committed_report_not_the_last_run(tmp_path, monkeypatch):
    """A daily run rewrites reports/figures.md; a second run still compares with HEAD's."""
    for k, v in {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                 "GIT_COMMITTER_EMAIL": "t@t"}.items():
        monkeypatch.setenv(k, v)
    root = _project(tmp_path, {"a": 1}, 0.5)
    figures.stage_figures(root)                                   # no baseline yet: no check
    (root / ".gitignore").write_text("build/\n")
    for args in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "met"]):
        subprocess.run(["git", *args], cwd=root, check=True)
    _project(tmp_path, {"a": 1}, 1.01)
    for _ in range(2):
        with pytest.raises(figures.Regression, match=r"reports/figures.md at HEAD are not met now: a"):
            figures.stage_figures(root)
    assert "a" not in figures.met_rows((root / figures.REPORT).read_text())


def test_daily_run_exit_code_from_the_command_line(scratch_project, tmp_path):
    """The scratch project has no results: every row is missing. Against a report that shows
    no row met that is the list (exit 0); against the committed report it is a regression of
    every row met there, named in one line (exit 1)."""
    nothing_met = tmp_path / "none.md"
    nothing_met.write_text("# Figures\n\n## Every row\n\n| id | met |\n")
    proc = run_cli("figures", "--baseline", str(nothing_met), cwd=scratch_project)
    assert proc.returncode == 0, proc.stderr
    assert figures.HEADING in proc.stdout and "[missing]" in proc.stdout
    committed = tmp_path / "committed.md"          # in pytest's folder: the CI report names no clone path
    committed.write_text((ROOT / figures.REPORT).read_text())
    was_met = figures.met_rows(committed.read_text())
    assert len(was_met) > 100
    proc = run_cli("figures", "--baseline", str(committed), cwd=scratch_project)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 1 and len(lines) == 1, proc.stderr
    count = int(lines[0].split("resize-tspc: regression: ")[1].split(" ")[0])
    assert 100 < count <= len(was_met), lines[0]       # rows read from build/ (lib/ and reports/ are committed)
    assert "drc-rtspc_inv_1 (missing)" in lines[0]
    assert figures.HEADING in proc.stdout                          # the list is printed all the same


# --- committed reports: no per-run noise ------------------------------------------------------

def test_a_run_time_row_keeps_its_value_out_of_the_report(tmp_path):
    root = tmp_path
    (root / "spec").mkdir()
    (root / "spec" / "targets.toml").write_text(_row("t", 300).replace('unit = "u"', 'unit = "s"'))
    (root / "cells" / "c").mkdir(parents=True)
    reports = []
    for seconds in (222.0, 251.0, 301.0):
        _result(root, {"x": seconds})
        verdicts = figures.evaluate(root)
        reports.append(figures.write_report(verdicts, root / "f.md").read_text())
        figures.write_record(verdicts, root / figures.RECORD)
        assert json.loads((root / figures.RECORD).read_text())["t"]["measured"] == seconds
        assert str(int(seconds)) not in reports[-1]
    assert reports[0] == reports[1] != reports[2]                # only the verdict shows: met, met, not met
    assert "| t | c | tt | f | <= 300 s | (run time) | - | yes |" in reports[0]


def test_the_cells_report_is_the_same_whatever_the_run_took(built, tmp_path, monkeypatch):
    from resize_tspc.reports import cells as report
    monkeypatch.setenv("RTSPC_REPORTS", str(tmp_path / "a"))
    first = report.write_cells_report().read_text()
    draw_json = paths.GDS_DIR / "draw.json"
    kept = draw_json.read_text()
    try:
        data = json.loads(kept)
        data["seconds"] *= 3
        for d in data["cells"].values():
            d["seconds"] = d["seconds"] * 7 + 1
        files.write_json(draw_json, data)
        provenance.record(draw_json, [], merge=True)     # as if the run had taken that long
        monkeypatch.setenv("RTSPC_REPORTS", str(tmp_path / "b"))
        assert report.write_cells_report().read_text() == first
    finally:
        draw_json.write_text(kept)
        provenance.record(draw_json, [], merge=True)
    assert "(s)" not in first and " s." not in first


def test_committed_reports_carry_no_run_times():
    """Run times live in build/times/ and reports/ci.md (CI's own report) only."""
    for path in sorted((ROOT / "reports").glob("*.md")):
        if path.name == "ci.md":
            continue
        text = path.read_text()
        for noise in ("time (s)", "(s) |", "| seconds |", "s wall", "ngspice (s)", "## Run time", "samples per second"):
            assert noise not in text, (path.name, noise)


# --- make all: a stage reruns only when its inputs changed ------------------------------------

MAKE_COPY = ("Makefile", "pyproject.toml", "cells", "resize_tspc", "sim", "spec", "blocks", "reports")


def _make_project(tmp_path) -> Path:
    import shutil
    root = tmp_path / "proj"
    root.mkdir(parents=True)
    for name in MAKE_COPY:
        src = ROOT / name
        (shutil.copytree if src.is_dir() else shutil.copy)(src, root / name)
    for tool in (".venv/.installed", ".venv/bin/python", "venvs/lclayout/bin/python", "venvs/kpex/bin/kpex"):
        (root / tool).parent.mkdir(parents=True, exist_ok=True)
        (root / tool).write_text("")
    stamps = root / "build" / "stamp"
    stamps.mkdir(parents=True)
    later = time.time() + 100
    for stage in ("cells", "drc", "lvs", "xor", "report", "pex", "sim", "measure", "postlayout", "mc", "lef",
                  "liberty", "size", "block", "repeat", "figures"):
        (stamps / stage).write_text("")
        os.utime(stamps / stage, (later, later))
    (root / "build" / "figures.txt").write_text("== Figures not yet met ==\n")
    for p in ((root / ".venv" / ".installed"),):
        os.utime(p, (later, later))
    return root


def _would_run(root: Path) -> list[str]:
    proc = subprocess.run(["make", "-n", "all"], cwd=root, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return [ln.split("== make all: ")[1].split(" (")[0] for ln in proc.stdout.splitlines() if "== make all: " in ln]


def test_make_all_reruns_only_what_changed(tmp_path):
    root = _make_project(tmp_path)
    assert _would_run(root) == []                                   # everything up to date: nothing reruns
    soon = time.time() + 200

    def touch(rel):
        os.utime(root / rel, (soon, soon))
    touch("spec/targets.toml")
    assert _would_run(root) == ["figures"]
    touch("blocks/flow.tcl")
    assert _would_run(root) == ["block", "repeat", "figures"]
    touch("sim/montecarlo.sp")
    assert _would_run(root) == ["sim", "measure", "postlayout", "mc", "liberty", "size", "block", "repeat",
                                 "figures"]
    touch("cells/rtspc_inv_1/rtspc_inv_1.sp")
    every = ["cells", "drc", "lvs", "xor", "report", "pex", "sim", "measure", "postlayout", "mc", "lef", "liberty",
             "size", "block", "repeat", "figures"]
    assert _would_run(root) == every
    for k, tool in enumerate(("resize_tspc/sim/measure.py", "resize_tspc/flow.py", "spec/corners.toml")):
        _make_project(tmp_path / f"again{k}")
        root = tmp_path / f"again{k}" / "proj"
        os.utime(root / tool, (soon, soon))         # the tool or the corner table changed: every stage
        assert _would_run(root) == every, tool


# --- nothing left outside the project ---------------------------------------------------------

def test_a_run_leaves_nothing_in_the_temporary_folder_and_clean_removes_the_link(built, scratch_project, tmp_path):
    import shutil
    shutil.copytree(paths.GDS_DIR, scratch_project / "build" / "gds")     # the other cells, drawn by the build
    tmp = tmp_path / "tmp"
    tmp.mkdir()
    proc = run_cli("cells", "--cell", "rtspc_inv_1", env=dict(os.environ, TMPDIR=str(tmp)), cwd=scratch_project)
    assert proc.returncode == 0, proc.stderr
    assert list(tmp.iterdir()) == []
    link = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-c",
                           "from resize_tspc.layout import draw; print(draw.lclayout_link())"],
                          cwd=scratch_project, capture_output=True, text=True, check=True).stdout.strip()
    assert Path(link).is_symlink()            # the one thing a run leaves outside: lclayout's fixed-length link
    proc = subprocess.run(["make", "clean"], cwd=scratch_project, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert not Path(link).exists() and not Path(link).is_symlink()
    assert not (scratch_project / "build").exists()
