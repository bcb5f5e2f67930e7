create_clock -name clk -period 100 [get_ports clk]

# test_en is a static pin and comp goes into a synchroniser; both get a tenth of the period
set_input_delay 10 -clock clk [get_ports {test_en comp}]
set_output_delay 10 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
