#!/usr/bin/env python3
"""A stand-in for a long external tool (the kit's DRC, kpex, ngspice, lclayout) in the tests of
stopped runs: it starts a child of its own, as the kit scripts start KLayout, and both append a
line to $RTSPC_TEST_TICKS every 0.1 s until they are killed. Whatever arguments it is given are
ignored."""
import os
import sys
import time

ticks = os.environ["RTSPC_TEST_TICKS"]
if os.fork() == 0:
    tag = "child"
else:
    tag = "tool"
while True:
    with open(ticks, "a") as f:
        f.write(f"{tag} {os.getpid()}\n")
    time.sleep(0.1)
    sys.stdout.flush()
