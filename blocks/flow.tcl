# Place and route one rtspc block with plain OpenROAD Tcl.
# Inputs come from the environment (set by resize_tspc/block/build.py):
#   BLOCK, VERILOG, TECH_LEF (the kit's), LEF (ours), CORNERS and LIBS (the corners the block is
#   timed at and our Liberty of each, from spec/corners.toml), SIGNAL_LAYER and CLOCK_LAYER (the
#   first corner's wire-RC set),
#   SDC (constraints), OUT (output folder), UTILIZATION, DENSITY,
#   TAP_CELL, FILL_CELLS (widest first), CTS_ROOT_BUF, CTS_BUF_LIST: the cells the flow places
#   besides the Verilog's, from blocks/<block>/config.toml
# Each step prints "@@step NAME SECONDS" so that the Python side can report run time per step.

set block $::env(BLOCK)
set out $::env(OUT)
set t0 [clock milliseconds]
proc step {name} {
  set now [clock milliseconds]
  puts "@@step $name [format %.2f [expr {($now - $::t0) / 1000.0}]]"
  set ::t0 $now
}

# --- read ---------------------------------------------------------------------------------
read_lef $::env(TECH_LEF)
read_lef $::env(LEF)
# every timed corner: CTS and hold repair see the slow corner too
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) lib $::env(LIBS) {
  read_liberty -corner $corner $lib
}
read_verilog $::env(VERILOG)
link_design $block
step read

# --- floorplan: our site; the core origin sits on the site grid and on the 0.42 um Metal1/3 grid
# so that the vertical tracks pass through the site centres (x = 0.27 + k * 0.54) ------------
set site_w 0.54
set row_h 5.04
set margin_x [expr {6 * $site_w}]
set margin_y [expr {$row_h}]
initialize_floorplan -site rtspc_site -utilization $::env(UTILIZATION) -aspect_ratio 1 \
  -core_space [list $margin_y $margin_y $margin_x $margin_x]
# Our tracks (the kit's make_tracks.tcl assumes its own 0.48 um site): vertical layers on the
# site pitch through the site centres, horizontal layers on the 0.42 um row grid.
foreach layer {Metal1 Metal3 Metal5} {
  make_tracks $layer -x_offset [expr {$site_w / 2}] -x_pitch $site_w -y_offset 0 -y_pitch 0.42
}
foreach layer {Metal2 Metal4} {
  make_tracks $layer -x_offset [expr {$site_w / 2}] -x_pitch $site_w -y_offset 0 -y_pitch 0.42
}
step floorplan

# --- tap policy (docs/row.md): every cell carries both guard bands, the tap cell closes them at
# each row end; -distance beyond the row length adds no taps inside the rows.
tapcell -tapcell_master $::env(TAP_CELL) -endcap_master $::env(TAP_CELL) -distance 1000
step tapcell

# --- power: Metal1 rails of the rows (followpins, the rails' own width), one Metal4 strap per
# net that becomes the block's VDD/VSS pin. The straps run over the columns of tap cells at the
# row ends: their via stacks (Via1-Via3 with Metal2/Metal3 pads on every rail) then land where no
# cell has Metal2 of its own (such a cell, [layout] metal2 in its spec, may route an output on
# Metal2 over the VSS rail). ------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.64 -followpins
set row_box [[lindex [[ord::get_db_block] getRows] 0] getBBox]
set core_box [[ord::get_db_block] getCoreArea]
set row_x0 [expr {[ord::dbu_to_microns [$row_box xMin]] - [ord::dbu_to_microns [$core_box xMin]]}]
set row_w [ord::dbu_to_microns [$row_box dx]]
set tap_w [ord::dbu_to_microns [[[ord::get_db] findMaster $::env(TAP_CELL)] getWidth]]
set strap_w 0.8
add_pdn_stripe -grid core -layer Metal4 -width $strap_w -starts_with POWER \
  -offset [expr {$row_x0 + ($tap_w - $strap_w) / 2}] \
  -spacing [expr {$row_w - $tap_w - $strap_w}] -pitch [expr {2 * $row_w}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
step pdn

# --- pins and placement -------------------------------------------------------------------------
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 1.08
global_placement -density $::env(DENSITY) -skip_initial_place
detailed_placement
step place

# --- clock tree: TritonCTS on clk only. The ripple counter's and divider's generated clocks
# (SDC) each drive one flip-flop and need no tree; TritonCTS also crashes walking them. ------
read_sdc $::env(SDC)
set_wire_rc -signal -layer $::env(SIGNAL_LAYER)
set_wire_rc -clock -layer $::env(CLOCK_LAYER)
clock_tree_synthesis -clk_nets clk -root_buf $::env(CTS_ROOT_BUF) -buf_list $::env(CTS_BUF_LIST) -sink_clustering_enable
set_propagated_clock [all_clocks]
estimate_parasitics -placement
# hold: the clock tree's insertion delay lets din race into the first flip-flop at ss;
# delay buffers (a buffer of the library, the resizer's choice) on such paths, with a 20 ps margin
repair_timing -hold -hold_margin 0.02
detailed_placement
global_connect      ;# the clock buffers' VDD/VSS
step cts
check_placement -verbose

# --- fill: the filler cells continue rails, bands and wells through every gap ---------------------
filler_placement $::env(FILL_CELLS)
check_placement -verbose
step fill

# --- route ----------------------------------------------------------------------------------------
set_routing_layers -signal Metal1-Metal4
global_route -guide_file $out/route.guide -congestion_iterations 50
step global_route
detailed_route -output_drc $out/route_drc.rpt  \
  -verbose 1 -droute_end_iter 64
step detailed_route

# --- results --------------------------------------------------------------------------------------
report_design_area
set dbblock [ord::get_db_block]
foreach {tag box} [list die [$dbblock getDieArea] core [$dbblock getCoreArea]] {
  puts "@@$tag [ord::dbu_to_microns [$box xMin]] [ord::dbu_to_microns [$box yMin]] [ord::dbu_to_microns [$box xMax]] [ord::dbu_to_microns [$box yMax]]"
}
write_def $out/$block.def
write_verilog -include_pwr_gnd $out/$block.v
write_db $out/$block.odb
step write
