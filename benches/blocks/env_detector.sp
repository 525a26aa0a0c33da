* Envelope detector on the real oscillator
.param strobe_at=0.40n
.param drive=20p edge=0.2n period=2n

* bench drivers
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends
.subckt bench_clock_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn1 mid in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2 out mid vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28
xn2 out mid vss vss sg13_lv_nmos w=28u l=0.13u ng=14
.ends

* supplies
vblk vdd 0 {vdd}
vdrv vddd 0 {vdd}
iref vdd ibias {ibias}

* clock-tree signals
* Pulses 0 to 5 run at a 6 ps skew, a start-up about 10% later than at 18 ps, and best samples pulse 4. Pulses 6 to 11 run at 18 ps and best samples pulse 10, as for a code that wins. Pulses 12 to 41 return to 6 ps, as a losing code would while best holds, and pulses 42 and 43 to 18 ps.
vsa sa 0 pulse(0 {vdd} {edge+100p-drive} 20p 20p {0.93n} {period})
vsb18 sb18 0 pulse(0 {vdd} {edge+100p+18p-drive} 20p 20p {0.93n-18p} {period})
vsb6 sb6 0 pulse(0 {vdd} {edge+100p+6p-drive} 20p 20p {0.93n-6p} {period})
bsb sb 0 v = (time < {edge+6*period-0.1n} || (time > {edge+12*period-0.1n} && time < {edge+42*period-0.1n})) ? v(sb6) : v(sb18)
vsi si 0 pulse(0 {vdd} {edge+50p-drive} 20p 20p {0.98n} {period})
vss ss 0 pulse(0 {vdd} {edge+strobe_at-drive} 20p 20p {1.3n-strobe_at} {period})

* logic outputs, each changed about 50 ps after the strobe falls
* swap is high over the third pulse of every four from pulse 12 on, as calibration sets it.
vst st 0 pwl(0 0 {edge+3*period+1.35n} 0 {edge+3*period+1.37n} {vdd} {edge+4*period+1.35n} {vdd} {edge+4*period+1.37n} 0
+ {edge+9*period+1.35n} 0 {edge+9*period+1.37n} {vdd} {edge+10*period+1.35n} {vdd} {edge+10*period+1.37n} 0)
vsw sw 0 pulse(0 {vdd} {edge+13*period+1.35n} 20p 20p {period-20p} {4*period} 7)
xda sa clka vddd 0 bench_driver
xdb sb clkb vddd 0 bench_driver
xdi si clk_int vddd 0 bench_clock_driver
xds ss strobe vddd 0 bench_driver
xdt st track vddd 0 bench_driver
xdw sw swap vddd 0 bench_driver
cint clk_int 0 60f

* oscillator, tank and output stage
xosc clka clkb clk_int ibias ta tb bufp bufn vdd 0 oscillator
xtank ta tb vdd 0 tank_inductor
xatt bufp bufn outp outn vddd 0 0 attenuator
rload outp outn 100

* device under test, read by the comparator
xdet ta tb clk_int strobe track ibias live best vdd 0 env_detector
xcmp live best strobe swap decision vdd 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

.options method=gear
.control
set num_threads=1
save live best strobe decision vdd xdet.gate_live xdet.gate_best xcmp.fire
tran 0.5p 88.2n

* read the holds 10 ps before the clock edge, with the comparator in reset and live still holding
* live is read after pulses 11 and 16, which no swap follows.
let edge_ns = 0.2
let period_ns = 2
let r11 = (edge_ns + 12*period_ns)*1e-9 - 10p
let r13 = (edge_ns + 14*period_ns)*1e-9 - 10p
let r16 = (edge_ns + 17*period_ns)*1e-9 - 10p
let r14 = (edge_ns + 15*period_ns)*1e-9 - 10p
let r41 = (edge_ns + 42*period_ns)*1e-9 - 10p
let r43 = (edge_ns + 44*period_ns)*1e-9 - 10p
meas tran live_best_skew find v(live) at=$&r11
meas tran best_start find v(best) at=$&r11
meas tran live_late_skew find v(live) at=$&r16
meas tran best_end find v(best) at=$&r41
meas tran live_best_skew_end find v(live) at=$&r43
let live_split_mv = (live_late_skew - live_best_skew)*1e3
let live_minus_best_mv = (live_best_skew - best_start)*1e3
let best_move_mv = (best_end - best_start)*1e3
let live_minus_best_end_mv = (live_best_skew_end - best_end)*1e3
let hold_pulses = 30
echo "live_split_mv = $&live_split_mv"
echo "live_minus_best_mv = $&live_minus_best_mv"
echo "best_move_30_mv = $&best_move_mv"
echo "live_minus_best_end_mv = $&live_minus_best_end_mv"
echo "best_hold_pulses = $&hold_pulses"

* each against the pair's offset at three sigma
let split_over_offset = live_split_mv/12
let gap_over_offset = abs(live_minus_best_mv)/12
let move_over_offset = abs(best_move_mv)/12
echo "split_over_offset = $&split_over_offset"
echo "gap_over_offset = $&gap_over_offset"
echo "move_over_offset = $&move_over_offset"

* hold switches fully open before the latch fires, live on pulse 11 and best on its update pulse 10
* A hold that still conducts while the input pair draws its channel charge is refilled from the level node.
let open_level = 0.9*v(vdd)[0]
let fire_level = 0.5*v(vdd)[0]
let t10 = (edge_ns + 10*period_ns + 0.3)*1e-9
let t11 = (edge_ns + 11*period_ns + 0.3)*1e-9
meas tran t_best_open when v(xdet.gate_best)=$&open_level rise=1 td=$&t10
meas tran t_fire10 when v(xcmp.fire)=$&fire_level rise=1 td=$&t10
meas tran t_live_open when v(xdet.gate_live)=$&open_level rise=1 td=$&t11
meas tran t_fire11 when v(xcmp.fire)=$&fire_level rise=1 td=$&t11
let fire_after_best_open_ps = (t_fire10 - t_best_open)*1e12
let fire_after_live_open_ps = (t_fire11 - t_live_open)*1e12
echo "fire_after_best_open_ps = $&fire_after_best_open_ps"
echo "fire_after_live_open_ps = $&fire_after_live_open_ps"

* decisions of pulses 13 (straight) and 14 (swapped): the late start-up must lose both
meas tran decision_late_straight find v(decision) at=$&r13
meas tran decision_late_swapped find v(decision) at=$&r14
echo "decision_late_straight = $&decision_late_straight"
echo "decision_late_swapped = $&decision_late_swapped"
.endc
.end
