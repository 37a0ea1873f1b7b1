# Sequencer constraints

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
# A level shifter's input gates come to about 8 fF, so 20 fF covers them with
# their wire. ready leaves the IP as a pin and gets 50 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {pd_n hold az rng}]
set_load 0.05 [get_ports ready]

# Bound the asynchronous inputs
# en, range and bias_ok each enter a two-flop synchronizer, and en also
# opens the clock gate. rst_n may be released at any time, because every
# flop but en_sync[0] then loads its reset value, and en_sync[0] is a
# synchronizer's first stage. Each pin keeps a 10 ns bound and no hold or
# removal check, since no clock edge belongs to it.
set asynchronous [get_ports {rst_n en range bias_ok}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Budget the level-shifter outputs
# The shifters and the switches behind them settle in the second half of
# the period.
set_output_delay -max 50 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
