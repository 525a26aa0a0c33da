* Attenuator

.subckt attenuator inp inn outp outn vctrl vctrl_b vss
* series switches
xsp inp vctrl outp vss sg13_lv_nmos w=40u l=0.13u ng=4  $ about 16 ohm on at 1.2 V gate
xsn inn vctrl outn vss sg13_lv_nmos w=40u l=0.13u ng=4

* shunt switches
xshin inp vctrl_b inn vss sg13_lv_nmos w=16u l=0.13u ng=2
xshout outp vctrl_b outn vss sg13_lv_nmos w=16u l=0.13u ng=2

* line references
* Hold every line at VSS so that an on gate sees the whole supply.
xrip inp vss vss rppd w=0.5u l=4u
xrin inn vss vss rppd w=0.5u l=4u
xrop outp vss vss rppd w=0.5u l=4u
xron outn vss vss rppd w=0.5u l=4u
.ends
