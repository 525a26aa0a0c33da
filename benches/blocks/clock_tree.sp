Clock tree block bench

* clock through the source impedance
vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_src clk 50
vsupply vdd 0 {vdd}

* block under test
xtree clk clk_int trig strobe fsm_clk vdd 0 clock_tree

* loads: skew delay, detector and tail switches, track-and-holds, a logic clock pin, the glitch generator
xskew clk_int 0 0 0 clka clkb vdd 0 skew_delay
cclka clka 0 80f
cclkb clkb 0 80f
cint clk_int 0 40f
cstrobe strobe 0 30f
xfsm fsm_y fsm_clk vdd 0 sg13g2_inv_1
xglitch clk_int trig 0 0 vdd vctrl vctrl_b vdd 0 glitch_gen
cvctrl vctrl 0 50f
cvctrl_b vctrl_b 0 40f

.options method=gear reltol=1e-4
.save vdd clk clk_int trig strobe fsm_clk @vsupply[i]

.control
set num_threads=1
tran 0.5p 4.6n 0 0.5p
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran t_rise when v(clk)=half rise=2
meas tran t_fall when v(clk)=half fall=2

* delays from the rising and falling edges
meas tran t_out when v(clk_int)=half rise=2
let delay_ps = (t_out - t_rise)*1e12
echo "clk_int_rise_delay_ps = $&delay_ps"
meas tran t_out when v(clk_int)=half fall=2
let delay_ps = (t_out - t_fall)*1e12
echo "clk_int_fall_delay_ps = $&delay_ps"
meas tran t_out when v(fsm_clk)=half rise=2
let delay_ps = (t_out - t_rise)*1e12
echo "fsm_clk_rise_delay_ps = $&delay_ps"
meas tran t_out when v(fsm_clk)=half fall=2
let delay_ps = (t_out - t_fall)*1e12
echo "fsm_clk_fall_delay_ps = $&delay_ps"
meas tran t_out when v(strobe)=half rise=2
let delay_ps = (t_out - t_rise)*1e12
echo "strobe_rise_delay_ps = $&delay_ps"
meas tran t_out when v(strobe)=half fall=2
let delay_ps = (t_out - t_fall)*1e12
echo "strobe_fall_delay_ps = $&delay_ps"
meas tran t_out when v(trig)=half rise=2
let delay_ps = (t_out - t_rise)*1e12
echo "trig_rise_delay_ps = $&delay_ps"
meas tran t_out when v(trig)=half fall=2
let delay_ps = (t_out - t_fall)*1e12
echo "trig_fall_delay_ps = $&delay_ps"

* edges of clk_int
meas tran t_low when v(clk_int)=low rise=2
meas tran t_high when v(clk_int)=high rise=2
let edge_ps = (t_high - t_low)*1e12
echo "clk_int_rise_ps = $&edge_ps"
meas tran t_high when v(clk_int)=high fall=2
meas tran t_low when v(clk_int)=low fall=2
let edge_ps = (t_low - t_high)*1e12
echo "clk_int_fall_ps = $&edge_ps"

* supply power of the clock tree and its loads
meas tran charge integ @vsupply[i] from=2.5n to=4.5n
let power_mw = -charge*supply/2e-9*1e3
echo "power_mw = $&power_mw"
.endc
.end
