"""reports/ci.md from the log of one `bash .ci/run` (its stage lines and pytest's summary).

    python3 -m resize_tspc.reports.ci build/ci.log [--cores "taskset -c 0,1"]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from resize_tspc.common import files, paths

ROOT = paths.ROOT
STAGE = re.compile(r"^\[stage\] (.+): exit (\d+) in (\d+) s$")
CI = re.compile(r"^\[ci\] (.+) in (\d+) s$")
# "=== 3 passed in 1.2s ===" (default) or "3 passed in 1.2s (0:00:01)" (pytest -q)
SUMMARY = re.compile(r"^=*\s*(\d+ (?:passed|failed).*?) in ([\d.]+)s")
SLOW = re.compile(r"^([\d.]+)s (setup|call|teardown)\s+(\S+)")
# pytest's per-run folder (<temp dir>/pytest-of-<user>/pytest-<n>/...): the report names it, not the machine's path
PYTEST_TMP = re.compile(r"\S*/pytest-of-[^/\s]+/pytest-\d+/")


def parse(log: str) -> dict:
    out = {"ci": [], "stages": [], "summary": None, "slowest": []}
    for line in log.splitlines():
        line = line.strip()
        if m := STAGE.match(line):
            out["stages"].append((PYTEST_TMP.sub("<pytest tmp>/", m.group(1)), int(m.group(2)), int(m.group(3))))
        elif m := CI.match(line):
            out["ci"].append((m.group(1), int(m.group(2))))
        elif m := SUMMARY.match(line):
            out["summary"] = m.group(1)
        elif m := SLOW.match(line):
            out["slowest"].append((float(m.group(1)), m.group(2), m.group(3)))
    return out


def write(log_path: Path, how: str, report: Path = ROOT / "reports" / "ci.md") -> Path:
    if not log_path.is_file():
        raise SystemExit(f"cireport: {log_path} not found")
    data = parse(log_path.read_text(errors="replace"))
    if data["summary"] is None or not data["ci"]:
        raise SystemExit(f"cireport: {log_path} holds no finished CI run")
    lines = ["# CI run time", "", f"One `bash .ci/run` on a clean clone, {how}. Figures parsed from its log "
             "(`python3 -m resize_tspc.reports.ci LOG`).", "", f"Result: **{data['summary']}**", "",
             "| step | exit | seconds |", "|---|---|---|"]
    lines += [f"| {name} | {code} | {sec} |" for name, code, sec in data["stages"]]
    lines += ["", "| CI phase | seconds since start |", "|---|---|"]
    lines += [f"| {name} | {sec} |" for name, sec in data["ci"]]
    if data["slowest"]:
        lines += ["", "Slowest tests (pytest --durations, fixtures included in setup):", "",
                  "| seconds | phase | test |", "|---|---|---|"]
        lines += [f"| {s:.0f} | {ph} | {t} |" for s, ph, t in data["slowest"][:15]]
    return files.write_text(report, "\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log", type=Path)
    ap.add_argument("--how", default="2 cores (taskset -c 0,1)")
    args = ap.parse_args(argv)
    print(write(args.log, args.how))
    return 0


if __name__ == "__main__":
    sys.exit(main())
