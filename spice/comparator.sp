* StrongARM comparator

.subckt comparator live best strobe swap decision vdd vss
* input swap
* The detector's level falls as the envelope grows, so with swap low best goes to the positive input and decision is high when live won. live and best sit within 0.5 V of VDD, where PMOS switches pass them.
xs1 best swap_d inp vdd sg13_lv_pmos w=1u l=0.13u  $ narrow, because its junction on the input side is shared onto the holds at every swap
xs2 live swap_d inn vdd sg13_lv_pmos w=1u l=0.13u
xs3 live swap_db inp vdd sg13_lv_pmos w=1u l=0.13u
xs4 best swap_db inn vdd sg13_lv_pmos w=1u l=0.13u

* swap delay
* The logic changes swap about 50 ps after the strobe falls, while the input pair still holds the channel charge it drew from the holds at firing. Exchanged then, part of that charge returns to the other hold. The swap switches follow about 0.3 ns later, after most of it has returned, and still settle before the next strobe at slow_cold.
xpsw swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsw swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u
xrsw swap_b swap_rc vss rppd w=0.5e-6 l=19e-6  $ 10 kohm on 37 fF, about 0.3 ns
xcsw swap_rc vss cap_cmim w=5u l=5u
xpsd swap_d swap_rc vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsd swap_d swap_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsdb swap_db swap_d vdd vdd sg13_lv_pmos w=1u l=0.13u
xnsdb swap_db swap_d vss vss sg13_lv_nmos w=0.5u l=0.13u

* firing clock
* The latch fires about 80 ps after the detector's hold switches are fully open at slow_cold, because a hold that still conducts while the pair draws its channel charge is refilled from the level node and the other hold is not. Only the rising edge is delayed. The reset still follows the strobe's fall through two gates, so the charge has returned before the swap switches move.
xpf1 fire_delay1 strobe vdd vdd sg13_lv_pmos w=2u l=0.13u
xnf1 fire_delay1 strobe vss vss sg13_lv_nmos w=1u l=0.13u
xpf2 fire_delay2 fire_delay1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnf2 fire_delay2 fire_delay1 vss vss sg13_lv_nmos w=1u l=0.13u
xpf3 fire_b strobe vdd vdd sg13_lv_pmos w=2u l=0.13u
xpf4 fire_b fire_delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnf3 fire_b strobe fire_mid vss sg13_lv_nmos w=2u l=0.13u
xnf4 fire_mid fire_delay2 vss vss sg13_lv_nmos w=2u l=0.13u
xpf5 fire fire_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xnf5 fire fire_b vss vss sg13_lv_nmos w=2u l=0.13u

* latch
xtail src fire vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ discharges p and q in about 80 ps
xm1 p inp src vss sg13_lv_nmos w=6u l=0.3u ng=2  $ 1.8 um2 for about 4.1 mV sigma of offset, 12 mV at three sigma (area estimate)
xm2 q inn src vss sg13_lv_nmos w=6u l=0.3u ng=2
xm3 outn outp p vss sg13_lv_nmos w=4u l=0.13u ng=2  $ wider pairs left the outputs near threshold longer at slow_cold
xm4 outp outn q vss sg13_lv_nmos w=4u l=0.13u ng=2
xm5 outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ equal to the NMOS pair, the fastest of the ratios tried
xm6 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* reset high between firings
xr1 p fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 q fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xr3 outp fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 outn fire vdd vdd sg13_lv_pmos w=1u l=0.13u

* output inverters
* Equal inverters load both latch outputs, so the state of the set-reset latch cannot pull the next decision its way.
xpo1 set outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xno1 set outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo2 clear outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xno2 clear outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset latch
* outn falls when the positive input is the higher, which sets decision until the other side wins a later firing.
xpq1 q_mid clear vdd vdd sg13_lv_pmos w=2u l=0.13u
xpq2 decision decision_b q_mid vdd sg13_lv_pmos w=2u l=0.13u
xnq1 decision clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq2 decision decision_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb1 b_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb2 decision_b decision b_mid vdd sg13_lv_pmos w=2u l=0.13u
xnb1 decision_b set vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb2 decision_b decision vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
