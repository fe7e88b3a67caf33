"""Every external program a stage runs (ngspice, the kit's DRC and LVS, kpex, lclayout, Magic,
OpenROAD, ...) is started here, so that a stopped run stops all of them.

Each program runs under the leash (common/leash.py) as the leader of a process group of its own,
which this process keeps in a list:
- Ctrl-C or SIGTERM to the flow: the handler (on_signal, installed by the command line) kills
  every listed group and every pool worker, refuses to start another program, and raises
  Stopped; the command line prints one line and exits 128 + the signal (130, 143).
- SIGKILL of the flow: nothing can run in a killed process, so the kernel does it
  (PR_SET_PDEATHSIG): a leash whose starter dies kills its group, and a pool worker whose
  driver dies is killed, and with it go the leashes it started.
The programs are out of the terminal's foreground group, so Ctrl-C reaches the flow alone
(ngspice, for one, answers SIGINT with a prompt, not an exit), and stdin is never a terminal.
"""
from __future__ import annotations

import contextlib
import ctypes
import multiprocessing
import os
import signal
import subprocess
import sys
import threading
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

LEASH = Path(__file__).with_name("leash.py")
PR_SET_PDEATHSIG = 1     # <linux/prctl.h>

_lock = threading.RLock()     # re-entrant: the signal handler may run while popen holds it
_groups: dict[int, subprocess.Popen] = {}     # leash pid (= its process group) -> the leash
_stopping: list[int] = []                     # the signal that stops this run, once one came


def signal_name(signum: int) -> str:
    try:
        return signal.Signals(signum).name
    except ValueError:
        return f"signal {signum}"


class Stopped(BaseException):
    """The run was stopped by a signal (a BaseException, like KeyboardInterrupt: no handler of
    ordinary errors may swallow it)."""

    def __init__(self, signum: int):
        super().__init__(signal_name(signum))
        self.signum = signum


def _check_running() -> None:
    if _stopping:
        raise Stopped(_stopping[0])


def popen(cmd: list[str], *, cwd: Path | str | None = None, env: dict[str, str] | None = None,
          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text: bool = True) -> subprocess.Popen:
    """Start `cmd` on the leash, in a process group of its own, listed until wait() returns."""
    with _lock:
        _check_running()
        proc = subprocess.Popen([sys.executable, "-I", "-S", str(LEASH), str(os.getpid()), *map(str, cmd)],
                                cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr,
                                text=text, process_group=0)
        _groups[proc.pid] = proc
    return proc


def _release(proc: subprocess.Popen) -> None:
    with _lock:
        _groups.pop(proc.pid, None)


def run(cmd: list[str], *, cwd: Path | str | None = None, env: dict[str, str] | None = None,
        timeout: float | None = None, check: bool = False) -> subprocess.CompletedProcess:
    """Run `cmd` to its end (output captured as text), like subprocess.run. `timeout` is a hang
    guard: past it the whole group is killed and subprocess.TimeoutExpired raised. A program
    that could not be started exits 127 with the leash's one line on stderr."""
    proc = popen(cmd, cwd=cwd, env=env)
    try:
        try:
            out, err = proc.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            _kill(proc.pid)
            proc.communicate()
            raise
    finally:
        if proc.poll() is None:        # an exception (Stopped) while it ran: it goes too
            _kill(proc.pid)
            proc.wait()
        _release(proc)
    done = subprocess.CompletedProcess(list(map(str, cmd)), proc.returncode, out, err)
    if check:
        done.check_returncode()
    return done


def _kill(pgid: int) -> None:
    try:
        os.killpg(pgid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def stop_all() -> None:
    """Kill every listed program's group and every pool worker of this process."""
    with _lock:
        pgids = list(_groups)
    for pgid in pgids:
        _kill(pgid)
    for worker in multiprocessing.active_children():
        worker.kill()


_excepthook = threading.excepthook


def _quiet_while_stopping(args) -> None:
    """A pool's manager thread meets the workers the stop killed and the futures it cancelled
    (Python 3.11's concurrent.futures then raises InvalidStateError in that thread): once the
    run is stopping, such an exception of a helper thread is the stop itself, already reported
    in one line."""
    if not _stopping:
        _excepthook(args)


def on_signal(signum: int, frame) -> None:
    """The flow's handler of SIGINT and SIGTERM: stop everything, then raise Stopped (once; a
    second signal while the run winds down only kills again)."""
    first = not _stopping
    if first:
        _stopping.append(signum)
        threading.excepthook = _quiet_while_stopping
    stop_all()
    if first:
        raise Stopped(signum)


@contextlib.contextmanager
def signals_stop_the_run():
    """SIGINT and SIGTERM stop the run (on_signal) inside the block; the handlers before it
    come back after it (the command line may run inside another program, a test)."""
    _stopping.clear()
    before = {signum: signal.signal(signum, on_signal) for signum in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for signum, handler in before.items():
            signal.signal(signum, handler)
        threading.excepthook = _excepthook


def _die_with_parent(signum: int) -> None:
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signum, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def _worker_init(parent: int) -> None:
    """A pool worker: killed with its driver (even a SIGKILLed one), deaf to the terminal's
    Ctrl-C (the driver stops it), with a list of its own programs."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    _groups.clear()
    _stopping.clear()
    _die_with_parent(signal.SIGKILL)
    if os.getppid() != parent:
        os._exit(1)


def process_pool(workers: int) -> ProcessPoolExecutor:
    """The flow's process pool: its workers die with the driver and ignore Ctrl-C."""
    return ProcessPoolExecutor(max(1, workers), initializer=_worker_init, initargs=(os.getpid(),))
