Glitch generator block bench

* clock through the source impedance and the clock tree
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
vsupply vdd 0 {vdd}
vglitch vdd_glitch 0 {vdd}
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree
cint clk_int 0 60f
cstrobe strobe 0 30f
xfsm fsm_y fsm_clk vdd 0 sg13g2_inv_1

* control pins from standard cells
.param width=0
.param enable=1
.param bit1={floor(width/2)}
.param bit0={width-2*floor(width/2)}
vw0 width0_in 0 {vdd*(1-bit0)}
vw1 width1_in 0 {vdd*(1-bit1)}
ven gate_en_in 0 {vdd*(1-enable)}
xcell0 width0 width0_in vdd 0 sg13g2_inv_1
xcell1 width1 width1_in vdd 0 sg13g2_inv_1
xcell2 gate_en gate_en_in vdd 0 sg13g2_inv_1

* block under test, attenuator gates as load
xglitch clk_int trig width0 width1 gate_en vctrl vctrl_b vdd_glitch 0 glitch_gen
cseries vctrl 0 50f
cshunt vctrl_b 0 40f

.options method=gear reltol=1e-4
.save vdd clk trig vctrl vctrl_b @vglitch[i]

.control
set num_threads=1
foreach value 0 1 2 3
  alterparam width=$value
  reset
  tran 0.5p 4.6n 0 1p
  let supply = v(vdd)[0]
  let half = supply/2
  let low = 0.1*supply
  let high = 0.9*supply
  meas tran t_clk when v(clk)=half rise=2
  meas tran t_open when v(vctrl)=half rise=2
  meas tran t_close when v(vctrl)=half fall=2
  let window_ns = (t_close - t_open)*1e9
  echo "window_ns_width$value = $&window_ns"
  if $value = 0
    meas tran t_trig when v(trig)=half rise=2
    let delay_ps = (t_open - t_trig)*1e12
    echo "vctrl_delay_from_trig_ps = $&delay_ps"
    let delay_ps = (t_open - t_clk)*1e12
    echo "window_open_ps = $&delay_ps"
    meas tran t_low when v(vctrl)=low rise=2
    meas tran t_high when v(vctrl)=high rise=2
    let edge_ps = (t_high - t_low)*1e12
    echo "vctrl_rise_ps = $&edge_ps"
    meas tran t_high when v(vctrl)=high fall=2
    meas tran t_low when v(vctrl)=low fall=2
    let edge_ps = (t_low - t_high)*1e12
    echo "vctrl_fall_ps = $&edge_ps"
    meas tran t_high when v(vctrl_b)=high fall=2
    meas tran t_low when v(vctrl_b)=low fall=2
    let edge_ps = (t_low - t_high)*1e12
    echo "vctrl_b_fall_ps = $&edge_ps"
    meas tran t_low when v(vctrl_b)=low rise=2
    meas tran t_high when v(vctrl_b)=high rise=2
    let edge_ps = (t_high - t_low)*1e12
    echo "vctrl_b_rise_ps = $&edge_ps"
    meas tran t_shunt when v(vctrl_b)=half fall=2
    let lead_ps = (t_open - t_shunt)*1e12
    echo "shunt_off_lead_ps = $&lead_ps"
    meas tran charge integ @vglitch[i] from=2.5n to=4.5n
    let power_mw = -charge*supply/2e-9*1e3
    echo "power_mw = $&power_mw"
  end
  if $value = 3
    meas tran t_fall when v(clk)=half fall=2
    let margin_ps = (t_fall - t_close)*1e12
    echo "close_before_clock_fall_ps = $&margin_ps"
  end
end

* hold with gate_en low at the longest window
alterparam enable=0
reset
tran 0.5p 4.6n 0 1p
meas tran vctrl_max max v(vctrl) from=2.4n to=4.4n
meas tran vctrl_b_min min v(vctrl_b) from=2.4n to=4.4n
echo "disabled_vctrl_max_v = $&vctrl_max"
echo "disabled_vctrl_b_min_v = $&vctrl_b_min"
.endc
.end
