"""Bad input gives one clear error line naming the cell and the cause, and a non-zero exit."""
import os
import shutil

import pytest

from conftest import CASES, run_cli
from resize_tspc.common import netlist, tech


@pytest.mark.parametrize("case, cause", [("bad_syntax", "MOS line needs"),
                                         ("bad_device", "unknown device 'sg13_hv_pmosx'")])
def test_parser_names_cell_and_cause(case, cause):
    with pytest.raises(netlist.NetlistError) as err:
        netlist.parse(CASES / case / f"{case}.sp")
    assert str(err.value).startswith(f"{case}: ")
    assert cause in str(err.value)


def _plant(project, case):
    """A case's schematic as a cell folder, with an inverter's spec (the cases have its pins)."""
    cell_dir = project / "cells" / case
    cell_dir.mkdir()
    shutil.copy(CASES / case / f"{case}.sp", cell_dir)
    inv = (project / "cells" / "rtspc_inv_1" / "spec.toml").read_text()
    (cell_dir / "spec.toml").write_text(inv.replace('"rtspc_inv_1"', f'"{case}"'))


@pytest.mark.parametrize("case", ["bad_syntax", "bad_device"])
def test_cli_rejects_bad_schematic_and_keeps_outputs(scratch_project, case):
    gds = scratch_project / "build" / "gds"
    gds.mkdir(parents=True)
    earlier = gds / "rtspc_inv_1.gds"
    earlier.write_bytes(b"earlier good output")
    _plant(scratch_project, case)
    proc = run_cli("cells", cwd=scratch_project)
    assert proc.returncode != 0
    errors = [l for l in proc.stderr.splitlines() if "error" in l]
    assert len(errors) == 1 and case in errors[0], proc.stderr
    assert earlier.read_bytes() == b"earlier good output"
    assert sorted(p.name for p in gds.iterdir()) == ["rtspc_inv_1.gds"]


def test_missing_pdk_root(scratch_project):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = run_cli("cells", env=env, cwd=scratch_project)
    assert proc.returncode != 0
    assert "PDK_ROOT is not set" in proc.stderr


def test_unknown_cell_name(scratch_project):
    proc = run_cli("lvs", "--cell", "rtspc_nosuch_1", cwd=scratch_project)
    assert proc.returncode != 0 and "rtspc_nosuch_1" in proc.stderr


def test_row_fits_the_kit_rules():
    assert tech.check_row() == []
    assert tech.rule("M1.b") == tech.rule("M1_b") > 0
    with pytest.raises(tech.KitError):
        tech.rule("NoSuchRule_z")


def test_undrawable_cell_named_and_outputs_kept(scratch_project):
    """A cell whose devices would need more fingers than a cell may fold: one error line."""
    gds = scratch_project / "build" / "gds"
    gds.mkdir(parents=True)
    (gds / "rtspc_inv_1.gds").write_bytes(b"earlier good output")
    _plant(scratch_project, "rtspc_toowide_1")
    proc = run_cli("cells", "--cell", "rtspc_toowide_1", cwd=scratch_project)
    assert proc.returncode != 0
    errors = [l for l in proc.stderr.splitlines() if "error" in l]
    assert len(errors) == 1 and "rtspc_toowide_1: MP0: W=6 um needs 5 fingers" in errors[0], proc.stderr
    assert sorted(p.name for p in gds.iterdir()) == ["rtspc_inv_1.gds"]
    assert (gds / "rtspc_inv_1.gds").read_bytes() == b"earlier good output"


def test_kit_tools_get_our_kit_whatever_the_shell_carries(monkeypatch, tmp_path):
    """The shell may carry PDK for another kit: the kit's .spiceinit builds its model paths
    from $PDK, so ngspice run as the shell would fails, and through the project it works."""
    import subprocess
    from resize_tspc.sim import spice
    monkeypatch.setenv("PDK", "nokit")
    assert tech.kit_env()["PDK"] == "ihp-sg13g2"
    models = tech.kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    deck = (f".lib {models} mos_tt\nVD d 0 1.2\nVG g 0 1.2\nXM1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u\n"
            ".control\nop\nprint -i(VD)\n.endc\n.end\n")
    log = spice.run(deck, tmp_path / "ours", "nmos")
    assert "i(vd)" in log.read_text().lower()
    shell = tmp_path / "shell"
    shell.mkdir()
    (shell / ".spiceinit").write_text((tmp_path / "ours" / ".spiceinit").read_text())
    (shell / "nmos.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "nmos.sp"], cwd=shell, capture_output=True, text=True)
    assert proc.returncode != 0 or "i(vd)" not in (proc.stdout + proc.stderr).lower()
