"""The two ways a stage stops: it cannot run, or it ran and found the design wrong."""
from __future__ import annotations


class StageError(RuntimeError):
    """A stage that cannot run: an input missing, a name unknown."""


class Finding(StageError):
    """A stage that ran to its end, wrote its results and found the design wrong (DRC errors,
    an LVS mismatch, a bench that differs). With --keep-going the run goes on and the figures
    list judges it."""
