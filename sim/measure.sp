* Measurement bench: one extracted cell, a clock, optional data, a kit inverter
* as load (on its own supply so that its energy is not charged to the cell).
* Filled in by resize_tspc.measure (dollar placeholders).
$models
.temp $temp
.include $load_netlist
$includes
* the cell's supply ramps up from 0: a power-up, no operating point needed
VDD VDD 0 PWL(0 0 100p $vdd)
VDDL VDDL 0 PWL(0 0 100p $vdd)
VSS VSS 0 0
VCLK CLK 0 $clock
$sources
$instances
* kit inverter pins: Y A VDD VSS
XLOAD LOADY $out VDDL VSS sg13g2_inv_1
CLOAD $out 0 $cload
* gear integration: robust over long clock periods with floating dynamic nodes
.option method=gear
.control
tran $tstep $tstop uic
wrdata $datafile v(CLK) v($out) i(VDD) i(VCLK)
.endc
.end
