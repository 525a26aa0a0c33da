Comparator testbench
.param cm=0.3 dv=5m step=1m
.param edge=0.2n period=2n strobe_at=0.35n

* bench driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

vdd vdd 0 {vdd}
vdrv vddd 0 {vdd}

* held inputs
* Pulses 0 to 3 give plus and minus dv with swap low, then minus and plus with swap high, so that each flips the output. Pulses 4 to 28 step live minus best from -12 to +12 mV with swap low, to find the offset. Inputs change while strobe is low.
bdiff diff 0 v = time < 8.2n ? ((floor((time-1.2n)/2n) == 0 || floor((time-1.2n)/2n) == 1) ? -{dv} : {dv}) : -12m + {step}*floor((time - 8.2n + 0.9n)/2n)
blive live_src 0 v = {cm} + v(diff)/2
bbest best_src 0 v = {cm} - v(diff)/2
rlive live_src live 10k
rbest best_src best 10k
clive live 0 50f
cbest best 0 50f

* clock tree and logic
vss ss 0 pulse(0 {vdd} {edge+strobe_at-20p} 20p 20p {1.05n-strobe_at+10p} {period})
xds ss strobe vddd 0 bench_driver
vsw sw 0 pwl(0 0 {edge+period+1.2n} 0 {edge+period+1.22n} {vdd} {edge+3*period+1.2n} {vdd} {edge+3*period+1.22n} 0)
xdsw sw swap vddd 0 bench_driver

* device under test and its standard-cell load
xcmp live best strobe swap decision vdd 0 comparator
xload load decision vdd 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save decision strobe live best swap xcmp.fire_b vdd i(vdd)
tran 0.5p 58.2n

let half = v(vdd)[0]/2

* decisions, read just before each strobe falls
meas tran d1 find v(decision) at=1.15n
meas tran d2 find v(decision) at=3.15n
meas tran d3 find v(decision) at=5.15n
meas tran d4 find v(decision) at=7.15n
echo "decision_plus_swap_low = $&d1"
echo "decision_minus_swap_low = $&d2"
echo "decision_minus_swap_high = $&d3"
echo "decision_plus_swap_high = $&d4"

* decision delay from the strobe, each of the first four pulses flips the output
meas tran ts1 when v(strobe)=half rise=1
meas tran ts2 when v(strobe)=half rise=2
meas tran ts3 when v(strobe)=half rise=3
meas tran ts4 when v(strobe)=half rise=4
meas tran tf1 when v(xcmp.fire_b)=half fall=1
meas tran td1 when v(decision)=half cross=1 td=$&ts1
meas tran td2 when v(decision)=half cross=1 td=$&ts2
meas tran td3 when v(decision)=half cross=1 td=$&ts3
meas tran td4 when v(decision)=half cross=1 td=$&ts4
let fire_delay_ps = (tf1 - ts1)*1e12
let delay1 = (td1 - ts1)*1e12
let delay2 = (td2 - ts2)*1e12
let delay3 = (td3 - ts3)*1e12
let delay4 = (td4 - ts4)*1e12
let delay_rise_ps = (delay1 + delay3)/2
let delay_fall_ps = (delay2 + delay4)/2
let delay_max = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
echo "fire_delay_ps = $&fire_delay_ps"
echo "decision_delay_rise_ps = $&delay_rise_ps"
echo "decision_delay_fall_ps = $&delay_fall_ps"
echo "decision_delay_max_ps = $&delay_max"

* input offset: the first step that reads live above best
let k = 0
let offset_mv = 99
while k < 25
  let t_read = 9.15n + k*2n
  meas tran dk find v(decision) at=$&t_read
  if dk > half
    if offset_mv > 98
      let offset_mv = -12 + k*1 - 0.5
    end
  end
  let k = k + 1
end
echo "offset_mv = $&offset_mv"

* kickback on the held inputs
meas tran live_before find v(live) at=0.52n
meas tran live_after find v(live) at=0.75n
let kick_mv = (live_after - live_before)*1e3
echo "kickback_mv = $&kick_mv"

* supply current over the first four pulses
meas tran cmp_ma avg i(vdd) from=0.2n to=8.2n
let power_mw = -cmp_ma*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
