* Pulse width at the shortest and longest window

.include spice/pulse_source.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm
vclock clk_source 0 pulse(0 {vdd} 0.98n 40p 40p 0.96n 2n 4)
rclock clk_source clk 50

* WIDTH 0 for two pulses, then WIDTH 3
.param early0=0 early1=0 late0=1 late1=1
vwidth0 width0_source 0 pwl(0 {vdd*early0} 4.4n {vdd*early0} 4.44n {vdd*late0})
vwidth1 width1_source 0 pwl(0 {vdd*early1} 4.4n {vdd*early1} 4.44n {vdd*late1})
rwidth0 width0_source width0 1k
rwidth1 width1_source width1 1k
rgate_en vdd gate_en 1k

* fixed code 4
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rtrack track 0 1k
rswap swap 0 1k

* device under test and load
xdut clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap decision fsm_clk
+ vdd 0 pulse_source
rload outp outn 100
cdecision decision 0 5f
cfsm_clk fsm_clk 0 5f

* Trapezoidal integration at 1 ps reads the carrier as gear does at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save clk outp outn
tran 1p 9n
write width.raw clk outp outn
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
