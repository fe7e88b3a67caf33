"""Characterisation benches: one extracted cell, its supply source (its energy), its
input sources (a slew, a data timing) and its load: a "probe" per table point.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from resize_tspc.common import corners
from resize_tspc.sim import spice
from resize_tspc.sim.function import subckt_pins


# Tighter truncation-error control than the defaults, and steps of up to 200 ps where
# nothing moves: delays and transitions within 1% of a 1 ps fixed-step run on the
# fastest edges (measured on the drive-1 inverter at tt, 49 probes), in 1/13 of its time.
OPTIONS = os.environ.get("RTSPC_CHAR_OPTIONS", "trtol=1 reltol=1e-5")
TSTEP = 200e-12
RAMP = 0.6          # Liberty slews are 20%-80%: a linear ramp's full time is slew / 0.6


def ramp(slew: float) -> float:
    return slew / RAMP


def pwl(points: list[tuple[float, float]]) -> str:
    """A PWL source from (t, v) points; equal times are nudged by 1 fs so time always rises."""
    out, last = [], -1.0
    for t, v in points:
        t = max(t, last + 1e-15)
        out.append(f"{t:.12g} {v:.6g}")
        last = t
    return "PWL(" + " ".join(out) + ")"


@dataclass
class Probe:
    """One copy of the cell: its pins' sources (PWL text, or 'VHI'/'0' for a rail) and load."""
    sources: dict[str, str]
    out: str | None = None
    load: float = 0.0
    tag: tuple = ()


@dataclass
class Result:
    t: dict[int, np.ndarray] = field(default_factory=dict)                # probe -> time
    v: dict[tuple[int, str], np.ndarray] = field(default_factory=dict)    # (probe, pin) -> volts
    i_vdd: dict[int, np.ndarray] = field(default_factory=dict)            # probe -> amps into the cell
    i_in: dict[tuple[int, str], np.ndarray] = field(default_factory=dict)  # (probe, pin) -> amps into the pin


def run(cell: str, netlist: Path, corner_name: str, probes: list[Probe], run_dir: Path,
        tstop: float, tstep: float = TSTEP, name: str = "char", options: str = OPTIONS) -> Result:
    """Simulate every probe, one ngspice run each: a copy's time steps then follow only its
    own edges. (Measured on the 9T latch with output inverter at tt: 56 probes in one deck 165 s, 7 probes
    5.8 s, one probe 0.55 s: the shared time axis and matrix grow faster than the work.)"""
    res = Result()
    for k, p in enumerate(probes):
        _run_one(cell, netlist, corner_name, p, k, run_dir, tstop, tstep, f"{name}_{k}", options, res)
    return res


def _run_one(cell, netlist, corner_name, p: Probe, k: int, run_dir: Path, tstop, tstep, name, options, res):
    corner = corners.get(corner_name)
    order = subckt_pins(netlist, cell)
    body, vecs, keys = [], [], []
    nets = {"VDD": "vdd", "VSS": "0"}
    body.append(f"VDD vdd 0 PWL(0 0 100p {corner.vdd})")
    vecs.append("i(VDD)")
    keys.append(("ivdd", ""))
    for pin, src in p.sources.items():
        if src in ("VHI", "0"):
            nets[pin] = src
            continue
        net = f"in_{pin.lower()}"
        nets[pin] = net
        body.append(f"V{pin} {net} 0 {src}")
        vecs += [f"v({net})", f"i(V{pin})"]
        keys += [("v", pin), ("iin", pin)]
    if p.out:
        nets[p.out] = f"out_{p.out.lower()}"
        body.append(f"CL {nets[p.out]} 0 {p.load:.6g}")
        vecs.append(f"v({nets[p.out]})")
        keys.append(("v", p.out))
    for pin in order:
        if pin not in nets:           # an output nobody looks at still gets a net
            nets[pin] = f"out_{pin.lower()}"
    body.append(f"XDUT {' '.join(nets[pin] for pin in order)} {cell}")
    deck = spice.fill("char.sp", models=spice.models(corner.models), temp=corner.temp, vdd=corner.vdd,
                      includes=f".include {netlist.resolve()}", body="\n".join(body),
                      tstep=f"{tstep:.3g}", tstop=f"{tstop:.6g}", datafile=f"{name}.txt",
                      probes=" ".join(vecs), options=options)
    spice.run(deck, run_dir, name)
    data = spice.read_wrdata(run_dir / f"{name}.txt", [str(n) for n in range(len(vecs))])
    res.t[k] = data["time"]
    for n, (kind, pin) in enumerate(keys):
        col = data[str(n)]
        if kind == "ivdd":
            res.i_vdd[k] = -col          # ngspice: current through the source from + to -
        elif kind == "iin":
            res.i_in[(k, pin)] = -col
        else:
            res.v[(k, pin)] = col


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses level, and +1 rising / -1 falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx]), np.where(above[idx + 1], 1, -1)


def first_crossing(t, v, level, start, stop, direction) -> float | None:
    times, kind = crossings(t, v, level)
    hit = np.nonzero((times > start) & (times < stop) & (kind == direction))[0]
    return float(times[hit[0]]) if len(hit) else None


def last_crossing(t, v, level, start, stop, direction) -> float | None:
    times, kind = crossings(t, v, level)
    hit = np.nonzero((times > start) & (times < stop) & (kind == direction))[0]
    return float(times[hit[-1]]) if len(hit) else None


def edge(t, v, vdd, start, stop, direction) -> tuple[float, float] | None:
    """(50% time, 20-80% transition) of the first edge of `direction` in [start, stop]."""
    mid = first_crossing(t, v, vdd / 2, start, stop, direction)
    if mid is None:
        return None
    lo, hi = (0.2, 0.8) if direction > 0 else (0.8, 0.2)
    a = last_crossing(t, v, lo * vdd, start, mid + 1e-15, direction)
    b = first_crossing(t, v, hi * vdd, mid - 1e-15, stop, direction)
    if a is None or b is None:
        return None
    return mid, b - a


def integral(t, y, start, stop) -> float:
    m = (t >= start) & (t <= stop)
    return float(np.trapezoid(y[m], t[m]))
