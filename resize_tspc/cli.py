"""Command line: resize-tspc STAGE [STAGE ...] [options]; resize-tspc STAGE --help.

The stage list is flow.STAGE_LIST; this module parses the command line against it, checks
what every run needs, runs the stages in the order given and turns errors into exit codes. Exit codes: 0 done; 1 the figures list holds a row the committed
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

from resize_tspc.common import corners, errors, netlist, paths, procs, tech
from resize_tspc.flow import Stage, STAGE_LIST, STAGES
from resize_tspc.kinds import spec as cellspec
from resize_tspc.signoff import checks, pex
from resize_tspc.sim import spice

PROG = "resize-tspc"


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
        corners.get(text)       # one line naming the corners there are
    except corners.CornerError as err:
        raise argparse.ArgumentTypeError(str(err)) from None
    return text


# Every option once: (flags, argparse keywords). A stage lists the ones it takes.
OPTIONS: dict[str, tuple[tuple[str, ...], dict]] = {
    "cell": (("--cell",), dict(action="append", metavar="NAME", help="only these cells (repeatable)")),
    "corner": (("--corner",), dict(action="append", type=_corner, metavar="C",
                                   help="a corner of spec/corners.toml (repeatable): sim, measure and liberty run "
                                        "only these (default every row), mc each (default the rows with montecarlo "
                                        "= true), size screens at the first (default the table's first row)")),
    "no_setup_hold": (("--no-setup-hold",), dict(action="store_true",
                                                 help="leave out the D setup/hold bisections (the figures list does not read them)")),
    "samples": (("--samples",), dict(type=_positive_int, default=1000, metavar="N",
                                     help="samples per cell and corner (default 1000)")),
    "seed": (("--seed",), dict(type=_seed, default="1", metavar="K", help="run seed: fixes every sample's draw (default 1)")),
    "spread": (("--spread",), dict(default="mismatch", choices=("mismatch", "global"),
                                   help="mismatch (default) or global (the corner's statistical section)")),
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
    """What every run needs before a stage starts: the kit, the tools, a build folder to write,
    and every cell folder's spec.toml (a bad one is one line naming the cell and the field)."""
    tech.pdk_root()
    cellspec.every()
    for stage in stages:
        for tool in STAGES[stage].tools:
            if shutil.which(tool) is None:
                raise UsageError(f"{tool} not found on PATH (stage {stage} calls it; see README, What it needs)")
    build = paths.BUILD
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
    with procs.signals_stop_the_run():
        return _main(argv)


def _main(argv: list[str]) -> int:
    stage = None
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
            except errors.Finding as finding:
                if not args.keep_going:
                    raise
                print(f"[{stage}] finding (for the figures list): {finding}", flush=True)
            print(f"== {stage} done in {time.monotonic() - start:.1f} s", flush=True)
    except procs.Stopped as stopped:
        print(f"{PROG}: stopped by {stopped} during {stage or 'start-up'}: its programs were killed; "
              f"the results it had not finished were not written", file=sys.stderr)
        return 128 + stopped.signum
    except errors.Finding as finding:
        print(f"{PROG}: {finding}", file=sys.stderr)
        return 1
    except _regression() as regression:
        print(f"{PROG}: regression: {regression}", file=sys.stderr)
        return 1
    except (UsageError, *user_errors()) as err:
        print(f"{PROG}: error: {err}", file=sys.stderr)
        return 2
    except OSError as err:
        if err.errno in (errno.ENOSPC, errno.EROFS, errno.EACCES, errno.EPERM, errno.EDQUOT):
            print(f"{PROG}: error: cannot write {err.filename or 'a result'}: {err.strerror}", file=sys.stderr)
            return 2
        raise
    return 0


def run_stage(stage: str, args: argparse.Namespace) -> None:
    STAGES[stage].run(args)


def _regression() -> type:
    from resize_tspc.reports import figures
    return figures.Regression


def user_errors() -> tuple:
    """The project's errors: each is one line for the user and exit code 2."""
    from resize_tspc.block import build
    from resize_tspc.layout import draw
    from resize_tspc.reports import figures
    from resize_tspc.sizing import elmore, loop
    from resize_tspc.views import characterise, lef
    return (errors.StageError, corners.CornerError, tech.KitError, netlist.NetlistError,
            draw.DrawError, checks.CheckError, pex.PexError, spice.SimError,
            characterise.CharError, lef.LefError, loop.SizingError, elmore.ModelError,
            build.BlockError, figures.FiguresError)


if __name__ == "__main__":
    sys.exit(main())
