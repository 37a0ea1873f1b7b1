# Sequencer flow checks in OpenROAD

set step     $::env(FLOW_STEP)
set results  $::env(FLOW_RESULTS)
set report   $::env(FLOW_REPORT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Count violations on the final database
if {$step eq "check"} {
  read_db $results/6_final.odb
  set block [ord::get_db_block]

  # Rerun the router's checker, fill included
  drt::check_drc -output_file [file rootname $report]_drc.rpt
  set category [$block findMarkerCategory DRC]
  set drc [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]

  set antennas [check_antennas]

  # Count signal nets with two or more pins and no wire
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }
  if {$unrouted == 0 && ![design_is_routed]} {
    error "design_is_routed reports an unrouted net that the count missed"
  }

  set channel [open $report w]
  puts $channel "drc violations: $drc"
  puts $channel "antenna nets: $antennas"
  puts $channel "unrouted nets: $unrouted"
  close $channel
  exit
}

# Time one corner alone
set libraries [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
# The kit's extraction rules hold the typical corner only, so the extracted
# RC is scaled by 10 % toward each corner.
set scales [dict create slow 1.1 fast 0.9]

read_liberty [dict get $libraries $step]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract and scale the parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set scale [dict get $scales $step]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef [file rootname $report].spef
read_spef [file rootname $report].spef

# Write the setup and hold reports
foreach {type name} {max setup min hold} {
  sta::redirect_file_begin [file rootname $report]_$name.rpt
  report_units
  check_setup -verbose
  report_checks -path_delay $type -group_path_count 5 -digits 4
  report_worst_slack -$type -digits 4
  sta::redirect_file_end
}
