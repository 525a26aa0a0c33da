* Whole pulse source with calibration logic co-simulated

.include spice/pulse_source.sp
.include spice/illsrr_top.sp

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* clock through 50 ohm: 53 pulses of 2 ns, then one long gate of 4 ns
vperiodic periodic 0 pulse(0 {vdd} 0.98n 40p 40p 0.96n 2n 53)
vgate gate 0 pulse(0 {vdd} 106.98n 40p 40p 4n 200n 1)
bclock clk_source 0 v = max(v(periodic), v(gate))
rclock clk_source clk 50

* static pins through 1 kohm, read by the logic
vreset reset_source 0 pwl(0 0 4.5n 0 4.54n {vdd})
rreset reset_source rst_n 1k
rcal vdd cal_en 1k
rcode0 code_in0 0 1k
rcode1 code_in1 0 1k
rcode2 code_in2 0 1k
rwidth0 width0 0 1k
rwidth1 width1 0 1k
rgate vdd gate_en 1k

* device under test and load
xdut clk ibias width0 width1 gate_en outp outn code0 code1 code2 done vdd 0
+ logic_clk logic_decision logic_code0 logic_code1 logic_code2 logic_track logic_swap logic_done
+ illsrr_top
rload outp outn 100
cpin_code0 code0 0 20f
cpin_code1 code1 0 20f
cpin_code2 code2 0 20f
cpin_done done 0 20f

* calibration logic, co-simulated in Icarus
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=20p
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
abridge_in [logic_clk rst_n cal_en code_in2 code_in1 code_in0 logic_decision]
+ [d_clk d_rst_n d_cal_en d_code_in2 d_code_in1 d_code_in0 d_decision] to_logic
alogic [d_clk d_rst_n d_cal_en d_code_in2 d_code_in1 d_code_in0 d_decision]
+ [d_code2 d_code1 d_code0 d_track d_swap d_done] cal_logic
abridge_out [d_code2 d_code1 d_code0 d_track d_swap d_done]
+ [logic_code2 logic_code1 logic_code0 logic_track logic_swap logic_done] to_analog

* time-step limit
* The limiter bounds the step through the truncation check, with no breakpoint and no order reset. Its bound is the voltage of node step in picoseconds: window_ps (0.099 ps) from DONE for 33.5 ns, then 1 ps for the long gate. DONE can rise just after a CLK edge, as it does at slow_cold, so the window allows a whole period before the first of the 16 pulses after DONE and the ringing after the last one. Before DONE the step is the transient's 2 ps, where the trapezoidal rule gives the same comparator decisions, code and DONE instant as at 1 ps.
* The rows at 1.08 V and 105 C judge no phase, so their at table sets window_ps to the carrier bench's 1 ps.
.param window_ps=0.099
bwindow_age 0 window_age i = v(done) > {vdd/2} ? 1u : 0
cwindow_age window_age 0 1p
rwindow_age window_age 0 1e12
bstep step 0 v = v(done) > {vdd/2} ? (v(window_age) < 33.5m ? {window_ps} : 1) : 0
nlimit step step_limiter
.model step_limiter step_limit

* The operating point of the extracted cells at slow_cold needs more Newton iterations than the default.
.options method=trap itl1=500 itl6=500
.control
set num_threads=1
save clk rst_n done code0 code1 code2 outp outn xdut.xcore.ta xdut.xcore.tb i(vsupply)
tran 2p 112n
write full.raw clk rst_n done code0 code1 code2 outp outn xdut.xcore.ta xdut.xcore.tb i(vsupply)
* record the run's CPU time and points
rusage time
rusage accept
.endc
.end
