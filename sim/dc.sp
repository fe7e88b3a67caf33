* DC bench: the operating point of a cell with no clock in every input state; the flow reads
* the output voltages and the current the supply gives from the lines marked @@state.
* Filled in by resize_tspc.function (dollar placeholders).
$models
.temp $temp
$includes
VDD VDD 0 $vdd
VSS VSS 0 0
$sources
$instances
.control
$steps
.endc
.end
