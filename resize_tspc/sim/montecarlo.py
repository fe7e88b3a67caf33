"""Stage `mc`: mismatch Monte Carlo of the TSPC cells on their extracted netlists.

Each sample is one draw of the kit's statistics (the corner's mismatch section of
cornerMOSlv.lib: every device instance gets its own agauss() of threshold, mobility, W and
L; or its statistical section for global process spread, spec/corners.toml). One ngspice process runs a batch of
samples: per sample `setseed K`, `mc_source` (redraws every agauss), `tran`,
`wrdata`. The seed K alone fixes the draw, whatever ran before it in the process.

A sample runs its cell's counting bench (function.benches) at the rated frequency
of the cell's spec: WARMUP[kind] cycles, then CYCLES[kind] cycles with 50 ps clock
edges, then as many with the rated worst slew ([rated] worst_slew_ps). It passes when, in
every measured cycle, each output makes exactly the edges the model asks for
(one or none, in the window from the start of that clock edge to the start of
the next one) and sits within 10% of its rail just before the next edge.
"""
from __future__ import annotations

import math
import os
import re
import resource
import shutil
import time
from collections.abc import Callable
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, errors, files, library, paths, procs, tech
from resize_tspc.kinds import spec as cellspec
from resize_tspc.sim import function, spice

# the Monte Carlo judge per hook-up form of the counting bench (spec: benches.montecarlo)
FORMS = {"data": "data", "toggle": "toggle", "chain": "ripple"}


def bench_cells() -> list[str]:
    """Every cell with a counting bench (its spec names benches.montecarlo)."""
    return cellspec.with_run("montecarlo")


def counting_bench(cell: str) -> function.Bench:
    """The cell's counting bench: the hook-up its spec names for the Monte Carlo."""
    return function.bench(cell, cellspec.get(cell).run("montecarlo"))


def form(cell: str) -> str:
    """toggle, data or ripple: what the judge expects of the counting bench."""
    return FORMS[cellspec.get(cell).run("montecarlo")]


# measured cycles per clock slew; the chain counts through all 16 states once in
# the whole run (8 with 50 ps edges, 8 with the worst slew): only bit 0 sees the
# clock's slew, the others are clocked by Q outputs
CYCLES = {"toggle": 8, "data": 16, "ripple": 8}
FAST_SLEW = 50e-12
# Cycles after power-up, not judged: a cell's dynamic nodes are flushed only by
# rising edges on its own clock. In the chain, bit k is clocked by bit k-1, so
# bit 3 may wait 2 + 4 + 8 cycles for its first edge (seen: an unflushed bit 3
# toggled on a falling edge of Q2); +2 as for the single cells.
WARMUP = {"toggle": 2, "data": 2, "ripple": 16}
# ... and at least this long: a divider has no reset, and one whose Q node is large
# (the fast divider) can power up with Q at mid-rail and take up to 3 cycles of a 3 GHz clock to
# reach full swing (13 of 2000 samples failed their first judged cycles with 2 warm-up
# cycles; the 9T cells at their 1 GHz rating get 2 ns)
WARMUP_S = 2e-9
T_FIRST = 1e-9
TSTEP = 50e-12          # 3x faster than 10 ps; clk-to-Q within 4 ps of a 10 ps step (measured)
RAIL = 0.1              # full swing: within 10% of the rails
SAMPLE_BEFORE = 0.02    # levels are read this fraction of a period before the next edge
DONE = "mc-sample-done"
NGSPICE = os.environ.get("RTSPC_NGSPICE", "ngspice")   # tests point it at a crashing wrapper


class McInputError(spice.SimError):
    """Bad request for a Monte Carlo run (corner, seed, spread)."""


@dataclass(frozen=True)
class Job:
    """One cell at one corner: all a worker (local or Dask) needs to run samples."""
    cell: str
    corner: str
    spread: str
    mhz: float
    worst_slew: float
    netlist: str
    run_dir: str


def parse_seed(text: str | int) -> int:
    try:
        seed = int(str(text), 10)
    except ValueError:
        raise McInputError(f"seed '{text}' is not a whole number") from None
    if seed < 0:
        raise McInputError(f"seed {seed} is negative")
    return seed


def check_corner(name: str, spread: str) -> str:
    if spread not in corners.SPREADS:
        raise McInputError(f"unknown spread '{spread}' (have: {', '.join(corners.SPREADS)})")
    have = [c.name for c in corners.table().values() if c.section(spread)]
    if name not in have:
        raise McInputError(f"unknown corner '{name}' for {spread} Monte Carlo (have: {', '.join(have)})")
    return name


def sample_seeds(base: int, n: int) -> list[int]:
    """The ngspice seeds of a run: fixed by the run's seed, no overlap between nearby seeds."""
    seeds: list[int] = []
    extra = 0
    while len(seeds) < n:          # distinct: a repeated seed would be the same sample twice
        state = np.random.SeedSequence(base).generate_state(n + extra, dtype=np.uint32)
        seeds = list(dict.fromkeys(int(s) & 0x7FFFFFFF for s in state))[:n]
        extra += n - len(seeds)
    return seeds


def make_job(cell: str, corner: str, spread: str, netlist: Path, run_dir: Path) -> Job:
    rated = function.spec(cell).rated
    return Job(cell, corner, spread, float(function.rated_mhz(cell, corner)), float(rated["worst_slew_ps"]) * 1e-12,
               str(netlist.resolve()), str(run_dir.resolve()))


# --- the bench -------------------------------------------------------------------------

@dataclass(frozen=True)
class Timeline:
    period: float
    edges: np.ndarray       # rising clock edges (50% points), warm-up included
    slews: np.ndarray       # 0-100% edge time of each cycle's clock
    tstop: float
    warmup: int             # unjudged cycles at the start


def timeline(job: Job) -> Timeline:
    period = 1e-6 / job.mhz
    kind = form(job.cell)
    n, warm = CYCLES[kind], max(WARMUP[kind], math.ceil(WARMUP_S / period - 1e-9))
    edges = T_FIRST + period * np.arange(warm + 2 * n)
    slews = np.array([FAST_SLEW] * (warm + n) + [job.worst_slew] * n)
    if slews.max() >= period / 2:
        raise McInputError(f"{job.cell}: worst slew {job.worst_slew * 1e12:.0f} ps does not fit half a period")
    return Timeline(period, edges, slews, float(edges[-1] + period), warm)


def _clock(tl: Timeline, vdd: float) -> str:
    points = [(0.0, 0.0)]
    for e, s in zip(tl.edges, tl.slews):
        fall = e + tl.period / 2
        points += [(e - s / 2, 0), (e + s / 2, vdd), (fall - s / 2, vdd), (fall + s / 2, 0)]
    return "\n".join(f"+ {t:.6g} {v:g}" for t, v in points)


def data_bits(job: Job) -> list[int]:
    """D for each measured cycle (data bench): the function bench's sequence, once per slew."""
    bench = counting_bench(job.cell)
    return list(bench.data_bits) * 2


def _data(job: Job, tl: Timeline, vdd: float) -> str:
    """D moves at the middle of the clock-low phase before the edge that samples it."""
    bits = data_bits(job)
    points = [(0.0, bits[0] * vdd)]
    for m in range(1, len(bits)):
        t = tl.edges[tl.warmup + m] - tl.period / 2
        points += [(t - FAST_SLEW / 2, bits[m - 1] * vdd), (t + FAST_SLEW / 2, bits[m] * vdd)]
    return "VD D 0 PWL(\n" + "\n".join(f"+ {t:.6g} {v:g}" for t, v in points) + "\n+ )"


def deck(job: Job, seeds: list[int | None]) -> str:
    """A bench whose control block runs every seed (None: the nominal corner, no draw)."""
    corner = corners.get(job.corner)
    bench = counting_bench(job.cell)
    tl = timeline(job)
    netlist = Path(job.netlist)
    sources = [_data(job, tl, corner.vdd)] if bench.data_bits else []
    sources += [f"CL{n} {n} 0 2f" for n in bench.outputs]          # the function bench's load
    nominal = seeds == [None]
    if None in seeds and not nominal or len(set(seeds)) != len(seeds):
        raise McInputError("a batch is either the nominal run alone or distinct seeds")
    control = []
    for s in seeds:
        tag = "nominal" if s is None else str(s)
        if s is not None:
            control += [f"setseed {s}", "mc_source"]
        control += [f"tran {TSTEP:.3g} {tl.tstop:.6g} uic",
                    f"wrdata s_{tag}.txt v(CLK) " + " ".join(f"v({n})" for n in bench.outputs),
                    "destroy all", f"echo {DONE} {tag}"]
    return spice.fill("montecarlo.sp", models=spice.models(corner.section(None if nominal else job.spread)),
                      temp=corner.temp, vdd=corner.vdd, includes=f".include {netlist}",
                      clock=_clock(tl, corner.vdd), sources="\n".join(sources),
                      instances="\n".join(function._instance_line(i, c, n, netlist) for i, c, n in bench.instances),
                      samples="\n".join(control))


# --- judging one sample ----------------------------------------------------------------

def _crossings(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def expected(kind: str, start: list[int], d: list[int]) -> list[list[int]]:
    """Output bits after each measured cycle, from the state before the first one."""
    rows, state = [], list(start)
    for m in range(len(d)):
        if kind == "toggle":
            state = [1 - b for b in state]
        elif kind == "data":
            state = [d[m]]
        else:       # ripple: Q0 toggles on CLK, bit k toggles when bit k-1 rises
            new = list(state)
            new[0] = 1 - state[0]
            for k in range(1, len(state)):
                if state[k - 1] == 0 and new[k - 1] == 1:
                    new[k] = 1 - state[k]
            state = new
        rows.append(list(state))
    return rows


def judge(job: Job, wave: dict[str, np.ndarray], outputs: list[str]) -> dict:
    """Verdict and figures of one sample's waveform."""
    vdd = corners.get(job.corner).vdd
    tl = timeline(job)
    kind = form(job.cell)
    t = wave["time"]
    W = tl.warmup
    if t[-1] < tl.tstop * 0.999:
        raise spice.SimError(f"transient stopped at {t[-1] * 1e9:.2f} ns of {tl.tstop * 1e9:.2f} ns")
    n = len(tl.edges) - W
    starts = tl.edges - tl.slews / 2                                     # a cycle's window opens
    ends = np.append(starts[1:], tl.edges[-1] + tl.period - tl.slews[-1] / 2)
    read_at = ends - SAMPLE_BEFORE * tl.period
    levels = {o: np.interp(np.append(starts[W] - SAMPLE_BEFORE * tl.period, read_at[W:]), t, wave[o])
              for o in outputs}
    lo, hi = RAIL * vdd, (1 - RAIL) * vdd
    start = [int(levels[o][0] > vdd / 2) for o in outputs]
    d = data_bits(job) if kind == "data" else [0] * n
    want = [start] + expected(kind, start, d)
    problems: list[str] = []
    swing = np.inf
    for k, o in enumerate(outputs):
        bits = np.array([row[k] for row in want])
        margin = np.where(bits == 1, levels[o] - hi, lo - levels[o]) / vdd
        swing = min(swing, float(margin.min()))
        if margin.min() < 0:
            m = int(np.argmin(margin))
            problems.append(f"{o} at {levels[o][m]:.2f} V, not {'high' if bits[m] else 'low'}, "
                            f"{'before the first measured edge' if m == 0 else f'after cycle {m}'}")
    cross = {o: _crossings(t, wave[o], vdd / 2) for o in outputs}
    tcq = np.full(n, np.nan)
    last = np.full(n, -np.inf)
    for k, o in enumerate(outputs):
        first = np.searchsorted(cross[o], starts[W:])
        stop = np.searchsorted(cross[o], ends[W:])
        counts = stop - first
        bits = np.array([row[k] for row in want])
        need = (bits[1:] != bits[:-1]).astype(int)
        bad = np.nonzero(counts != need)[0]
        if len(bad):
            problems.append(f"{o}: {counts[bad[0]]} edge(s) in cycle {bad[0] + 1}, expected {need[bad[0]]}")
        has = counts > 0
        last[has] = np.maximum(last[has], cross[o][stop[has] - 1])
        if k == 0:     # the output the clock drives directly: clk-to-Q
            tcq[has] = cross[o][first[has]] - tl.edges[W:][has]
    if kind == "ripple":
        states = {tuple(row) for row in want[1:]}
        if len(states) != 2 ** len(outputs):
            problems.append(f"only {len(states)} of {2 ** len(outputs)} states")
    fast = np.arange(n) < n // 2
    slack = ends[W:] - last
    return {"status": "fail" if problems else "pass", "reason": "; ".join(problems[:3]),
            "tcq_fast_ps": _ps(np.nanmean(tcq[fast])), "tcq_worst_slew_ps": _ps(np.nanmean(tcq[~fast])),
            "tcq_max_ps": _ps(np.nanmax(tcq)), "slack_ps": _ps(np.min(slack)),
            "swing_margin": round(swing, 4)}


def _ps(x: float) -> float | None:
    return None if not np.isfinite(x) else round(float(x) * 1e12, 2)


# --- running a batch (in a local process or on a Dask worker) --------------------------

def _prepare(run_dir: Path) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    init = tech.kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\n* resize-tspc: one thread per process\nset num_threads=1\n")
    return tech.kit_env()


def run_batch(job: Job, seeds: list[int | None], keep: bool = False) -> dict:
    """Run seeds in as few ngspice processes as possible. A sample whose process dies,
    or whose transient stops short, is an error; the seeds after it get a new process."""
    bench = counting_bench(job.cell)
    tag0 = "nominal" if seeds[0] is None else str(seeds[0])
    run_dir = Path(job.run_dir) / f"batch_{tag0}"
    env = _prepare(run_dir)
    results: list[dict] = []
    pending = list(seeds)
    stalled = 0
    start, cpu0 = time.monotonic(), _child_cpu()
    while pending:
        (run_dir / "mc.sp").write_text(deck(job, pending))
        proc = procs.run([NGSPICE, "-b", "mc.sp"], cwd=run_dir, env=env)
        (run_dir / "mc.log").write_text(proc.stdout + proc.stderr)
        done = set(re.findall(rf"^{DONE} (\S+)", proc.stdout, re.M))
        for k, s in enumerate(pending):
            tag = "nominal" if s is None else str(s)
            data = run_dir / f"s_{tag}.txt"
            if tag not in done:
                why = f"ngspice exit {proc.returncode}" if proc.returncode else "ngspice stopped"
                tail = (proc.stderr.strip().splitlines() or proc.stdout.strip().splitlines() or [""])[-1]
                results.append({"seed": s, "status": "error", "reason": f"{why}: {tail[:160]}"})
                pending = pending[k + 1:]
                stalled = stalled + 1 if k == 0 else 0
                if stalled >= 2:      # the deck itself fails: no new process per seed
                    results += [{"seed": p, "status": "error", "reason": f"not run: {why}: {tail[:120]}"}
                                for p in pending]
                    pending = []
                break
            try:
                wave = spice.read_wrdata(data, ["CLK", *bench.outputs])
                results.append({"seed": s, **judge(job, wave, bench.outputs)})
            except (spice.SimError, ValueError, IndexError) as err:
                results.append({"seed": s, "status": "error", "reason": str(err)[:200]})
            if not keep:
                data.unlink(missing_ok=True)
        else:
            pending = []
    if not keep:
        shutil.rmtree(run_dir, ignore_errors=True)
    return {"job": asdict(job), "samples": results, "seconds": time.monotonic() - start,
            "cpu_seconds": _child_cpu() - cpu0}


def _child_cpu() -> float:
    """CPU seconds of this process's finished children (the ngspice runs): what the
    samples cost on an idle core, whatever else shares the machine."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


# --- many batches: local processes or a Dask cluster ------------------------------------

def batches(jobs: list[Job], seeds: list[int], size: int) -> list[tuple[Job, list[int | None]]]:
    """Every job's nominal run and its seeds in batches; the slowest benches first (by kind,
    then the lowest clock: the most simulated time)."""
    cost = {"ripple": 0, "data": 1, "toggle": 2}
    out = []
    for job in sorted(jobs, key=lambda j: (cost[form(j.cell)], j.mhz)):
        out.append((job, [None]))
        out += [(job, seeds[k:k + size]) for k in range(0, len(seeds), size)]
    return out


class Progress:
    """One line per finished batch: a bar, counts, rate and the time still to go."""

    def __init__(self, total: int):
        self.total, self.done, self.failed, self.errors = total, 0, 0, 0
        self.start = time.monotonic()

    def update(self, result: dict) -> str:
        samples = [s for s in result["samples"] if s["seed"] is not None]
        self.done += len(samples)
        self.failed += sum(s["status"] == "fail" for s in samples)
        self.errors += sum(s["status"] == "error" for s in samples)
        elapsed = time.monotonic() - self.start
        rate = self.done / elapsed if elapsed > 0 else 0.0
        eta = (self.total - self.done) / rate if rate > 0 else float("inf")
        filled = int(30 * self.done / max(1, self.total))
        job = result["job"]
        what = "nominal" if not samples else f"{len(samples)} samples"
        return (f"[mc] [{'#' * filled}{'.' * (30 - filled)}] {self.done}/{self.total} "
                f"{self.failed} failed {self.errors} errors, {rate:.2f} samples/s, "
                f"ETA {_clock_time(eta)}  ({job['cell']} {job['corner']}: {what})")


def _clock_time(seconds: float) -> str:
    if not np.isfinite(seconds):
        return "--:--"
    m, s = divmod(int(seconds + 0.5), 60)
    return f"{m // 60}:{m % 60:02d}:{s:02d}"


def run_all(work: list[tuple[Job, list[int | None]]], jobs: int, scheduler: str | None = None,
            keep: bool = False, log=print) -> list[dict]:
    """Run every batch: `jobs` local ngspice processes, or on the Dask cluster at `scheduler`."""
    total = sum(len([s for s in seeds if s is not None]) for _, seeds in work)
    progress = Progress(total)
    results = []
    if scheduler:
        from distributed import Client, as_completed as dask_completed
        with Client(scheduler) as client:
            futures = [client.submit(run_batch, job, seeds, keep, pure=False) for job, seeds in work]
            for future in dask_completed(futures):
                results.append(future.result())
                log(progress.update(results[-1]), flush=True)
        return results
    from concurrent.futures import as_completed
    with procs.process_pool(jobs) as pool:
        futures = [pool.submit(run_batch, job, seeds, keep) for job, seeds in work]
        for future in as_completed(futures):
            results.append(future.result())
            log(progress.update(results[-1]), flush=True)
    return results


def summarise(results: list[dict]) -> dict:
    """Per cell and corner: counts, clk-to-Q statistics, worst margins, failing seeds."""
    groups: dict[str, dict] = {}
    for r in results:
        job = r["job"]
        g = groups.setdefault(f"{job['cell']}_{job['corner']}",
                              {"job": job, "samples": [], "nominal": None, "core_seconds": 0.0, "cpu_seconds": 0.0})
        g["core_seconds"] += r["seconds"]
        g["cpu_seconds"] += r.get("cpu_seconds", 0.0)
        for s in r["samples"]:
            if s["seed"] is None:
                g["nominal"] = s
            else:
                g["samples"].append(s)
    out = {}
    for key, g in sorted(groups.items()):
        samples = sorted(g["samples"], key=lambda s: s["seed"])
        good = [s for s in samples if s["status"] != "error"]
        tcq = np.array([s["tcq_fast_ps"] for s in good if s.get("tcq_fast_ps") is not None])

        def stat(f, values):
            return round(float(f(values)), 2) if len(values) else None
        out[key] = {
            **{k: g["job"][k] for k in ("cell", "corner", "spread", "mhz")},
            "worst_slew_ps": round(g["job"]["worst_slew"] * 1e12, 1),
            "samples": len(samples),
            "passed": sum(s["status"] == "pass" for s in samples),
            "failed": sum(s["status"] == "fail" for s in samples),
            "errors": sum(s["status"] == "error" for s in samples),
            "not_passed": sum(s["status"] != "pass" for s in samples),     # failed or crashed
            "nominal": g["nominal"],
            "tcq_fast_ps": {"mean": stat(np.mean, tcq), "sigma": stat(np.std, tcq),
                            "min": stat(np.min, tcq), "max": stat(np.max, tcq)},
            "tcq_fast_all_ps": [float(x) for x in tcq],
            "tcq_worst_slew_max_ps": stat(np.max, [s["tcq_max_ps"] for s in good if s.get("tcq_max_ps") is not None]),
            "worst_slack_ps": stat(np.min, [s["slack_ps"] for s in good if s.get("slack_ps") is not None]),
            "worst_swing_margin": stat(np.min, [s["swing_margin"] for s in good]),
            "bad_samples": [{"seed": s["seed"], "status": s["status"], "reason": s["reason"]}
                            for s in samples if s["status"] != "pass"],
            "core_seconds": round(g["core_seconds"], 1),
            "cpu_seconds": round(g["cpu_seconds"], 1),
        }
    return out


# --- the stage ---------------------------------------------------------------------------

def stage_mc(cells: list[str] | None = None, names: list[str] | None = None, samples: int = 1000,
             seed: str | int = 1, spread: str = "mismatch", scheduler: str | None = None,
             ngspice_seeds: list[str] | None = None, batch: int = 20, jobs: int | None = None,
             report: Callable[[dict], object] | None = None) -> dict:
    """Check every input, run, write build/mc/results.json and hand the results to `report`
    (unless rerunning seeds)."""
    base = parse_seed(seed)
    replay = list(dict.fromkeys(parse_seed(s) for s in ngspice_seeds)) if ngspice_seeds else None
    if samples < 1 or batch < 1:
        raise McInputError("--samples and --batch must be at least 1")
    have = bench_cells()
    cells = cells or have
    unknown = [c for c in cells if c not in have]
    if unknown:
        raise McInputError(f"no Monte Carlo bench for {', '.join(unknown)} (have: {', '.join(have)})")
    names = [check_corner(c, spread) for c in (names or corners.where("montecarlo"))]
    netlists = {c: library.need(paths.PEX_DIR / f"{c}.pex.spice", "pex") for c in cells}
    for c in cells:
        if "worst_slew_ps" not in function.spec(c).rated:
            raise McInputError(f"{c}: spec.toml [rated] has no worst_slew_ps")
    mc_dir = paths.BUILD / "mc"
    run_jobs = [make_job(c, k, spread, netlists[c], mc_dir / f"{c}_{k}") for c in cells for k in names]
    for j in run_jobs:
        timeline(j)                        # the worst slew must fit the rated period
    seeds = replay or sample_seeds(base, samples)
    jobs = jobs or library.sim_jobs()
    work = batches(run_jobs, seeds, batch)
    where = f"Dask scheduler {scheduler}" if scheduler else f"{jobs} local ngspice processes"
    print(f"[mc] {len(cells)} cells x {len(names)} corners x {len(seeds)} samples ({spread}), "
          f"seed {base}, {len(work)} batches on {where}", flush=True)
    start = time.monotonic()
    results = run_all(work, jobs, scheduler, keep=replay is not None)
    wall = time.monotonic() - start
    summary = summarise(results)
    n = sum(g["samples"] + 1 for g in summary.values())            # nominal runs too
    core = sum(g["core_seconds"] for g in summary.values())
    cpu = sum(g["cpu_seconds"] for g in summary.values())
    meta = {"seed": base, "samples": len(seeds), "spread": spread, "scheduler": scheduler, "jobs": jobs,
            "wall_seconds": round(wall, 1), "core_seconds": round(core, 1),
            "samples_per_core_second": round(n / core, 3) if core else None,
            "cpu_seconds": round(cpu, 1), "samples_per_cpu_second": round(n / cpu, 3) if cpu else None,
            "tstep_ps": TSTEP * 1e12, "replay": replay}
    data = {"meta": meta, "groups": summary}
    if replay is None:
        files.write_json(mc_dir / "results.json", data, made_from=[
            *netlists.values(), *(p for c in cells for p in library.cell_sources(c)), *library.bench_sources()])
        if report:
            report(data)
    else:
        print(f"[mc] waveforms kept in {mc_dir}/<cell>_<corner>/batch_*/s_<seed>.txt")
    for key, g in summary.items():
        print(f"[mc] {key}: {g['passed']}/{g['samples']} pass, {g['failed']} failed, {g['errors']} errors; "
              f"clk-to-Q {g['tcq_fast_ps']['mean']} ps sigma {g['tcq_fast_ps']['sigma']}", flush=True)
    bad = [k for k, g in summary.items() if g["failed"] or g["errors"]]
    print(f"[mc] {n} runs in {wall:.0f} s wall, {meta['samples_per_core_second']} samples per core-second, "
          f"{cpu:.0f} s ngspice CPU ({meta['samples_per_cpu_second']} samples per CPU-second)")
    if bad:
        raise errors.Finding(f"Monte Carlo samples failed or crashed in {', '.join(bad)}")
    return data
