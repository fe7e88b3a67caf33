# Static timing of a routed rtspc block at one corner (OpenSTA inside OpenROAD).
# Environment: BLOCK, ODB (from flow.tcl), LIB (our Liberty for the corner), SDC, CORNER,
# SIGNAL_LAYER and CLOCK_LAYER: the corner's wire-RC set (spec/corners.toml), RC per unit length
# of those layers (tech LEF values) on the placement estimate; the kit has no OpenRCX rule file.
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_wire_rc -signal -layer $::env(SIGNAL_LAYER)
set_wire_rc -clock -layer $::env(CLOCK_LAYER)
estimate_parasitics -placement
puts "== corner $::env(CORNER): [file tail $::env(LIB)]"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
puts "@@critical"
report_checks -path_delay max -digits 3 -fields {slew cap}
puts "@@end"
puts "@@wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "@@tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "@@whs [sta::format_time [sta::worst_slack_cmd min] 4]"
report_clock_properties
