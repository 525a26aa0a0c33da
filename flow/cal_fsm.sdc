# Calibration logic constraints

current_design cal_fsm

# Clock the logic at 500 MHz from fsm_clk. Every register steps on the falling edge at 1 ns, while the oscillator is off.
create_clock -name fsm_clk -period 2.0 -waveform {0 1.0} [get_ports clk]

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive every input from the kit buffer at the level above. Each output drives one such buffer
# of about 2.5 fF, and as much again is allowed for its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The comparator's decision settles 0.2 to 0.4 ns after the rising edge and holds until the
# next firing, so the registers that read it on the falling edge have about 0.6 ns.
set_input_delay -clock fsm_clk -max 0.4 [get_ports decision]
set_input_delay -clock fsm_clk -min 0.2 [get_ports decision]

# CAL_EN and CODE_IN are static in use. They take the decision's budget only so that their paths stay timed.
set_input_delay -clock fsm_clk -max 0.4 [get_ports {cal_en code_in[*]}]
set_input_delay -clock fsm_clk -min 0.0 [get_ports {cal_en code_in[*]}]

# The code must be in place 0.3 ns before the next rising edge, about as early as the skew
# delay's block bench changes it at slow_cold. DONE gets the same budget.
set_output_delay -clock fsm_clk -max 0.3 [get_ports {code[*] done}]

# Track and swap need only reach their switches before the strobe, 0.2 ns after the rising edge.
set_output_delay -clock fsm_clk -max 0.1 [get_ports {track swap}]

# The blocks read every output only while the clock is high, so a change right after the falling edge is harmless.
set_output_delay -clock fsm_clk -min 0.0 [all_outputs]

# RST_N is asynchronous. Its release is retimed by the two-flop synchroniser, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]
