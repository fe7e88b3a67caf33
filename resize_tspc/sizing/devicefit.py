"""Fit the switch-level device data of the Elmore model from small ngspice runs.

Rerun with `python3 -m resize_tspc.sizing.devicefit` (writes sim/devicefit.json).
Per corner and device (sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um, several widths):
  - effective on-resistance of a switching device: mean of V/I over the output
    swing from the far rail to half way (gate fully on), the usual switch-level
    definition, fitted as a conductance g = g_um * W + g0;
  - gate capacitance: gate charge from off to on over VDD, c = c_um * W + c0;
  - drain (diffusion) capacitance with the gate off: charge over VDD, same form.
The bench is sim/devicefit.sp; widths span the layout's range.
"""
from __future__ import annotations

import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from resize_tspc.common import corners, files, paths, tech
from resize_tspc.sim import spice

DATA = paths.SIM_DIR / "devicefit.json"     # beside its bench, sim/devicefit.sp
WIDTHS = (0.15, 0.3, 0.6, 1.0, 2.0)      # um
L = tech.GATE_LENGTH
RAMP = 10e-9        # slow I-V ramp (capacitive current < 0.1% of the on-current)
T_STEP = 11e-9      # fast steps for the charge experiments start here
T_END = 12e-9


def _deck(corner: corners.Corner, nmos: bool) -> tuple[str, list[str]]:
    model = tech.NMOS if nmos else tech.PMOS
    # source rail and the rail the drain is driven to: mirrored for PMOS
    src, far = (0.0, corner.vdd) if nmos else (corner.vdd, 0.0)
    on, off = far, src
    rail = "0" if nmos else "SUP"
    lines, probes = [], []
    for k, w in enumerate(WIDTHS):
        dev = f"{model} w={w}u l={L}u"
        # R: gate on, drain ramp src -> far
        lines.append(f"VGR{k} gr{k} 0 {on}")
        lines.append(f"VDR{k} dr{k} 0 PWL(0 {src} {RAMP:g} {far})")
        lines.append(f"XR{k} dr{k} gr{k} {rail} {rail} {dev}")
        # G: gate step off -> on, drain = source = rail
        lines.append(f"VGG{k} gg{k} 0 PWL(0 {off} {T_STEP:g} {off} {T_STEP + 1e-10:g} {on})")
        lines.append(f"VDG{k} dg{k} 0 {src}")
        lines.append(f"XG{k} dg{k} gg{k} {rail} {rail} {dev}")
        # D: gate off, drain step src -> far
        lines.append(f"VGD{k} gd{k} 0 {off}")
        lines.append(f"VDD{k} dd{k} 0 PWL(0 {src} {T_STEP:g} {src} {T_STEP + 1e-10:g} {far})")
        lines.append(f"XD{k} dd{k} gd{k} {rail} {rail} {dev}")
        probes += [f"i(VDR{k})", f"i(VGG{k})", f"i(VDD{k})"]
    return "\n".join(lines), probes


def fit_device(corner_name: str, nmos: bool, run_dir: Path) -> dict:
    corner = corners.get(corner_name)
    devices, probes = _deck(corner, nmos)
    deck = spice.fill("devicefit.sp", models=spice.models(corner.models), temp=corner.temp, vdd=corner.vdd,
                      devices=devices, probes=" ".join(probes), tstep="2p", tstop=f"{T_END:g}",
                      datafile="fit.txt")
    spice.run(deck, run_dir, "devicefit")
    names = [p.replace("(", "_").replace(")", "") for p in probes]
    data = spice.read_wrdata(run_dir / "fit.txt", names)
    t = data["time"]
    vdd = corner.vdd
    g, cg, cd = [], [], []
    ramp = t <= RAMP
    step = t >= T_STEP
    for k in range(len(WIDTHS)):
        # output swing from the far rail to half way, seen from the device: |Vds| in [VDD/2, VDD]
        vds = np.abs(t[ramp] / RAMP * vdd)
        ids = np.abs(data[f"i_VDR{k}"][ramp])
        m = vds >= vdd / 2
        r_eff = float(np.trapezoid(vds[m] / np.maximum(ids[m], 1e-12), vds[m]) / (vdd / 2))
        g.append(1.0 / r_eff)
        cg.append(abs(float(np.trapezoid(data[f"i_VGG{k}"][step], t[step]))) / vdd)
        cd.append(abs(float(np.trapezoid(data[f"i_VDD{k}"][step], t[step]))) / vdd)
    w = np.array(WIDTHS)

    def line(y):
        slope, icpt = np.polyfit(w, np.array(y), 1)
        return {"per_um": float(slope), "offset": float(icpt),
                "samples": {f"{wi:g}": float(v) for wi, v in zip(WIDTHS, y)}}
    return {"conductance_S": line(g), "gate_cap_F": line(cg), "drain_cap_F": line(cd)}


def fit_all(names: list[str] | None = None) -> dict:
    """Every device's fit at each corner (default every row of the corner table)."""
    out = {"about": "switch-level device data for resize_tspc.sizing.elmore; made by resize_tspc/sizing/devicefit.py "
                    "(bench sim/devicefit.sp); L = %g um" % L,
           "widths_um": list(WIDTHS), "corners": {}}
    with tempfile.TemporaryDirectory(prefix="devicefit_") as tmp:
        for c in names or corners.names():
            out["corners"][c] = {"vdd": corners.get(c).vdd}
            for nmos, name in ((True, tech.NMOS), (False, tech.PMOS)):
                out["corners"][c][name] = fit_device(c, nmos, Path(tmp) / f"{c}_{name}")
                print(f"[devicefit] {c} {name}: R(1 um) = "
                      f"{1 / sum(out['corners'][c][name]['conductance_S'][k] for k in ('per_um', 'offset')):.0f} Ohm",
                      flush=True)
    return out


def write(path: Path = DATA) -> dict:
    data = fit_all()
    files.write_json(path, data)
    return data


def load(path: Path = DATA) -> dict:
    if not path.is_file():
        raise spice.SimError(f"device data {path} missing: run 'python3 -m resize_tspc.sizing.devicefit'")
    return json.loads(path.read_text())


if __name__ == "__main__":
    write()
    sys.exit(0)
