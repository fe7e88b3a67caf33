* Function bench: a clocked stimulus drives the extracted cell(s); outputs are
* sampled by the flow at the same instants as the Verilog model's.
* Filled in by resize_tspc.function (dollar placeholders).
$models
.temp $temp
$includes
* the supply ramps up from 0 (a power-up, as in silicon): no DC operating point is
* needed for the dynamic, floating nodes
VDD VDD 0 PWL(0 0 100p $vdd)
VSS VSS 0 0
* clock: period $period, $slew edges, first rising edge at $t_first
VCLK CLK 0 PULSE(0 $vdd $t_first_start $slew $slew $high $period)
$sources
$instances
.control
tran $tstep $tstop uic
wrdata $datafile $probes
.endc
.end
