"""Monte Carlo: the CI-size run on the extracted cells, reproducibility by seed,
the Dask runner, crashed samples counted as errors, and bad input."""
import json
from dataclasses import asdict

import pytest

from conftest import CASES, MC_CI_CORNERS, MC_CI_SAMPLES, mc_ci_result, run_cli
from resize_tspc.common import files, paths
from resize_tspc.sim import montecarlo as mc

CI_SAMPLES = MC_CI_SAMPLES
CORNERS = MC_CI_CORNERS


@pytest.fixture(scope="session")
def mc_ci(extracted):
    """The CI-size Monte Carlo: every cell at the table's CI Monte Carlo corners, CI_SAMPLES
    mismatch samples each (started beside the other tests: conftest.py)."""
    proc, out = mc_ci_result()
    results = paths.BUILD / "mc" / "results.json"
    print(proc.stdout[-3000:], proc.stderr[-2000:])   # exits 2 while a cell fails; the JSON says which
    assert results.exists(), proc.stderr[-2000:]
    return json.loads(results.read_text()), out, proc


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", mc.bench_cells())
def test_every_sample_counts(mc_ci, cell, corner):
    data, _, _ = mc_ci
    group = data["groups"][f"{cell}_{corner}"]
    assert group["samples"] >= CI_SAMPLES
    assert group["errors"] == 0, group["bad_samples"][:3]
    assert group["failed"] == 0, group["bad_samples"][:3]
    assert group["nominal"]["status"] == "pass"
    assert group["tcq_fast_ps"]["sigma"] > 0          # the draws really differ
    assert group["worst_swing_margin"] >= 0 and group["worst_slack_ps"] > 0


def test_report_and_histograms(mc_ci):
    data, out, proc = mc_ci
    text = (out / "montecarlo.md").read_text()
    for cell in mc.bench_cells():
        assert (out / f"mc_{cell}.png").stat().st_size > 1000
        for corner in CORNERS:
            assert f"| {cell} | {corner} |" in text
    assert "samples per second per core" not in text                  # a run time: build/times/ only
    assert "samples per second per core" in (files.times_dir() / "montecarlo.md").read_text()
    record = json.loads((out / "montecarlo.json").read_text())["groups"]     # what the figures list reads
    for key, g in data["groups"].items():
        assert record[key]["samples"] == g["samples"] and record[key]["not_passed"] == g["failed"] + g["errors"]
        assert f"cells/{g['cell']}/{g['cell']}.sp" in record[key]["inputs"]
        assert "spec/corners.toml" in record[key]["inputs"]          # a changed corner row: stale too
    assert data["meta"]["samples_per_core_second"] > 0
    assert "ETA" in proc.stdout


def _job(tmp_path, cell="rtspc_dff9n_1", corner="tt", netlist=None):
    netlist = netlist or paths.PEX_DIR / f"{cell}.pex.spice"
    return mc.make_job(cell, corner, "mismatch", netlist, tmp_path / f"{cell}_{corner}")


FIGURES = ("tcq_fast_ps", "tcq_worst_slew_ps", "tcq_max_ps", "slack_ps", "swing_margin")


def test_same_seed_same_numbers(extracted, tmp_path):
    seeds = mc.sample_seeds(7, 3)
    assert seeds == mc.sample_seeds(7, 3) and seeds != mc.sample_seeds(8, 3)
    job = _job(tmp_path)
    batch = {s["seed"]: s for s in mc.run_batch(job, seeds)["samples"]}
    alone = mc.run_batch(job, [seeds[2]])["samples"][0]       # a fresh process, nothing before it
    assert [alone[f] for f in FIGURES] == [batch[seeds[2]][f] for f in FIGURES]
    assert [batch[seeds[0]][f] for f in FIGURES] != [batch[seeds[1]][f] for f in FIGURES]
    nominal = mc.run_batch(job, [None])["samples"][0]
    assert nominal["tcq_fast_ps"] != batch[seeds[0]]["tcq_fast_ps"]


def test_dask_local_cluster_gives_the_same_samples(extracted, tmp_path):
    from distributed import LocalCluster
    job = _job(tmp_path)
    work = mc.batches([job], mc.sample_seeds(3, 4), 2)
    local = mc.summarise(mc.run_all(work, jobs=2))
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        dask = mc.summarise(mc.run_all(work, jobs=2, scheduler=cluster.scheduler_address))
    key = "rtspc_dff9n_1_tt"
    assert dask[key]["samples"] == 4
    assert dask[key]["tcq_fast_all_ps"] == local[key]["tcq_fast_all_ps"]


def test_crashed_sample_is_an_error_not_a_pass(extracted, tmp_path, monkeypatch):
    """ngspice killed by a 1 s CPU limit in the middle of a batch."""
    monkeypatch.setattr(mc, "NGSPICE", str(CASES / "mc_crash" / "ngspice_cpu_limited.sh"))
    seeds = mc.sample_seeds(1, 12)
    samples = mc.run_batch(_job(tmp_path), seeds)["samples"]
    assert [s["seed"] for s in samples] == seeds
    errors = [s for s in samples if s["status"] == "error"]
    assert errors and all("ngspice" in s["reason"] for s in errors)
    assert all("tcq_fast_ps" not in s for s in errors)
    group = mc.summarise([{"job": asdict(_job(tmp_path)), "samples": samples, "seconds": 1}])
    assert group["rtspc_dff9n_1_tt"]["errors"] == len(errors)
    assert group["rtspc_dff9n_1_tt"]["passed"] == len(samples) - len(errors)


def test_deck_that_fails_gives_errors(tmp_path):
    netlist = CASES / "mc_bad_deck" / "rtspc_dff9n_1.pex.spice"
    samples = mc.run_batch(_job(tmp_path, netlist=netlist), [1, 2, 3, 4])["samples"]
    assert [s["status"] for s in samples] == ["error"] * 4


@pytest.mark.parametrize("args, message", [
    (["--corner", "typical"], "unknown corner 'typical'"),
    (["--corner", "ss", "--spread", "global"], "unknown corner 'ss' for global"),
    (["--seed", "12abc"], "seed '12abc' is not a whole number"),
    (["--cell", "rtspc_inv_1"], "no Monte Carlo bench for rtspc_inv_1"),
])
def test_bad_input_clear_error_no_report(tmp_path, args, message):
    proc = run_cli("mc", "--samples", "2", "--report-dir", str(tmp_path / "r"), *args)
    assert proc.returncode == 2
    assert message in proc.stderr and proc.stderr.count("\n") == 1, proc.stderr
    assert not (tmp_path / "r").exists()


def test_missing_extracted_netlist(scratch_project, tmp_path):
    proc = run_cli("mc", "--samples", "2", "--report-dir", str(tmp_path / "r"), cwd=scratch_project)
    assert proc.returncode == 2
    assert "pex.spice is missing: run 'pex' first" in proc.stderr
    assert not (tmp_path / "r").exists() and not (scratch_project / "build" / "mc").exists()


def _ideal_toggle(job, delay=100e-12, high=1.0, skip=None, glitch=None):
    """A synthetic QN that toggles `delay` after every clock edge (no ngspice)."""
    import numpy as np
    tl = mc.timeline(job)
    vdd = 1.2
    t = np.linspace(0, tl.tstop, 200001)
    q = np.zeros_like(t)
    level = 0
    for k, e in enumerate(tl.edges):
        if k != skip:
            level = 1 - level
        q[t >= e + delay] = level
    if glitch is not None:
        q[(t > glitch) & (t < glitch + 50e-12)] = 1 - q[(t > glitch)][0]
    return {"time": t, "CLK": np.zeros_like(t), "QN": q * vdd * high}


def test_judge_catches_missed_edge_glitch_and_weak_swing(tmp_path):
    job = _job(tmp_path)
    tl = mc.timeline(job)
    good = mc.judge(job, _ideal_toggle(job), ["QN"])
    assert good["status"] == "pass" and abs(good["tcq_fast_ps"] - 100) < 1
    assert mc.judge(job, _ideal_toggle(job, skip=tl.warmup + 5), ["QN"])["status"] == "fail"
    glitch = tl.edges[tl.warmup + 3] + 0.6 * tl.period
    assert "edge(s)" in mc.judge(job, _ideal_toggle(job, glitch=glitch), ["QN"])["reason"]
    assert mc.judge(job, _ideal_toggle(job, high=0.85), ["QN"])["status"] == "fail"
    # an edge that has not come by the time the level is read (a one-cycle lag of a
    # toggle cannot be told from its output alone; the data bench would catch it)
    late = mc.judge(job, _ideal_toggle(job, delay=0.97 * tl.period), ["QN"])
    assert late["status"] == "fail"
