# Magic RC extraction: the second opinion beside klayout-pex.
# Filled in by resize_tspc.pex.extract_magic (placeholders: gds, cell, out).
gds read ${gds}
load ${cell}
select top cell
# the Metal1 labels are the cell's pins
port makeall
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o ${out}
quit -noprompt
