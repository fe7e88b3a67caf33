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


def _progress(line: str) -> None:
    """A line on the terminal past pytest's capture (CI shows stage times)."""
    reporter = _config and _config.pluginmanager.getplugin("terminalreporter")
    if reporter is not None:
        with _config.pluginmanager.getplugin("capturemanager").global_and_fixture_disabled():
            reporter.write_line("")
            reporter.write_line(line)


def run_cli(*args, env=None, cwd=ROOT):
    """Run the command line as a user would; returns the CompletedProcess.
    Prints a progress line with its time on the terminal (CI shows stage times)."""
    start = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", "resize_tspc", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)
    _progress(f"[stage] {' '.join(args)}: exit {proc.returncode} in {time.monotonic() - start:.0f} s")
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


# --- the CI-size Monte Carlo, beside the other tests -----------------------------------------------
# It is the longest stage of a test session (two cores busy for 10 to 14 minutes) and reads only
# build/pex: started as soon as the extraction is there, it runs on the cores that the other
# tests' single-threaded steps (the kit DRC, lclayout, Python) leave idle. test_montecarlo.py's
# mc_ci waits for it (mc_ci_result). Results do not depend on the order (one seed per sample).
MC_CI_SAMPLES = 100
MC_CI_CORNERS = corners.ci("montecarlo")
_mc_ci: dict = {}


def pytest_collection_modifyitems(session, config, items):
    _mc_ci["wanted"] = any("mc_ci" in item.fixturenames for item in items)


@pytest.fixture(scope="session", autouse=True)
def _monte_carlo_beside_the_tests(request, tmp_path_factory):
    if not _mc_ci.get("wanted"):
        yield
        return
    try:
        request.getfixturevalue("extracted")
    except Exception as err:         # the tests that need the extraction fail on it themselves
        _mc_ci["not_started"] = f"not started: the extraction failed ({str(err)[:300]})"
        yield
        return
    out = tmp_path_factory.mktemp("mc_report")
    (paths.BUILD / "mc" / "results.json").unlink(missing_ok=True)
    args = ["mc", "--samples", str(MC_CI_SAMPLES), "--seed", "1", "--report-dir", str(out),
            *(a for c in MC_CI_CORNERS for a in ("--corner", c))]
    logs = [open(out.parent / f"mc_ci.{kind}", "w+") for kind in ("stdout", "stderr")]
    proc = subprocess.Popen([sys.executable, "-m", "resize_tspc", *args], cwd=ROOT, text=True,
                            stdout=logs[0], stderr=logs[1])
    _mc_ci.update(proc=proc, args=args, out=out, logs=logs, start=time.monotonic())
    _progress(f"[stage] {' '.join(args)}: started beside the tests")
    yield
    if proc.poll() is None:          # the session ended before a test waited for it
        proc.terminate()             # the flow stops its ngspice runs on SIGTERM (one line, exit 143)
        proc.wait()
    for log in logs:
        log.close()


def mc_ci_result():
    """Wait for the CI-size Monte Carlo started beside the tests: (CompletedProcess, report folder)."""
    if "proc" not in _mc_ci:
        pytest.fail(f"the CI-size Monte Carlo was {_mc_ci.get('not_started', 'not started')}")
    proc = _mc_ci["proc"]
    code = proc.wait()
    out = []
    for log in _mc_ci["logs"]:
        log.seek(0)
        out.append(log.read())
    _progress(f"[stage] {' '.join(_mc_ci['args'])}: exit {code} in {time.monotonic() - _mc_ci['start']:.0f} s "
              "(beside the tests)")
    return subprocess.CompletedProcess(proc.args, code, out[0], out[1]), _mc_ci["out"]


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
