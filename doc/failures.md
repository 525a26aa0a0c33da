# Design failures

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures are schematic.

## Calibration logic stepped twice a period
The co-simulated state machine advanced on both edges of the clock, so calibration finished in half the time. The ADC bridge had an unknown band between 0.3 V and 0.9 V, and a falling input passed 1 to X to 0, which Icarus counts as two negative edges. Both bridge thresholds are now VDD/2, so no input is ever unknown.

## Logic outputs a nanosecond late
The code and control outputs changed 1 ns after the falling clock edge, in the middle of the next pulse. d_cosim delays its outputs by 1 ns unless told otherwise. Its delay is now 20 ps, like the bridges.

## Step limit over the calibrated pulses
A pulse source with a 0.18 ps period, meant to hold the step at 0.09 ps over the 16 calibrated pulses only, gave about 11 points every 0.2 ps on a probe deck, because ngspice cuts the step to a tenth after every permanent breakpoint. A uniform largest step of 0.09 ps for the whole 112 ns run was then tried, and the full bench at typical had not finished after 60 CPU minutes. The bench now uses an XSPICE triangle source at 11.2 THz whose control is high over the 16 pulses only. It sets a temporary breakpoint at each corner, which limits the step to 0.09 ps without the cut, and costs about one point every 0.09 ps on the probe deck.

## Emitter follower at the oscillator's switch turn-off
The collector-emitter voltage reached 1.32 V at typical and then 1.60 V at fast_hot when the emitter switches opened. First the tail node fell to VSS through the half-open switches, then the falling switch gate coupled into its floating emitter and pulled it 0.35 V below the tail. A 250 fF capacitor on the tail and 120 fF on each emitter hold both nodes, which brings the worst case to 1.28 V at fast_hot.

## Core current that followed the supply
With the core bases held one VBE below VDD, the tail transistor's drain moved from 0.23 V to 0.63 V over the corners and the core current from 0.57 mA to 0.87 mA. The base bias diode now stands on an NMOS diode, so the tail sits near 0.3 V wherever the supply allows. A second-stage tail mirror at low current density was tried first and let tail steps couple onto its gate (1.43 mA at fast_hot), so the tail is mirrored from IBIAS directly.

## Skew steps out of order
The first skew delay switched poly segments inside the starved NMOS source. The bypass switches' junctions shared charge, so code 3 gave 50 ps and code 4 gave 44 ps. The code now sets a static reference current that a mirror copies into the starving transistor, so no switch sits in the signal path and the skew is monotonic and nearly linear at every corner.

## Detector that could not rank the codes
A diode rectifier behind a 14 fF tap moved the rectifier node by only 2 to 5 mV between a nominal and a 10% later start-up, because the tap cannot move a larger node within the ten carrier cycles of a start-up. A DC-coupled diode rectifier followed the envelope, but about 100 mV behind it on the steep part of the rise, since each cycle's charge is limited by the diode's exponential, and its level of VDD less one diode drop left no headroom for a follower at slow_cold or fast_hot. The rectifier is now a pair of npn13G2 transconductors whose bases are tapped from the tank through 6 fF. Their collector current grows as I0 of the tap amplitude over VT and is read on a 2 kohm load, which separates the two start-ups by 26 to 44 mV at the holds.

## Comparator that held its last decision
The first StrongARM decided in 300 to 650 ps and not at all at slow_cold, because its PMOS inputs sat near VSS and its outputs never left the region where neither latch pair has gain. The inputs now sit near VDD on an NMOS-input latch. That latch then always repeated its previous decision for inputs within 5 mV, because the set-reset latch loaded its two outputs unequally depending on its state. Equal inverters now isolate the latch outputs.

## Update pulse biased toward later codes
With both holds tracking on an update pulse, the level node carried twice the load and lagged, so each code's stored best sat about 8 mV above its own live samples and every later code won. Calibration walked to code 7 at typical. Exactly one hold now tracks in each pulse, and the logic already ignores the decision of an update pulse. Calibration at typical then chose code 4, the best of the eight.

## Operating point at slow_cold
Two of the eight single-code runs at slow_cold stopped before the first time step ('timestep too small' at the core bias diode). At -40 C the diode stack does not fit under the 1.08 V supply, so the bias diode carries almost no current. A 55 kohm bleed now keeps a few microamps in each bias diode, and the benches use ngspice's default relative tolerance, with which every code converges. A tighter tolerance of 1e-4 did not converge for those two runs, whatever the iteration limits.

## Comparator too slow at slow_cold
At -40 C and 1.08 V the latch outputs fall to about 0.55 V, where both cross-coupled pairs are near threshold, and a 3 to 5 mV input takes about 0.6 ns to resolve. The strobe fell with the clock, after about 0.3 ns at slow_cold, so the latch was reset before it decided. The logic clock's falling edge is now delayed by a poly RC stage, and the strobe stays high until that edge. Making the cross-coupled PMOS weaker or the NMOS stronger made the latch slower at every corner.

## Step limiter window missed the first calibrated pulse
In the sign-off run the largest step over the 16 pulses after DONE read 0.5 ps at every corner. At typical DONE rose at 72.7 ns, before the limiter's window opened at 74.8 ns, and at every corner the step was measured up to a period after the last rising edge, past the window's end. The window now opens at 70 ns and closes at 106.9 ns, and the step is measured from the first rising edge to 0.3 ns after the last falling edge. The same waveforms then give 0.089 ps at slow_cold and fast_hot.

## Phase drift after calibration
The phase spread over the 16 pulses after DONE read 20.9 deg at typical in the sign-off run, against the specification's 10 deg. Most of it was the simulation, not the circuit: the first pulses after DONE came before the step limiter's window opened, so ngspice took steps of up to 0.5 ps there and the zero crossings that give the phase were misplaced. With the window opened at 70 ns (the fix of the failure above), the sign-off run at commit b39c32f gives 6.8, 5.9 and 2.7 deg at typical, slow_cold and fast_hot. What remains is a real drift of 3.2 deg, then 1.9, 0.9, 0.4 and 0.2 deg over the first six pulses after DONE, most likely the late bias node of the skew delay (a diode-connected 1u/0.5u NMOS fed through a poly resistor string of some tens of kilohms, on a 10u x 10u MIM capacitor) following the code change that group 7 makes before its last pulse. It leaves 3.2 deg of margin at typical. A faster bias node removes it, as the entry 'Skew bias that settled over several pulses' below describes.

## Step limiter that damped the carrier and doubled the cost of a point
The XSPICE triangle source held the step at 0.09 ps over the 16 pulses, but each of its temporary breakpoints clips the step and drops the integration order to one, so a point there took about 1.75 times the CPU of a point at the same step set by TMAX, and the window was integrated by backward Euler. The full bench then took 62 CPU minutes at typical on this machine (3746 s, today's deck at commit 24b73bd, schematic), and a clean CI run did not finish on a slower machine. Backward Euler also damped the carrier: in that run every pulse after DONE ended at 355 mV of tank envelope, where the same circuit reaches 438 mV with the bound below, so the start-up read 0.467 ns instead of 0.424 ns and the phase steps after DONE read 3.25 and 1.92 deg instead of 2.45 and 1.81 deg. The long-gate steady state, simulated outside the window, was the same in both (367.5 and 367.9 mV). The window is now held by a Verilog-A device that calls $bound_step, so the truncation check bounds the step with no breakpoint and the trapezoidal rule runs on. Its bound rises with DONE and falls 33.5 ns later, timed by a bench integrator, so the window covers the 16 pulses after DONE. The integrator's capacitor first floated at DC and made the operating point singular, so it has a 1 Tohm leak, which changes the window by less than a femtosecond.
## Buffer current source drain on ground
LVS of the first full oscillator layout found the buffer's tail node merged with VSS. The 100-finger current source was drawn as four halves of 25 fingers, and an odd finger count leaves a drain strip at one end, which the substrate tie between two halves joined to ground. The halves now have 24 and 26 fingers, so every half ends on source strips next to its ties.

## Tail mirror ground joined only through the substrate
LVS matched, but signoff refused a mirror finger whose ground reached the rest of VSS only through the substrate. The mirror's ground bus and the straps down to the bottom rail stopped 2 um apart, so the two grounds met only at the substrate ties. The bus now runs into the straps.

## Buffer bias node on the supply
The first extraction put nbb on VDD. The buffer's feed resistor is 2 um shorter than the core's, and the strap from its lower end to the diode crossed its supply end. The resistor is now placed from its supply end down, so that end sits above the strap on both sides.

## Buffer current raised by wide source fingers
The buffer's current source was first drawn as 10 fingers of 50 um against the one 10 um finger of its diode on nbuf, and the buffer's on current on the block bench rose from 4.45 mA to 6.74 mA at typical. The kit's model gives a wider finger a lower threshold, so a mirror copies by finger width and not only by total width. A DC check at 75 uA gave a ratio of 46.5 with 5 um fingers on both sides, 75.5 with 50 um fingers against the 10 um diode, and 47.0 with 10 um fingers on both sides. The current source now has 50 fingers of 10 um, and the on current reads 4.52 mA.

## Core bias moved by the clamp fingers
With the two bias clamps drawn as 2 and 1 fingers of 10 um instead of 4 and 2 fingers of 5 um, the block bench at typical read 5.5% less injected start-up (injected_mv) and 9% less env_200ps_ratio. The wider fingers lower each clamp's gate voltage, which lowers the core bases and the tail with them. The clamps keep their 5 um fingers, which costs three devices in the extracted netlist.

## Buffer input divided down by its own load
With the oscillator and the attenuator simulated extracted, the carrier bench read 167 and 156 mV on its second and third pulses at slow_cold, against 204 and 190 mV on the schematic with estimated wire loads, which left 4% over the specification's 150 mV. The tank swung about 610 mV peak-to-peak differential, but the buffer bases only about 195 mV. Each base carries about 60 fF of HBT input and 11 fF of extracted wiring behind a 31 fF coupling capacitor, so the divider passed a third of the tank swing. The coupling capacitors are now 6.4 um square (62 fF), which passes half of it, and the tank capacitor is trimmed from 7 um to 6.8 um square to hold the carrier. The stronger drive brings the buffer pair close to switching its whole tail current, so its loads are raised from about 80 to about 115 ohm as well, the most that keeps its base-collector forward bias within 0.4 V at slow_cold. The three pulses now give 208, 202 and 189 mV at slow_cold, extracted. Shorter base wiring was not drawn, because the HBT input is most of the base load and removing a third of the wiring would add only about 3%.

## First pulse after a pause in the clock
The first pulse of the carrier bench, 1 ns after the operating point, gave 90 mV at slow_cold, extracted. While the switches are open the core emitters float, and the HBTs charge them and their 120 fF capacitors to about 0.87 V, against 0.31 V when a pulse ran 1 ns before. The first closing of the switches then discharged both emitters as a common-mode step, in which the skew's differential kick was lost. In use this is the first pulse after any pause in the clock. A narrow NMOS (0.15 um by 7 um) from each emitter to the tail, with its gate on IBIAS, now holds each emitter near 0.38 V at slow_cold for about 0.1 uA, and the first pulse gives 208 mV there, the largest of the three, with a start-up of 0.49 ns against 0.97 ns before. A 110 kohm rhigh resistor from each emitter to VSS, or the same NMOS with its gate on nbias, held the emitters at 0.31 V but drew 2 to 5 uA a device.

## Skew bias that settled over several pulses
After calibration the carrier phase moved by 3.2, 1.9, 0.9, 0.4 and 0.2 deg over the first pulses after DONE at typical. The skew delay block bench now steps the code as the logic does and prints the skew of every pulse. At typical the first pulse after the step from code 0 to code 1 kept 0.3 ps of the new 5.0 ps, and the following pulses approached it with a time constant of about 2 ns. The code set the late reference current through a string of poly segments with bypass switches, whose junctions loaded the string, into a diode with a 150 fF capacitor. The code now switches diode legs of 3.7 um next to a fixed 9.2 um diode on a 300 uA poly reference with no capacitor, so bias_b is the only node that moves and its time constant is about 0.15 ns at typical. The second pulse at every code is at its final skew at every corner. After each step from code 0 to 7 the first pulse is within 0.12 ps of its final skew at typical, 0.04 ps at fast_hot and 1.0 ps at slow_cold, where the logic's clock falls 0.69 ns after CLK and leaves the least time. After the jump from code 7 to code 1 it is 0.7, 6.2 and 0.25 ps off, and that pulse is the last of calibration, which is never compared.

## Hold drift that was a first firing
The comparator_hold block bench reported that the floating holds fell by 0.68 mV at each firing, which was taken for gate current through the input pair. The holds move in one step of 11 mV at the first firing and not after it. While the latch fires, the input pair is in deep triode and draws about 10 fC of channel charge from each hold, which sits about 180 mV low until the reset returns the charge. The operating point leaves the tail node at 0.94 V, but between firings it only recovers to 0.70 V, so the first firing leaves the holds lower. The bench read its last value while the charge was still returning. Read at the same phase from the second firing on, best moves by at most 1.7 mV over 30 firings at every corner. The bench is changed, and no circuit change was needed.

## Best sample pulled toward live by the swap
In the envelope detector block bench best moved by 149 mV over 60 ns. About half of that was the read instant, because the first value was read 150 ps after the strobe, during the firing, and the last one in reset. The rest was real. Each change of swap moved best about a fifth of the way to live (21% a change in the comparator_hold bench at typical), because best is connected to an input node that held live. The logic changes swap about 50 ps after the strobe falls, while the input pair still holds the channel charge that it drew from the holds, so part of that charge also went to the other hold. The comparator now delays its swap switches by about 0.3 ns, which brings the share to 15% at typical and fast_hot. What remained was the charge of the input node itself, about 9 fF against the 54 fF hold, which is halved as the entry 'Swap charge shared onto the best sample' describes.

## Hold that kept a third of its previous sample
In the envelope detector block bench a live sample sat 36 mV above the best sample of the next pulse at the same skew. The bench starts from the operating point, so best tracked from 0.68 V, and the oscillator's bias takes about eight pulses to settle. The bench now lets best sample a start-up 10% later at pulse 4 and the nominal one at pulse 10, and compares it with the live sample of pulse 11. The gap was then 28 mV at typical and 103 mV at slow_cold. Through the 2 um hold switch and the 2 kohm level load, a hold keeps about a third of the difference between its previous sample and the new level at typical, and more at slow_cold.

Hold switches of 6 um brought the gap to 6 mV at typical, but calibration at typical then chose code 7 (ratio 1.051) instead of code 4. The NAND gates open the wider switches later, so live still followed the falling level node for tens of picoseconds after the comparator fired, and during the decision live read about 40 mV lower than best although it settled 8 mV higher. That favours live in both the straight and the swapped comparison, which the dead band cannot reject. The switches went back to 2 um at the time. A wider switch needs gates that open it as fast as the 2 um one, and the comparator must fire after it has opened, which is how the entry 'Hold that still tracked when the latch fired' mends it.

## Step window that closed before the last pulse at slow_cold
With the window held for 32.2 ns after DONE, the sign-off run at slow_cold read a largest step of 1 ps and a phase spread of 3.74 deg, where the first 15 pulses after DONE lay within 0.01 deg of each other. DONE rose 9 ps after a CLK rising edge there, so that pulse did not count as after DONE, the first counted pulse began 2 ns after DONE, and the window closed inside the last one, whose phase was then taken at 1 ps steps. The window now lasts 33.5 ns, a whole period more than the 16 pulses and the ringing of the last need.

## Glitch window that closed after the clock fell
At WIDTH 3 the glitch generator's window closed 212 ps after CLK fell at slow_cold and 194 ps after it with slow MOS against fast passives, and only 4.5 ps before it at typical. At slow_cold WIDTH 2 and 3 were both cut short by clk_int, so the oscillator's turn-off and not the attenuator shaped the tail. Most of the delay from trig to the close was in gates, not in the poly RC. The threshold inverter was a plain CMOS inverter on a slow ramp and drove the NAND's 26 um of gates directly, so from the ramp's half point to trig_late_b it took 290 ps at typical and 600 ps at slow_cold. Near mid-rail at slow_cold both devices of that inverter are close to their threshold, so it switched slowly.

The ramp now falls from the supply through a poly resistor string that trig switches directly, and WIDTH bypasses segments at its grounded end. The ramp is detected by a wide NMOS against a long-channel PMOS current source, so it trips near the NMOS threshold. That threshold rises at slow and cold corners while the supply falls, so the ramp is caught earlier in its fall there, which offsets the slower gates that follow. From trig to the close the delay grows by 5% at WIDTH 3 and 28% at WIDTH 0 from typical to slow_cold, where it grew by 49% at WIDTH 0 before. Every window now closes at least 60 ps before CLK falls at every corner and crossing (glitch_gen block bench, schematic). WIDTH 3 still has to be shorter than before, 0.50 ns instead of 0.71 ns at typical, because trig itself arrives 105 ps later at slow_cold. The price of the compensation is that the four widths lie closer together at slow MOS, 0.35 to 0.43 ns with slow MOS against fast passives.

## Hold that still tracked when the latch fired
In the envelope detector block bench a live sample and the best sample of the next pulse at the same skew differed by 28 mV at typical, 103 mV at slow_cold and -9 mV at fast_hot. There were two causes. Each hold tracked the level through its 2 um switch and the 2 kohm level load, a time constant of about 0.2 ns in a window of about 0.33 ns, so it kept part of its previous sample. And the switch was not yet open when the latch fired: at slow_cold its gate reached 90% of VDD 40 ps after the firing edge, so the tracking hold was refilled from the level node while the input pair drew its channel charge, and the held one was not.

The level load is now 500 ohm with the rectifier pair at 80 uA, so the level swings as before, and the hold switches are 8 um with NAND pull-ups sized to open them as fast as the 2 um ones opened. The comparator's firing edge now passes two more gates, and it fires 51 ps after the switches are open at typical, 84 ps at slow_cold and 36 ps at fast_hot (env_detector bench, fire_after_live_open_ps). Only the rising edge is delayed. A first cut delayed the reset as well, by about 0.2 ns at slow_cold, so the swap switches moved while the input pair still held the channel charge that it drew at firing. The larger current compresses the pair's exponential through its emitter resistance, which lowered the split for a 10% later start-up from 36 to 25 mV at typical, so the taps are now 10 fF instead of 6 fF. They put about 1.6 fF more on each tank node. The gap is now -1.6, 9.3 and -1.6 mV at typical, slow_cold and fast_hot, with a split of 35.6, 29.6 and 43.2 mV (36, 26 and 49 mV before). The latch's margin to the logic clock for a 12 mV input at slow_cold is 104 ps instead of 209 ps.

## Swap charge shared onto the best sample
Each change of swap moved best 15% of the way to live, because best joins a comparator input of about 9 fF that held live, and over a hold of 30 pulses best moved 62, 123 and 40 mV at typical, slow_cold and fast_hot. About a third of the input node was the junctions of the 2 um swap switches. The swap switches are now 1 um and the holds 108 fF, and the share is 7.7%, 6.2% and 7.8% at typical, slow_cold and fast_hot (comparator_hold bench). Over 30 pulses best now moves 24.8, 17.4 and 34.2 mV, which is still above the comparator's 12 mV offset at three sigma.

Two other mends were tried and not kept. An NMOS source follower from each hold ahead of the swap sits about 0.45 V above VSS at slow_cold, where neither an NMOS nor a PMOS input pair has overdrive under 1.08 V. Its offset would also sit between the holds and the swap, where the two-way comparison does not cancel it. A break-before-make swap that shorted the two inputs for 0.1 ns before the new switches closed gave a share of 9.8% at typical, more than without it, because the turn-off of the old switches and the turn-on of the new ones then kick the holds at different instants and no longer cancel.

At slow_cold the calibration still ends on code 7 against the best code 3, with a ratio of 1.059 on the schematic (1.056 for the circuit before these changes, which also chose code 7). Codes 4 and 5 now each win both comparisons although their held levels lie 5.6 and 3.8 mV above the best that they replace, so at slow_cold a comparison still favours live by a few millivolts. The cause has not been traced.

## Firing delay that also delayed the reset
The first delayed firing clock passed both edges of the strobe through the extra inverters, so at slow_cold the latch reset about 0.2 ns later than before. The swap switches then moved while the input pair still held the channel charge that it drew from the holds at firing, and part of that charge went to the other hold. The firing clock is now a NAND of the strobe and its delayed copy, so only the rising edge is delayed and the reset still follows the strobe's fall through two gates.

## Finger merge that changed the attenuator
Merging the extracted fingers of each MOS into one device with PSP's nf raised the carrier bench's output at typical from 269.1 to 275.7 mV, and merging the attenuator's fingers alone raised it by 3.4%. On a test deck of one four-finger switch, nf gave half the off-state coupling of four separate fingers, because nf models one device with shared diffusions, while a single wide finger and four separate fingers agreed. The merge now writes the multiplier m with the group's mean junction areas, which gives the figures of Magic's netlist to the last printed digit.

## Start-up model with the loop gain of the idle bias
The first model took its loop gain from an AC run at the operating point with CLK held high, and its injected voltage where the second switch's gate crossed half the supply. With the extracted oscillator at typical it predicted 0.429 ns against 0.338 ns for the transistors at code 4, 27% late (13% on the schematic). Two things were wrong. The tank is still being driven 30 to 40 ps after that gate crossing, because the second emitter starts above the first and its HBT conducts only once the switch has pulled it down, so the injected voltage was read at half its value. And the pair draws 1.24 mA while the tank grows at typical, against 0.67 mA in the AC run's operating point. Between pulses the tail mirror sits in triode with its drain at VSS, so when the switches close its drain lifts the gate node IBIAS by about 60 mV through the channel capacitance, and the gate recovers only through the 50 uA diode, over a few nanoseconds. That is also why the long gate's amplitude falls from its first maximum of 454 mV to 327 mV.

The model now takes the injected voltage where the second emitter comes down to the first, and the loop gain from AC runs at five tail currents, interpolated at the pair current that the injection run measures from the end of the injection to 90% of its steady state. Its limit amplitude is the largest envelope of the injection run's long gate, which is the limit before the bias recovers. With the oscillator and attenuator extracted, the model is 6.1%, 2.7% and 7.9% early at typical, slow_cold and fast_hot (model bench).

## Oscillator that stopped once its wiring resistance was extracted
The first drawn oscillator read 24.16 GHz at typical on its capacitance-only extraction. Extracted with resistance, the oscillator bench at typical showed a 31 mV disturbance that died away. Its collectors hung on a 0.24 um Metal1 bus, the coupling capacitors sat at the bus's far end behind one or two cuts a via level (about 44 ohm in series with 66 ohm of reactance), the tank capacitor landed through 5 to 7 ohm, and the core and buffer bases sat about 35 ohm behind their capacitors. The tank's Q with the core off fell from 12.4 to 3.1 and the small-signal loop gain from 1.98 to 0.30. The cell was redrawn with every RF branch on top metal or stacked wide metal and a cut array at every change of layer (see the README's Layout section), and every drawn cell is now extracted with resistance in every configuration.

## Fill exclusion that hid devices
Activ.nofill and GatPoly.nofill drawn over the core made the HBTs and the emitter switches vanish from LVS: Magic reads those layers as fill obstructions on the diffusion and poly planes, where they replace the devices' own layers. On the attenuator the metal nofill layers also removed the capacitance of every edge that they touched, and its wiring capacitance fell from 55 to 9 fF while signoff still passed. The oscillator now takes NoMetFiller over its RF areas, which Magic keeps apart from the wiring (845.67 against 845.69 fF of wiring with and without it), and Activ.nofill and GatPoly.nofill only where no device lies. The attenuator keeps each nofill layer 0.5 um clear of its own drawn shapes.

## HBTs joined at the wrong end of their bus
signoff extracts no resistance in the wires to an npn13G2 and joins each HBT terminal at one point of its net. With nothing else to go by, that point was the far end of the base bus, at the base resistor's tap, so in the simulation the base current of the four core HBTs crossed about 26 ohm of bus and cut stack before it reached its coupling capacitor, against about 1 ohm in the drawing. Each HBT bus (b1, b2, e1, e2, bb1, bb2, col1, col2, ebuf) now carries a label in the middle of its row, which is where the extraction joins its HBTs. The same limit means that a collector bus narrowed to one thin line between the HBTs and the tank line is invisible to every bench: the oscillator bench still read 24.23 GHz at typical with the core collectors on one 0.24 um Metal1 line (outside CI). The planted layout fault therefore narrows the tank leads between the inductor pins, where the extraction joins the collectors, and the capacitors.

## Tank line crowded through a few TopVia2 cuts
The first redraw carried the tank leads on 4 um TopMetal2 and met the capacitors' TopMetal1 through arrays of four TopVia2 cuts, 1.1 ohm each. With resistance extracted, Q with the core off was 11.06 against 11.91 (model bench at typical, outside CI), and the same tank deck with every wiring resistor of ta and tb set to 1 mohm gave back 11.88 (a copy of the model's tank deck, outside CI), so the tank's own circulating current was crossing those cuts. The leads are now TopMetal2 6 um wide with TopMetal1 5.5 um strapped below them along their whole length, the tank capacitor sits between them and its bottom plate reaches tb over wide Metal5, and the lines to the buffer input capacitors leave the leads on 8 um TopMetal2.

## Supply drop to the buffer loads
The first drawn buffer fed each load through 22.5 ohm (42 mV, a fifth of the swing on the load). The first redraw still dropped 16.6 mV at fast_hot, most of it in two TopVia2 cuts under the supply pin and a single row of TopVia1 cuts at each load. The supply now runs on TopMetal2 strapped over the TopMetal1 rail and trunks, the pin meets the rail through six TopVia2 cuts, and each load's supply pad is 3.8 um tall with 36 TopVia1 cuts, which leaves 9.2 mV at the peak of the pulse and 5.9 mV while the buffer is on (`python -m illsrr.supply fast_hot`).

## Output below 150 mV in a train of pulses at slow_cold
With the redrawn oscillator extracted with resistance, the full bench at slow_cold counted no good pulse: every pulse after DONE, at the calibrated code 7, gave 144.5 mV into 100 ohm (CI run at bcb3f16), while the carrier bench passed with 163.9 mV. The carrier bench's three pulses follow the operating point and fall from 178 to 164 mV, and a long train settles lower. The redraw had doubled the wiring on the buffer's bases and collectors (24 and 39 fF against 12 and 16 fF), most of it between the base and collector pads and the emitter buses beside them, and the resistance cost another 4 to 5%. The pads above Metal1 now keep 0.8 um from the emitter buses (20.5 and 35 fF), the input capacitors are 8 um tall (77 against 62 fF), and the loads are 130 ohm against 115 ohm. A train of 15 pulses at code 7 at slow_cold (a copy of the carrier bench, outside CI) then settled at 151.0 mV, against 149.3 mV with the first two changes alone. The output at slow_cold is set by the tank's envelope when the shortest window closes, not by the buffer's gain, so a larger load gains little.

## Logic that cannot keep up with the comparator at slow_cold
The co-simulated benches run the calibration logic in Icarus without gate delays, behind bridges that switch in 20 ps, and every row passes. Through the stock flow the routed logic misses setup by 0.631 ns at the slow library corner against the circuit's own timing at slow_cold (`make flow`). There, the logic clock falls 0.690 ns after CLK, the comparator resolves a 12 mV input only 104 ps before that edge, and the best hold must track from the next rise of clk_int, 0.382 ns after it. The routed logic needs the decision 0.73 ns before the edge, because it passes four gates to reach best_code and code, and its outputs change 0.71 ns after the edge, 0.39 ns of clock tree and 0.31 ns of flip-flop. A late track is worse than a late start: it also falls late, so the best hold tracks the settling pulse of the next code before the tank has started.

To see the effect, the calibration bench ran once at slow_cold with the drawn cells extracted and the logic's delays put into the co-simulation, the outputs 0.71 ns after the edge and the decision seen 0.55 ns late (a copy of the calibration deck, outside CI). The calibration ended on code 0, with a start-up of 0.94 ns and a ratio of 1.90 against the best code 3. The kit has no slow library at -40 C, so the routed paths were also simulated in the kit's cells at transistor level (`make block BLOCK=logic_delay`): the logic clock to track at the port takes 0.671 ns at slow_cold against 0.657 ns at the slow library's 1.08 V and 125 C, so the cold corner is no faster, and the decision's four gates take 0.572 ns against 0.563 ns. At typical they take 0.424 and 0.359 ns.

The interface has to change, not the logic alone. Writing each register's next value for both decisions so that the decision only selects between them made the slack worse (-0.728 ns), because synthesis folds the selection back into the register enables. A single flip-flop on the decision does fit: live_won_straight, which takes the decision straight into a register, meets setup by 0.019 ns at the slow library. The outputs are the harder part. They land 0.40 ns into the next pulse at slow_cold but before it at fast_hot, so no edge of the present analog clocks follows them at every corner and still leaves the best hold its tracking time. The interface has to be planned again with the logic's own delays in it, and that plan needs its own review. One candidate keeps the decision out of the logic's loop: the logic would arm the update a pulse ahead, a register clocked by the fall of clk_int would hold the arm through the update pulse (the logic's outputs settle before that edge at every corner), and a gate beside the best hold would combine the arm with the comparator's held decision, which stays valid until the next firing. The logic would then take the swapped decision into one register and move best_code a pulse later, which costs the last group one pulse unless group 0, whose code always wins, drops its two comparisons. Nothing of this has been built or simulated.

## Model bench unmeasured at slow_cold
In the CI run at 8387177 the model bench failed at slow_cold with "the injection run never settles after its injection", so model_agreement and bandwidth had no value there. The pair current was averaged from the end of the injection until the tank stayed above 90% of its long-gate steady state. With the wiring resistance extracted, the tail's bias at slow_cold still lowers the amplitude after the tank first reaches 90% of the steady state, and the measure of the instant after which the envelope stays above 90% found no window after the injection. The window now ends where the tank first reaches 90% of its steady state (03d63bc, with a test of an envelope that still falls over the gate's last nanosecond); the run at abd95cb measured every corner.

## Output and start-up lost at 1.08 V and 105 C
The sign-off corners pair 1.08 V with -40 C only. At 1.08 V and 105 C, with the drawn cells extracted, a train at code 4 settled at 115.8 mV of output with a start-up of 0.966 ns at typical MOS and 70.2 mV at slow MOS, where it never reached 90% of its steady state (a 12-pulse copy of the carrier bench, outside CI). The full bench there kept code 0 at typical MOS, whose pulses never start, and gave at most 145.2 mV at fast MOS. The model bench at those points read a loop gain of 1.86 and 1.55 against 2.60 at the typical corner, because gm = I/VT falls by a fifth from 27 C to 105 C and the pair current fell from 1.17 to 0.97 mA with the tail's headroom at 1.08 V. The injected voltage fell from 61 mV to about 20 mV, so the tank also started from less.

The tail mirror now has 20 fingers instead of 14, and the tail capacitor is 38 um by 17.6 um (0.68 pF) instead of 16 um square. The tail capacitor starts each pulse at VSS, and the charge that lifts it to its running level flows through the first HBT alone during the skew, so it is most of the injected impulse. In the same train at slow MOS, 20 fingers alone gave 168 mV and 0.635 ns, and with the capacitor at 22, 26 and 30 um square 168, 177 and 188 mV with 0.635, 0.502 and 0.447 ns. 24 fingers gave more output but 1.44 V of collector-emitter voltage at fast_hot on the carrier bench, against 1.35 V with 20. The full bench at 1.08 V and 105 C now keeps code 4, 4 and 5 at typical, slow and fast MOS, with a worst start-up of 0.462, 0.501 and 0.455 ns and a least output of 214.5, 175.2 and 249.4 mV.

The faster start-up left the detector's strobe on the settled envelope, where every code from 2 to 7 gives nearly the same held level, and the calibration at slow_cold kept code 7 against the best code 3, a ratio of 1.1015. The strobe's poly resistor is now 10 um long instead of 21 um, so the strobe rises 393, 604 and 289 ps after CLK at typical, slow_cold and fast_hot instead of 523, 784 and 397 ps, and the calibration keeps the best code at every corner.

## Model bench sweep short of the pair current
With the larger tail mirror the model bench failed at typical and fast_hot with "the pair current 2.72 mA lies outside the sweep" (2.99 mA at fast_hot), because its tank runs swept the tail current only up to 300% of IBIAS. The sweep now runs from 100% to 500%, which also brackets the 3.18 mA of the tank inductance fault, and the model's figures at the three corners were the same with the sweep to 400% and to 500%.

## Skew fault that the core now starts through
The planted skew fault feeds both starved inverters from the early bias, so no code injects an impulse. It was caught by the output row, but with the larger tail current the core starts without skew: the carrier bench gives 226, 194 and 308 mV with it, and the model bench still agrees with the transistors within 10% while its injected voltage falls to 3.0 mV (patched copies, outside CI). No row judges the injected voltage or the noise phase, so the fault stands in signoff/pending, and a second circuit fault, the shunt gates driven in the series gates' phase, is caught by the output row.
