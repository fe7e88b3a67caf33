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


def _script(tmp_path, crashes: int, exit_code: int = 139):
    """A stand-in for a kit script: KLayout's crash banner on its first `crashes` runs, then a
    report of its own. Each run counts itself in runs.txt."""
    script = tmp_path / "kit_check.py"
    script.write_text(
        "import pathlib, sys\n"
        f"runs = pathlib.Path({str(tmp_path / 'runs.txt')!r})\n"
        "n = len(runs.read_text()) if runs.exists() else 0\n"
        "runs.write_text('x' * (n + 1))\n"
        f"if n < {crashes}:\n"
        "    print('ERROR: Signal number: 11')\n"
        f"    sys.exit({exit_code})\n"
        "pathlib.Path(sys.argv[1], 'check_full.lyrdb').write_text('report')\n")
    return [sys.executable, str(script), str(tmp_path)]


def test_a_klayout_crash_reruns_the_whole_check(tmp_path):
    (tmp_path / "old_full.lyrdb").write_text("an earlier run's report")
    proc = checks.run_kit_script(_script(tmp_path, crashes=1), tmp_path / "run.out", stale="*.lyrdb")
    assert proc.returncode == 0 and (tmp_path / "runs.txt").read_text() == "xx"
    assert sorted(p.name for p in tmp_path.glob("*.lyrdb")) == ["check_full.lyrdb"]
    assert "attempt 1: exit 139" in (tmp_path / "run.out").read_text()


def test_a_check_that_always_crashes_is_an_error_and_other_failures_are_not_rerun(tmp_path):
    with pytest.raises(checks.CheckError, match="crashed in all 3 runs"):
        checks.run_kit_script(_script(tmp_path, crashes=5), tmp_path / "run.out")
    assert (tmp_path / "runs.txt").read_text() == "xxx"
    other = tmp_path / "other"
    other.mkdir()
    plain = _script(other, crashes=5, exit_code=1)
    plain[1:2] = ["-c", "import sys; print('no such layout'); sys.exit(1)"]
    assert checks.run_kit_script(plain, other / "run.out").returncode == 1
    assert "attempt 2" not in (other / "run.out").read_text()
