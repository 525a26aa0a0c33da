* Held samples under the firing comparator

* bench driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* supply
vblk vdd 0 {vdd}

* both holds start at 1.0 V and float
cl live 0 54f
cb best 0 54f
.ic v(live)=1.0 v(best)=1.0

* strobe as the clock tree gives it at typical, high from 0.52 ns to 1.54 ns of each period
vs ss 0 pulse(0 {vdd} 0.5n 20p 20p 1.0n 2n)
xds ss strobe vdd 0 bench_driver
vsw swap 0 0

* device under test
xcmp live best strobe swap decision vdd 0 comparator

.options method=gear
.control
set num_threads=1
save live best strobe
tran 2p 40n
meas tran start find v(best) at=0.4n
meas tran stop find v(best) at=39.9n
let drift_mv_per_firing = (stop - start)*1e3/20
echo "drift_mv_per_firing = $&drift_mv_per_firing"
.endc
.end
