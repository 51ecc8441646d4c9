# Sign-off figures of the routed trim_sar, read in one OpenROAD session

set results $::env(RESULTS_DIR)
set run_dir [file dirname $::env(FIGURES)]
file delete $run_dir/final_paths.rpt

# Design and corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Routing and antenna rules
# The router's checker is run again on the final layout, fill cells included,
# and its markers are counted in a category of our own.
set block [ord::get_db_block]
if {[$block findMarkerCategory final_drc] ne "NULL"} {
  error "6_final.odb already holds final_drc markers"
}
drt::check_drc -output_file $run_dir/final_drc.rpt -marker_name final_drc
set drc_count [[$block findMarkerCategory final_drc] getMarkerCount]
set antenna_count [check_antennas -report_file $run_dir/final_antennas.rpt]

# Timing
# A corner with no timed path returns a huge slack, which must not read as a
# pass.
set setup {}
set hold {}
foreach corner {slow fast} {
  set setup_slack [worst_slack -max -corner $corner]
  set hold_slack [worst_slack -min -corner $corner]
  foreach slack [list $setup_slack $hold_slack] {
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      error "no timed path at the $corner corner (slack $slack)"
    }
  }
  lappend setup $setup_slack
  lappend hold $hold_slack
  puts "$corner: setup [format %.3f $setup_slack] ns, hold [format %.3f $hold_slack] ns"
}

# Paths and electrical checks for the log
set paths $run_dir/final_paths.rpt
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $paths
  report_checks -corner $corner -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $paths
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
report_parasitic_annotation -report_unannotated >> $paths

# Figures
set stream [open $::env(FIGURES) w]
puts $stream "violations = [expr {$drc_count + $antenna_count}]"
puts $stream "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts $stream "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
close $stream
