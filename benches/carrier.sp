* Carrier frequency, output, leakage and HBT voltages

.include spice/pulse_source.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm: three pulses, a long gate, then held high
vclock clk_source 0 pwl(0 0 0.98n 0 1.02n {vdd} 1.98n {vdd} 2.02n 0 2.98n 0 3.02n {vdd} 3.98n {vdd}
+ 4.02n 0 4.98n 0 5.02n {vdd} 5.98n {vdd} 6.02n 0 6.98n 0 7.02n {vdd} 10.98n {vdd} 11.02n 0
+ 12.98n 0 13.02n {vdd} 17n {vdd})
rclock clk_source clk 50

* attenuator enabled until the hold
vgate_en gate_source 0 pwl(0 {vdd} 12n {vdd} 12.04n 0)
rgate_en gate_source gate_en 1k

* fixed code 4, shortest window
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

* Trapezoidal integration at 1 ps reads the carrier as gear does at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
* Every node is kept, so that each HBT's collector-emitter voltage can be read after the run.
save all
tran 1p 17n
write carrier.raw
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
