* Attenuator isolation

.include spice/pulse_source.sp
.include spice/clock_tree.sp
.include spice/skew_delay.sp
.include spice/oscillator.sp
.include spice/tank_inductor.sp
.include spice/attenuator.sp
.include spice/glitch_gen.sp
.include spice/env_detector.sp
.include spice/comparator.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm, held high for 3 ns with the window closed, then one pulse with it open
vclock clk_source 0 pwl(0 0 0.48n 0 0.52n {vdd} 3.48n {vdd} 3.52n 0 4.48n 0 4.52n {vdd} 5.48n {vdd}
+ 5.52n 0 6n 0)
rclock clk_source clk 50

* window held closed during the first pulse, then enabled
vgate_en gate_source 0 pwl(0 0 3.7n 0 3.74n {vdd})
rgate_en gate_source gate_en 1k

* fixed code 4, longest window
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rwidth0 vdd width0 1k
rwidth1 vdd width1 1k
rtrack track 0 1k
rswap swap 0 1k

* pulse source with the attenuator under test, and its load
xdut clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap decision fsm_clk
+ vdd 0 pulse_source
rload outp outn 100
cdecision decision 0 5f
cfsm_clk fsm_clk 0 5f

* Trapezoidal integration at 1 ps reads the isolation within 0.1 dB of gear at 0.5 ps, in half the points.
* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 1p 6n

* find both rising edges
let half = v(clk)[0] + 0.5*(vecmax(v(clk)) - v(clk)[0])
meas tran edge_closed when v(clk)=half rise=1
meas tran edge_open when v(clk)=half rise=2

* The closed output is taken 1 to 2.5 ns after the first edge, once the tank has settled.
let closed_from = edge_closed + 1n
let closed_to = edge_closed + 2.5n
let open_to = edge_open + 1n

* compare the differential output in both states
let differential = v(outp) - v(outn)
meas tran closed_pp pp differential from=$&closed_from to=$&closed_to
meas tran open_pp pp differential from=$&edge_open to=$&open_to
let isolation_db = 20*log10(open_pp/closed_pp)
let output_open_mv = open_pp*1e3
let output_closed_mv = closed_pp*1e3
echo "isolation_db = $&isolation_db"
echo "output_open_mv = $&output_open_mv"
echo "output_closed_mv = $&output_closed_mv"
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
