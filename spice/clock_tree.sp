* Clock tree

.subckt clock_tree clk clk_int trig strobe fsm_clk vdd vss
* input squaring
xpin clk_b clk vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16  $ CLK pin sees about 100 fF, 5 ps behind its 50 ohm
xnin clk_b clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpint clk_int clk_b vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28  $ 60 fF in under 25 ps at slow_cold
xnint clk_int clk_b vss vss sg13_lv_nmos w=28u l=0.13u ng=14

* logic clock
* The logic samples the comparator on the falling edge, so only that edge is delayed, by about 0.4 ns, to give the latch time to resolve at slow_cold.
xpfd fsm_late clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnfd fsm_rc clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xrfd fsm_late fsm_rc vss rppd w=0.5e-6 l=30e-6
xcfd fsm_late vss cap_cmim w=3u l=3u
xpfb fsm_b fsm_late vdd vdd sg13_lv_pmos w=1u l=0.13u
xnfb fsm_b fsm_late vss vss sg13_lv_nmos w=0.5u l=0.13u
xpfsm fsm_clk fsm_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnfsm fsm_clk fsm_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* strobe delay
* Move the strobe by changing the length of xrs. Only the gates around the poly RC move with supply and MOS corner.
* The strobe stays high until the logic clock falls, so the comparator keeps firing until the logic has read it. Its delay node is released only after the logic clock has risen.
xps1 strobe_rc clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xrs strobe_rc strobe_late vss rppd w=0.5e-6 l=10e-6  $ strobe about 0.1 ns after the best code reaches 90% at typical
xns1 strobe_late fsm_b vss vss sg13_lv_nmos w=1u l=0.13u
xcs strobe_late vss cap_cmim w=3u l=3u

* strobe gate
xpsg1 strobe_b strobe_late vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpsg2 strobe_b fsm_clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xnsg1 strobe_b strobe_late strobe_mid vss sg13_lv_nmos w=3u l=0.13u ng=2
xnsg2 strobe_mid fsm_clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpso strobe strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ 30 fF of track-and-hold switches
xnso strobe strobe_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* trig delay
xpt1 trig_rc clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xrt trig_rc trig_late vss rppd w=0.5e-6 l=4e-6
xnt1 trig_late clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xct trig_late vss cap_cmim w=2.6u l=2.6u

* trig gate
xptg1 trig_b trig_late vdd vdd sg13_lv_pmos w=2u l=0.13u
xptg2 trig_b clk_int vdd vdd sg13_lv_pmos w=2u l=0.13u
xntg1 trig_b trig_late trig_mid vss sg13_lv_nmos w=2u l=0.13u
xntg2 trig_mid clk_int vss vss sg13_lv_nmos w=2u l=0.13u
xpto trig trig_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xnto trig trig_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends
