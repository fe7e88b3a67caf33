import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest
from resize_tspc.common import corners, paths

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


_config = None     # for pytest's terminal reporter, which can write past the capture


def pytest_configure(config):
    """The runs of a test session write their reports into a folder of their own, so a test
    run leaves the committed reports/ as it found them (the stages read RTSPC_REPORTS)."""
    global _config
    _config = config
    os.environ["RTSPC_REPORTS"] = tempfile.mkdtemp(prefix="rtspc-reports-")


def pytest_unconfigure(config):
    shutil.rmtree(os.environ.pop("RTSPC_REPORTS", ""), ignore_errors=True)


def run_cli(*args, env=None, cwd=ROOT):
    """Run the command line as a user would; returns the CompletedProcess.
    Prints a progress line with its time on the terminal (CI shows stage times)."""
    start = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", "resize_tspc", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)
    line = f"[stage] {' '.join(args)}: exit {proc.returncode} in {time.monotonic() - start:.0f} s"
    reporter = _config and _config.pluginmanager.getplugin("terminalreporter")
    if reporter is not None:
        with _config.pluginmanager.getplugin("capturemanager").global_and_fixture_disabled():
            reporter.write_line("")
            reporter.write_line(line)
    return proc


def git(root, *args):
    """git in a scratch project, with a fixed identity and HOME (no user's settings)."""
    subprocess.run(["git", *args], cwd=root, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(root), "PATH": os.environ["PATH"]})


def commit_all(root, message="start"):
    """A scratch project made a git checkout whose one commit holds all its files."""
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", message)


@pytest.fixture(scope="session")
def built():
    """The whole foundation flow from source: draw, kit DRC, kit LVS, XOR, report."""
    proc = run_cli("cells", "drc", "lvs", "xor", "report")
    print(proc.stdout[-4000:], proc.stderr[-4000:])
    return proc


@pytest.fixture(scope="session")
def extracted(built):
    """klayout-pex of every cell and of the kit reference (post-layout, Monte Carlo and sizing tests)."""
    proc = run_cli("pex")
    assert proc.returncode == 0, proc.stderr[-3000:]
    return json.loads((paths.PEX_DIR / "results.json").read_text())


@pytest.fixture
def scratch_project(tmp_path):
    """A copy of the sources (no build) to break things in, never the real tree."""
    dst = tmp_path / "proj"
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns("build", "venvs", ".venv", ".git", "__pycache__",
                                                             "*.egg-info"))
    (dst / "venvs").symlink_to(ROOT / "venvs")      # the environments are shared, never copied
    (dst / ".venv").symlink_to(ROOT / ".venv")
    return dst


@pytest.fixture(scope="session")
def simulated(extracted):
    # the corners the table has CI run the function benches at
    proc = run_cli("sim", *(a for c in corners.ci("function") for a in ("--corner", c)))
    # exits non-zero while a bench mismatches; the JSON says which
    print(proc.stdout[-3000:], proc.stderr[-2000:])
    return json.loads((paths.BUILD / "sim" / "function.json").read_text())


@pytest.fixture(scope="session")
def measured(extracted):
    """Post-layout metrics of every TSPC cell and of sg13g2_dfrbp_1 at the corners the table has
    CI measure at (ci "metrics": those the figures list reads its speed, area, energy, clock-load
    and holding rows at; the D setup/hold bisections, read by the post-layout report only, are
    left out for time)."""
    proc = run_cli("measure", *(a for c in corners.ci("metrics") for a in ("--corner", c)), "--no-setup-hold")
    assert proc.returncode == 0, proc.stderr[-3000:]
    return json.loads((paths.BUILD / "sim" / "measure.json").read_text())
