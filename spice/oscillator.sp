* Gated oscillator

.subckt oscillator clka clkb clk_int ibias ta tb bufp bufn vdd vss
* reference
* This is the only diode on IBIAS, the envelope detector mirrors from the same net.
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1

* core base bias
* The diode stands on an NMOS diode, so the bases sit one VBE above about 0.3 V and the shared tail keeps that voltage at every corner. At slow_cold the stack does not fit under VDD and the bases rise to VDD, which is the most headroom there is.
xrfeed vdd nbias vss rppd w=0.5u l=5.7u  $ 3 kohm
xqbias nbias nbias ebias vss npn13G2 Nx=1
xmclamp ebias ebias vss vss sg13_lv_nmos w=20u l=1u ng=4
* At slow_cold the stack does not fit under VDD and the diode would carry no current, where its self-heating node stalls the operating point. The bleed keeps a few microamps in it.
xbleed ebias vss vss rhigh w=0.5u l=20u  $ about 55 kohm, 8 uA at typical
xcbias nbias vss cap_cmim w=20u l=20u
xrb1 nbias b1 vss rppd w=0.5u l=7.5u  $ 4 kohm, well above the base reactance
xrb2 nbias b2 vss rppd w=0.5u l=7.5u

* cross-coupled pair
* Four single-emitter HBTs a side give the lower VBE and 7 ohm of emitter resistance of an Nx 4 device, each its own instance for mismatch.
xq1a ta b1 e1 vss npn13G2 Nx=1
xq1b ta b1 e1 vss npn13G2 Nx=1
xq1c ta b1 e1 vss npn13G2 Nx=1
xq1d ta b1 e1 vss npn13G2 Nx=1
xq2a tb b2 e2 vss npn13G2 Nx=1
xq2b tb b2 e2 vss npn13G2 Nx=1
xq2c tb b2 e2 vss npn13G2 Nx=1
xq2d tb b2 e2 vss npn13G2 Nx=1
xcc1 ta b2 cap_cmim w=8u l=8u  $ about 100 fF, k near 0.8 against the base
xcc2 tb b1 cap_cmim w=8u l=8u

* tank capacitor
xct ta tb cap_cmim w=6u l=6u  $ trimmed to centre the carrier with the drawn wiring's capacitance

* emitter switches
xs1 e1 clka tail vss sg13_lv_nmos w=40u l=0.13u ng=8  $ 32 ohm at slow_cold, 64 fF of gate when on
xs2 e2 clkb tail vss sg13_lv_nmos w=40u l=0.13u ng=8

* emitter hold
* An open switch leaves its emitter floating, so after a pause in the clock the HBTs charge it to about 0.87 V at slow_cold. The next pulse then spends its skew discharging both emitters as a common-mode step, and starts late and weak. A narrow mirror output from each emitter to the tail, which sits at VSS between pulses, holds the emitter there near 0.38 V, against 0.31 V in a train. The level follows the log of the hold current, so a fraction of a microamp is enough.
xhold1 e1 ibias tail vss sg13_lv_nmos w=0.15u l=7u ng=1  $ about 0.1 uA at slow_cold
xhold2 e2 ibias tail vss sg13_lv_nmos w=0.15u l=7u ng=1

* emitter capacitors
* The falling gate of an opening switch couples into its floating emitter. Load each emitter, so the dip stays small and the collector-emitter voltage stays inside the limit at fast_hot.
xce1 e1 vss cap_cmim w=9u l=9u
xce2 e2 vss cap_cmim w=9u l=9u

* tail source
* The tail current never flows through a diode, only through the switch and this mirror output.
xmtail tail ibias vss vss sg13_lv_nmos w=200u l=1u ng=20  $ 20 times IBIAS, for the loop gain at 1.08 V and 105 C
xctail tail vss cap_cmim w=38u l=17.6u  $ 0.68 pF, charged from VSS at each edge, which sets the injection

* buffer input coupling
* The buffer bases carry about 60 fF of HBT input and 11 fF of wiring each, so the coupling capacitor sets the division from the tank.
xcin1 ta bb1 cap_cmim w=6.4u l=8u  $ about 77 fF, half the tank swing at the bases with the drawn buses
xcin2 tb bb2 cap_cmim w=6.4u l=8u

* buffer base bias
xrfbuf vdd nbb vss rppd w=0.5u l=3.7u  $ 2 kohm
xqbb nbb nbb ebb vss npn13G2 Nx=1
xmbclamp ebb ebb vss vss sg13_lv_nmos w=10u l=1u ng=2
xbleedb ebb vss vss rhigh w=0.5u l=20u  $ keeps the buffer bias diode conducting at slow_cold
xcnbb nbb vss cap_cmim w=20u l=20u
xrbb1 nbb bb1 vss rppd w=0.5u l=3.5u
xrbb2 nbb bb2 vss rppd w=0.5u l=3.5u

* buffer pair
* Eight single-emitter HBTs a side keep 5 mA below the high-injection knee.
xqb1a col1 bb1 ebuf vss npn13G2 Nx=1
xqb1b col1 bb1 ebuf vss npn13G2 Nx=1
xqb1c col1 bb1 ebuf vss npn13G2 Nx=1
xqb1d col1 bb1 ebuf vss npn13G2 Nx=1
xqb1e col1 bb1 ebuf vss npn13G2 Nx=1
xqb1f col1 bb1 ebuf vss npn13G2 Nx=1
xqb1g col1 bb1 ebuf vss npn13G2 Nx=1
xqb1h col1 bb1 ebuf vss npn13G2 Nx=1
xqb2a col2 bb2 ebuf vss npn13G2 Nx=1
xqb2b col2 bb2 ebuf vss npn13G2 Nx=1
xqb2c col2 bb2 ebuf vss npn13G2 Nx=1
xqb2d col2 bb2 ebuf vss npn13G2 Nx=1
xqb2e col2 bb2 ebuf vss npn13G2 Nx=1
xqb2f col2 bb2 ebuf vss npn13G2 Nx=1
xqb2g col2 bb2 ebuf vss npn13G2 Nx=1
xqb2h col2 bb2 ebuf vss npn13G2 Nx=1
xrl1 vdd col1 vss rppd w=8u l=3.85u  $ about 130 ohm, for 150 mV at slow_cold against the drawn collector buses
xrl2 vdd col2 vss rppd w=8u l=3.85u

* buffer output coupling
xco1 col1 bufn cap_cmim w=26u l=26u  $ 1 pF, 7 ohm at 24 GHz
xco2 col2 bufp cap_cmim w=26u l=26u

* buffer tail bias
xmpref pbias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1
xmpd pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xmpm nbuf pbias vdd vdd sg13_lv_pmos w=30u l=1u ng=3 $ 1.5 times the 50 uA diode, 75 uA into xmnd
xmnd nbuf nbuf vss vss sg13_lv_nmos w=10u l=0.4u ng=1 $ one 10 um finger, the finger of the source it sets
xcnbuf nbuf vss cap_cmim w=15u l=15u

* buffer tail
xsbuf ebuf clk_int etail vss sg13_lv_nmos w=80u l=0.13u ng=8  $ 126 fF on clk_int
xmbt etail nbuf vss vss sg13_lv_nmos w=500u l=0.4u ng=50  $ 50 times the 75 uA diode

.ends
