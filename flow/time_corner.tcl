# Worst slacks of the routed sequencer at one corner, one Liberty loaded
# Writes one 'end CHECK ENDPOINT SLACK' line for every timed endpoint, the
# constraint check's warnings and 'done' to GYRAIL_OUT, for scripts/flow_figures.py.

foreach name {GYRAIL_ODB GYRAIL_SPEF GYRAIL_LIB GYRAIL_SDC GYRAIL_CORNER GYRAIL_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "time_corner.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(GYRAIL_ODB)
read_liberty $::env(GYRAIL_LIB)
read_spef $::env(GYRAIL_SPEF)

# Constraints with the built tree
set ::clock_tree_built 1
source $::env(GYRAIL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC sets loads, so the parasitics are read again before timing.
read_spef $::env(GYRAIL_SPEF)

set out [open $::env(GYRAIL_OUT) w]
puts $out "corner $::env(GYRAIL_CORNER)"
foreach {check delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 100000 \
    -endpoint_path_count 1 -unique_paths_to_endpoint]
  foreach path_end $ends {
    set pin [get_property $path_end endpoint]
    puts $out "end $check [get_full_name $pin] [get_property $path_end slack]"
  }
}

# Unconstrained or unclocked endpoints would leave the worst slack optimistic
with_output_to_variable report {
  check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
}
set warnings [regexp -all -inline -line {^Warning: .*$} $report]
puts $out "warnings [llength $warnings]"
foreach line $warnings { puts $out "warning $line" }
puts $out "done"
close $out
