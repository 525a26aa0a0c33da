* Envelope detector

.subckt env_detector ta tb clk_int strobe track nbias live best vdd vss
* tank taps
xcta ta base_a cap_cmim w=2.6u l=2.6u  $ 10 fF, about 5 fF on each tank node. Larger than 6 fF, because the pair compresses at 80 uA
xctb tb base_b cap_cmim w=2.6u l=2.6u

* rectifier bias
* The replica sets both bases one VBE above VSS at 80 uA, so the pair sits at the knee of its exponential.
xmrn pref nbias vss vss sg13_lv_nmos w=16u l=1u  $ 80 uA, so the 500 ohm load gives the same level swing
xmrp pref pref vdd vdd sg13_lv_pmos w=16u l=1u
xmqp vbias pref vdd vdd sg13_lv_pmos w=16u l=1u
xqref vbias vbias vss vss npn13G2 Nx=1
xrba vbias base_a vss rppd w=0.5u l=10u  $ 5 kohm, four times the tap reactance
xrbb vbias base_b vss rppd w=0.5u l=10u

* full-wave rectifier
* Each base-emitter junction rectifies its tap, and the collector current grows as I0 of the tap amplitude over VT. The level falls as the envelope grows.
xqa level base_a vss vss npn13G2 Nx=1
xqb level base_b vss vss npn13G2 Nx=1
xrlevel vdd level vss rppd w=4u l=8u  $ 500 ohm, so the 108 fF hold settles within the window and forgets its last sample

* hold switch gates
* Exactly one hold tracks in each pulse: best on an update pulse, live on every other. The level node then carries the same load whenever it is sampled, and the logic ignores the decision of an update pulse.
* Both gates are NAND3 of the same size after shared inverters, so the switches open on the strobe through matched paths and the pedestals cancel. clk_int goes in directly, so after the clock falls a switch opens before the strobe falls.
xpsb strobe_b strobe vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ drives the wider pull-ups of both gates
xnsb strobe_b strobe vss vss sg13_lv_nmos w=3u l=0.13u
xptb track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u
xntb track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl1 gate_live strobe_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ sized with the switch, so the 8 um switch opens as fast as the 2 um one did
xpl2 gate_live clk_int vdd vdd sg13_lv_pmos w=2u l=0.13u
xpl3 gate_live track_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnl1 gate_live strobe_b live_m1 vss sg13_lv_nmos w=3u l=0.13u  $ closes the wide switch early in the pulse
xnl2 live_m1 clk_int live_m2 vss sg13_lv_nmos w=3u l=0.13u
xnl3 live_m2 track_b vss vss sg13_lv_nmos w=3u l=0.13u
xpb1 gate_best strobe_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpb2 gate_best clk_int vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb3 gate_best track vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb1 gate_best strobe_b best_m1 vss sg13_lv_nmos w=3u l=0.13u
xnb2 best_m1 clk_int best_m2 vss sg13_lv_nmos w=3u l=0.13u
xnb3 best_m2 track vss vss sg13_lv_nmos w=3u l=0.13u

* track-and-holds
xswl level gate_live live vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ about 0.5 kohm on, no more than the level load
xswb level gate_best best vdd sg13_lv_pmos w=8u l=0.13u ng=2
xchl live vss cap_cmim w=8.5u l=8.5u  $ 108 fF, twelve times the comparator input, to halve the swap's charge sharing
xchb best vss cap_cmim w=8.5u l=8.5u
.ends
