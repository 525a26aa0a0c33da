* Pulse source analog top

.subckt pulse_source clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap
+ decision fsm_clk vdd vss

* clocks and skew
xclock clk clk_int trig strobe fsm_clk vdd vss clock_tree
xskew clk_int code0 code1 code2 clka clkb vdd vss skew_delay

* oscillator, tank and output
xosc clka clkb clk_int ibias ta tb bufp bufn vdd vss oscillator
xtank ta tb vdd vss tank_inductor
xatt bufp bufn outp outn vctrl vctrl_b vss attenuator
xglitch clk_int trig width0 width1 gate_en vctrl vctrl_b vdd vss glitch_gen

* calibration sensing
xdet ta tb clk_int strobe track ibias live best vdd vss env_detector
xcmp live best strobe swap decision vdd vss comparator
.ends
