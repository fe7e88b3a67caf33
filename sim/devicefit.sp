* Device fit bench: sg13_lv devices of several widths, three experiments in one run.
* Filled in by resize_tspc.devicefit (dollar placeholders).
*  R: gate on, drain ramped slowly from the source rail to the other rail (quasi-static I-V)
*  G: drain and source at the source rail, gate ramped from off to on (gate charge)
*  D: gate off, drain ramped from the source rail to the other rail (drain junction + overlap charge)
$models
.temp $temp
VSUP SUP 0 $vdd
$devices
.control
tran $tstep $tstop
wrdata $datafile $probes
.endc
.end
