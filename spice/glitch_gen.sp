* Glitch generator

.subckt glitch_gen clk_int trig width0 width1 gate_en vctrl vctrl_b vdd vss
* control complements
xpw0 width0_b width0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw0 width0_b width0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpw1 width1_b width1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw1 width1_b width1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpen gate_en_b gate_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnen gate_en_b gate_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* ramp precharge, held low while gate_en is low
* The ramp falls from the supply when trig rises, so trig switches it directly and no inverter delay sits in front of the RC.
xpr1 ramp_mid trig vdd vdd sg13_lv_pmos w=1u l=0.13u
xpr2 ramp gate_en_b ramp_mid vdd sg13_lv_pmos w=1u l=0.13u
xnh ramp gate_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* RC ramp
* Width is set by the length of the discharge resistor, not by switched capacitors. Transmission gates to capacitors lose their drive near mid-rail at slow_cold, where the ramp is detected.
xcr ramp vss cap_cmim w=4u l=4u
xrr ramp tap_long vss rppd w=0.5e-6 l=4e-6
xrw1 tap_long tap_mid vss rppd w=0.5e-6 l=4.6e-6
xrw0 tap_mid ramp_bottom vss rppd w=0.5e-6 l=2.3e-6
xnr ramp_bottom trig vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ small next to the resistor

* width bypass
* The bypass switches sit at the grounded end of the resistor, where their gates see the full supply.
xsw1 tap_long width1_b tap_mid vss sg13_lv_nmos w=2u l=0.13u
xsw0 tap_mid width0_b ramp_bottom vss sg13_lv_nmos w=2u l=0.13u

* ramp threshold
xpd ramp_fell ramp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ trips just above half supply, where the falling ramp is steeper
xnd ramp_fell ramp vss vss sg13_lv_nmos w=1u l=0.13u

* buffer to the NAND
* Each stage drives at most three times its own gate, so the slow ramp edge is sharpened before it reaches the NAND.
xps1 fell_b ramp_fell vdd vdd sg13_lv_pmos w=2u l=0.13u
xns1 fell_b ramp_fell vss vss sg13_lv_nmos w=1u l=0.13u
xps2 fell fell_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xns2 fell fell_b vss vss sg13_lv_nmos w=3u l=0.13u
xpl trig_late_b fell vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xnl trig_late_b fell vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* window NAND, trig nearest the output
xpn1 window_b trig vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xpn2 window_b trig_late_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10  $ closes the window, twice the other pull-ups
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
