# ARKOSE-BIAS SAR constraints

current_design ab_sar

# Clock the SAR at 10 MHz from the clock generator
create_clock -name clk_int -period 100 [get_ports clk_int]
set_clock_uncertainty 0.5 [get_clocks clk_int]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports as the kit cells around the SAR do
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the latch's decision
# The strobe is retimed on the falling clock edge, so dec moves half a period after the
# rising edge at the earliest. Allow the latch 30 ns more to decide.
set_input_delay -max 80 -clock clk_int [get_ports dec]
set_input_delay -min 50 -clock clk_int [get_ports dec]

# Settle the requests within 20 ns of the clock edge
# The clock generator latches rst, dump and run at the end of phi1, about 23 ns after the edge,
# and the other requests later.
set_output_delay -max 80 -clock clk_int [all_outputs]
set_output_delay -min 0 -clock clk_int [all_outputs]

# Cut the reset inputs and recal
# en and ref_ok assert reset at any time, and their release is retimed by two flip-flops.
# recal is retimed by two flip-flops as well, and gates the ref_ok hold into the reset.
set_false_path -from [get_ports {en ref_ok recal}]
