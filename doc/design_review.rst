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

The first cut, with the next step of work (the repairs below, the range crossings, and the drawn and extracted oscillator and attenuator), was reviewed in the same way, by reading and hand calculation. The first five rows are repairs of the first cut, each shown by the bench or run in its last column. The last five are the findings of that review on the drawn-core step.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clean clone run as CI runs it ended SIGNOFF FAIL on a slower machine of the same kind, because the full bench had not finished after its 100 minutes at any corner. The full bench took 62 CPU minutes at typical on this machine (3746 s), and the calibration command 15 (894 s).
     - serious
     - The step over the 16 pulses is bounded by a Verilog-A $bound_step device instead of the triangle source, whose breakpoints cost 1.75 times as much a point and integrated the window by backward Euler. Its window opens when DONE rises and closes after the 16 pulses. The trapezoidal rule runs everywhere, at 2 ps through the calibration, 0.099 ps in the window and 1 ps in the long gate. The seven codes that are not the reference get one pulse each. The 0.1 ps limit is unchanged.
     - ``full.phase_max_step_ps`` (row phase_step), the CPU of each bench and of the whole run in the README, and the comparison runs in the design failures under 'Step limiter that damped the carrier and doubled the cost of a point'.
