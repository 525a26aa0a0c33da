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
* Pulses 0 to 2 run at an 18 ps skew with track high over pulse 2, pulses 3 and 4 at 6 ps, the rest at 18 ps.
vsa sa 0 pulse(0 {vdd} {edge+100p-drive} 20p 20p {0.93n} {period})
vsb18 sb18 0 pulse(0 {vdd} {edge+100p+18p-drive} 20p 20p {0.93n-18p} {period})
vsb6 sb6 0 pulse(0 {vdd} {edge+100p+6p-drive} 20p 20p {0.93n-6p} {period})
bsb sb 0 v = (time > 6.1n && time < 10.1n) ? v(sb6) : v(sb18)
vsi si 0 pulse(0 {vdd} {edge+50p-drive} 20p 20p {0.98n} {period})
vss ss 0 pulse(0 {vdd} {edge+strobe_at-drive} 20p 20p {1.3n-strobe_at} {period})
vst st 0 pwl(0 0 {edge+period+1.2n} 0 {edge+period+1.22n} {vdd} {edge+2*period+1.2n} {vdd} {edge+2*period+1.22n} 0)
vsw sw 0 pwl(0 0 {edge+4*period+1.2n} 0 {edge+4*period+1.22n} {vdd} {edge+5*period+1.2n} {vdd} {edge+5*period+1.22n} 0)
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
save live best strobe decision
tran 0.5p 66.2n

* read the holds 150 ps after each strobe
meas tran t1 when v(strobe)=0.6 rise=2
meas tran t2 when v(strobe)=0.6 rise=3
meas tran t4 when v(strobe)=0.6 rise=5
meas tran t6 when v(strobe)=0.6 rise=7
meas tran tl when v(strobe)=0.6 rise=33
let r1 = t1 + 150p
let r2 = t2 + 150p
let r4 = t4 + 150p
let r6 = t6 + 150p
let rl = tl - 20p
meas tran live_best_skew find v(live) at=$&r6
meas tran live_late_skew find v(live) at=$&r4
meas tran live_pulse1 find v(live) at=$&r1
meas tran best_pulse2 find v(best) at=$&r2
meas tran best_end find v(best) at=$&rl
let live_split_mv = (live_late_skew - live_best_skew)*1e3
let live_minus_best_mv = (live_pulse1 - best_pulse2)*1e3
let best_droop_mv = (best_pulse2 - best_end)*1e3
let hold_ns = (rl - r2)*1e9
echo "live_split_mv = $&live_split_mv"
echo "live_minus_best_mv = $&live_minus_best_mv"
echo "best_droop_mv = $&best_droop_mv"
echo "best_hold_ns = $&hold_ns"

* decision of pulse 4 (late skew against best, swap low) and pulse 5 (swap high)
let d4 = t4 + 0.9n
meas tran decision_late_straight find v(decision) at=$&d4
echo "decision_late_straight = $&decision_late_straight"

.endc
.end
