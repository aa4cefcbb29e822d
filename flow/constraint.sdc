current_design strobe_ctrl

set clk_period 1250
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 20 [get_clocks clk]

# register bus and status, launched and captured by the SoC on the same clock; the read data is combinational
# from reg_addr, so the two budgets leave 40% of the cycle for the read multiplexer, and the SoC holds the bus
# at least 30 ps past the edge
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set bus_outputs [get_ports {reg_rdata[*] lock lock_lost cal_fail}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $bus_inputs
set_input_delay -min 30 -clock clk $bus_inputs
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk $bus_outputs
set_output_delay -min 0 -clock clk $bus_outputs

# band, trim and pump controls settle over many cycles in the line and pump
set analog_controls [get_ports {band_therm[*] trim[*] force_slow force_fast rc_start}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $analog_controls
set_output_delay -min 0 -clock clk $analog_controls

# selects and weights are taken by the retime flops on the falling edge
set selects [get_ports {odd_sel[*] even_sel[*] weight[*]}]
set_output_delay -max 30 -clock clk -clock_fall $selects
set_output_delay -min 0 -clock clk -clock_fall $selects

# the samples and rc_done are synchronised, and the reset is asserted without the clock, so these keep only a
# bound of half a cycle to the first flop
set asynchronous [get_ports {early late rc_done rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay [expr {0.5 * $clk_period}] -from $asynchronous
set_false_path -hold -from $asynchronous

# each output drives 1 fF of wire and a 2-fin inverter, as in the loop's power estimate
set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs -no_clocks]
set_load 1.5 [all_outputs]
