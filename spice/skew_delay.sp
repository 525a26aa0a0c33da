* Skew delay

.subckt skew_delay clk_int code0 code1 code2 clka clkb vdd vss
* code complements
xpc0 code0_b code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnc0 code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc1 code1_b code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnc1 code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc2 code2_b code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnc2 code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* early bias
* This reference is the late one with every segment bypassed, so both paths match at code 0.
xta1n vdd vdd bias_a1 vss sg13_lv_nmos w=2u l=0.13u
xta1p vdd vss bias_a1 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xra1 vdd bias_a1 vss rppd w=0.5e-6 l=20e-6
xta2n bias_a1 vdd bias_a2 vss sg13_lv_nmos w=2u l=0.13u
xta2p bias_a1 vss bias_a2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xra2 bias_a1 bias_a2 vss rppd w=0.5e-6 l=40e-6
xta4n bias_a2 vdd bias_a3 vss sg13_lv_nmos w=2u l=0.13u
xta4p bias_a2 vss bias_a3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xra4 bias_a2 bias_a3 vss rppd w=0.5e-6 l=80e-6
xra0 bias_a3 bias_a vss rppd w=0.5e-6 l=40e-6
xda bias_a bias_a vss vss sg13_lv_nmos w=1u l=0.5u
xcda bias_a vss cap_cmim w=10u l=10u  $ holds the bias against gate kickback

* late bias
* A set code bit opens the gates across its poly segment, so the reference and the starving current fall as 1/(2 + code).
* The switched segments sit next to vdd and the fixed two units next to the diode, so every closed gate has most of the supply across its PMOS.
xtb1n vdd code0_b bias_b1 vss sg13_lv_nmos w=2u l=0.13u
xtb1p vdd code0 bias_b1 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrb1 vdd bias_b1 vss rppd w=0.5e-6 l=20e-6
xtb2n bias_b1 code1_b bias_b2 vss sg13_lv_nmos w=2u l=0.13u
xtb2p bias_b1 code1 bias_b2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrb2 bias_b1 bias_b2 vss rppd w=0.5e-6 l=40e-6
xtb4n bias_b2 code2_b bias_b3 vss sg13_lv_nmos w=2u l=0.13u
xtb4p bias_b2 code2 bias_b3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrb4 bias_b2 bias_b3 vss rppd w=0.5e-6 l=80e-6
xrb0 bias_b3 bias_b vss rppd w=0.5e-6 l=40e-6
xdb bias_b bias_b vss vss sg13_lv_nmos w=1u l=0.5u
xcdb bias_b vss cap_cmim w=10u l=10u

* early starved inverter
xpsa slow_a clk_int vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnsa slow_a clk_int starve_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xmsa starve_a bias_a vss vss sg13_lv_nmos w=27u l=0.5u ng=6  $ 27 times the reference, sets 6 ps a step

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
