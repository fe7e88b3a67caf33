# liberty_fma_off

`rtspc_inv_1.lib`: the `cell (rtspc_inv_1)` group of the typical-corner Liberty, characterised
with glibc's libm held to its SSE2 code paths (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX,-FMA4`),
as a CPU without FMA would print it. `test_liberty_tolerance_is_needed_and_catches_real_changes`
(tests/test_views.py) compares it with the committed block in `lib/rtspc_typ_1p20V_25C.lib`,
which was made on a CPU with FMA: the bytes differ, the numbers agree within the tolerance.

Made from the extracted netlist `build/pex/rtspc_inv_1.pex.spice` (after `python -m resize_tspc
cells pex`) on an Intel Xeon with AVX-512, FMA and AVX2, glibc 2.41 (Debian 13), with:

    PDK=ihp-sg13g2 .venv/bin/python tests/liberty_fma_off.py rtspc_inv_1 \
        > tests/cases/liberty_fma_off/rtspc_inv_1.lib

There it differs from the committed block in two numbers, each in its fifth digit: the leakage
of one state (40.509 against 40.508 pW) and one rise transition (1.225 against 1.2249 ns). The
same command without the tunables gives the committed block byte for byte.

Remake it with that command whenever the committed `rtspc_inv_1` block is regenerated; the
test characterises the cell again with the same tunables and fails, saying so, if the file no
longer matches the cell within the tolerance.
