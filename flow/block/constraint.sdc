# pesto_block timing constraints

current_design pesto_block

set clk_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# Inputs come from a kit x2 buffer; each output drives four kit x1 inverter inputs (about 0.0092 pF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.0092 [all_outputs]
