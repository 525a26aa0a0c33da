* Glitch generator

.subckt glitch_gen clk_int trig width0 width1 gate_en vctrl vctrl_b vdd vss
* control complements
xpw0 width0_b width0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw0 width0_b width0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpw1 width1_b width1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnw1 width1_b width1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpen gate_en_b gate_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnen gate_en_b gate_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharge the ramp while trig is low
* The ramp falls from the supply when trig rises, so trig starts it directly and no inverter sits in front of the RC.
xpr1 ramp_mid gate_en_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ ramp full before the next edge at slow_cold
xpr2 ramp trig ramp_mid vdd sg13_lv_pmos w=3u l=0.13u
xnh ramp gate_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* RC ramp
xcr ramp vss cap_cmim w=2.2u l=2.2u  $ about 7 fF, beside some 15 fF of detector gate on the ramp
xrr ramp tap_long vss rppd w=0.5e-6 l=6e-6  $ about 3 kohm, alone in the path at WIDTH 0, the shortest window
xrw1 tap_long tap_mid vss rppd w=0.5e-6 l=8.1e-6  $ more than twice xrw0, to even the steps against its bypass switch
xrw0 tap_mid ramp_bottom vss rppd w=0.5e-6 l=3e-6  $ one step of the window, switched in by width0
xnr ramp_bottom trig vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ small next to the resistor

* bypass resistor segments below WIDTH
* The switches sit at the grounded end of the string, where their gates have the most drive.
xsw1 tap_long width1_b tap_mid vss sg13_lv_nmos w=8u l=0.13u ng=2  $ higher in the string, less gate drive
xsw0 tap_mid width0_b ramp_bottom vss sg13_lv_nmos w=4u l=0.13u

* detect the ramp
* The NMOS works against a current source, so it trips close to its own threshold. That threshold rises at slow and cold corners while the supply falls, so the ramp is caught earlier in its fall there, which offsets the slower gates that follow.
* The current source is switched by ramp_bottom, which falls as soon as trig closes xnr. The detector draws current only while the ramp runs, and it holds ramp_fell high while gate_en is low.
xpd ramp_fell ramp_bottom vdd vdd sg13_lv_pmos w=6u l=0.5u  $ long channel for a stiff pull-up
xnd ramp_fell ramp vss vss sg13_lv_nmos w=12u l=0.13u  $ twice the pull-up's strength or more at every corner

* drive the NAND
xpl trig_late_b ramp_fell vdd vdd sg13_lv_pmos w=4u l=0.13u
xnl trig_late_b ramp_fell vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ the falling edge closes the window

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
