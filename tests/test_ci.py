"""CI's tool check (.ci/tools.sh, sourced by .ci/run): a present tool passes, a missing one
whose Debian package cannot be had stops CI with one line naming it and how to get it."""
import os
import shutil
import subprocess

from resize_tspc.reports import figures

BASH = shutil.which("bash")


def _run(commands: str, env: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([BASH, "-c", f"source .ci/tools.sh; {commands}; echo still-here"], cwd=figures.ROOT,
                          capture_output=True, text=True, env=env)


def test_a_present_tool_passes(tmp_path):
    proc = _run('need bash bash "Debian package bash"', {"PATH": os.environ["PATH"]})
    assert proc.returncode == 0 and proc.stdout == "still-here\n", proc


def test_a_missing_tool_without_a_package_stops_with_one_line(tmp_path):
    proc = _run('need rtspc_no_such_tool - "build it from source"', {"PATH": str(tmp_path)})
    assert proc.returncode == 1
    assert proc.stdout == "[ci] missing: rtspc_no_such_tool (build it from source)\n", proc


def test_a_missing_tool_whose_package_cannot_be_installed_stops_with_one_line(tmp_path):
    # no apt-get on this PATH: the package route is closed, so the line says what to get
    proc = _run('need rtspc_no_such_tool rtspc-no-such-package "Debian package rtspc-no-such-package"',
                {"PATH": str(tmp_path)})
    assert proc.returncode == 1
    assert proc.stdout == "[ci] missing: rtspc_no_such_tool (Debian package rtspc-no-such-package)\n", proc


def test_a_missing_kit_stops_with_one_line(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    proc = _run("check_tools", env)
    assert proc.returncode == 1
    assert proc.stdout == f"[ci] missing: the ihp-sg13g2 kit in PDK_ROOT={tmp_path / 'nokit'}\n", proc


def test_the_ci_report_names_no_temporary_folder(tmp_path):
    """A stage run in pytest's folder is reported with that folder named, not the machine's path."""
    import tempfile
    from resize_tspc.reports import ci as cireport
    log = tmp_path / "ci.log"
    run_folder = f"{tempfile.gettempdir()}/pytest-of-root/pytest-14"     # where pytest puts its folders
    log.write_text("[ci] set-up done in 60 s\n"
                   f"[stage] mc --samples 2 --report-dir {run_folder}/test_bad_0/r --corner ss: exit 2 in 0 s\n"
                   "[stage] cells drc: exit 0 in 104 s\n"
                   "209 passed in 1373.08s (0:22:53)\n")
    text = cireport.write(log, "2 cores", tmp_path / "ci.md").read_text()
    assert "| mc --samples 2 --report-dir <pytest tmp>/test_bad_0/r --corner ss | 2 | 0 |" in text
    assert run_folder not in text and "| cells drc | 0 | 104 |" in text
