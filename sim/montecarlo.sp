* Monte Carlo bench: one extracted cell (or a chain of them) clocked at its rated
* frequency, first with 50 ps clock edges, then with the rated worst slew.
* The control block holds many samples: per sample, setseed + mc_source redraws
* every agauss() of the kit's mismatch (or stat) section, reproducibly by seed.
* Filled in by resize_tspc.montecarlo (dollar placeholders).
$models
.temp $temp
$includes
* the supply ramps up from 0 (a power-up): no operating point for the dynamic nodes
VDD VDD 0 PWL(0 0 100p $vdd)
VSS VSS 0 0
VCLK CLK 0 PWL(
$clock
+ )
$sources
$instances
.control
$samples
.endc
.end
