* Glitch generator

.subckt glitch_gen clk_int trig width0 width1 gate_en vctrl vctrl_b vdd vss
* control complements
xpw0 width0_b width0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw0 width0_b width0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpw1 width1_b width1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw1 width1_b width1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpen gate_en_b gate_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnen gate_en_b gate_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* trig input
xpa trig_b trig vdd vdd sg13_lv_pmos w=2u l=0.13u
xna trig_b trig vss vss sg13_lv_nmos w=1u l=0.13u

* RC delay
* The ramp charges through a poly resistor into MIM capacitors, so the window depends little on supply and MOS corner.
xpr ramp_top trig_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ on-resistance small next to the poly resistor
xrr ramp_top ramp vss rppd w=0.5e-6 l=14e-6  $ about 7.5 kohm
xnr ramp trig_b vss vss sg13_lv_nmos w=1u l=0.13u

* width load
* width0 adds one unit (about 0.1 ns), width1 two. An unused capacitor is held at vss so that no node floats.
xtn0 ramp width0 load0 vss sg13_lv_nmos w=1u l=0.13u
xtp0 ramp width0_b load0 vdd sg13_lv_pmos w=1u l=0.13u
xc0 load0 vss cap_cmim w=2.55u l=2.55u
xdn0 load0 width0_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xtn1 ramp width1 load1 vss sg13_lv_nmos w=2u l=0.13u
xtp1 ramp width1_b load1 vdd sg13_lv_pmos w=2u l=0.13u
xc1a load1 vss cap_cmim w=2.55u l=2.55u
xc1b load1 vss cap_cmim w=2.55u l=2.55u
xdn1 load1 width1_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* delayed inverse of trig, forced low by gate_en
xpd1 trig_late_b ramp late_mid vdd sg13_lv_pmos w=2u l=0.13u
xpd2 late_mid gate_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd1 trig_late_b ramp vss vss sg13_lv_nmos w=1u l=0.13u
xnd2 trig_late_b gate_en_b vss vss sg13_lv_nmos w=1u l=0.13u

* window NAND, trig nearest the output
xpn1 window_b trig vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xpn2 window_b trig_late_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xpn3 window_b clk_int vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xnn1 window_b trig stack1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xnn2 stack1 trig_late_b stack2 vss sg13_lv_nmos w=16u l=0.13u ng=8
xnn3 stack2 clk_int vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* vctrl driver
xpv vctrl window_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12  $ 50 fF of series gates
xnv vctrl window_b vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* vctrl_b driver
xpb1 window window_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnb1 window window_b vss vss sg13_lv_nmos w=2u l=0.13u
xpb2 vctrl_b window vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ 40 fF of shunt gates
xnb2 vctrl_b window vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends
