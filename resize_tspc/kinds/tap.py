"""The tap and row-end cell: closes both tie bands with vertical bars (docs/row.md), drawn by
the generator. The abutment array and the block put it at every row end."""
CLOCKED = False
ROLES = ()
BENCHES = ()
DRAWN = "generator"                   # [layout] sites = N
LIBERTY = "physical"
LEF_CLASS = "CORE WELLTAP"
TAP_BARS = True                       # n+ bars in the PMOS band: no pSD there
