"""Command line: resize-tspc STAGE [STAGE ...] [--cell NAME ...]"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import checks, flow, netlist, pex, spice, tech

# The foundation stages ("all"); the later ones run when named.
STAGES = ("cells", "drc", "lvs", "xor", "report")
LATER_STAGES = ("pex", "sim", "measure", "postlayout",   # post-layout
                "size", "sizing-report",                 # sizing loop
                "mc",                                    # Monte Carlo
                "lef", "liberty",                        # library views
                "block",                                 # a placed and routed block
                "faults",                                # planted faults
                "figures", "release")                    # the unmet-figures list and the release gate


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="resize-tspc", description=__doc__)
    parser.add_argument("stages", nargs="+", choices=STAGES + LATER_STAGES + ("all",), help="flow stages, run in the order given")
    parser.add_argument("--cell", action="append", help="limit cells/lvs to these cells (repeatable)")
    mc = parser.add_argument_group("Monte Carlo (stage mc)")
    mc.add_argument("--samples", type=int, default=1000, help="samples per cell and corner (default 1000)")
    parser.add_argument("--corner", action="append", help="corner(s): mc runs each (default tt and ss), measure and liberty only these (default all), size screens at the first (default tt)")
    mc.add_argument("--seed", default="1", help="run seed: fixes every sample's draw (default 1)")
    mc.add_argument("--spread", default="mismatch", help="mismatch (default) or global (mos_tt_stat)")
    mc.add_argument("--scheduler", help="Dask scheduler address (tcp://host:port) instead of local processes")
    mc.add_argument("--batch", type=int, default=20, help="samples per ngspice process (default 20)")
    mc.add_argument("--report-dir", help="where montecarlo.md and its plots go (default reports/)")
    mc.add_argument("--ngspice-seed", action="append", help="rerun these samples' ngspice seeds, keep waveforms, no report")
    size = parser.add_argument_group("size (the sizing loop of one --cell)")
    size.add_argument("--mode", default="fastest", help="fastest | smallest | energy (the last two need --target-mhz)")
    size.add_argument("--k", type=int, default=4, help="candidates drawn, checked, extracted and simulated")
    size.add_argument("--rounds", type=int, default=1, help="rounds of K: after the first, moves of one "
                      "device group from the best confirmed sizing, the model ranking them (default 1)")
    size.add_argument("--min-width", type=float, default=None, help="um, default the narrowest contacted diffusion (0.30)")
    size.add_argument("--max-width", type=float, default=tech.ROW.finger_w_max,
                      help="um, widest device the screen may propose (wider than 1.2 um: folded)")
    size.add_argument("--target-mhz", type=float, default=None, help="clock frequency the target modes must meet")
    size.add_argument("--max-clk-ff", type=float, default=None, help="limit on the modelled CLK gate load (fF)")
    size.add_argument("--write", action="store_true", help="write the best confirmed widths to the cell's .sp")
    parser.add_argument("--block", default="tspc_demo", help="the block (blocks/NAME/) for the block stage")
    parser.add_argument("--version", dest="release_version", help="X.Y.Z for the release stage")
    parser.add_argument("--no-setup-hold", action="store_true",
                        help="measure: leave out the D setup/hold bisections (the figures list does not read them)")
    args = parser.parse_args(argv)
    stages = STAGES if "all" in args.stages else args.stages
    try:
        tech.pdk_root()
        for stage in stages:
            start = time.monotonic()
            print(f"== {stage}", flush=True)
            run_stage(stage, args)
            print(f"== {stage} done in {time.monotonic() - start:.1f} s", flush=True)
    except errors() as err:
        print(f"resize-tspc: error: {err}", file=sys.stderr)
        return 2
    return 0


def run_stage(stage: str, args: argparse.Namespace) -> None:
    if stage == "cells":
        flow.stage_cells(args.cell)
    elif stage == "drc":
        flow.stage_drc()
    elif stage == "lvs":
        flow.stage_lvs(args.cell)
    elif stage == "xor":
        flow.stage_xor()
    elif stage == "report":
        from . import report
        print(report.write_cells_report())
        print(report.write_abutment_png())
    elif stage == "pex":
        flow.stage_pex(args.cell)
    elif stage == "sim":
        flow.stage_sim()
    elif stage == "measure":
        flow.stage_measure(args.corner, setup_hold=not args.no_setup_hold)
    elif stage == "postlayout":
        from . import postlayout
        print(postlayout.write_report())
    elif stage == "size":
        from . import sizing, sizing_report
        if not args.cell or len(args.cell) != 1:
            raise sizing.SizingError("size needs exactly one --cell")
        sizing.run(sizing.Goal(args.cell[0], args.mode, (args.corner or ["tt"])[0], args.k, args.min_width,
                               args.max_width, args.target_mhz, args.max_clk_ff, args.rounds), write=args.write)
        print(sizing_report.write_report())
    elif stage == "sizing-report":
        from . import sizing_report
        print(sizing_report.write_report())
    elif stage == "mc":
        from . import montecarlo
        montecarlo.stage_mc(args.cell, args.corner, args.samples, args.seed, args.spread, args.scheduler,
                            Path(args.report_dir) if args.report_dir else None, args.ngspice_seed, args.batch)
    elif stage == "lef":
        flow.stage_lef()
    elif stage == "liberty":
        flow.stage_liberty(args.corner, selected=args.cell)
    elif stage == "block":
        from . import block
        block.stage_block(args.block)
    elif stage == "faults":
        from . import faults
        faults.stage_faults()
    elif stage == "figures":
        from . import figures
        figures.stage_figures()
    elif stage == "release":
        from . import figures
        print(f"[release] tagged {figures.release(args.release_version)}")


def errors() -> tuple:
    """The project's errors: each is one line for the user and exit code 2."""
    from . import block, characterise, draw, elmore, figures, lef, sizing
    return (figures.FiguresError, characterise.CharError, tech.KitError, netlist.NetlistError, checks.CheckError, flow.StageError, pex.PexError,
            spice.SimError, draw.DrawError, lef.LefError, block.BlockError, sizing.SizingError, elmore.ModelError)


if __name__ == "__main__":
    sys.exit(main())
