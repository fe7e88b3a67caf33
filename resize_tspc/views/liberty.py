"""Stage `liberty`: lib/rtspc_<corner>.lib from the characterisation (characterise.py).

The simulation is split into tasks (one arc, one constraint table, one pulse width,
...) that run one per core; a cell's results are kept in build/char/<corner>/<cell>.json
and the Liberty text is written from them, so the text is a pure function of the numbers.
"""
from __future__ import annotations

import time
from concurrent.futures import as_completed
from pathlib import Path

from resize_tspc.common import corners, files, procs
from resize_tspc.sim import function, spice
from resize_tspc.views import characterise as ch



def broken_at(cell: str) -> dict[str, str]:
    """Corners at which the cell's extracted netlist does not work (measured), with why: its
    spec's [liberty.broken]. It is written there with area and function but no timing, and
    marked dont_use, so that no tool picks it."""
    return function.spec(cell).broken


def broken(cell: str, corner: str) -> str | None:
    return broken_at(cell).get(corner)


def file_name(corner: str) -> str:
    """lib/<name>.lib of a corner (the corner table's liberty column)."""
    return corners.get(corner).liberty
MPW_POINTS = ch.CONSTRAINT_POINTS


def tasks_of(spec: ch.CellSpec, corner: str) -> list[tuple]:
    """The independent simulation jobs of one cell."""
    if spec.module.LIBERTY == "physical" or broken(spec.name, corner):
        return []
    if spec.module.LIBERTY in ("combinational", "tie"):
        return [("arc", pin) for pin in spec.inputs] + [("leak_comb",)]
    cslews = [ch.indexes(corner)[2][k] for k in MPW_POINTS]
    jobs = [("clk_q",), ("max_period",), ("leak_seq",)]
    jobs += [("mpw", which, sc) for which in ("high", "low") for sc in cslews]
    if ch.is_latch(spec):
        jobs += [("constraint", kind, d) for kind in ("setup", "hold") for d in (1, -1)]
    else:
        jobs.append(("min_period",))
    return jobs


def run_task(job: tuple) -> tuple:
    """One task in a worker process: (cell, corner, task, result, seconds)."""
    cells_dir, pex_dir, build, cell, corner, task = job
    spec = ch.cell_spec(cells_dir, cell)
    netlist = pex_dir / f"{cell}.pex.spice"
    run_dir = build / "char" / corner / cell / "_".join(str(x) for x in task)
    start = time.monotonic()
    kind = task[0]
    if kind == "arc":
        out = ch.comb_arc(spec, task[1], netlist, corner, run_dir)
    elif kind == "leak_comb":
        out = ch.comb_leakage(spec, netlist, corner, run_dir)
    elif kind == "clk_q":
        out = ch.clk_to_q(spec, netlist, corner, run_dir)
    elif kind == "max_period":
        out = ch.max_period(spec, netlist, corner, run_dir)
    elif kind == "min_period":
        out = ch.min_toggle_period(spec, netlist, corner, run_dir)
    elif kind == "leak_seq":
        out = ch.seq_leakage(spec, netlist, corner, run_dir)
    elif kind == "mpw":
        out = ch.min_pulse(spec, netlist, corner, run_dir, task[1], task[2])
    elif kind == "constraint":
        out = ch.constraint_table(spec, netlist, corner, run_dir, task[1], task[2])
    else:
        raise ch.CharError(f"unknown task {task}")
    return cell, corner, task, out, time.monotonic() - start


def characterise(cells: list[str], corner: str, cells_dir: Path, pex_dir: Path, build: Path,
                 jobs: int, log=print) -> dict[str, dict]:
    """Every task of every cell, one per core; a progress line per finished cell."""
    specs = {c: ch.cell_spec(cells_dir, c) for c in cells}
    pending = {c: tasks_of(specs[c], corner) for c in cells}
    for c, tasks in pending.items():
        if tasks and not (pex_dir / f"{c}.pex.spice").is_file():
            raise ch.CharError(f"{c}: {pex_dir / f'{c}.pex.spice'} is missing: run 'pex' first")
    results: dict[str, dict] = {c: {"tasks": {}, "seconds": 0.0} for c in cells}
    left = {c: len(t) for c, t in pending.items()}
    for c in cells:
        if not left[c]:
            log(f"[liberty] {corner} {c}: nothing to simulate ({'known broken' if broken(c, corner) else specs[c].kind})")
    order = sorted(((c, t) for c, ts in pending.items() for t in ts), key=lambda ct: -_weight(ct[1]))
    with procs.process_pool(jobs) as pool:
        futures = [pool.submit(run_task, (cells_dir, pex_dir, build, c, corner, t)) for c, t in order]
        for fut in as_completed(futures):
            cell, _, task, out, secs = fut.result()
            results[cell]["tasks"]["/".join(str(x) for x in task)] = out
            results[cell]["seconds"] += secs
            left[cell] -= 1
            done = sum(len(t) for t in pending.values()) - sum(left.values())
            log(f"[liberty] {corner} {cell}: {'/'.join(str(x) for x in task)} in {secs:.0f} s "
                f"({done}/{len(futures)} tasks)")
            if not left[cell]:
                log(f"[liberty] {corner} {cell}: {len(pending[cell])} tasks, {results[cell]['seconds']:.0f} s of ngspice")
    return results


def _weight(task: tuple) -> int:
    """Longest first, so that the pool ends together."""
    return {"constraint": 5, "clk_q": 4, "max_period": 3, "arc": 2}.get(task[0], 1)


# ---------------------------------------------------------------- writing ------------

def _num(x: float) -> str:
    return f"{x:.5g}"


def _list(xs) -> str:
    return ", ".join(_num(x) for x in xs)


def _table(name: str, template: str, values, indent: str, index_1=None, index_2=None) -> list[str]:
    out = [f"{indent}{name} ({template}) {{"]
    if index_1 is not None:
        out.append(f'{indent}  index_1 ("{_list(index_1)}");')
    if index_2 is not None:
        out.append(f'{indent}  index_2 ("{_list(index_2)}");')
    rows = values if isinstance(values[0], list) else [values]
    out.append(f"{indent}  values ( \\")
    out += [f'{indent}    "{_list(r)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    out += [f"{indent}  );", f"{indent}}}"]
    return out


def header(corner: str) -> list[str]:
    c = corners.get(corner)
    slews, loads, cslews = ch.indexes(corner)
    con = [cslews[k] for k in ch.CONSTRAINT_POINTS]
    name = file_name(corner)
    lines = [f"library ({name}) {{",
             '  comment : "resize-tspc: characterised with ngspice on klayout-pex RC netlists; '
             'regenerate with python -m resize_tspc liberty";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
             "  default_output_pin_cap : 0;", f"  default_max_transition : {_num(slews[-1])};",
             "  in_place_swap_mode : match_footprint;",
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;", f"  nom_temperature : {_num(c.temp)};", f"  nom_voltage : {_num(c.vdd)};",
             # dynamic TSPC cells: the longest clock period at which they keep their state
             "  define (max_clock_period, pin, float);",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {_num(c.temp)};",
             f"    voltage : {_num(c.vdd)};", "  }", f"  default_operating_conditions : {name};",
             "  lu_table_template (TIMING_DELAY_7x7ds1) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_list(slews)}");',
             f'    index_2 ("{_list(loads)}");', "  }",
             "  power_lut_template (POWER_7x7ds1) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_list(slews)}");',
             f'    index_2 ("{_list(loads)}");', "  }",
             "  power_lut_template (passive_POWER_7x1ds1) {", "    variable_1 : input_transition_time;",
             f'    index_1 ("{_list(slews)}");', "  }",
             "  lu_table_template (CONSTRAINT_3x3) {", "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;", f'    index_1 ("{_list(con)}");',
             f'    index_2 ("{_list(con)}");', "  }",
             "  lu_table_template (mpw_CONSTRAINT_3x1) {", "    variable_1 : constrained_pin_transition;",
             f'    index_1 ("{_list(con)}");', "  }"]
    return lines


def _leakage(leaks: list, ind: str) -> list[str]:
    out = [f"{ind}cell_leakage_power : {_num(sum(v for _, v in leaks) / len(leaks))};"]
    for when, v in leaks:
        out += [f"{ind}leakage_power () {{", f"{ind}  value : {_num(v)};"]
        if when:
            out.append(f'{ind}  when : "{when}";')
        out.append(f"{ind}}}")
    return out


def cell_text(spec: ch.CellSpec, area: float, res: dict, corner: str) -> list[str]:
    slews, loads, cslews = ch.indexes(corner)
    con = [cslews[k] for k in ch.CONSTRAINT_POINTS]
    tasks = res["tasks"]
    L = [f"  cell ({spec.name}) {{", f"    area : {_num(area)};"]
    if spec.module.LIBERTY == "physical":
        L += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if spec.kind == "fill":
            L.append("    is_filler_cell : true;")
        return L + ["  }"]
    why = broken(spec.name, corner)
    if why:
        L += [f'    comment : "{why}";', "    dont_use : true;"]
    if spec.module.LIBERTY == "tie":
        L += _leakage(tasks["leak_comb"], "    ")
        out = spec.output
        value = "1" if "= 1" in spec.function else "0"
        L += [f"    pin ({out}) {{", '      direction : "output";', f'      function : "{value}";', "    }", "  }"]
        return L
    if spec.module.LIBERTY == "combinational":
        L += _leakage(tasks["leak_comb"], "    ")
        arcs = [tasks[f"arc/{p}"] for p in spec.inputs]
        for pin, arc in zip(spec.inputs, arcs):
            cap = (arc["cap_rise"] + arc["cap_fall"]) / 2
            L += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {_num(slews[-1])};",
                  f"      capacitance : {_num(cap)};", f"      rise_capacitance : {_num(arc['cap_rise'])};",
                  f"      fall_capacitance : {_num(arc['cap_fall'])};", "    }"]
        L += [f"    pin ({spec.output}) {{", '      direction : "output";',
              f'      function : "{ch.comb_expr(spec)}";', f"      min_capacitance : {_num(loads[0])};",
              f"      max_capacitance : {_num(loads[-1])};"]
        for arc in arcs:
            t = arc["tables"]
            L += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                  f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(key, "TIMING_DELAY_7x7ds1", t[key], "        ")
            L += ["      }", "      internal_power () {", f'        related_pin : "{arc["related"]}";']
            for key in ("rise_power", "fall_power"):
                L += _table(key, "POWER_7x7ds1", t[key], "        ")
            L += ["      }"]
        return L + ["    }", "  }"]
    # sequential: a latch (D, CLK) or a divider (CLK only)
    latch = ch.is_latch(spec)
    out = spec.output
    out_fn = "IQN" if ch.inverting(spec) else "IQ"
    if why:
        L += [f"    pin (CLK) {{", '      direction : "input";', "      clock : true;", "    }",
              f"    pin ({out}) {{", '      direction : "output";', f'      function : "{out_fn}";', "    }",
              "    ff (IQ,IQN) {", '      clocked_on : "CLK";', '      next_state : "IQN";', "    }", "  }"]
        return L
    L += _leakage(tasks["leak_seq"], "    ")
    cq = tasks["clk_q"]
    mpw = {w: [tasks[f"mpw/{w}/{sc}"] for sc in con] for w in ("high", "low")}
    # the CLK slews at which every bench still worked: the pin's max_transition
    n_mpw = min(next((k for k, v in enumerate(mpw[w]) if v is None), len(con)) for w in mpw)
    mpw = {w: v[:n_mpw] for w, v in mpw.items()}
    con_cols = [len(tasks[f"constraint/{k}/{d}"]["clk_slews"]) for k in ("setup", "hold") for d in (1, -1)] \
        if latch else []
    n_con = min(con_cols, default=len(con))
    clk_max = min(cq["slews"][-1], con[n_mpw - 1] if n_mpw < len(con) else slews[-1],
                  con[n_con - 1] if n_con < len(con) else slews[-1])
    # latches: the two narrowest pulses (STA checks the data paths); dividers: also their
    # own toggle loop, which STA cannot see
    min_period = max(mpw["high"][0] + mpw["low"][0], tasks.get("min_period", 0.0))
    L += [f"    pin ({out}) {{", '      direction : "output";', f'      function : "{out_fn}";',
          f"      min_capacitance : {_num(loads[0])};", f"      max_capacitance : {_num(cq['loads'][-1])};",
          "      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
          "        timing_type : rising_edge;"]
    # loads or clock slews at which the cell fails are left out (characterise.clk_to_q)
    cut = (cq["slews"], cq["loads"]) if (cq["slews"], cq["loads"]) != (slews, loads) else ()
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(key, "TIMING_DELAY_7x7ds1", cq["tables"][key], "        ", *cut)
    L += ["      }", "      internal_power () {", '        related_pin : "CLK";']
    for key in ("rise_power", "fall_power"):
        L += _table(key, "POWER_7x7ds1", cq["tables"][key], "        ", *cut)
    L += ["      }", "    }"]
    L += ["    pin (CLK) {", '      direction : "input";', "      clock : true;",
          f"      max_transition : {_num(clk_max)};",
          f"      capacitance : {_num((cq['clk_cap_rise'] + cq['clk_cap_fall']) / 2)};",
          f"      rise_capacitance : {_num(cq['clk_cap_rise'])};", f"      fall_capacitance : {_num(cq['clk_cap_fall'])};",
          f"      min_period : {_num(min_period)};",
          f"      max_clock_period : {_num(tasks['max_period'])};",
          "      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    mpw_idx = (con[:n_mpw],) if n_mpw < len(con) else ()
    L += _table("rise_constraint", "mpw_CONSTRAINT_3x1", mpw["high"], "        ", *mpw_idx)
    L += _table("fall_constraint", "mpw_CONSTRAINT_3x1", mpw["low"], "        ", *mpw_idx)
    L += ["      }", "      internal_power () {"]
    idx = (cq["slews"],) if cut else ()
    if latch:
        L += _table("rise_power", "passive_POWER_7x1ds1", cq["clk_rise_power"], "        ", *idx)
    L += _table("fall_power", "passive_POWER_7x1ds1", cq["clk_fall_power"], "        ", *idx)
    L += ["      }", "    }"]
    if latch:
        L += ["    pin (D) {", '      direction : "input";', '      nextstate_type : "data";',
              f"      max_transition : {_num(slews[-1])};", f"      capacitance : {_num(cq['d_cap'])};"]
        for kind in ("setup", "hold"):
            L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_rising;"]
            for word, d in (("rise", 1), ("fall", -1)):
                c = tasks[f"constraint/{kind}/{d}"]
                idx = (c["slews"], c["clk_slews"]) if len(c["clk_slews"]) < len(c["slews"]) else ()
                L += _table(f"{word}_constraint", "CONSTRAINT_3x3", c["values"], "        ", *idx)
            L += ["      }"]
        L += ["      internal_power () {", "        rise_power (scalar) {",
              f'          values ("{_num(cq["d_rise_power"])}");', "        }", "        fall_power (scalar) {",
              f'          values ("{_num(cq["d_fall_power"])}");', "        }", "      }", "    }"]
    L += ["    ff (IQ,IQN) {", '      clocked_on : "CLK";', f'      next_state : "{"D" if latch else "IQN"}";', "    }", "  }"]
    return L


def write_liberty(path: Path, corner: str, cells: list[str], specs: dict, areas: dict, results: dict) -> Path:
    lines = header(corner)
    for c in cells:
        lines += cell_text(specs[c], areas[c], results.get(c, {"tasks": {}}), corner)
    lines.append("}")
    return files.write_text(path, "\n".join(lines) + "\n")


def save_results(build: Path, corner: str, results: dict) -> None:
    for cell, res in results.items():
        files.write_json(build / "char" / corner / f"{cell}.json", res)


def write_report(build: Path, cells: list[str], path: Path) -> Path:
    """reports/views.md: a few headline figures per corner, from build/char/<corner>/*.json."""
    lines = ["# Library views: headline figures from the Liberty characterisation", "",
             "Regenerate: `make views` (LEF and Liberty; the tables are in `lib/`). Delay and transition at "
             "the kit's second slew and load index (0.0966 ns, 0.0234 pF), rise / fall. Setup / hold of D at "
             "the smallest slews, worst of D rising and falling. Clock limits: `min_period` and "
             "`max_clock_period` (the dynamic nodes' holding limit) of the CLK pin.", ""]
    for corner in corners.names():
        folder = build / "char" / corner
        if not folder.is_dir():
            continue
        lines += [f"## {file_name(corner)}", "",
                  "| cell | arc | delay (ps) | transition (ps) | setup / hold (ps) | min period (ns) | "
                  "max clock period (us) | leakage (pW) |", "|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            f = folder / f"{cell}.json"
            if not f.is_file():
                continue
            res = files.read_result(f, "liberty")
            t = res["tasks"]
            if not t:
                continue
            arc = t.get("clk_q") or next((v for k, v in sorted(t.items()) if k.startswith("arc/")), None)
            leak = t.get("leak_seq") or t.get("leak_comb")
            mean_leak = sum(v for _, v in leak) / len(leak)
            if arc is None:
                lines.append(f"| {cell} | - | - | - | - | - | - | {mean_leak:.1f} |")
                continue
            tb = arc["tables"]
            if len(tb["cell_rise"]) < 2 or len(tb["cell_rise"][0]) < 2:
                lines.append(f"| {cell} | table cut (see Liberty) | - | - | - | - | - | {mean_leak:.1f} |")
                continue
            name = "CLK->out" if "clk_q" in t else f"{arc['related']}->out"
            d = f"{tb['cell_rise'][1][1] * 1e3:.1f} / {tb['cell_fall'][1][1] * 1e3:.1f}"
            tr = f"{tb['rise_transition'][1][1] * 1e3:.1f} / {tb['fall_transition'][1][1] * 1e3:.1f}"
            sh = "-"
            if "constraint/setup/1" in t:
                s = max(t[f"constraint/setup/{d_}"]["values"][0][0] for d_ in (1, -1)) * 1e3
                h = max(t[f"constraint/hold/{d_}"]["values"][0][0] for d_ in (1, -1)) * 1e3
                sh = f"{s:.0f} / {h:.0f}"
            lim = ("-", "-")
            if "max_period" in t:
                cs = sorted(k for k in t if k.startswith("mpw/high/"))
                mp = t[cs[0]] + t[cs[0].replace("high", "low")]
                lim = (f"{max(mp, t.get('min_period', 0.0)):.3f}", f"{t['max_period'] / 1e3:.0f}")
            lines.append(f"| {cell} | {name} | {d} | {tr} | {sh} | {lim[0]} | {lim[1]} | {mean_leak:.1f} |")
        lines.append("")
    gaps = "".join(f"; `{c}` at {k} ({why})" for c in cells for k, why in broken_at(c).items())
    lines += [f"Not characterised: fill and tap cells (no devices){gaps}.", ""]
    return files.write_text(path, "\n".join(lines))
