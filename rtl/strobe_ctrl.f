rtl/strobe_ctrl_pkg.sv
rtl/synchroniser.sv
rtl/reset_synchroniser.sv
rtl/strobe_registers.sv
rtl/strobe_sequencer.sv
rtl/rc_counter.sv
rtl/trim_calc.sv
rtl/code_map.sv
rtl/code_update.sv
rtl/strobe_ctrl.sv
