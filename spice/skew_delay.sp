* Skew delay

.subckt skew_delay clk_int code0 code1 code2 clka clkb vdd vss
* early bias
* This reference is the late one at code 0, with its switched legs held off, so both paths match at code 0.
xra vdd bias_a vss rppd w=4e-6 l=31e-6  $ 2 kohm, 300 uA, the current that makes bias_b fast
xda bias_a bias_a vss vss sg13_lv_nmos w=9.2u l=0.5u ng=2
xda1 leg_a1 bias_a vss vss sg13_lv_nmos w=3.7u l=0.5u $ legs held off, so the early load matches the late one
xda2 leg_a2 bias_a vss vss sg13_lv_nmos w=7.4u l=0.5u ng=2
xda4 leg_a4 bias_a vss vss sg13_lv_nmos w=14.8u l=0.5u ng=4
xsa1 bias_a vss leg_a1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsa2 bias_a vss leg_a2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsa4 bias_a vss leg_a4 vss sg13_lv_nmos w=16u l=0.13u ng=8

* late bias
* A set code bit switches its leg into the diode, so the diode has 2.5 + code units of 3.7 um and the starving current falls as 1/(2.5 + code).
* bias_b is the only node that moves with the code, and nothing but the diode's 1/gm drives it, so it settles with a time constant of about 0.15 ns inside the clock-low time after the logic's edge. Keep capacitance off this node. A poly string with bypass switches and a 150 fF capacitor settled in about 3 ns and moved the carrier phase over the first pulses after calibration.
xrb vdd bias_b vss rppd w=4e-6 l=31e-6
xdb bias_b bias_b vss vss sg13_lv_nmos w=9.2u l=0.5u ng=2  $ 2.5 units, puts code 7 near 40 ps
xdb1 leg_b1 bias_b vss vss sg13_lv_nmos w=3.7u l=0.5u $ one unit, the LSB
xdb2 leg_b2 bias_b vss vss sg13_lv_nmos w=7.4u l=0.5u ng=2
xdb4 leg_b4 bias_b vss vss sg13_lv_nmos w=14.8u l=0.5u ng=4
* The switches sit in the drains, so an open leg adds no source degeneration and a closed one keeps its exact width.
xsb1 bias_b code0 leg_b1 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ wide enough to keep the leg saturated at slow_cold
xsb2 bias_b code1 leg_b2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsb4 bias_b code2 leg_b4 vss sg13_lv_nmos w=16u l=0.13u ng=8

* early starved inverter
xpsa slow_a clk_int vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnsa slow_a clk_int starve_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xmsa starve_a bias_a vss vss sg13_lv_nmos w=27u l=0.5u ng=6  $ about three times the code-0 diode

* late starved inverter
xpsb slow_b clk_int vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnsb slow_b clk_int starve_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmsb starve_b bias_b vss vss sg13_lv_nmos w=27u l=0.5u ng=6

* clka driver
* Every stage is skewed toward the edge that raises clka, so the fall lags the clock by about 0.25 ns.
xpa1 fast_a1 slow_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xna1 fast_a1 slow_a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa2 fast_a2 fast_a1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xna2 fast_a2 fast_a1 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xpa3 clka fast_a2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32  $ 80 fF of switch gate, sized for the rise
xna3 clka fast_a2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* clkb driver
xpb1 fast_b1 slow_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xnb1 fast_b1 slow_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpb2 fast_b2 fast_b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xnb2 fast_b2 fast_b1 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xpb3 clkb fast_b2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
xnb3 clkb fast_b2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
.ends
