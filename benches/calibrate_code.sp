* One skew code alone: a pulse, and a long gate for the reference code

.include spice/pulse_source.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm: one pulse, then a long gate of 4 ns
vclock clk_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 1.98n {vdd} 2.02n 0 2.98n 0 3.02n {vdd}
+ 6.98n {vdd} 7.02n 0 8n 0)
rclock clk_source clk 50

* code pins held, shortest window
rcode0 code0 code0_level 1k
rcode1 code1 code1_level 1k
rcode2 code2 code2_level 1k
vcode0 code0_level 0 {vdd*bit0}
vcode1 code1_level 0 {vdd*bit1}
vcode2 code2_level 0 {vdd*bit2}
rwidth0 width0 0 1k
rwidth1 width1 0 1k
rgate_en vdd gate_en 1k
rtrack track 0 1k
rswap swap 0 1k

* device under test and load
xdut clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap decision fsm_clk
+ vdd 0 pulse_source
rload outp outn 100
cdecision decision 0 5f
cfsm_clk fsm_clk 0 5f

.csparam stop_time={stop_time}
* Trapezoidal integration at 1 ps reads the start-up as gear does at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save clk xdut.ta xdut.tb outp outn
tran 1p $&stop_time
write code.raw clk xdut.ta xdut.tb outp outn
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
