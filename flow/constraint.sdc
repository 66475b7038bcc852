current_design sequencer

set clk_period 20.0
set io_max 4.0

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [get_ports {rst_n tm pg}]
set outputs [get_ports {en timeout scan_out}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay -clock clk -max $io_max $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_max $outputs
set_output_delay -clock clk -min 0.0 $outputs

# tm and pg change at any time and land on two-flop synchronisers, so only
# their setup bound is kept
set_false_path -hold -from [get_ports {tm pg}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
