"""The stage list: the spine of the tool. Each stage says what it does, what it reads and
writes, the options it takes, the tools it calls, and which concern package runs it:

  layout/   cells                      signoff/  drc lvs xor pex, kit reference
  sim/      sim measure mc             views/    lef liberty
  sizing/   size                       block/    block
  faults/   faults                     reports/  report postlayout sizing-report repeat figures release

Stages pass files under build/; a stage's package is imported only when it runs. Nothing below
this module imports it.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path
from typing import Callable


def _report_dir(args: argparse.Namespace) -> Path | None:
    return Path(args.report_dir) if args.report_dir else None


def _cells(args):
    from resize_tspc.layout import stages
    stages.stage_cells(args.cell)


def _drc(args):
    from resize_tspc.signoff import stages
    stages.stage_drc()


def _lvs(args):
    from resize_tspc.signoff import stages
    stages.stage_lvs(args.cell)


def _xor(args):
    from resize_tspc.signoff import stages
    stages.stage_xor()


def _report(args):
    from resize_tspc.reports import cells
    print(cells.write_cells_report())
    print(cells.write_abutment_png())


def _pex(args):
    from resize_tspc.signoff import stages
    stages.stage_pex(args.cell)


def _sim(args):
    from resize_tspc.sim import stages
    stages.stage_sim(args.corner, selected=args.cell)


def _measure(args):
    from resize_tspc.sim import stages
    stages.stage_measure(args.corner, setup_hold=not args.no_setup_hold, selected=args.cell)


def _postlayout(args):
    from resize_tspc.reports import postlayout
    print(postlayout.write_report())


def _size(args):
    from resize_tspc.reports import sizing as sizing_report
    from resize_tspc.sizing import loop
    if not args.cell or len(args.cell) != 1:
        raise loop.SizingError("size needs exactly one --cell")
    loop.run(loop.Goal(args.cell[0], args.mode, (args.corner or [None])[0], args.k, args.min_width,
                       args.max_width, args.target_mhz, args.max_clk_ff, args.rounds), write=args.write)
    report_dir = _report_dir(args)
    print(sizing_report.write_report(report_dir / "sizing.md" if report_dir else None))


def _sizing_report(args):
    from resize_tspc.reports import sizing as sizing_report
    print(sizing_report.write_report())


def _mc(args):
    from resize_tspc.reports import montecarlo as mc_report
    from resize_tspc.sim import montecarlo
    data = montecarlo.stage_mc(args.cell, args.corner, args.samples, args.seed, args.spread, args.scheduler,
                               args.ngspice_seed, args.batch, report=lambda d: mc_report.write_all(d, _report_dir(args)))
    return data


def _lef(args):
    from resize_tspc.views import stages
    stages.stage_lef()


def _liberty(args):
    from resize_tspc.views import stages
    stages.stage_liberty(args.corner, selected=args.cell)


def _block(args):
    from resize_tspc.block import build
    from resize_tspc.reports import block as block_report
    build.stage_block(args.block, report=block_report.write)


def _faults(args):
    from resize_tspc.faults import planted
    planted.stage_faults()


def _repeat(args):
    from resize_tspc.reports import repeat
    repeat.stage_repeat()


def _figures(args):
    from resize_tspc.reports import figures
    figures.stage_figures(baseline=Path(args.baseline) if args.baseline else None)


def _release(args):
    from resize_tspc.reports import figures
    print(f"[release] tagged {figures.release(args.release_version)}")


@dataclass(frozen=True)
class Stage:
    name: str
    summary: str
    reads: str
    writes: str
    options: tuple[str, ...] = ()
    tools: tuple[str, ...] = ()       # programs on PATH it calls
    run: Callable[[argparse.Namespace], object] | None = None    # the stage, given the parsed options


STAGE_LIST = (
    Stage("cells", "draw every cell: lclayout places and routes, klayout.db adds the row, tap and fill",
          "cells/<cell>/<cell>.sp, cells/<cell>/spec.toml", "build/gds/<cell>.gds, build/gds/rtspc.gds, build/gds/draw.json",
          ("cell",),
          run=_cells),
    Stage("drc", "kit DRC of each cell alone, between taps and in the abutment array",
          "build/gds/rtspc.gds", "build/drc/results.json",
          run=_drc),
    Stage("lvs", "kit LVS of each cell against its schematic", "build/gds/<cell>.gds, cells/<cell>/<cell>.sp",
          "build/lvs/results.json", ("cell",),
          run=_lvs),
    Stage("xor", "Activ/GatPoly/Metal1 XOR of each cell against every kit cell", "build/gds/rtspc.gds",
          "build/xor/results.json",
          run=_xor),
    Stage("report", "the cells report and the abutment picture",
          "build/gds/draw.json, build/drc/results.json, build/lvs/results.json",
          "reports/cells.md, reports/abutment.png",
          run=_report),
    Stage("pex", "klayout-pex RC extraction of every cell and of sg13g2_dfrbp_1", "build/gds/<cell>.gds",
          "build/pex/<cell>.pex.spice, build/pex/results.json", ("cell",),
          run=_pex),
    Stage("sim", "extracted cells against their Verilog models at every corner (function and DC benches)",
          "build/pex/*.pex.spice, cells/<cell>/<cell>.v, sim/*.sp, spec/corners.toml", "build/sim/function.json",
          ("corner", "cell"),
          tools=("ngspice", "iverilog"),
          run=_sim),
    Stage("measure", "post-layout delays, fmax, energy, CLK pin, leakage, holding clock beside sg13g2_dfrbp_1",
          "build/pex/*.pex.spice, sim/*.sp", "build/sim/measure.json", ("corner", "cell", "no_setup_hold"),
          tools=("ngspice", "magic"),
          run=_measure),
    Stage("postlayout", "the post-layout report and its plots", "build/sim/function.json, build/sim/measure.json",
          "reports/postlayout.md, reports/counter_tt.png, reports/delay_vs_load.png",
          run=_postlayout),
    Stage("size", "the sizing loop of one cell: Elmore screen, then K candidates drawn, checked, extracted, simulated",
          "cells/<cell>/<cell>.sp, build/pex/sg13g2_dfrbp_1 (the reference)",
          "build/sizing/<cell>/<run>/result.json, reports/sizing.md",
          ("cell", "corner", "mode", "k", "rounds", "min_width", "max_width", "target_mhz", "max_clk_ff", "write",
           "report_dir"),
          tools=("ngspice",),
          run=_size),
    Stage("sizing-report", "the sizing report alone", "build/sizing/*/*/result.json", "reports/sizing.md",
          run=_sizing_report),
    Stage("mc", "mismatch Monte Carlo of the clocked cells on their extracted netlists",
          "build/pex/*.pex.spice, sim/montecarlo.sp",
          "build/mc/results.json, reports/montecarlo.md, reports/montecarlo.json, reports/mc_<cell>.png",
          ("cell", "corner", "samples", "seed", "spread", "scheduler", "batch", "report_dir", "ngspice_seed"),
          tools=("ngspice",),
          run=_mc),
    Stage("lef", "the LEF of every cell from its drawn layout", "build/gds/<cell>.gds", "lib/rtspc.lef",
          run=_lef),
    Stage("liberty", "the Liberty of every cell at each corner from its extracted netlist",
          "build/pex/*.pex.spice, cells/<cell>/spec.toml", "lib/*.lib, build/char/<corner>/<cell>.json, reports/views.md",
          ("corner", "cell"), tools=("ngspice",),
          run=_liberty),
    Stage("block", "OpenROAD places and routes a block of the cells; merged GDS through kit DRC and LVS; STA",
          "blocks/<block>/, lib/rtspc.lef, lib/*.lib, build/gds/rtspc.gds",
          "build/block/<block>/results.json, reports/block.md, reports/block.png", ("block",),
          tools=("openroad", "yosys", "sta"),
          run=_block),
    Stage("faults", "planted faults, each caught by a named check", "build/gds, build/pex, lib/",
          "build/faults/results.json, reports/faults.md", tools=("ngspice", "iverilog"),
          run=_faults),
    Stage("repeat", "the files of reports/ and lib/ the daily run left changed against the commit (git status)",
          "reports/, lib/, the commit checked out", "reports/repeat.json", tools=("git",),
          run=_repeat),
    Stage("figures", "every row of spec/targets.toml judged on the latest results; the list of rows not met",
          "spec/targets.toml, the results files the rows name, the committed reports/figures.md (the baseline)",
          "reports/figures.md, build/figures.json", ("baseline",),
          run=_figures),
    Stage("release", "cut a release: refused while any row of the list is not met",
          "spec/targets.toml, the results files", "CHANGELOG.md, a commit and the tag vX.Y.Z", ("release_version",),
          run=_release),
)
STAGES = {s.name: s for s in STAGE_LIST}
