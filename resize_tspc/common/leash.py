"""The leash: runs one external program for the flow and dies with the flow, taking it along.

    python -I -S leash.py PARENT_PID PROGRAM [ARG ...]

Started by resize_tspc.common.procs as the leader of a process group of its own, it starts the
program in that group, waits for it and ends as the program ended (its exit code, or the same
signal). When the process that started it dies, even by SIGKILL, the kernel sends it SIGTERM
(PR_SET_PDEATHSIG); on SIGTERM, SIGINT or SIGHUP it kills its whole process group, so the
program's own children (the kit DRC's KLayout runs, say) stop too, and nothing of the flow
writes into build/ after the flow is gone.

A standalone script of low-level modules (os, _signal, ctypes; no subprocess, no package
import): it starts in about 20 ms, which counts over the thousands of ngspice runs of a day.
"""
import ctypes
import os
import sys

import _signal as signal        # the C module: the signal module's enums cost more than the rest

PR_SET_PDEATHSIG = 1            # <linux/prctl.h>
RLIMIT_CORE = 4                 # <sys/resource.h>


def _kill_group(signum=None, frame=None):
    os.killpg(0, signal.SIGKILL)      # this process too: nothing of the group outlives the call


def main() -> None:
    parent, command = int(sys.argv[1]), sys.argv[2:]
    if os.getpgrp() != os.getpid():   # its group would be its caller's: never kill that
        sys.exit("leash: must be started as the leader of a process group of its own")
    for signum in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(signum, _kill_group)
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        sys.exit(f"leash: prctl(PR_SET_PDEATHSIG) failed: {os.strerror(ctypes.get_errno())}")
    if os.getppid() != parent:        # the starter died before the line above: go now
        _kill_group()
    pid = os.fork()
    if pid == 0:                      # the program: default signal handling, then exec
        try:                          # (Python ignores SIGPIPE and SIGXFSZ: give them back, as subprocess does)
            for signum in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP, signal.SIGPIPE, signal.SIGXFSZ):
                signal.signal(signum, signal.SIG_DFL)
            os.execvp(command[0], command)
        except OSError as err:
            os.write(2, f"leash: cannot start {command[0]}: {err.strerror}\n".encode())
        os._exit(127)
    status = os.waitpid(pid, 0)[1]
    if os.WIFEXITED(status):
        sys.exit(os.WEXITSTATUS(status))
    # the program died by a signal: die by the same one, so the flow sees what happened
    # (no core file of this process: the program's own is the one that counts)
    killed_by = os.WTERMSIG(status)
    libc.setrlimit(RLIMIT_CORE, (ctypes.c_ulong * 2)(0, 0))
    if killed_by not in (signal.SIGKILL, signal.SIGSTOP):    # the two that keep their default
        signal.signal(killed_by, signal.SIG_DFL)
    os.kill(os.getpid(), killed_by)
    sys.exit(128 + killed_by)         # a signal whose default is to be ignored


if __name__ == "__main__":
    main()
