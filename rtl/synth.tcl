yosys -import

set libs [lsort [glob -directory $::env(RTL_LIB_DIR) *.lib]]
set lib_args {}
foreach lib $libs {
  lappend lib_args -liberty $lib
}

# the flow's own exclusions for asap7
set dont_use_args {}
foreach cell {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
  lappend dont_use_args -dont_use $cell
}

foreach lib $libs {
  read_liberty -lib $lib
}
read_slang -f rtl/strobe_ctrl.f --top strobe_ctrl
hierarchy -check -top strobe_ctrl

synth -top strobe_ctrl -flatten
dfflibmap {*}$lib_args {*}$dont_use_args
opt
abc {*}$lib_args {*}$dont_use_args -D 1250
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_SL H -locell TIELOx1_ASAP7_75t_SL L
opt_clean -purge

check -assert
select -assert-none t:$*
tee -o $::env(RTL_BUILD_DIR)/stat.txt stat {*}$lib_args
write_verilog -noattr $::env(RTL_BUILD_DIR)/strobe_ctrl.netlist.v

set stat_file [open $::env(RTL_BUILD_DIR)/stat.txt]
set stat [read $stat_file]
close $stat_file
if {![regexp -line {^\s*(\d+)\s+([0-9.]+)\s+cells$} $stat -> cells area]} {
  error "no cell count in the statistics"
}
puts "cells = $cells"
puts "area_um2 = $area"
