Skew delay block bench

* clock through the source impedance and the clock tree
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
vsupply vdd 0 {vdd}
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree
cint clk_int 0 40f  $ detector reset, glitch generator and buffer tail switch
cstrobe strobe 0 30f
xfsm fsm_y fsm_clk vdd 0 sg13g2_inv_1

* code bits from standard cells
.param code=0
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vb0 code0_in 0 {vdd*(1-bit0)}
vb1 code1_in 0 {vdd*(1-bit1)}
vb2 code2_in 0 {vdd*(1-bit2)}
xcell0 code0 code0_in vdd 0 sg13g2_inv_1
xcell1 code1 code1_in vdd 0 sg13g2_inv_1
xcell2 code2 code2_in vdd 0 sg13g2_inv_1

* block under test, emitter switch gates as load
xskew clk_int code0 code1 code2 clka clkb vdd 0 skew_delay
cload_a clka 0 80f
cload_b clkb 0 80f

.options method=gear reltol=1e-4
.save vdd clk clk_int clka clkb @vsupply[i]

.control
set num_threads=1
foreach value 0 1 2 3 4 5 6 7
  alterparam code=$value
  reset
  tran 0.5p 4.6n 0 0.5p
  let supply = v(vdd)[0]
  let half = supply/2
  let low = 0.1*supply
  let high = 0.9*supply
  meas tran t_clk when v(clk)=half rise=2
  meas tran t_a when v(clka)=half rise=2
  meas tran t_b when v(clkb)=half rise=2
  let skew_ps = (t_b - t_a)*1e12
  echo "skew_code$value = $&skew_ps"
  if $value = 0
    let delay_ps = (t_a - t_clk)*1e12
    echo "clka_delay_ps = $&delay_ps"
    meas tran ta_lo when v(clka)=low rise=2
    meas tran ta_hi when v(clka)=high rise=2
    meas tran tf_hi when v(clka)=high fall=2
    meas tran tf_lo when v(clka)=low fall=2
    meas tran t_clk_fall when v(clk)=half fall=2
    meas tran t_a_fall when v(clka)=half fall=2
    let rise_ps = (ta_hi - ta_lo)*1e12
    let fall_ps = (tf_lo - tf_hi)*1e12
    let fall_delay_ps = (t_a_fall - t_clk_fall)*1e12
    echo "clka_rise_ps = $&rise_ps"
    echo "clka_fall_ps = $&fall_ps"
    echo "clka_fall_delay_ps = $&fall_delay_ps"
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
.endc
.end
