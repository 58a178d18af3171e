set cell_lef build/lef/wddl_and2_1.lef
if {[info exists ::env(CELL_LEF)] && $::env(CELL_LEF) ne ""} {
  set cell_lef $::env(CELL_LEF)
}
set platform $::env(PLATFORM_DIR)
set output build/route

set_thread_count 1

# libraries and netlist
read_lef $::env(TECH_LEF)
# the kit's cells serve as taps and fills only
read_lef $::env(SC_LEF)
read_lef $cell_lef
read_verilog benches/route/trial.v
link_design trial

# floorplan
# the straps of pdn.tcl need a core of at least 28.8 um each way. On 8 rows
# (26.64 um) pdngen finds no room for the met5 strap, so the core has 9 rows
# and 64 sites.
set site_width 0.48
set row_height 3.33
set core_width [expr {64 * $site_width}]
set core_height [expr {9 * $row_height}]
set margin_x [expr {9 * $site_width}]
set margin_y $row_height
initialize_floorplan -site $::env(PLACE_SITE) \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
source $platform/make_tracks.tcl

# taps and power grid
source $::env(TAPCELL_TCL)
source $::env(PDN_TCL)
pdngen

# placement
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
global_placement -density $::env(PLACE_DENSITY)
detailed_placement
check_placement -verbose

# routing
source $::env(FASTROUTE_TCL)
# with no Liberty the global router warns GRT-0300 on every run and weighs no
# net as critical, which suits a trial without timing
global_route
# the router stops after 20 iterations instead of its default 64, so that a
# cell that cannot be routed clean fails in seconds. A pin with no access point
# stops it with an error, and the run still writes the database so that
# check.py can name the pin.
if {[catch {detailed_route -output_drc $output/drc.rpt -droute_end_iter 20 -verbose 1} message]} {
  puts "detailed_route stopped: $message"
}

# fill
filler_placement $::env(FILL_CELLS)
global_connect
check_placement -verbose

write_db $output/trial.odb
write_def $output/trial.def
