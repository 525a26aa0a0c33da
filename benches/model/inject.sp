* Injected tank voltage and steady amplitude of the oscillator at code 4

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm: one gate of 3 ns from the quiet state
vclock clk_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 3.98n {vdd} 4.02n 0)
rclock clk_source clk 50

* fixed code 4
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k

* clock path, oscillator and tank
xclock clk clk_int trig strobe fsm_clk vdd 0 clock_tree
xskew clk_int code0 code1 code2 clka clkb vdd 0 skew_delay
xosc clka clkb clk_int ibias ta tb bufp bufn vdd 0 oscillator
xtank ta tb centre 0 tank_inductor
vcentre centre 0 {vdd}
cfsm_clk fsm_clk 0 5f
ctrig trig 0 10f  $ the glitch generator's input, which this run leaves out

* loads: the attenuator held open into 100 ohm, and the detector with track low
xatt bufp bufn outp outn vctrl vctrl_b 0 attenuator
rvctrl vdd vctrl 1k
rvctrl_b vctrl_b 0 1k
rload outp outn 100
xdet ta tb clk_int strobe track ibias live best vdd 0 env_detector
rtrack track 0 1k

* Trapezoidal integration at 1 ps reads the start-up as gear does at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save clk clkb ta tb xosc.e1 xosc.e2 i(vcentre)
tran 1p 4.2n
write inject.raw clk clkb ta tb xosc.e1 xosc.e2 i(vcentre)
rusage time
.endc
.end
