* Held samples under the firing comparator
.param live_start=1.0 best_start=0.95
.param toggle=1 swap_delay=0.5

* bench driver
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* supply
vblk vdd 0 {vdd}

* clock through the source impedance and the clock tree
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree
xskew clk_int 0 0 0 clka clkb vdd 0 skew_delay
cclka clka 0 80f
cclkb clkb 0 80f
cint clk_int 0 100f  $ detector, glitch generator and buffer tail switch
xfsm logic_clk fsm_clk vdd 0 sg13g2_buf_1

* swap as the logic drives it
* Set after the second pulse of every four and cleared after the third, each 20 ps after the logic clock falls, through the logic's own buffer. swap_delay is that instant after the CLK fall, in ns.
vsw swap_src 0 pulse(0 {vdd*toggle} {3.51n+swap_delay*1e-9} 20p 20p {1.98n} 8n)
xbsw swap swap_src vdd 0 sg13g2_buf_1

* both holds float, live above best as for a losing code
cl live 0 108f
cb best 0 108f
.ic v(live)={live_start} v(best)={best_start}

* device under test and its standard-cell load
xcmp live best strobe swap decision vdd 0 comparator
xload logic_decision decision vdd 0 sg13g2_buf_1

.options method=gear
.control
set num_threads=1
save live best strobe clk fsm_clk swap

* logic clock edge of this corner
alterparam toggle=0
reset
tran 2p 4.6n
let half = v(vdd)[0]/2
meas tran t_fall when v(clk)=half fall=2
meas tran t_fsm when v(fsm_clk)=half fall=2
let swap_ns = (t_fsm - t_fall)*1e9 + 0.02
echo "swap_after_clk_fall_ns = $&swap_ns"
set swap_ns = "$&swap_ns"

* firing alone, then firing with the calibration's swaps
foreach value 0 1
  alterparam toggle=$value
  alterparam swap_delay=$swap_ns
  reset
  tran 2p 67n

  * read the holds 20 ps before strobes 2 and 32, so best has seen 30 firings
  let half = v(vdd)[0]/2
  meas tran t_first when v(strobe)=half rise=2
  meas tran t_last when v(strobe)=half rise=32
  let r_first = t_first - 20p
  let r_last = t_last - 20p
  meas tran best_first find v(best) at=$&r_first
  meas tran best_last find v(best) at=$&r_last
  meas tran live_first find v(live) at=$&r_first
  meas tran live_last find v(live) at=$&r_last
  let best_move_mv = (best_last - best_first)*1e3
  let gap_first_mv = (live_first - best_first)*1e3
  let gap_last_mv = (live_last - best_last)*1e3
  let move_over_offset = abs(best_move_mv)/12
  if $value = 0
    echo "firing_best_move_30_mv = $&best_move_mv"
    echo "firing_move_over_offset = $&move_over_offset"
  else
    echo "swap_best_move_30_mv = $&best_move_mv"
    echo "swap_move_over_offset = $&move_over_offset"
    echo "swap_gap_first_mv = $&gap_first_mv"
    echo "swap_gap_last_mv = $&gap_last_mv"

    * share of the gap that one swap moves best, over the first set and clear
    meas tran t_before when v(strobe)=half rise=2
    meas tran t_after when v(strobe)=half rise=4
    let r_before = t_before - 20p
    let r_after = t_after - 20p
    meas tran best_before find v(best) at=$&r_before
    meas tran best_after find v(best) at=$&r_after
    meas tran live_before find v(live) at=$&r_before
    let swap_share = (best_after - best_before)/(live_before - best_before)/2
    echo "swap_share = $&swap_share"
  end
end
.endc
.end
