# Calibration logic constraints

current_design cal_fsm

# Clock the logic at 500 MHz from fsm_clk. Every register steps on the falling edge at 1 ns.
create_clock -name fsm_clk -period 2.0 -waveform {0 1.0} [get_ports clk]

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive every input from the kit buffer at the level above. Each output drives one such buffer
# of about 2.5 fF, and as much again is allowed for its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Every time below is the circuit's at slow_cold, the latest of the three corners, measured from
# the falling edge of fsm_clk at the logic's port. The clock tree bench puts that edge 0.690 ns
# after CLK falls, so the next CLK edge comes 0.310 ns after it and clk_int rises 0.382 ns after it.
# Both library corners take these times, which is pessimistic at the fast one.

# The comparator bench resolves a 12 mV input, the pair's offset at three sigma, 288 ps before
# the falling edge, and its decision holds until the next firing.
set_input_delay -clock fsm_clk -max 0.712 [get_ports decision]
set_input_delay -clock fsm_clk -min 0.2 [get_ports decision]

# CAL_EN and CODE_IN are static in use. They take the decision's budget only so that their paths stay timed.
set_input_delay -clock fsm_clk -max 0.712 [get_ports {cal_en code_in[*]}]
set_input_delay -clock fsm_clk -min 0.0 [get_ports {cal_en code_in[*]}]

# Track gates the best hold, which must track from the next rise of clk_int, 0.382 ns after
# the falling edge, and must not track the pulse after an update.
set_output_delay -clock fsm_clk -max 0.618 [get_ports track]

# The comparator moves its swap switches 0.3 ns after swap, and 0.1 ns is left for them to settle
# before it fires on the next strobe, 0.914 ns after the falling edge.
set_output_delay -clock fsm_clk -max 0.486 [get_ports swap]

# A new code first serves a settling pulse that nothing compares, so it has until the skew
# delay settles for the second pulse: 0.45 ns before that pulse's edge, 1.86 ns after the
# falling edge. DONE is read by the chip as a flag and takes the same budget.
set_multicycle_path -setup 2 -to [get_ports {code[*] done}]
set_multicycle_path -hold 1 -to [get_ports {code[*] done}]
set_output_delay -clock fsm_clk -max 1.14 [get_ports {code[*] done}]

# The blocks read every output only while the clock is high, so a change right after the falling edge is harmless.
set_output_delay -clock fsm_clk -min 0.0 [all_outputs]

# RST_N is asynchronous. Its release is retimed by the two-flop synchroniser, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]
