Oscillator block bench
.param skew=18p
.param drive=20p
.param edge1=0.2n edge2=2.2n edge3=4.2n long=4n

* bench clock driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* supplies
vblk vdd 0 {vdd}
vcore vct 0 {vdd}
vdrv vddd 0 {vdd}
iref vdd ibias {ibias}

* clock sources, two short pulses then a long gate
vsa sa 0 pwl(0 0
+ {edge1+100p-drive} 0 {edge1+120p-drive} {vdd} {edge1+1.05n-drive} {vdd} {edge1+1.07n-drive} 0
+ {edge2+100p-drive} 0 {edge2+120p-drive} {vdd} {edge2+1.05n-drive} {vdd} {edge2+1.07n-drive} 0
+ {edge3+100p-drive} 0 {edge3+120p-drive} {vdd} {edge3+long+50p-drive} {vdd} {edge3+long+70p-drive} 0)
vsb sb 0 pwl(0 0
+ {edge1+100p+skew-drive} 0 {edge1+120p+skew-drive} {vdd} {edge1+1.05n-drive} {vdd} {edge1+1.07n-drive} 0
+ {edge2+100p+skew-drive} 0 {edge2+120p+skew-drive} {vdd} {edge2+1.05n-drive} {vdd} {edge2+1.07n-drive} 0
+ {edge3+100p+skew-drive} 0 {edge3+120p+skew-drive} {vdd} {edge3+long+50p-drive} {vdd} {edge3+long+70p-drive} 0)
vsi si 0 pwl(0 0
+ {edge1+50p-drive} 0 {edge1+70p-drive} {vdd} {edge1+1.05n-drive} {vdd} {edge1+1.07n-drive} 0
+ {edge2+50p-drive} 0 {edge2+70p-drive} {vdd} {edge2+1.05n-drive} {vdd} {edge2+1.07n-drive} 0
+ {edge3+50p-drive} 0 {edge3+70p-drive} {vdd} {edge3+long+50p-drive} {vdd} {edge3+long+70p-drive} 0)
xda sa clka vddd 0 bench_driver
xdb sb clkb vddd 0 bench_driver
xdi si clk_int vddd 0 bench_driver
* the clock tree's own inverters share clk_int
cint clk_int 0 60f

* attenuator window: open over each short pulse, then over the first half of the long gate
vsv sv 0 pwl(0 0
+ {edge1+0.3n} 0 {edge1+0.33n} {vdd} {edge1+0.9n} {vdd} {edge1+0.93n} 0
+ {edge2+0.3n} 0 {edge2+0.33n} {vdd} {edge2+0.9n} {vdd} {edge2+0.93n} 0
+ {edge3+0.3n} 0 {edge3+0.33n} {vdd} {edge3+2n} {vdd} {edge3+2.03n} 0)
vsvb svb 0 pwl(0 {vdd}
+ {edge1+0.3n} {vdd} {edge1+0.33n} 0 {edge1+0.9n} 0 {edge1+0.93n} {vdd}
+ {edge2+0.3n} {vdd} {edge2+0.33n} 0 {edge2+0.9n} 0 {edge2+0.93n} {vdd}
+ {edge3+0.3n} {vdd} {edge3+0.33n} 0 {edge3+2n} 0 {edge3+2.03n} {vdd})
xdv sv vctrl vddd 0 bench_driver
xdvb svb vctrl_b vddd 0 bench_driver

* device under test
xosc clka clkb clk_int ibias ta tb bufp bufn vdd 0 oscillator
xtank ta tb vct 0 tank_inductor
xatt bufp bufn outp outn vctrl vctrl_b 0 attenuator

* envelope detector taps
xdta ta 0 cparasitic c=5f
xdtb tb 0 cparasitic c=5f

* load
rload outp outn 100
cpadp outp 0 20f
cpadn outn 0 20f

.options method=gear reltol=1e-4
.save v(vdd) v(ta) v(tb) v(clka) v(clkb) v(clk_int) v(outp) v(outn) v(bufp) v(bufn)
+ v(xosc.e1) v(xosc.e2) v(xosc.b1) v(xosc.b2) v(xosc.col1) v(xosc.col2) v(xosc.bb1) v(xosc.bb2)
+ v(xosc.ebuf) v(xosc.nbias) v(xosc.ebias) v(xosc.tail) i(vcore) i(vblk)
.tran 0.5p 9n 0 0.5p

.control
set num_threads=1
run

* find the switch edges of the second pulse
let half = v(vdd)[0]/2
meas tran ta_rise when v(clka)=half rise=2
meas tran tb_rise when v(clkb)=half rise=2
meas tran ta_fall when v(clka)=half fall=2
meas tran ti_rise when v(clk_int)=half rise=2
let t_edge = ta_rise - 100p
let skew_ps = (tb_rise - ta_rise)*1e12
let clk_int_ps = (ti_rise - t_edge)*1e12
let clka_width_ns = (ta_fall - t_edge)*1e9
echo "skew_ps = $&skew_ps"
echo "clk_int_after_edge_ps = $&clk_int_ps"
echo "clka_fall_after_edge_ns = $&clka_width_ns"

* measure the carrier in the long gate
let vd = v(ta) - v(tb)
meas tran period trig vd val=0 rise=1 td=7n targ vd val=0 rise=21 td=7n
let frequency_ghz = 20/period/1e9
echo "frequency_ghz = $&frequency_ghz"

* build the tank envelope
let omega = 2*pi*20/period
let env = sqrt(vd*vd + (deriv(vd)/omega)^2)
meas tran steady avg env from=7n to=8.1n
let tank_amp_se_v = steady/2
echo "tank_amp_diff_v = $&steady"
echo "tank_amp_se_v = $&tank_amp_se_v"

* find the start-up of the second pulse
let threshold = 0.9*steady
let below = (env lt threshold) * (time gt tb_rise) * (time lt ta_fall)
let last_below = vecmax(below*time)
let startup_ns = (last_below - t_edge)*1e9
if last_below > ta_fall - 10p
  echo "startup_ns = -1"
  echo "started = 0"
else
  echo "startup_ns = $&startup_ns"
  echo "started = 1"
end

* sample the injected voltage and the early envelope
let t_inject = tb_rise + 10p
let t_strobe = t_edge + 200p
meas tran injected_v find env at=$&t_inject
meas tran env_strobe find env at=$&t_strobe
let injected_mv = injected_v*1e3
let strobe_ratio = env_strobe/steady
echo "injected_mv = $&injected_mv"
echo "env_200ps_ratio = $&strobe_ratio"

* residue at the second edge
let t_before = t_edge - 40p
meas tran residue max env from=$&t_before to=$&t_edge
let residue_pct = 100*residue/steady
echo "residue_pct = $&residue_pct"

* output, buffer swing and leakage
let vout = v(outp) - v(outn)
let vin = v(bufp) - v(bufn)
let t_open = ta_rise + 0.3n
let t_close = ta_rise + 0.75n
meas tran out_max max vout from=5.5n to=6.1n
meas tran out_min min vout from=5.5n to=6.1n
meas tran in_max max vin from=5.5n to=6.1n
meas tran in_min min vin from=5.5n to=6.1n
meas tran pulse_max max vout from=$&t_open to=$&t_close
meas tran pulse_min min vout from=$&t_open to=$&t_close
meas tran leak_max max vout from=7n to=8.1n
meas tran leak_min min vout from=7n to=8.1n
let output_mvpp = (out_max - out_min)*1e3
let pulse_mvpp = (pulse_max - pulse_min)*1e3
let buffer_mvpp = (in_max - in_min)*1e3
let leakage_db = 20*log10((leak_max - leak_min)/(out_max - out_min))
echo "output_mvpp = $&output_mvpp"
echo "pulse_output_mvpp = $&pulse_mvpp"
echo "buffer_mvpp = $&buffer_mvpp"
echo "leakage_db = $&leakage_db"

* HBT junction extremes over the whole run
let vce1 = vecmax(v(ta) - v(xosc.e1))
let vce2 = vecmax(v(tb) - v(xosc.e2))
let vce3 = vecmax(v(xosc.col1) - v(xosc.ebuf))
let vce4 = vecmax(v(xosc.col2) - v(xosc.ebuf))
let vce5 = vecmax(v(xosc.nbias) - v(xosc.ebias))
let vce_core = (vce1 + vce2 + abs(vce1 - vce2))/2
let vce_buffer = (vce3 + vce4 + abs(vce3 - vce4))/2
let vce_hbt = (vce_core + vce_buffer + abs(vce_core - vce_buffer))/2
let vce_max_v = (vce_hbt + vce5 + abs(vce_hbt - vce5))/2
let vbc1 = vecmax(v(xosc.b1) - v(ta))
let vbc2 = vecmax(v(xosc.b2) - v(tb))
let vbc3 = vecmax(v(xosc.bb1) - v(xosc.col1))
let vbc4 = vecmax(v(xosc.bb2) - v(xosc.col2))
let vbc_core = (vbc1 + vbc2 + abs(vbc1 - vbc2))/2
let vbc_buffer = (vbc3 + vbc4 + abs(vbc3 - vbc4))/2
let vbc_max_v = (vbc_core + vbc_buffer + abs(vbc_core - vbc_buffer))/2
echo "vce_core_v = $&vce_core"
echo "vce_buffer_v = $&vce_buffer"
echo "vce_max_v = $&vce_max_v"
echo "vbc_core_v = $&vbc_core"
echo "vbc_buffer_v = $&vbc_buffer"
echo "vbc_max_v = $&vbc_max_v"

* supply current over the second period
let t_period = t_edge + 2n
meas tran core_ma avg i(vcore) from=$&t_edge to=$&t_period
meas tran block_ma avg i(vblk) from=$&t_edge to=$&t_period
meas tran tail_on avg i(vcore) from=7n to=8.1n
meas tran block_on avg i(vblk) from=7n to=8.1n
meas tran block_idle avg i(vblk) from=1.5n to=2.1n
let buffer_on_ma = (block_idle - block_on)*1e3
let idle_ma = -block_idle*1e3
echo "buffer_on_ma = $&buffer_on_ma"
echo "idle_ma = $&idle_ma"
let core_ma = -core_ma*1e3
let block_ma = -block_ma*1e3
let core_on_ma = -tail_on*1e3
let core_mw = core_ma*v(vdd)[0]
let rest_mw = block_ma*v(vdd)[0]
echo "core_on_ma = $&core_on_ma"
echo "core_avg_ma = $&core_ma"
echo "core_mw = $&core_mw"
echo "buffer_bias_avg_ma = $&block_ma"
echo "buffer_bias_mw = $&rest_mw"
.endc
.end
