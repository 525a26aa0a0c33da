Envelope detector testbench
.param best_skew=18p late_skew=6p
.param strobe_at=0.35n
.param stop=70.3n
.param drive=20p edge=0.2n period=2n

* bench clock driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* stronger driver for clk_int, as in the clock tree
.subckt bench_clock_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn1 mid in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2 out mid vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28
xn2 out mid vss vss sg13_lv_nmos w=28u l=0.13u ng=14
.ends

* supplies
vblk vdd 0 {vdd}
vcore vct 0 {vdd}
vdrv vddd 0 {vdd}
vdet vdet 0 {vdd}
iref vdd ibias {ibias}

* clock tree signals
* Pulses 0 to 2 run at the best skew, 3 and 4 at the late skew and the rest at the best skew again. Track is high over pulse 2 only.
vsa sa 0 pulse(0 {vdd} {edge+100p-drive} 20p 20p {0.93n} {period})
vsb18 sb18 0 pulse(0 {vdd} {edge+100p+best_skew-drive} 20p 20p {0.93n-best_skew} {period})
vsb6 sb6 0 pulse(0 {vdd} {edge+100p+late_skew-drive} 20p 20p {0.93n-late_skew} {period})
bsb sb 0 v = (time > 6.1n && time < 10.1n) ? v(sb6) : v(sb18)
vsi si 0 pulse(0 {vdd} {edge+50p-drive} 20p 20p {0.98n} {period})
vss ss 0 pulse(0 {vdd} {edge+strobe_at-drive} 20p 20p {1.05n-strobe_at+10p} {period})
vst st 0 pwl(0 0 {edge+period+1.2n} 0 {edge+period+1.22n} {vdd} {edge+2*period+1.2n} {vdd} {edge+2*period+1.22n} 0)
xda sa clka vddd 0 bench_driver
xdb sb clkb vddd 0 bench_driver
xdi si clk_int vddd 0 bench_clock_driver
xds ss strobe vddd 0 bench_driver
xdt st track vddd 0 bench_driver
* the clock tree's own inverters share clk_int
cint clk_int 0 60f

* oscillator and its load
xosc clka clkb clk_int ibias ta tb bufp bufn vdd 0 oscillator
xtank ta tb vct tank_inductor
rbufp bufp 0 50
rbufn bufn 0 50
cbufp bufp 0 1p
cbufn bufn 0 1p

* device under test, loaded by the comparator
xdet ta tb clk_int strobe track ibias live best vdet 0 env_detector
xcmp live best strobe 0 decision vdd 0 comparator
xload load decision vdd 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.nodeset v(xdet.rect)=0.5 v(xdet.ref)=0.5 v(xdet.vb)=0.9 v(xosc.nbias)=1.0 v(xosc.nbb)=1.0
.save v(ta) v(tb) v(clka) v(clk_int) v(strobe) v(live) v(best) v(decision) v(vdd) i(vdet)
+ v(xdet.rect) v(xdet.gp) v(xdet.outp) v(xdet.fol)
.tran 0.5p {stop} 0 0.5p

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let vd = v(ta) - v(tb)

* find the steady envelope late in pulse 1
let omega = 2*pi*24.5e9
let env = sqrt(vd*vd + (deriv(vd)/omega)^2)/2
meas tran steady avg env from=3.05n to=3.2n

* read the strobe instants of pulses 1 and 4
meas tran t_strobe1 when v(strobe)=half rise=2
meas tran t_strobe2 when v(strobe)=half rise=3
meas tran t_strobe4 when v(strobe)=half rise=5
let t_after1 = t_strobe1 + 60p
let t_after2 = t_strobe2 + 60p
let t_after4 = t_strobe4 + 60p
meas tran t_clka1 when v(clka)=half rise=2
meas tran t_clk_int1 when v(clk_int)=half rise=2
let t_edge1 = t_clka1 - 100p
let clk_int_after_edge_ps = (t_clk_int1 - t_edge1)*1e12
echo "clk_int_after_edge_ps = $&clk_int_after_edge_ps"
let strobe_after_edge_ps = (t_strobe1 - t_edge1)*1e12
echo "strobe_after_edge_ps = $&strobe_after_edge_ps"

* envelope at the strobe
meas tran env_best find env at=$&t_strobe1
meas tran env_late find env at=$&t_strobe4
let best_ratio = env_best/steady
let env_drop_mv = (env_best - env_late)*1e3
echo "tank_amp_se_v = $&steady"
echo "env_best_ratio = $&best_ratio"
echo "env_drop_mv = $&env_drop_mv"

* held samples
meas tran live_best find v(live) at=$&t_after1
meas tran live_late find v(live) at=$&t_after4
meas tran best_held find v(best) at=$&t_after2
let live_drop_mv = (live_best - live_late)*1e3
let live_minus_best_mv = (live_best - best_held)*1e3
echo "live_best_skew = $&live_best"
echo "live_late_skew = $&live_late"
echo "live_drop_mv = $&live_drop_mv"
echo "live_minus_best_mv = $&live_minus_best_mv"

* droop of best until the last strobe
meas tran t_last when v(strobe)=half rise=last
let t_read = t_last - 10p
meas tran best_end find v(best) at=$&t_read
let hold_ns = (t_read - t_after2)*1e9
let best_droop_mv = (best_held - best_end)*1e3
echo "best_hold_ns = $&hold_ns"
echo "best_droop_mv = $&best_droop_mv"

* comparator decision with live at the late skew against best
meas tran decision_late find v(decision) at=$&t_after4
meas tran decision_best find v(decision) at=$&t_after1
echo "decision_late_vs_best = $&decision_late"

* supply current of the detector and comparator
meas tran det_ma avg i(vdet) from=2.2n to=4.2n
let power_mw = -det_ma*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"

wrdata wave.txt env v(xdet.rect) v(xdet.outp) v(xdet.fol) v(live) v(best) v(strobe) v(decision)
.endc
.end
