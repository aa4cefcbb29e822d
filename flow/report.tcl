# one library corner a session: setup at slow, hold at fast, power at typical
set work $::env(FLOW_WORK)
set corner $::env(REPORT_CORNER)
set results $work/results/asap7/strobe_ctrl/base

# library lists as the flow's platform gives them
set lists [dict create]
set list_file [open $work/libraries.txt]
foreach line [split [read $list_file] "\n"] {
  if {[regexp {^(\w+): (.+)$} $line -> name files]} {
    dict set lists $name $files
  }
}
close $list_file
set list_name [dict get {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES} $corner]
foreach library [dict get $lists $list_name] {
  read_liberty $library
}

read_verilog $results/6_final.v
link_design strobe_ctrl
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc ns {time} {
  return [format %.4f [expr {$time * [sta::unit_scale time] * 1e9}]]
}

switch $corner {
  slow {
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
    puts "setup_slack_ns = [ns [worst_slack -max]]"
  }
  fast {
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
    puts "hold_slack_ns = [ns [worst_slack -min]]"
  }
  typical {
    # inputs toggle at the bench's rate, and the reset is held released
    set inputs [all_inputs -no_clocks]
    set_power_activity -input_ports $inputs -activity $::env(FLOW_ACTIVITY) -duty $::env(FLOW_DUTY)
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    report_power -digits 6
  }
}
puts "flow report end"
