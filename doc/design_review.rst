Design review
=============

The plan was reviewed before design work, independently of its design, from the requirements and the plan alone. Concrete cases were worked by hand with the kit's model cards, and no simulation was run. Each fault below was fixed in the plan before any circuit was drawn, and no requirement was eased. The last column names the bench or test of this project that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With each emitter switched to VSS, the collector of the cut-off HBT peaks at VDD plus the swing, 1.62 V at fast_hot, over the 1.5 V limit. Nothing set the amplitude.
     - serious
     - The two emitter switches meet at a shared tail node fed by an NMOS source mirrored from IBIAS, so the cut-off emitter follows the tail and the tail current sets the amplitude. Budget 1.4 V.
     - ``carrier.vce_max_v`` (row hbt_vce) at every corner, the instantaneous maximum over every HBT found in the netlist, over the pulses, the long gate and the leakage hold.
   * - A diode-referenced mirror in series with the switch gave 0.30 mA at slow_cold and a loop gain below R_P / R_on, so start-up took about 1.5 ns.
     - serious
     - The tail current comes from an NMOS source and never passes a diode mirror and the switch. Switch plus emitter resistance at most 40 ohm at slow_cold, loop gain at least 3 there.
     - ``full.startup_ns`` (row startup) at slow_cold, and the oscillator block bench.
   * - The detector on the limiting buffer output moved only 2 to 9 mV for a 10% later start-up, against a 15 mV comparator offset, so the choice walked to code 7 or stuck at code 1.
     - serious
     - Taps on the tank, strobe on the steep part of the rise, every code compared twice with the comparator inputs swapped and kept only when it wins both ways. At least 30 mV for a 10% later start-up.
     - ``calibrate.startup_ratio`` (rows calibration and calibration_mismatch).
   * - The hold capacitor loaded the rectifier node on the track pulse only, so the held sample sat 18 mV below the live one and every later code won.
     - serious
     - A follower drives two matched track-and-holds, live and best, and neither loads the rectifier node. Changed in the detector below: exactly one hold tracks in each pulse, so the node's load is the same whenever it is sampled.
     - ``calibrate`` at typical without mismatch.
   * - Start-up as the last crossing of 90% at the buffer output took the collapse at the clock fall, so every code read about 1.1 ns.
     - serious
     - Start-up is the moment after which the tank envelope stays above 90% of the long-gate steady state until the clock falls.
     - ``tests/test_measure.py``: an envelope that collapses after the clock falls, one that dips and recovers, and one that never starts.
   * - The model and the transistors were measured at different nodes (tank and buffer output), a 94% disagreement.
     - serious
     - Every start-up time is measured differentially at the tank.
     - ``illsrr.post`` and ``illsrr.calibrate`` read the tank nodes. The model row (model_agreement) is not built yet and stands in signoff/pending.
   * - The leakage budget forgot the 3 dB on-state loss that the pulse peak already carries.
     - moderate
     - Off-state loss of the attenuator at least 31 dB.
     - ``carrier.leakage_db`` (row leakage) at every corner, and the attenuator block bench.
   * - Code 0 has no skew and never starts in a noiseless simulation, so a measurement that requires a 90% crossing voids the run.
     - moderate
     - A code with no such moment is recorded as not started and left out of the best. The calibrated code's steady state is the reference for every code.
     - ``illsrr.calibrate`` prints the code as not started, and ``tests/test_measure.py`` has an envelope that never starts.
   * - The first calibrated pulse followed a code-7 pulse, whose 1% residue could pull the phase by 5.7 degrees.
     - moderate
     - In group 7 the code takes the best code before the last pulse, and DONE rises at that pulse's falling edge.
     - ``rtl/cal_fsm.sv``, and ``full.phase_spread_deg`` (row phase) at every corner.
   * - A full run at 0.1 ps is about 1.1 million points, over signoff's 30 minute default.
     - serious
     - ngspice fixes the largest step for a whole transient, and a permanent breakpoint cuts the next step to a tenth. The full deck limits the step to 0.09 ps over the 16 pulses alone with a gated triangle source, whose temporary breakpoints bring no cut, and prints the largest step there. Its minutes are set above the measured run time.
     - ``full.phase_max_step_ps`` (row phase_step), and the CPU time of each bench in the README.
   * - The window outlasted the oscillator at slow_cold, and no pulse at 50% duty is 1.2 ns wide at half maximum.
     - moderate
     - The window is gated by clk_int. The stretch row width_long stays printed as unmet. A long-pulse mode is the route to it.
     - ``width.fwhm_long_ns`` (stretch row width_long), printed.

Change to the detector, comparator and logic clock
--------------------------------------------------

The first detector did not follow the envelope (see the design failures), so the detector, the comparator and the timing of the logic clock were changed. The change, with its block-bench figures, was reviewed in the same way, independently of its design, from the specification, the plan and the change alone, by reading and hand calculation. The detector is now a pair of npn13G2 transconductors whose bases are tapped from the tank through 6 fF, read on a 2 kohm load to VDD. Exactly one of two matched track-and-holds tracks in each pulse. The comparator has NMOS inputs, and the logic reads it on a delayed falling edge. The table gives what that review found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Exchanging the comparator inputs shares charge between a hold and the input node it is switched to. With 20 to 25 fF of input against a 24 fF hold, best moves 30 to 50% of the way to the current live value at each swap, so with a 12 mV offset a code needs up to four times the dead band to win and the search can stall at code 1.
     - serious
     - The holds were raised to 54 fF, which reduces the share to about a fifth. The swap changes only on the logic's falling edge, while the latch is in reset. A buffer between the holds and the comparator was not added. The remaining share is not budgeted.
     - ``calibrate.startup_ratio`` at every corner and the four mismatch samples. The ``comparator_hold`` and ``env_detector`` block benches toggle swap as the logic does and print how far best moves over a hold of 30 pulses.
   * - With the strobe falling at the clock's fall, it was high for about 0.3 ns at slow_cold, while the latch needs about 0.6 ns to resolve 3 to 5 mV. A late decision is stale, which reads as a loss, so the search stalls at the first small gap.
     - serious
     - The strobe now stays high until the logic clock falls, and the logic clock's falling edge is delayed by about 0.45 ns at typical and 0.69 ns at slow_cold. The latch keeps firing until the logic has read it.
     - ``calibrate.startup_ratio`` at slow_cold, and the clock tree block bench, which prints the strobe and logic clock edges.
   * - The 1.8 um2 input pair gives about 4.1 mV sigma of offset, 12.3 mV at three sigma, while the detector gives about 20 mV for a 10% later start-up at slow_cold. The strobe samples the envelope late in its rise.
     - moderate
     - Not changed. The strobe was placed where the detector bench measured the largest split, because the held level lags the envelope by about 100 ps. A larger pair would add input capacitance and so more of the charge sharing above.
     - ``calibrate.startup_ratio`` on the four mismatch samples (row calibration_mismatch).
   * - The switches open 0.25 ns after the clock falls and close 0.15 ns after the next edge, so 1.1% of the amplitude remains at typical against the plan's 1%.
     - minor
     - Not changed. Every compared and every recorded pulse follows one at the same code, so the residue is the same for each.
     - ``full.phase_spread_deg`` (row phase).

Review of the first cut
-----------------------

The first cut, with the next step of work (its repairs, the range crossings, and the drawn and extracted oscillator and attenuator), was reviewed in the same way, by reading and hand calculation. The first four rows are repairs of the first cut. The next four are that review's findings on the drawn-core step: the netlist walk, the main job, faults in drawn cells and the oscillator as one leaf (its finding on the phase settling is the second row). The last row is a failure found once the core was extracted. Each is covered by the bench, test or run in its last column.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clean clone run as CI runs it ended SIGNOFF FAIL on a slower machine of the same kind, because the full bench had not finished after its 100 minutes at any corner. The full bench took 62 CPU minutes at typical on this machine (3746 s), and the calibration command 15 (894 s).
     - serious
     - The step over the 16 pulses is bounded by a Verilog-A $bound_step device instead of the triangle source, whose breakpoints cost 1.75 times as much a point and integrated the window by backward Euler. Its window opens when DONE rises and closes after the 16 pulses. The trapezoidal rule runs everywhere, at 2 ps through the calibration, 0.099 ps in the window and 1 ps in the long gate. The seven codes that are not the reference get one pulse each. The 0.1 ps limit is unchanged. The drawn cells are simulated with each group of equal parallel MOS fingers as one device with a multiplier, which gives the same figures as Magic's finger-by-finger netlist. The whole sign-off run took 145 CPU minutes, 48% of the estimate for the deck before these changes.
     - ``full.phase_max_step_ps`` (row phase_step), the CPU of each bench and of the whole run in the README, and the comparison runs in the design failures under 'Step limiter that damped the carrier and doubled the cost of a point'.
   * - The carrier phase moved by 3.2, 1.9 and 0.9 deg over the first pulses after DONE at typical, which was most of the phase figure. The skew delay's late bias node settled with a time constant near 3 ns, from its 150 fF capacitor and from the junctions of the bypass switches on its poly resistor string, so the first pulse after a code change had 0.3 ps of a 5.0 ps step. More settling pulses would have put DONE past 36 periods.
     - moderate
     - Each code bit now switches a 3.7 um leg into a diode fed from a fixed 300 uA poly reference, with the switches in the leg drains and no capacitor on the node. The node settles with a time constant of about 0.15 ns inside the clock-low interval. The first pulse after a code change is within 0.12 ps of its final skew at typical, 1.0 ps at slow_cold and 0.04 ps at fast_hot (skew delay block bench, schematic).
     - ``full.phase_max_change_deg``, the largest phase change between consecutive pulses after DONE, printed at every corner, and ``skew_delay`` block bench (``first_pulse_error_ps``) at every corner.
   * - The holds were said to lose 0.68 mV at each firing through gate current of the input pair, which would need some 70 nA on 54 fF. The envelope detector bench showed best moving 149 mV over 60 ns and live 36 mV above best at the same skew.
     - moderate
     - Traced and mostly mended. The 0.68 mV was one step of 11 mV at the first firing, the latch's tail node leaving its operating point, averaged over 20 firings. Of the 149 mV, half was the read instant and the rest was each swap change pulling best toward live through an input node that held live. The swap switches follow swap about 0.3 ns late and are 1 um wide, and the holds are 108 fF, so the share per swap fell from 21% to about 7%. The hold's memory of its previous sample came from the 2 kohm level load and the 2 um switch, and the latch fired while the tracking switch was still half on at slow_cold. The level load is now 500 ohm at 80 uA, the hold switches 8 um, and the latch fires after they have opened. Live less best at the same skew is -1.6, 9.3 and -1.6 mV at typical, slow_cold and fast_hot, inside the 12 mV offset at three sigma. Best still moves 24.8, 17.4 and 34.2 mV over a hold of 30 pulses, which is listed as an open design issue. Extracted, the calibration keeps the best code at all three corners.
     - ``comparator_hold`` and ``env_detector`` block benches at every corner, and ``calibrate.startup_ratio`` (rows calibration and calibration_mismatch).
   * - The latch needs about 0.8 ns to resolve a small input at slow_cold, against about 0.9 ns before the logic reads it.
     - moderate
     - Shown. With the strobe and the logic clock from the clock tree and the decision read through the logic's buffer, a 12 mV input (the offset at three sigma, the smallest that the dead band lets through) resolved with 209 ps to spare at slow_cold, 574 ps at typical and 684 ps at fast_hot. The hold repair fires the latch later, which leaves 104, 488 and 617 ps. A wrong decision counts as no margin.
     - ``comparator`` block bench (``margin_mv12_ps``) at every corner.
   * - The carrier post's netlist walk skipped an instance whose cell it had no text for, so with the oscillator extracted or included by path, hbt_vce could pass on the detector's three HBTs alone.
     - serious
     - The walk fails on a cell that is neither a subcircuit it read nor a kit device, and the carrier post checks that the HBTs it walked are exactly the npn13G2 devices that ngspice simulated, read from the devices' inner nodes in the raw file. It prints their count (29 with the drawn oscillator).
     - ``tests/test_netlist.py`` (an unread wrapper cell fails), ``tests/test_post.py`` (an HBT missing on either side fails), and ``carrier.hbt_count`` at every corner.
   * - The README's main job could not run in 20 minutes, because the 16-pulse window alone costs more.
     - serious
     - ``make main`` runs the calibration command at typical, which co-simulates the calibration with a few pulses after DONE and runs each code alone, and plots it. The 16-pulse window is left to sign-off.
     - The CPU of every bench and the wall time of ``.ci/run`` in the README.
   * - A circuit fault in a drawn cell's schematic cannot move its row, because every bench simulates the extracted layout.
     - moderate
     - The planted circuit fault is in the tank inductor, which stays schematic: each winding half takes the tank's differential inductance, and the carrier falls to 17 to 19 GHz.
     - The fault entry in ``signoff/illsrr.toml``, caught by the frequency row in ``signoff run``.
   * - Splitting the oscillator into two drawn leaves would put the tail mirror's reference and output in different cells and leave the base resistors and the buffer's input capacitors undrawn.
     - moderate
     - The whole oscillator is one leaf drawn by ``layout/oscillator.py``, with the tail mirror and both references interdigitated in one row between dummies.
     - ``signoff/oscillator.toml`` (LVS and the frequency row), and the illsrr benches, which simulate it extracted.
   * - Once extracted, the output at slow_cold fell to 154 mV on the third pulse and 78 mV on the first, against the 150 mV row. The buffer bases carry about 60 fF of HBT input and 11 fF of wiring against 31 fF coupling capacitors, and before the first pulse the core emitters had charged to 0.87 V with the switches open.
     - serious
     - The coupling capacitors were enlarged to about 62 fF and the buffer loads raised from 80 to 115 ohm, and a 0.1 uA copy of the IBIAS mirror holds each core emitter near its in-train level while the switches are open. The three pulses give 208, 202 and 189 mV at slow_cold, extracted.
     - ``carrier.output_mvpp`` (row output) at every corner.
   * - The capacitance-only extraction hid a tank that could not oscillate. The collectors hung on a 0.24 um Metal1 bus with the coupling capacitors at its far end behind one or two cuts a level (about 44 ohm against 66 ohm of reactance) and the tank capacitor behind 5 to 7 ohm. With resistance extracted, the oscillator bench at typical gave a 31 mV disturbance that died away, and Q with the core off fell from 12.4 to 3.1.
     - serious
     - Every drawn cell is extracted with resistance in every configuration. The oscillator was redrawn with every RF branch on top metal or stacked wide metal and a cut array at every change of layer. The planted layout fault narrows the tank leads to one thin line with single cuts.
     - ``oscillator.frequency_ghz`` (row frequency) on the resistance extraction at every corner, and the fault ``tests/faults/narrow_tank_lead.patch``, caught by that row.
   * - The first wiring rule covered only the tank side of each branch: the buffer bases kept about 34 ohm behind their input capacitors and the core bases about 35 ohm behind the coupling capacitors.
     - serious
     - Both sides of every RF branch (ta, tb, b1, b2, bb1, bb2, e1, e2 and the tail) are drawn low-resistance. Budget: Q with the core off and the loop gain at the start-up's pair current each at least 95% of the capacitance-only extraction's.
     - ``make compare``: the model bench's ``tank_q`` and ``loop_gain`` for both extractions at every corner, in the README.
   * - Averaged over the period, the buffer's collector bus carried 0.47 mA through one Via1 and Via2 and 0.94 mA through one Via3, and 1.9 mA of tail on 0.6 um Metal2, over the kit's limits at 105 C. The supply reached each buffer load through 22.5 ohm (42 mV), and the mirror's ground through single cuts lifted IBIAS in each pulse.
     - serious
     - Widths and cut arrays sized from the currents, with the current and the limit beside each DC wire in the layout script. At most 10 mV from the supply pin to each load. The reference and its mirrors on one ground point, apart from the buffer's current.
     - The README's table of DC paths, with currents from ``python -m illsrr.supply fast_hot`` on the extracted cell, which also prints the drop to each load.
   * - DRC passed only because the latch-up rule counted the HBT cells' uncontacted rings as ties.
     - moderate
     - Contacted ties within 20 um of every NMOS and HBT group, and a contacted ring round the core pair and the switches.
     - ``layout/oscillator.py`` and its picture, and DRC.
   * - No fill exclusion: chip fill would land beside ta, tb, clka and clkb unextracted, against about 6% of capacitance margin on frequency at slow_cold.
     - moderate
     - NoMetFiller over the core, the tank capacitor and its leads, the lines to the input capacitors and the buffer rows, and Activ.nofill and GatPoly.nofill over the capacitors and leads where no device lies (over a device Magic reads them as an obstruction that hides it).
     - ``layout/oscillator.py`` and its picture.
   * - The buffer's current diode sat 60 to 85 um from its 50 source fingers, with no end dummies.
     - moderate
     - The diode between two rows of 25 fingers with a dummy at each end. The PMOS mirror that feeds it has its diode fingers in the middle too.
     - LVS, and ``carrier.output_mvpp`` (row output).
   * - Resistance extraction disables the finger merge, since each finger's contacts get their own subnodes, and the benches return to every finger its own device, more than CI's 120 minutes on 2 cores.
     - serious
     - The merge now writes each group of equal fingers on the same nets as one device and reduces its strap exactly, assuming equal finger currents. On the carrier bench at typical the merged netlist moves the output by 3 uV in 235 mV.
     - ``tests/test_merge.py``, and the CPU of every bench and of the whole run in the README.
   * - At 1.08 V and 105 C a settled train gave 116 and 70 mV at typical and slow MOS and started late or never.
     - serious
     - Tail mirror of 20 fingers, 0.68 pF tail capacitor, strobe moved earlier.
     - Rows startup_hot_low_supply and output_hot_low_supply.
