* Tank admittance and noise with the core on and off

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}

* CLK held high through 50 ohm closes both emitter switches
vclock clk_source 0 {vdd}
rclock clk_source clk 50

* fixed code 4, shortest window
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rwidth0 width0 0 1k
rwidth1 width1 0 1k
rgate_en vdd gate_en 1k
rtrack track 0 1k
rswap swap 0 1k

* every block of the pulse source, with the tank nodes at the top
xclock clk clk_int trig strobe fsm_clk vdd 0 clock_tree
xskew clk_int code0 code1 code2 clka clkb vdd 0 skew_delay
xosc clka clkb clk_int ibias ta tb bufp bufn vdd 0 oscillator
xtank ta tb centre 0 tank_inductor
vcentre centre 0 {vdd}
xatt bufp bufn outp outn vctrl vctrl_b 0 attenuator
xglitch clk_int trig width0 width1 gate_en vctrl vctrl_b vdd 0 glitch_gen
xdet ta tb clk_int strobe track ibias live best vdd 0 env_detector
xcmp live best strobe swap decision vdd 0 comparator
rload outp outn 100
cdecision decision 0 5f
cfsm_clk fsm_clk 0 5f

* unit current into ta and out of tb
iprobe tb ta dc 0 ac 1

* The operating points of the extracted cells at slow_cold need more Newton iterations than the
* default, at the higher tail currents.
.options itl1=500 itl6=500

.control
set num_threads=1

* core on at several tail currents: impedance, noise and the pair current
let reference = @iref[dc]
foreach percent 100 150 200 250 300 350 400 500
  let scaled = reference * $percent / 100
  alter iref = scaled
  op
  print i(vcentre)
  set name = centre_$percent
  wrdata $name i(vcentre)
  ac lin 401 10g 40g
  let zr = real(v(ta) - v(tb))
  let zi = imag(v(ta) - v(tb))
  set name = tank_on_$percent
  wrdata $name zr zi
  noise v(ta, tb) iprobe lin 401 4g 64g
  setplot previous
  set name = noise_on_$percent
  wrdata $name onoise_spectrum
end

* core off at the reference current: the clock low opens both switches and the buffer
alter iref = reference
alter vclock = 0
op
ac lin 401 10g 40g
let zr = real(v(ta) - v(tb))
let zi = imag(v(ta) - v(tb))
wrdata tank_off.txt zr zi
.endc
.end
