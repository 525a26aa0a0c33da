# illsrr 24 GHz pulse source

illsrr turns each rising edge of a 500 MHz clock into a short burst of 24 GHz carrier whose phase is pinned to that edge. It is built in IHP SG13G2 for the UWB front end of a short-range radar sensor and runs from 1.2 V over -40 to 105 C. You feed it a clock, a 50 uA reference current and a reset, and it drives a differential 100 ohm load.

A gated LC oscillator of npn13G2 HBTs is switched on at each clock edge. Its two emitter switches close a few picoseconds apart, so for that skew the whole tail current flows through one half of the tank. The current impulse leaves the tank with a large initial voltage of fixed phase, and the carrier reaches full amplitude within about 0.35 ns instead of growing from noise at a random phase. An HBT buffer drives a pi-network NMOS attenuator, which a NAND glitch generator opens for a set window, so the load sees a shaped pulse. While the clock is low the oscillator, its buffer and the window are off, so no carrier leaks and no tail current flows between pulses.

The skew that starts the tank fastest moves with process, supply and temperature. After reset a state machine tries each of the eight skew codes, compares the tank envelope of each against the best so far at a fixed instant after the edge, and keeps the fastest code.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| CLK | input | 500 MHz CMOS clock. Each rising edge starts a pulse, and the pulse ends before the falling edge. |
| IBIAS | input | 50 uA into the pin, the reference of every current in the IP |
| RST_N | input | Low resets the logic. Calibration starts when it rises. |
| CAL_EN | input | High calibrates after reset. Low takes the code from CODE_IN. |
| CODE_IN[2:0] | input | Skew code used while CAL_EN is low |
| WIDTH[1:0] | input | Gate window, 0 the shortest |
| GATE_EN | input | Low holds the attenuator off |
| OUTP, OUTN | output | Differential pulse into 100 ohm |
| CODE[2:0] | output | Skew code in use |
| DONE | output | Calibration finished, or bypass taken |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.2 V nominal, 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| IBIAS | 50 uA, 45 to 55 uA over the corners below |
| CLK | 500 MHz, 50% duty, driven through 50 ohm with 40 ps edges in every bench |
| Load | 100 ohm differential between OUTP and OUTN |

The figures below are judged at three corners:

| Corner | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |
|---|---|---|---|---|---|
| typical | tt | typ | 1.20 V | 27 C | 50 uA |
| slow_cold | ss | wcs | 1.08 V | -40 C | 45 uA |
| fast_hot | ff | bcs | 1.32 V | 105 C | 55 uA |

## One clock period

| Event after the CLK edge | Typical | Source |
|---|---|---|
| First emitter switch closes (clka at half supply) | 150 ps | skew delay block bench, schematic |
| Second emitter switch closes, code 4 | 175 ps | model bench, extracted with wiring resistance, CI abd95cb |
| Second emitter down to the first, both halves conducting | 221 ps | model bench, extracted with wiring resistance, CI abd95cb |
| Window opens (trig rises) | 214 ps | clock tree block bench, schematic |
| Tank at 90% of its steady state, calibrated code | 0.424 ns | calibration bench, extracted with wiring resistance, CI 8387177 |
| Output above half its maximum, WIDTH 0 | 0.371 to 0.627 ns | carrier bench, extracted with wiring resistance, CI 8387177 |
| Comparator samples the held envelopes (strobe rises) | 0.523 ns | clock tree block bench, schematic |
| CLK falls, oscillator and buffer off | 1.0 ns | |
| Logic clock falls, code and control bits step | 1.465 ns | clock tree block bench, schematic |

The block bench figures are from `make block` at commit 2241bee. The skew is 4.3 ps at code 1, 20.6 ps at code 4 and 39.3 ps at code 7 at typical (skew delay block bench, schematic).

## Calibration

After RST_N rises and two flip-flops have synchronised it, each code c from 0 to 7 gets four pulses:

| Pulse of the group | What happens |
|---|---|
| 0 | Settling pulse at the new code |
| 1 | The live sample is compared with the best one |
| 2 | The same comparison with the comparator's inputs exchanged (swap high) |
| 3 | If c is 0, or c won both comparisons, the best hold samples this pulse (track high) and c becomes the best code |

A code wins only when it wins both ways, so the comparator's offset becomes a dead band and cannot walk the choice along the codes. In group 7 the winner is known after pulse 2, so the code takes the best code before pulse 3 and DONE rises at that pulse's falling edge. Every pulse after DONE therefore follows one at the same code. Calibration takes 32 pulses, and DONE rises 34.1, 34.2 and 35.0 clock periods after RST_N at typical, slow_cold and fast_hot (limit 36 periods; full bench, extracted RC, CI 8387177).

A calibration, once started, runs to its end whatever CAL_EN does. With CAL_EN low after reset, the code follows CODE_IN and DONE is high. Outside a calibration, a rise of CAL_EN holds the code until the next reset starts a calibration. Keep CLK running through the calibration, because the logic steps on the falling edge of a clock derived from CLK.

![Calibration and the first calibrated pulse](calibration.png)

The calibration trace is from the calibration bench at typical in CI 8387177 (oscillator and attenuator extracted with their wiring resistance), drawn by `illsrr.plot` (`make main` draws it from a run of its own). The start-up of each code alone, with the code that the calibration keeps circled, is from the calibration bench at each corner (the calibrate bench of CI 8387177, drawn as by `make plots`):

![Start-up of every skew code](startup_codes.png)

The envelope detector taps each tank node through 10 fF into the base of an npn13G2. The two collectors share a 500 ohm load, and their current grows as I0 of the tap amplitude over VT, so a faster start-up gives a lower level at the sampling instant. Two matched track-and-holds keep the live sample of every pulse and the best sample so far, and a StrongARM latch with an input swap and a set-reset latch compares them.

## Results

Every transistor figure below comes from one sign-off run, `.ci/run` on a clean clone at commit 8387177, and is marked extracted RC: the oscillator and the attenuator are simulated as drawn and extracted with their wiring resistance and capacitance (with their parallel MOS fingers merged into devices with a multiplier), and every other block on its schematic. signoff labels such rows "met on the schematic", because some blocks stay schematic. That run was stopped once its benches had ended, before its planted faults ran. Its model bench could not measure slow_cold, so the model rows come from the whole run at abd95cb, which mended the model bench alone, repeated all 199 figures of the run at 8387177 to the last printed digit, and ended green: SIGNOFF OPEN for illsrr with setup_slack alone open, SIGNOFF PASS for the oscillator and the attenuator. The logic and flow figures come from the run at 8387177. Mismatch rows use four fixed-seed samples at typical.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Source, run |
|---|---|---|---|---|---|---|
| function_typical, function | calibrated pulses with 150 mV and an in-band carrier | at least 16 | 16 | 16 | 16 | extracted RC, CI 8387177 |
| startup | worst of the 16 pulses after DONE, at the tank | at most 0.8 ns | 0.522 ns | 0.697 ns | 0.546 ns | extracted RC, CI 8387177 |
| startup_mismatch | start-up at the calibrated code, 4 samples | at most 0.8 ns | 0.422 to 0.454 ns | | | extracted RC, CI 8387177 |
| calibration | calibrated over best start-up | at most 1.10 | 1.000 (code 4) | 1.000 (code 3) | 1.003 (code 7, best 6) | extracted RC, CI 8387177 |
| calibration_mismatch | the same, 4 samples | at most 1.10 | 1.000 to 1.061 | | | extracted RC, CI 8387177 |
| phase | carrier phase spread over 16 pulses | at most 10 deg | 0.10 deg | 0.03 deg | 1.39 deg | extracted RC, CI 8387177 |
| phase_step | largest time step over the 16 pulses | at most 0.1 ps | 0.099 ps | 0.099 ps | 0.099 ps | extracted RC, CI 8387177 |
| frequency | carrier | 22.5 to 26.5 GHz | 24.05 GHz | 23.27 GHz | 24.94 GHz | extracted RC, CI 8387177 |
| output | pulse peak-to-peak into 100 ohm | at least 150 mV | 247 mV | 172 mV | 279 mV | extracted RC, CI 8387177 |
| leakage | tank forced on, attenuator off, below the pulse | at least 25 dB | 37.0 dB | 35.7 dB | 35.0 dB | extracted RC, CI 8387177 |
| hbt_vce | largest collector-emitter voltage of the 29 HBTs | at most 1.5 V | 1.14 V | 1.02 V | 1.26 V | extracted RC, CI 8387177 |
| power | average at 500 MHz | at most 16 mW | 7.00 mW | | | extracted RC, CI 8387177 |
| model_agreement | model start-up against the transistors, code 4 | at most 15% | 7.4% | 2.7% | 12.0% | model and extracted RC, CI abd95cb |
| bandwidth (stretch) | -10 dB band of the shortest pulse | at least 1.5 GHz | 5.31 GHz | 4.54 GHz | 5.82 GHz | model, CI abd95cb |
| width_short (stretch) | shortest pulse at half maximum | at most 0.6 ns | 0.258 ns | 0.281 ns | 0.246 ns | extracted RC, CI 8387177 |
| width_long (stretch) | longest pulse at half maximum | at least 1.2 ns | 0.448 ns, unmet | 0.394 ns, unmet | 0.486 ns, unmet | extracted RC, CI 8387177 |
| logic_bench | failures of the logic's own bench | 0 | 0 | | | RTL, CI 8387177 |
| logic_reset | unknown logic outputs after reset | 0 | 0 | | | RTL, CI 8387177 |
| setup_slack | worst setup slack of the routed logic, slow and fast library | at least 0 ns | -0.631 ns, unmet | | | routed logic, CI 8387177 |
| hold_slack | worst hold slack, the same | at least 0 ns | 0.121 ns | | | routed logic, CI 8387177 |
| routing | violations after detailed routing | 0 | 0 | | | routed logic, CI 8387177 |

DONE rises 34.1, 34.2 and 35.0 periods after RST_N at typical, slow_cold and fast_hot (limit 36). The planted faults are caught in the CI run at abd95cb: the tank inductance slip by the frequency row (17.2, 16.6 and 17.8 GHz at typical, slow_cold and fast_hot), the late starved inverter fed from the early bias by the output row (77, 25 and 69 mV), the logic that keeps a code which wins either comparison by the logic bench (108 failures), the unconnected attenuator finger by LVS, and the oscillator's tank leads narrowed to a thin Metal2 line by the oscillator bench, which finds no settled carrier. The first run on the resistance extraction, at bcb3f16, failed the function row at slow_cold (144.5 mV at code 7 in the pulse train), which the buffer change at 8387177 mended (design failures).

![Tank and output over one pulse](carrier_pulse.png)

The envelopes above are of the carrier bench's third short pulse at code 4 and WIDTH 0, from the carrier bench of CI 8387177 with the oscillator and attenuator extracted with their wiring resistance. The output is above half its maximum from 0.371 to 0.627 ns after the edge at typical, 0.559 to 0.839 ns at slow_cold and 0.286 to 0.534 ns at fast_hot. WIDTH sets the window:

| WIDTH | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 0.258 ns | 0.281 ns | 0.246 ns |
| 1 | 0.323 ns | 0.320 ns | 0.328 ns |
| 2 | 0.387 ns | 0.351 ns | 0.409 ns |
| 3 | 0.448 ns | 0.394 ns | 0.486 ns |

![Pulse width against WIDTH](pulse_width.png)

The widths are at half maximum of the output, from the width sweep at 76f8ea0, whose circuit is that of 8387177 (extracted with wiring resistance), which runs the width bench's circuit at each setting outside the sign-off run.

Each code alone at typical starts up in 0.731, 0.511, 0.453, 0.429, 0.424, 0.432, 0.450 and 0.465 ns for codes 0 to 7 (calibration bench, extracted RC, CI 8387177). The phase spread over the 16 pulses is 0.10 deg at typical and 1.39 deg at fast_hot, where the largest change between consecutive pulses is also 1.39 deg (full bench, extracted RC, CI 8387177); which pulse makes it has not been read from the waveform.

## Start-up model

`illsrr/model.py` integrates the van der Pol equation of the quadrature pulse generator paper (El-Gabaly and Saavedra, IEEE Transactions on Circuits and Systems I, 2011, Section II-A):

    v'' + eps w0 ((v / v0)^2 - 1) v' + w0^2 v = 0,    eps w0 = w0 (A - 1) / Q

where Q is the loaded tank's quality factor, A = gm R_P the loop gain and 2 v0 the limit amplitude. The carrier starts from the injected amplitude v(0) at the moment the second emitter has come down to the first, so that both halves of the pair conduct, and its start-up is measured on the integrated carrier exactly as on the transistors' tank: the time from the CLK edge after which the envelope stays above 90% of the long-gate steady state.

The model bench (`signoff sim signoff/illsrr.toml model`, command `illsrr.model_bench`) takes every parameter from block runs at the same corner, through the corner's models and the extracted cells:

| Parameter | Block run | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Tank Q | AC admittance across the tank with the core off (`benches/model/tank.sp`) | 11.30 | 10.86 | 11.73 |
| Loop gain A | AC admittance with the core on, at the pair current of the start-up | 2.60 | 2.36 | 2.62 |
| Tank resonance with the core on | the same | 23.90 GHz | 23.21 GHz | 24.71 GHz |
| Pair current during the start-up | injection run (`benches/model/inject.sp`), mean from the end of the injection to 90% | 1.17 mA | 0.90 mA | 1.33 mA |
| Second switch closes after the edge | injection run | 175 ps | 268 ps | 127 ps |
| End of the injection after the edge | injection run | 221 ps | 321 ps | 172 ps |
| Injected voltage v(0), differential | injection run, phase-plane envelope at the end of the injection | 60.9 mV | 27.3 mV | 57.6 mV |
| Limit amplitude 2 v0 | injection run, largest envelope of a 3 ns gate | 455 mV | 341 mV | 565 mV |
| Long-gate steady state | injection run, last nanosecond of the gate | 323 mV | 246 mV | 412 mV |
| Tank noise, integrated | .noise with the core on, 4 to 64 GHz | 328 uV | 303 uV | 368 uV |

The model compares code 4 at every corner. It is the middle of the range and the calibrated code at typical, and since the model reads the injected voltage at the code that it compares, one code serves every corner. The transistors' start-up at code 4 comes from the model bench's own run of the whole pulse source (one pulse at the shortest window, then a long gate).

| Figure (model bench, extracted RC, CI abd95cb) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Model start-up | 0.392 ns | 0.581 ns | 0.371 ns |
| Transistors' start-up, code 4 | 0.424 ns | 0.597 ns | 0.422 ns |
| startup_error_pct (limit 15%) | 7.4% | 2.7% | 12.0% |
| Phase spread from tank noise, rms, estimate v_n / v(0) | 0.31 deg | 0.64 deg | 0.37 deg |
| Phase from CLK jitter, rms, per ps rms | 8.6 deg | 8.4 deg | 8.9 deg |
| bandwidth_ghz at the shortest window | 5.31 GHz | 4.54 GHz | 5.82 GHz |

![Model against transistors](model_envelope.png)

The tank's noise is an estimate from .noise at the running operating point: ngspice has no periodic noise analysis and its devices are silent in transient. The poly resistors and the PSP MOS devices of the kit were checked to make thermal noise in .noise. Noise that the growing tank integrates adds a quadrature part of v_n rms to the injected phasor, so the phase spread from tank noise scales as v_n / v(0). A larger injected voltage is what keeps the carrier's phase on the edge. Clock jitter moves the whole pulse with the edge, so its phase is the carrier's 360 f0 times the jitter. The jitter of your clock source is not part of the IP, and the added jitter of the clock tree and skew delay is not estimated, because a DC .noise of an inverter chain at one bias point does not describe an edge.

The spectrum is that of the model's carrier shaped by the window that the transistors measured: the transmission from the tank to the load over one pulse at WIDTH 0. Its -10 dB band runs from 21.23 to 26.54 GHz at typical (CI abd95cb).

![Model spectrum](model_spectrum.png)

`make model-runs` runs the model bench at the three corners and `make model-records` writes the long records that CI does not run: 4096 pulses of the van der Pol equation with a white noise current that gives the running tank its integrated noise voltage, and the spectrum of a train of 512 such pulses. Results from the model bench's runs in CI abd95cb (`python -m illsrr.model_records --runs FOLDER`, which also drew the two plots above), with the oscillator and attenuator extracted with their wiring resistance:

| Corner | Noise phase, rms, estimate | Noise phase, rms, 4096 pulses | Spread over 16 pulses, mean | Spread over 16 pulses, largest of 256 groups | Phase from 0.1, 0.3 and 1 ps rms of CLK jitter |
|---|---|---|---|---|---|
| typical | 0.309 deg | 0.323 deg | 1.15 deg | 1.84 deg | 0.86, 2.58 and 8.60 deg rms |
| slow_cold | 0.636 deg | 0.643 deg | 2.29 deg | 3.75 deg | 0.84, 2.51 and 8.36 deg rms |
| fast_hot | 0.366 deg | 0.379 deg | 1.36 deg | 2.17 deg | 0.89, 2.67 and 8.90 deg rms |

The phase row holds 10 deg over 16 pulses without noise. Tank noise adds about 1 to 4 deg to that spread: the injected voltage is about half of that in the capacitance-only run at 7dd4833 (0.69 to 2.14 deg there), so the noise phase has about doubled. The wiring resistance accounts for 14 to 16% of that fall (`make compare` at 03d63bc); the rest came with the changes to the drawn core between the two runs, which were not separated. A clock with 0.3 ps rms of jitter would add about 9 deg peak-to-peak over 16 pulses, so the clock source sets the phase coherence that you get.

## Mismatch and range crossings

The calibration's mismatch runs beyond the sign-off run, twelve samples at typical and four at slow_cold (commit 4784301, whose circuit is that of 7dd4833, with the drawn cells extracted as capacitance only), all passed. The worst was typical sample 7, which kept code 2 against the best code 4, a ratio of 1.084. The twelve at typical have not been run again on the resistance extraction; the first four of them are the samples of the sign-off run (Results). The four samples at slow_cold were run again at 6f32bcc, whose circuit is that of 8387177, with the drawn cells extracted with their wiring resistance, through `signoff sim` outside CI: all pass, the nominal run and samples 1 and 3 keep the best code, sample 2 keeps code 7 against the best 4 and sample 4 code 2 against the best 3, each a ratio of 1.023, and the longest start-up at the calibrated code is 0.602 ns. Each block's shortest bench and the carrier bench ran once, on the capacitance-only extraction, at four range crossings (slow and cold, fast and hot at low supply, slow MOS against fast passives, fast MOS against slow passives), and every block works and meets its rows at each. The crossings document (`doc/crossings.md`) lists every figure with the commit that ran it.

## Design

The circuit has three kinds of loop.

- The oscillator is a loop by design: the cross-coupled pair's loop gain is 2.36 to 2.62 at the pair current of the start-up (model bench, extracted RC, CI abd95cb), so it starts at every corner, and every bench that runs a pulse shows it starting (the startup row, each code alone in the calibration bench, the model bench). Its amplitude settles in every long gate, over which the carrier and steady-state figures are measured.
- The comparator's StrongARM latch and its set-reset latch, and the logic's registers, are regenerative by design. The StrongARM is reset between firings, and the comparator block bench shows it resolving a 12 mV input 104 ps before the logic clock falls at slow_cold (slow_cold range crossing run at 4784301, drawn cells extracted). The set-reset latch has no defined state before its first firing, and none is needed: the logic reads no decision of the first group, in which code 0 always wins, and every later decision follows at least four firings. The logic's reset test shows every logic output known after RST_N.
- The bias diodes (the IBIAS diode, the stacked HBT and NMOS diodes of the core and buffer bases, the buffer's PMOS and NMOS diodes, the skew delay's two references and the detector's replica) are each one device in shunt feedback, which is stable. Each is fed from IBIAS or by a resistor from VDD, so none has a zero-current operating point and none needs a start-up circuit. Bleed resistors keep the stacked diodes conducting at slow_cold, where the stack does not fit under 1.08 V. No block is self-biased and there is no feedback amplifier.

The envelope detector is a pair of npn13G2 transconductors tapped from the tank, not a diode peak rectifier. A diode rectifier behind a 14 fF tap moved its node by only 2 to 5 mV between a nominal and a 10% later start-up, because the tap cannot move a larger node within the ten carrier cycles of a start-up, and a DC-coupled diode lagged the envelope by about 100 mV on the steep part of the rise. The transconductors' collector current grows as I0 of the tap amplitude over VT, so the two start-ups are 35.1, 26.5 and 43.9 mV apart at typical, slow_cold and fast_hot (envelope detector block bench on the schematic at typical and fast_hot, and the slow_cold range crossing run at 4784301 with the drawn cells extracted).

Between pulses the tail mirror sits in triode with its drain at VSS. When the switches close, its drain lifts the gate node IBIAS by about 60 mV through the channel capacitance, and the gate recovers through the 50 uA diode over a few nanoseconds. The pair therefore draws about 1.17 mA while the tank grows at typical, against 0.67 mA with the clock held high, and the long gate's amplitude falls from 455 mV to 323 mV as the bias recovers (model bench's injection run, extracted RC, CI abd95cb). Every row is measured with this behaviour, and the model takes its loop gain at the current that the pair draws.

## Layout

The oscillator (156 um by 153 um) and the attenuator (23.4 um by 15.3 um) are drawn by one KLayout script each from the kit's PCells, pass the kit's DRC deck and match their schematics in LVS. Every bench simulates them as signoff extracts them, with their wiring resistance and capacitance. Every RF branch of the oscillator runs on top metal or stacked wide metal with a cut array at every change of layer, and the core pair is point-symmetric, so that no line crosses another. The tank inductor stays outside the oscillator: ta, tb and the supply pin for its centre tap leave on TopMetal2 at the top edge. With its wiring resistance the tank's Q with the core off is 97% of the capacitance-only figure at every corner, and the loop gain 95.4%, 95.5% and 94.8% at typical, slow_cold and fast_hot (`make compare` at 03d63bc). The supply pin to each buffer load drops at most 9.0 mV at fast_hot (`python -m illsrr.supply fast_hot` at 6b0c85d, extracted with wiring resistance; 9.2 mV in an earlier run during the redraw), and every DC wire stays within the kit's current density at 105 C (README, Layout).

![Oscillator](oscillator_layout.png)

![Attenuator](attenuator_layout.png)

## Sign-off run

The first whole `.ci/run` on the resistance extraction, on a clean clone at bcb3f16 with an empty home folder, used 210.5 CPU minutes of user time and took 49.3 minutes on 8 cores with other jobs sharing the machine, 1.5 times the 137 CPU minutes of the last run on the capacitance-only extraction. It failed the function row at slow_cold, which 8387177 mended. The run at 8387177 was stopped once its benches had ended; its full bench took 3266 to 3297 s of ngspice analysis time a corner under contention (110 minutes allowed), the calibration's co-simulated run 488 to 592 s, the oscillator configuration's bench about 350 s and the attenuator's about 140 s a corner. The whole run at abd95cb, on a clean clone with an empty home folder, used 218.5 CPU minutes of user time and took 50.2 minutes with other runs sharing the machine for part of it; its full bench took 2714 to 2735 s a corner, and it ended green. On a machine with 2 cores the run needs at least 109 minutes, close to CI's 120. Both runs ended SIGNOFF PASS for the oscillator and the attenuator, and in the run at 8387177 every row of illsrr but setup_slack was met except the model rows at slow_cold, which the run at abd95cb measured.

## What is not met

- setup_slack: the calibration logic cannot keep up with the comparator at slow_cold once it has gate delays. Routed through the stock flow (128 cells, 1941 um2 of cells) and timed against the circuit's own interface timing, it misses setup by 0.631 ns at the slow library corner (flow bench, CI 8387177). The logic clock falls 0.690 ns after CLK at slow_cold, the comparator resolves a 12 mV input 104 ps before that edge, and the best hold starts to track 0.382 ns after it. The routed logic needs the decision 0.73 ns before the edge and changes track 0.71 ns after it. With those delays put into the co-simulation, the calibration at slow_cold ends on code 0 with a ratio of 1.90 (one run outside CI). Every co-simulated bench, and so every calibration row above, runs the logic without gate delays. The kit has no slow library at -40 C, but the routed paths simulated in the kit's cells at slow_cold (logic delay block bench) take as long as at the slow library's 125 C: 0.67 ns from the logic clock to track. The interface between the analog blocks and the logic has to be planned again with the logic's own delays in it, with a decision that settles earlier at slow_cold and a logic clock edge placed for the routed logic, and that has not been built.
- width_long (stretch, at least 1.2 ns) reads 0.39 to 0.49 ns. The window must close before the clock falls, so at 50% duty the longest pulse is bounded by the clock's high time. A long-pulse mode that holds the oscillator on until the window closes and then quenches the tank is the route to it.
- Each change of swap moves the best sample 6 to 8% of the way to live, so over 30 pulses best moves by 13.6 to 34.5 mV against a comparator offset of 12 mV at three sigma (comparator hold and envelope detector block benches, schematic, with slow_cold from the range crossing run at 4784301). Calibration keeps the best code at all three corners and within 1.084 under mismatch, but this is the weakest point of the detector and comparator.
- The detector's split for a 10% later start-up is 26.5 mV at slow_cold against the plan's 30 mV (range crossing run at 4784301, extracted), and its supply is an estimated 0.3 to 0.4 mW over its budget, worked out from its bias currents and not simulated.
- The comparator's margin to the logic clock at slow_cold is 104 ps for a 12 mV input and 18 ps for 5 mV (range crossing run at 4784301, extracted).
- With the oscillator's wiring resistance extracted, its loop gain at the start-up's pair current is 94.8% of the capacitance-only figure at fast_hot, 0.2 points short of the plan's 95% (95.4% and 95.5% at typical and slow_cold, `make compare` at 03d63bc). It still starts at every corner with a loop gain of 2.36 to 2.62.
- The output at slow_cold is the row with the least margin: 172 mV on the carrier bench against 150 mV, and lower in the full bench's train at the calibrated code (extracted RC, CI 8387177).
- The sign-off run's CPU rose by half with the wiring resistance extracted (Sign-off run): 210.5 and 218.5 CPU minutes in the two whole runs against the plan's 180, and the full bench 43 to 55 minutes of analysis a corner against its 30. On 2 cores the run needs at least 109 of CI's 120 minutes.
- Not run again on the resistance extraction: the range crossings and the calibration's twelve mismatch samples at typical beyond CI. Their figures above name the capacitance-only runs that made them.
- signoff joins each HBT terminal at one point of its net on the resistance extraction, so no bench sees the wiring between the HBTs of one bus, and a collector bus narrowed to one thin line shows in no bench (design failures).
