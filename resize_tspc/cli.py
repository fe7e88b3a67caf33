"""Command line: resize-tspc STAGE [STAGE ...] [options]; resize-tspc STAGE --help.

The stage list (STAGES) is the spine of the tool: each entry says what the stage does, the
options it takes, the tools it calls, what it reads and what it writes. Stages run in the
order given. Exit codes: 0 done; 1 the figures list holds a row the committed
reports/figures.md shows as met (a regression), or, without --keep-going, a stage found the
design wrong; 2 bad input (one line `resize-tspc: error: ...`).
"""
from __future__ import annotations

import argparse
import errno
import os
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import checks, flow, netlist, pex, spice, tech

PROG = "resize-tspc"


@dataclass(frozen=True)
class Stage:
    name: str
    summary: str
    reads: str
    writes: str
    options: tuple[str, ...] = ()
    tools: tuple[str, ...] = ()       # programs on PATH it calls


STAGE_LIST = (
    Stage("cells", "draw every cell: lclayout places and routes, klayout.db adds the row, tap and fill",
          "cells/<cell>/<cell>.sp, cells/<cell>/spec.toml", "build/gds/<cell>.gds, build/gds/rtspc.gds, build/gds/draw.json",
          ("cell",)),
    Stage("drc", "kit DRC of each cell alone, between taps and in the abutment array",
          "build/gds/rtspc.gds", "build/drc/results.json"),
    Stage("lvs", "kit LVS of each cell against its schematic", "build/gds/<cell>.gds, cells/<cell>/<cell>.sp",
          "build/lvs/results.json", ("cell",)),
    Stage("xor", "Activ/GatPoly/Metal1 XOR of each cell against every kit cell", "build/gds/rtspc.gds",
          "build/xor/results.json"),
    Stage("report", "the cells report and the abutment picture",
          "build/gds/draw.json, build/drc/results.json, build/lvs/results.json",
          "reports/cells.md, reports/abutment.png"),
    Stage("pex", "klayout-pex RC extraction of every cell and of sg13g2_dfrbp_1", "build/gds/<cell>.gds",
          "build/pex/<cell>.pex.spice, build/pex/results.json", ("cell",)),
    Stage("sim", "extracted cells against their Verilog models at tt, ss and ff (function and DC benches)",
          "build/pex/*.pex.spice, cells/<cell>/<cell>.v, sim/*.sp", "build/sim/function.json",
          tools=("ngspice", "iverilog")),
    Stage("measure", "post-layout delays, fmax, energy, CLK pin, leakage, holding clock beside sg13g2_dfrbp_1",
          "build/pex/*.pex.spice, sim/*.sp", "build/sim/measure.json", ("corner", "no_setup_hold"),
          tools=("ngspice", "magic")),
    Stage("postlayout", "the post-layout report and its plots", "build/sim/function.json, build/sim/measure.json",
          "reports/postlayout.md, reports/counter_tt.png, reports/delay_vs_load.png"),
    Stage("size", "the sizing loop of one cell: Elmore screen, then K candidates drawn, checked, extracted, simulated",
          "cells/<cell>/<cell>.sp, build/pex/sg13g2_dfrbp_1 (the reference)",
          "build/sizing/<cell>/<run>/result.json, reports/sizing.md",
          ("cell", "corner", "mode", "k", "rounds", "min_width", "max_width", "target_mhz", "max_clk_ff", "write",
           "report_dir"),
          tools=("ngspice",)),
    Stage("sizing-report", "the sizing report alone", "build/sizing/*/*/result.json", "reports/sizing.md"),
    Stage("mc", "mismatch Monte Carlo of the clocked cells on their extracted netlists",
          "build/pex/*.pex.spice, sim/montecarlo.sp",
          "build/mc/results.json, reports/montecarlo.md, reports/montecarlo.json, reports/mc_<cell>.png",
          ("cell", "corner", "samples", "seed", "spread", "scheduler", "batch", "report_dir", "ngspice_seed"),
          tools=("ngspice",)),
    Stage("lef", "the LEF of every cell from its drawn layout", "build/gds/<cell>.gds", "lib/rtspc.lef"),
    Stage("liberty", "the Liberty of every cell at each corner from its extracted netlist",
          "build/pex/*.pex.spice, cells/<cell>/spec.toml", "lib/*.lib, build/char/<corner>/<cell>.json, reports/views.md",
          ("corner", "cell"), tools=("ngspice",)),
    Stage("block", "OpenROAD places and routes a block of the cells; merged GDS through kit DRC and LVS; STA",
          "blocks/<block>/, lib/rtspc.lef, lib/*.lib, build/gds/rtspc.gds",
          "build/block/<block>/results.json, reports/block.md, reports/block.png", ("block",),
          tools=("openroad", "yosys", "sta")),
    Stage("faults", "planted faults, each caught by a named check", "build/gds, build/pex, lib/",
          "build/faults/results.json, reports/faults.md", tools=("ngspice", "iverilog")),
    Stage("figures", "every row of spec/targets.toml judged on the latest results; the list of rows not met",
          "spec/targets.toml, the results files the rows name, the committed reports/figures.md (the baseline)",
          "reports/figures.md, build/figures.json", ("baseline",)),
    Stage("release", "cut a release: refused while any row of the list is not met",
          "spec/targets.toml, the results files", "CHANGELOG.md, a commit and the tag vX.Y.Z", ("release_version",)),
)
STAGES = {s.name: s for s in STAGE_LIST}
KEEP_GOING_HELP = ("a stage that finds the design wrong (DRC errors, a bench that mismatches) records it in its "
                   "results and the run goes on; the figures list judges it (the daily run, `make all`)")


def _positive_int(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not at least 1")
    return value


def _positive_float(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above 0")
    return value


def _seed(text: str) -> str:
    if not text.isdigit():
        raise argparse.ArgumentTypeError(f"seed '{text}' is not a whole number")
    return text


def _corner(text: str) -> str:
    try:
        spice.corner(text)       # one line naming the corners there are
    except spice.SimError as err:
        raise argparse.ArgumentTypeError(str(err)) from None
    return text


# Every option once: (flags, argparse keywords). A stage lists the ones it takes.
OPTIONS: dict[str, tuple[tuple[str, ...], dict]] = {
    "cell": (("--cell",), dict(action="append", metavar="NAME", help="only these cells (repeatable)")),
    "corner": (("--corner",), dict(action="append", type=_corner, metavar="C",
                                   help="corner(s) tt, ss, ff: mc runs each (default tt and ss), measure and liberty "
                                        "only these (default all), size screens at the first (default tt)")),
    "no_setup_hold": (("--no-setup-hold",), dict(action="store_true",
                                                 help="leave out the D setup/hold bisections (the figures list does not read them)")),
    "samples": (("--samples",), dict(type=_positive_int, default=1000, metavar="N",
                                     help="samples per cell and corner (default 1000)")),
    "seed": (("--seed",), dict(type=_seed, default="1", metavar="K", help="run seed: fixes every sample's draw (default 1)")),
    "spread": (("--spread",), dict(default="mismatch", choices=("mismatch", "global"),
                                   help="mismatch (default) or global (mos_tt_stat)")),
    "scheduler": (("--scheduler",), dict(metavar="ADDR", help="Dask scheduler address (tcp://host:port) instead of local processes")),
    "batch": (("--batch",), dict(type=_positive_int, default=20, metavar="N", help="samples per ngspice process (default 20)")),
    "report_dir": (("--report-dir",), dict(metavar="DIR", help="where the stage's report goes (default reports/): "
                                           "mc's montecarlo.md, .json and plots, size's sizing.md")),
    "ngspice_seed": (("--ngspice-seed",), dict(action="append", type=_seed, metavar="K",
                                               help="rerun these samples' ngspice seeds, keep waveforms, no report")),
    "mode": (("--mode",), dict(default="fastest", choices=("fastest", "smallest", "energy"),
                               help="fastest (default), smallest or energy (the last two need --target-mhz)")),
    "k": (("--k",), dict(type=_positive_int, default=4, help="candidates drawn, checked, extracted and simulated (default 4)")),
    "rounds": (("--rounds",), dict(type=_positive_int, default=1, help="rounds of K: after the first, moves of one device "
                                   "group from the best confirmed sizing, the model ranking them (default 1)")),
    "min_width": (("--min-width",), dict(type=_positive_float, default=None, metavar="UM",
                                         help="um, default the narrowest contacted diffusion (0.30)")),
    "max_width": (("--max-width",), dict(type=_positive_float, default=tech.ROW.finger_w_max, metavar="UM",
                                         help="um, widest device the screen may propose (wider than 1.2 um: folded)")),
    "target_mhz": (("--target-mhz",), dict(type=_positive_float, default=None, metavar="F",
                                           help="clock frequency the target modes must meet")),
    "max_clk_ff": (("--max-clk-ff",), dict(type=_positive_float, default=None, metavar="F",
                                           help="limit on the modelled CLK gate load (fF)")),
    "write": (("--write",), dict(action="store_true", help="write the best confirmed widths to the cell's .sp")),
    "block": (("--block",), dict(default="tspc_demo", metavar="NAME", help="the block (blocks/NAME/), default tspc_demo")),
    "baseline": (("--baseline",), dict(metavar="FILE", help="the figures report whose met rows must stay met "
                                       "(default: reports/figures.md as committed at HEAD)")),
    "release_version": (("--version",), dict(dest="release_version", metavar="X.Y.Z", help="the version to release")),
}


class UsageError(Exception):
    """Bad input on the command line: one line, exit 2."""


class _Parser(argparse.ArgumentParser):
    """argparse, but a mistake is one line (no usage dump) and never exits by itself."""

    def error(self, message: str):
        raise UsageError(message.replace("argument ", "", 1))


def _add(parser: argparse.ArgumentParser, name: str) -> None:
    flags, kwargs = OPTIONS[name]
    parser.add_argument(*flags, **({"dest": name} | kwargs))


def build_parser() -> argparse.ArgumentParser:
    stages = "\n".join(f"  {s.name:<14} {s.summary}" for s in STAGE_LIST)
    parser = _Parser(prog=PROG, add_help=False, formatter_class=argparse.RawDescriptionHelpFormatter,
                     description="Sized TSPC cells for IHP SG13G2: the flow's stages, run in the order given.\n\n"
                                 f"stages:\n{stages}\n\n`{PROG} STAGE --help` shows a stage's options, what it "
                                 "reads and what it writes.")
    parser.add_argument("stages", nargs="*", metavar="STAGE", help="stages, run in the order given")
    parser.add_argument("-h", "--help", action="store_true", help="this page, or a stage's page after its name")
    parser.add_argument("--keep-going", action="store_true", help=KEEP_GOING_HELP)
    for name in OPTIONS:
        _add(parser, name)
    return parser


def stage_help(stage: Stage) -> str:
    parser = _Parser(prog=f"{PROG} {stage.name}", add_help=False, formatter_class=argparse.RawDescriptionHelpFormatter,
                     description=f"{stage.summary}.\n\nreads:  {stage.reads}\nwrites: {stage.writes}"
                                 + (f"\ncalls:  {', '.join(stage.tools)}" if stage.tools else ""))
    for name in stage.options:
        _add(parser, name)
    parser.add_argument("--keep-going", action="store_true", help=KEEP_GOING_HELP)
    return parser.format_help()


def parse(argv: list[str]) -> argparse.Namespace:
    parser = build_parser()
    args = parser.parse_args(argv)
    unknown = [s for s in args.stages if s not in STAGES]
    if unknown:
        raise UsageError(f"unknown stage '{unknown[0]}' (`{PROG} --help` lists the stages)")
    if args.help:
        return args
    if not args.stages:
        raise UsageError(f"no stage given (`{PROG} --help` lists the stages)")
    given = {name for name, (flags, _) in OPTIONS.items() if any(a.split("=")[0] in flags for a in argv)}
    takes = {o for s in args.stages for o in STAGES[s].options}
    stray = sorted(given - takes)
    if stray:
        flag = OPTIONS[stray[0]][0][0]
        owners = [s.name for s in STAGE_LIST if stray[0] in s.options]
        raise UsageError(f"{flag} is an option of {', '.join(owners)}, not of {', '.join(args.stages)}")
    return args


def preflight(stages: list[str]) -> None:
    """What every run needs before a stage starts: the kit, the tools, a build folder to write."""
    tech.pdk_root()
    for stage in stages:
        for tool in STAGES[stage].tools:
            if shutil.which(tool) is None:
                raise UsageError(f"{tool} not found on PATH (stage {stage} calls it; see README, What it needs)")
    build = flow.BUILD
    if build.exists() and not build.is_dir():
        raise UsageError(f"{build} is not a folder: the flow writes its results there")
    probe = build / f".write-probe.{os.getpid()}"
    try:
        build.mkdir(parents=True, exist_ok=True)
        probe.write_text("probe\n")
    except OSError as err:
        raise UsageError(f"cannot write the build folder {build}: {err.strerror}") from None
    finally:
        probe.unlink(missing_ok=True)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parse(argv)
        if args.help:
            print(stage_help(STAGES[args.stages[0]]) if args.stages else build_parser().format_help(), end="")
            return 0
        preflight(args.stages)
        for stage in args.stages:
            start = time.monotonic()
            print(f"== {stage}", flush=True)
            try:
                run_stage(stage, args)
            except flow.Finding as finding:
                if not args.keep_going:
                    raise
                print(f"[{stage}] finding (for the figures list): {finding}", flush=True)
            print(f"== {stage} done in {time.monotonic() - start:.1f} s", flush=True)
    except flow.Finding as finding:
        print(f"{PROG}: {finding}", file=sys.stderr)
        return 1
    except _regression() as regression:
        print(f"{PROG}: regression: {regression}", file=sys.stderr)
        return 1
    except (UsageError, *errors()) as err:
        print(f"{PROG}: error: {err}", file=sys.stderr)
        return 2
    except OSError as err:
        if err.errno in (errno.ENOSPC, errno.EROFS, errno.EACCES, errno.EPERM, errno.EDQUOT):
            print(f"{PROG}: error: cannot write {err.filename or 'a result'}: {err.strerror}", file=sys.stderr)
            return 2
        raise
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
        print(sizing_report.write_report(Path(args.report_dir) / "sizing.md" if args.report_dir else None))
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
        figures.stage_figures(baseline=Path(args.baseline) if args.baseline else None)
    elif stage == "release":
        from . import figures
        print(f"[release] tagged {figures.release(args.release_version)}")


def _regression() -> type:
    from . import figures
    return figures.Regression


def errors() -> tuple:
    """The project's errors: each is one line for the user and exit code 2."""
    from . import block, characterise, draw, elmore, figures, lef, sizing
    return (figures.FiguresError, characterise.CharError, tech.KitError, netlist.NetlistError, checks.CheckError, flow.StageError, pex.PexError,
            spice.SimError, draw.DrawError, lef.LefError, block.BlockError, sizing.SizingError, elmore.ModelError)


if __name__ == "__main__":
    sys.exit(main())
