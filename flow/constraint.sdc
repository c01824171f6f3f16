current_design pamquad_seq

# Synthesis reads the period from the line that sets clk_period.
set clk_period 10.0
set async_bound 5.0

# CLOCK
# No generated clock is put on the gate output. The latency behind the gate
# comes out the same without one, and one there would drop the clock gating
# check that OpenSTA infers at the AND gate.
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en is synchronised, rst_n is released while the gate is closed, and the
# outputs drive the analog bias, so every port is asynchronous. Each keeps a
# bound on its delay and has no hold check.
set_input_delay 0 -clock clk [get_ports {en rst_n}]
set_output_delay 0 -clock clk [all_outputs]
set_max_delay $async_bound -ignore_clock_latency -from [get_ports {en rst_n}]
set_max_delay $async_bound -ignore_clock_latency -to [all_outputs]
set_false_path -hold -from [get_ports {en rst_n}]
set_false_path -hold -to [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
