* Carrier of the drawn oscillator

.include spice/clock_tree.sp
.include spice/skew_delay.sp
.include spice/oscillator.sp
.include spice/tank_inductor.sp
.include spice/attenuator.sp
.include spice/glitch_gen.sp
.include spice/env_detector.sp
.include spice/comparator.sp
.include spice/pulse_source.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm: one pulse, then a long gate
vclock clk_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 1.98n {vdd} 2.02n 0 2.98n 0 3.02n {vdd}
+ 7.48n {vdd} 7.52n 0 8n 0)
rclock clk_source clk 50

* attenuator enabled
vgate_en gate_source 0 {vdd}
rgate_en gate_source gate_en 1k

* fixed code 4, shortest window, detector holding
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rwidth0 width0 0 1k
rwidth1 width1 0 1k
rtrack track 0 1k
rswap swap 0 1k

* device under test and load
xdut clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap decision fsm_clk
+ vdd 0 pulse_source
rload outp outn 100
cdecision decision 0 5f
cfsm_clk fsm_clk 0 5f

* Trapezoidal integration at 1 ps reads the carrier within 2 MHz of gear at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save v(clk) v(xdut.ta) v(xdut.tb)
tran 1p 8n
write oscillator.raw
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
