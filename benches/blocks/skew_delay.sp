Skew delay block bench

* clock through the source impedance and the clock tree
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
vsupply vdd 0 {vdd}
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree
cint clk_int 0 40f  $ detector reset, glitch generator and buffer tail switch
cstrobe strobe 0 30f
xfsm fsm_y fsm_clk vdd 0 sg13g2_inv_1

* static code
.param code=0
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param steps=0 t_change=0.5
.param level={vdd*steps}
vb0 code0_fix 0 {vdd*bit0*(1-steps)}
vb1 code1_fix 0 {vdd*bit1*(1-steps)}
vb2 code2_fix 0 {vdd*bit2*(1-steps)}

* calibration sequence
* With steps=1 the code takes 0 to 7, four pulses each, then jumps to 1 before the last pulse of code 7. 1 is the longest jump back that calibration can make.
* Each change comes about 30 ps after the logic clock falls, as through the logic's bridges. t_change, in ns, is set from the logic clock's delay in the first run.
vs0 code0_in code0_fix pwl(0 0
+ {t_change*1e-9+9.5n} 0 {t_change*1e-9+9.52n} {level} {t_change*1e-9+17.5n} {level} {t_change*1e-9+17.52n} 0
+ {t_change*1e-9+25.5n} 0 {t_change*1e-9+25.52n} {level} {t_change*1e-9+33.5n} {level} {t_change*1e-9+33.52n} 0
+ {t_change*1e-9+41.5n} 0 {t_change*1e-9+41.52n} {level} {t_change*1e-9+49.5n} {level} {t_change*1e-9+49.52n} 0
+ {t_change*1e-9+57.5n} 0 {t_change*1e-9+57.52n} {level})
vs1 code1_in code1_fix pwl(0 0
+ {t_change*1e-9+17.5n} 0 {t_change*1e-9+17.52n} {level} {t_change*1e-9+33.5n} {level} {t_change*1e-9+33.52n} 0
+ {t_change*1e-9+49.5n} 0 {t_change*1e-9+49.52n} {level} {t_change*1e-9+63.5n} {level} {t_change*1e-9+63.52n} 0)
vs2 code2_in code2_fix pwl(0 0
+ {t_change*1e-9+33.5n} 0 {t_change*1e-9+33.52n} {level} {t_change*1e-9+63.5n} {level} {t_change*1e-9+63.52n} 0)

* code buffers, as between the logic and the block
xcell0 code0 code0_in vdd 0 sg13g2_buf_2
xcell1 code1 code1_in vdd 0 sg13g2_buf_2
xcell2 code2 code2_in vdd 0 sg13g2_buf_2

* block under test, emitter switch gates as load
xskew clk_int code0 code1 code2 clka clkb vdd 0 skew_delay
cload_a clka 0 80f
cload_b clkb 0 80f

.options method=gear reltol=1e-4
.save vdd clk clk_int fsm_clk clka clkb code0 code1 code2 xskew.bias_b @vsupply[i]

.control
set num_threads=1

* each code alone, read at the fourth pulse
* final is made before the first run, in the constant plot, so the sequence run can still read it.
let final = vector(8)
foreach value 0 1 2 3 4 5 6 7
  alterparam code=$value
  alterparam steps=0
  reset
  tran 0.5p 8.6n 0 0.5p
  let supply = v(vdd)[0]
  let half = supply/2
  let low = 0.1*supply
  let high = 0.9*supply
  meas tran t_a when v(clka)=half rise=4
  meas tran t_b when v(clkb)=half rise=4
  let skew_ps = (t_b - t_a)*1e12
  let final[$value] = skew_ps
  echo "skew_code$value = $&skew_ps"
  meas tran t_a when v(clka)=half rise=2
  meas tran t_b when v(clkb)=half rise=2
  let drift_ps = skew_ps - (t_b - t_a)*1e12
  echo "static_drift_code$value = $&drift_ps"
  if $value = 0
    meas tran t_clk when v(clk)=half rise=2
    meas tran t_a when v(clka)=half rise=2
    let delay_ps = (t_a - t_clk)*1e12
    echo "clka_delay_ps = $&delay_ps"
    meas tran ta_lo when v(clka)=low rise=2
    meas tran ta_hi when v(clka)=high rise=2
    meas tran tf_hi when v(clka)=high fall=2
    meas tran tf_lo when v(clka)=low fall=2
    meas tran t_clk_fall when v(clk)=half fall=2
    meas tran t_a_fall when v(clka)=half fall=2
    meas tran t_fsm_fall when v(fsm_clk)=half fall=2
    let rise_ps = (ta_hi - ta_lo)*1e12
    let fall_ps = (tf_lo - tf_hi)*1e12
    let fall_delay_ps = (t_a_fall - t_clk_fall)*1e12
    let fsm_fall_ns = (t_fsm_fall - t_clk_fall)*1e9
    echo "clka_rise_ps = $&rise_ps"
    echo "clka_fall_ps = $&fall_ps"
    echo "clka_fall_delay_ps = $&fall_delay_ps"
    echo "fsm_clk_fall_delay_ns = $&fsm_fall_ns"
    let change_ns = fsm_fall_ns + 0.04
    set change_ns = "$&change_ns"
    meas tran charge integ @vsupply[i] from=2.5n to=4.5n
    let power_mw = -charge*supply/2e-9*1e3
    echo "power_tree_skew_mw = $&power_mw"
  end
  if $value = 7
    meas tran tb_lo when v(clkb)=low rise=2
    meas tran tb_hi when v(clkb)=high rise=2
    let rise_ps = (tb_hi - tb_lo)*1e12
    echo "clkb_rise_code7_ps = $&rise_ps"
  end
end
let lsb_ps = final[7]/7
echo "lsb_ps = $&lsb_ps"

* calibration sequence, changes timed on this corner's logic clock
alterparam code=0
alterparam steps=1
alterparam t_change=$change_ns
reset
tran 0.5p 73n 0 0.5p
let half = v(vdd)[0]/2

* skew of every pulse, code g from pulse 4g+2, code 1 again from pulse 33
let skew = vector(37)
let k = 1
while k <= 36
  meas tran t_a when v(clka)=half rise=$&k
  meas tran t_b when v(clkb)=half rise=$&k
  let skew[$&k] = (t_b - t_a)*1e12
  let k = k + 1
end
let k = 1
while k <= 36
  let s = skew[k]
  echo "skew_pulse$&k = $&s"
  let k = k + 1
end

* first pulse after each change against the code's own skew
let worst = 0
let g = 1
while g <= 8
  let first = 4*g + 2
  let target = g
  if g = 8
    let first = 33
    let target = 1
  end
  let error_ps = skew[first] - final[target]
  echo "first_pulse_error_step$&g = $&error_ps"
  if abs(error_ps) gt abs(worst)
    let worst = error_ps
  end
  let g = g + 1
end
echo "first_pulse_error_ps = $&worst"
let lsb_ps = final[7]/7
let error_lsb = abs(worst)/lsb_ps
echo "first_pulse_error_lsb = $&error_lsb"
.endc
.end
