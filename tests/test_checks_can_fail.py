"""Each check proves it can fail on a deliberately broken input."""
import sys

import klayout.db as db
import pytest

from resize_tspc.common import netlist, tech
from resize_tspc.common.paths import GDS_DIR
from resize_tspc.signoff import checks, xor


def _kit_cell(tmp_path, name="sg13g2_inv_1"):
    """One kit cell written to a scratch GDS at test time (never stored in the repo)."""
    kit = db.Layout()
    kit.read(str(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    out = db.Layout()
    out.dbu = kit.dbu
    out.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return path


def test_xor_finds_a_kit_cell(tmp_path):
    assert ("sg13g2_inv_1", "sg13g2_inv_1") in xor.equal_pairs(_kit_cell(tmp_path))


def test_lvs_catches_wrong_width(built, tmp_path):
    cell = netlist.parse(GDS_DIR.parent.parent / "cells" / "rtspc_nand2_1" / "rtspc_nand2_1.sp")
    cdl = tmp_path / "nand.cdl"
    cdl.write_text(netlist.to_cdl(cell).replace("W=0.74u", "W=0.64u", 1))
    result = checks.run_lvs(GDS_DIR / "rtspc_nand2_1.gds", cdl, "rtspc_nand2_1", tmp_path / "lvs")
    assert result.status == "FAIL"


def test_rail_check_catches_short(built, tmp_path):
    """A deviceless cell with its rails shorted by a Metal1 bar."""
    layout = db.Layout()
    layout.read(str(GDS_DIR / "rtspc_fill_2.gds"))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0.4, 0, 0.6, tech.ROW.height))
    broken = tmp_path / "short.gds"
    layout.write(str(broken))
    result = checks.run_lvs(broken, tmp_path / "unused.cdl", cell.name, tmp_path / "lvs", pins=["VDD", "VSS"])
    assert result.status == "FAIL"
    good = checks.run_lvs(GDS_DIR / "rtspc_fill_2.gds", tmp_path / "unused.cdl", cell.name, tmp_path / "lvs2",
                          pins=["VDD", "VSS"])
    assert good.status == "PASS"


def _script(tmp_path, crashes: int, exit_code: int = 139, counter=None):
    """A stand-in for a kit script: KLayout's crash banner on its first `crashes` runs, then a
    report of its own. Each run counts itself in `counter`, outside the run folder (which is
    emptied before each attempt)."""
    script = tmp_path.parent / f"{tmp_path.name}-kit_check.py"
    counter = counter or tmp_path.parent / f"{tmp_path.name}-runs.txt"
    script.write_text(
        "import pathlib, sys\n"
        f"runs = pathlib.Path({str(counter)!r})\n"
        "n = len(runs.read_text()) if runs.exists() else 0\n"
        "runs.write_text('x' * (n + 1))\n"
        f"if n < {crashes}:\n"
        "    print('ERROR: Signal number: 11')\n"
        f"    sys.exit({exit_code})\n"
        "pathlib.Path(sys.argv[1], 'check_full.lyrdb').write_text('report')\n")
    return [sys.executable, str(script), str(tmp_path)]


def test_a_klayout_crash_reruns_the_whole_check(tmp_path):
    (tmp_path / "old_full.lyrdb").write_text("an earlier run's report")
    (tmp_path / "input.gds").write_text("an input of this run")
    runs = tmp_path.parent / f"{tmp_path.name}-runs.txt"
    proc = checks.run_kit_script(_script(tmp_path, crashes=1, counter=runs), tmp_path / "run.out", keep={"input.gds"})
    assert proc.returncode == 0 and runs.read_text() == "xx"
    # the earlier run's report is gone before the first attempt; this run's input stays
    assert sorted(p.name for p in tmp_path.iterdir()) == ["check_full.lyrdb", "input.gds", "run.out"]
    assert "attempt 1: exit 139" in (tmp_path / "run.out").read_text()


def test_a_check_that_always_crashes_is_an_error_and_other_failures_are_not_rerun(tmp_path):
    runs = tmp_path.parent / f"{tmp_path.name}-runs.txt"
    with pytest.raises(checks.CheckError, match=f"crashed in all {checks.KIT_ATTEMPTS} runs"):
        checks.run_kit_script(_script(tmp_path, crashes=9, counter=runs), tmp_path / "run.out")
    assert runs.read_text() == "x" * checks.KIT_ATTEMPTS
    other = tmp_path / "other"
    other.mkdir()
    plain = [sys.executable, "-c", "import sys; print('no such layout'); sys.exit(1)"]
    assert checks.run_kit_script(plain, other / "run.out").returncode == 1
    assert "attempt 2" not in (other / "run.out").read_text()


def test_a_crash_banner_with_exit_0_reruns_too(tmp_path):
    """run_drc.py --mp logs a table whose KLayout crashed, merges the others and exits 0 (seen
    here: sg13g2_maximal, signal 11, then 'Check Passed'): the banner reruns the check."""
    runs = tmp_path.parent / f"{tmp_path.name}-runs.txt"
    proc = checks.run_kit_script(_script(tmp_path, crashes=1, exit_code=0, counter=runs), tmp_path / "run.out")
    assert proc.returncode == 0 and runs.read_text() == "xx"
    assert "attempt 1: exit 0" in (tmp_path / "run.out").read_text()
