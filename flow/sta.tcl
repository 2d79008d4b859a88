# Timing and antenna check of the routed sequencer

set results  $::env(FLOW_RESULTS)
set libs     $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set out      $::env(FLOW_OUT)

# Load both corners, the routed database and its parasitics
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# Derate cells and nets by 5% each way
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early 0.95 $kind
  set_timing_derate -late 1.05 $kind
}
set sta_recovery_removal_checks_enabled 1

# Check that every path is constrained
check_setup -verbose > $out/check_setup.rpt

# Take the worst of setup and hold at each corner
set figures [open $out/sta.txt w]
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  if {[llength [all_clocks]] == 0 || abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no timed paths at the $corner corner"
  }
  puts "flow: $corner corner, setup slack [format %.3f $setup] ns, hold slack [format %.3f $hold] ns"
  puts $figures "slack_$corner [expr {min($setup, $hold)}]"
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded > $out/timing_$corner.rpt
}

# Count slew, capacitance and fanout violations at both corners
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/limits.rpt
set file [open $out/limits.rpt]
set electrical [regexp -all {VIOLATED} [read $file]]
close $file
puts "flow: $electrical slew, capacitance or fanout violations"
puts $figures "electrical $electrical"

# Count antenna violations on the routed nets
set antennas [check_antennas -report_file $out/antennas.rpt]
puts "flow: $antennas antenna violations"
puts $figures "antennas $antennas"
close $figures
