* Comparator decisions against the logic clock
.param delta_mv=12 cm=0.95 swap_delay=0.5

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

* clock through the source impedance and the clock tree
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree
xskew clk_int 0 0 0 clka clkb vdd 0 skew_delay
cclka clka 0 80f
cclkb clkb 0 80f
cint clk_int 0 100f  $ detector, glitch generator and buffer tail switch
cstrobe strobe 0 30f  $ the detector's strobe inverter and wiring

* held inputs, 108 fF behind the holds' tracking resistance
* live sits delta_mv above best. 12 mV is the pair's offset at three sigma, the smallest input that must resolve when a code wins both ways.
vl lsrc 0 {cm+delta_mv*1e-3}
vb bsrc 0 {cm}
rl lsrc live 1k
rb bsrc best 1k
cl live 0 108f
cb best 0 108f

* swap toggles after every pulse, 20 ps after the logic clock falls, so every decision changes
* swap_delay is that instant after the CLK fall, in ns.
vsw swap_src 0 pulse(0 {vdd} {1.51n+swap_delay*1e-9} 20p 20p {1.98n} 4n)
xbsw swap swap_src vdd 0 sg13g2_buf_1

* device under test, read through the logic's input buffers
xcmp live best strobe swap decision vdd_cmp 0 comparator
xbdec logic_decision decision vdd 0 sg13g2_buf_1
xbclk logic_clk fsm_clk vdd 0 sg13g2_buf_1

.options method=gear
.control
set num_threads=1
save clk strobe decision swap logic_decision logic_clk i(vcmp)

* logic clock edge of this corner
tran 2p 2.6n
let half = v(vdd)[0]/2
meas tran t_fall when v(clk)=half fall=1
meas tran t_fsm when v(fsm_clk)=half fall=1
let swap_ns = (t_fsm - t_fall)*1e9 + 0.02
set swap_ns = "$&swap_ns"

foreach input 12 5
  alterparam delta_mv=$input
  alterparam swap_delay=$swap_ns
  reset
  tran 2p 12.6n
  let half = v(vdd)[0]/2

  * strobes 2 to 5: read the decision where the logic reads it, and time it against that edge
  * Expected 1, 0, 1, 0: live above best loses straight and reads 1 swapped.
  let worst_margin = 1
  let slowest = 0
  let k = 2
  while k <= 5
    meas tran t_strobe when v(strobe)=half rise=$&k
    meas tran t_read when v(logic_clk)=half fall=$&k
    meas tran value find v(logic_decision) at=$&t_read
    let level = value gt half
    let expected = (k eq 2) or (k eq 4)
    echo "decision_mv{$input}_$&k = $&level"
    let t_decide = 0
    if expected
      meas tran t_decide when v(logic_decision)=half rise=1 td=$&t_strobe
    else
      meas tran t_decide when v(logic_decision)=half fall=1 td=$&t_strobe
    end
    let resolve = t_decide - t_strobe
    let margin = t_read - t_decide

    * a missing edge or a wrong decision has no margin
    if (t_decide lt t_strobe) or (level ne expected)
      let resolve = 1e-9
      let margin = -1e-9
    end
    if resolve gt slowest
      let slowest = resolve
    end
    if margin lt worst_margin
      let worst_margin = margin
    end
    let k = k + 1
  end
  let available_ps = (t_read - t_strobe)*1e12
  let resolve_ps = slowest*1e12
  let margin_ps = worst_margin*1e12
  echo "available_ps = $&available_ps"
  echo "resolve_mv{$input}_ps = $&resolve_ps"
  echo "margin_mv{$input}_ps = $&margin_ps"
  if $input = 12
    meas tran current avg i(vcmp) from=2.5n to=10.5n
    let supply_ua = -current*1e6
    echo "supply_ua = $&supply_ua"
  end
end
.endc
.end
