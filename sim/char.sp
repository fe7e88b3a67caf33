* Characterisation bench: many copies of one extracted cell in one transient, each
* with its own supply source (its energy), its own input sources (slews, pin charge)
* and its own load. Filled in by resize_tspc.charz (dollar placeholders).
$models
.temp $temp
$includes
* the supplies ramp up from 0: a power-up, no operating point needed for dynamic nodes
VHI VHI 0 PWL(0 0 100p $vdd)
$body
* gear integration: robust with floating dynamic nodes
.option method=gear $options
.control
tran $tstep $tstop uic
wrdata $datafile $probes
.endc
.end
