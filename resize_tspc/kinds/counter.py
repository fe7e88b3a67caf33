"""A ripple-counter bit: a divide-by-two whose output clocks the next bit directly."""
CLOCKED = True
ROLES = ("clock", "output")
BENCHES = ("toggle", "chain")         # alone (metrics) and in a ripple chain of its own kind
DRAWN = "lclayout"
LIBERTY = "sequential"
LEF_CLASS = "CORE"
