* Comparator decisions around a held common mode
.param delta=5m cm=0.85

* bench driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* supply
vblk vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* held inputs, 54 fF behind the holds' tracking resistance
* live steps above best by delta at 4 ns and below it at 8 ns.
vl lsrc 0 pwl(0 {cm} 4n {cm} 4.01n {cm+delta} 8n {cm+delta} 8.01n {cm-delta})
vb bsrc 0 {cm}
rl lsrc live 5k
rb bsrc best 5k
cl live 0 54f
cb best 0 54f

* strobe every 2 ns, swap toggling every 4 ns at the falling edge
vs ss 0 pulse(0 {vdd} 0.5n 20p 20p 1.4n 2n)
vw sw 0 pulse(0 {vdd} 1.95n 20p 20p 1.98n 4n)
xds ss strobe vdd 0 bench_driver
xdw sw swap vdd 0 bench_driver

* device under test and its standard-cell load
xcmp live best strobe swap decision vdd_cmp 0 comparator
xload decision_b decision vdd 0 sg13g2_inv_1

.options method=gear
.control
set num_threads=1
save strobe decision i(vcmp)
tran 1p 12n
* decisions 0.8 ns after strobes 3 to 6
* Expected 0, 1, 1, 0: live above best (a weaker envelope) loses with swap low and reads 1 with swap high, and the reverse below.
let k = 3
while k <= 6
  meas tran ts when v(strobe)=0.6 rise=$&k
  let tr = ts + 0.8n
  meas tran dv find v(decision) at=$&tr
  echo "decision_$&k = $&dv"
  let k = k + 1
end

* latch delay where the decision changes
meas tran ts4 when v(strobe)=0.6 rise=4
meas tran td4 when v(decision)=0.6 rise=1 td=$&ts4
let delay_rise_ps = (td4 - ts4)*1e12
echo "decision_delay_rise_ps = $&delay_rise_ps"
meas tran ts6 when v(strobe)=0.6 rise=6
meas tran td6 when v(decision)=0.6 fall=1 td=$&ts6
let delay_fall_ps = (td6 - ts6)*1e12
echo "decision_delay_fall_ps = $&delay_fall_ps"
meas tran current avg i(vcmp) from=2n to=10n
let supply_ua = -current*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
