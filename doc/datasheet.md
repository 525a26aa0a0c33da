# illsrr 24 GHz pulse source

illsrr turns each rising edge of a 500 MHz clock into a short burst of 24 GHz carrier whose phase is pinned to that edge. It is built in IHP SG13G2 for the UWB front end of a short-range radar sensor and runs from 1.2 V over -40 to 105 C. You feed it a clock, a 50 uA reference current and a reset, and it drives a differential 100 ohm load.

A gated LC oscillator of npn13G2 HBTs is switched on at each clock edge. Its two emitter switches close a few picoseconds apart, so for that skew the whole tail current flows through one half of the tank. The current impulse leaves the tank with a large initial voltage of fixed phase, and the carrier reaches 90% of its steady state 0.25 to 0.42 ns after the edge at the calibrated code (worst of the pulses after DONE at the three corners, Results) instead of growing from noise at a random phase. An HBT buffer drives a pi-network NMOS attenuator, which a NAND glitch generator opens for a set window, so the load sees a shaped pulse. While the clock is low the oscillator, its buffer and the window are off, so no carrier leaks and no tail current flows between pulses.

The skew that starts the tank fastest moves with process, supply and temperature. After reset a state machine tries each of the eight skew codes, compares the tank envelope of each against the best so far at a fixed instant after the edge, and keeps the fastest code.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| CLK | input | 500 MHz CMOS clock. Each rising edge starts a pulse, and the pulse ends before the falling edge. |
| IBIAS | input | 50 uA into the pin from a current source, with no capacitor on the pin. It is the reference of every current in the IP. |
| RST_N | input | Low resets the logic. Calibration starts when it rises. |
| CAL_EN | input | High calibrates after reset. Low takes the code from CODE_IN. |
| CODE_IN[2:0] | input | Skew code used while CAL_EN is low. Use the code that calibration keeps at the chip's conditions (4, 3 and 6 at typical, slow_cold and fast_hot). Code 0 has no skew and injects no impulse, so it starts late and its phase is not pinned to the edge. |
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
| IBIAS | 50 uA, 45 to 55 uA over the corners below, from a high-impedance current source with nothing else on the pin |
| CLK | 500 MHz, 50% duty, driven through 50 ohm with 40 ps edges in every bench |
| Load | 100 ohm differential between OUTP and OUTN |

IBIAS must come from a high-impedance current source with no capacitor on the pin. At each pulse the core's tail mirror lifts the pin through its channel capacitance, and the rows depend on the pin following that lift (Design). With 2 pF from IBIAS to VSS and otherwise the same source, a 12-pulse train at code 4 at typical and code 3 at slow_cold gave 287.7 and 200.9 mV at its twelfth pulse, against 280.4 and 199.0 mV without it, but its envelope fell below 90% of the long-gate steady state before CLK fell, so no start-up was met (a copy of the carrier bench's circuit, outside CI, circuit of e0c3d0e).

The figures below are judged at three corners:

| Corner | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |
|---|---|---|---|---|---|
| typical | tt | typ | 1.20 V | 27 C | 50 uA |
| slow_cold | ss | wcs | 1.08 V | -40 C | 45 uA |
| fast_hot | ff | bcs | 1.32 V | 105 C | 55 uA |

The start-up and the output of the calibrated pulses are also judged at 1.08 V and 105 C at each MOS corner, with that corner's passives and IBIAS, where the core starts slowest. Each block and the carrier bench were run once at every crossing of 1.08 and 1.32 V with -40 and 105 C (Mismatch and range crossings).

## One clock period

| Event after the CLK edge | Typical | Source |
|---|---|---|
| First emitter switch closes (clka at half supply) | 150 ps | skew delay block bench, schematic |
| Second emitter switch closes, code 4 | 176 ps | model bench, extracted with wiring resistance |
| Second emitter down to the first, both halves conducting | 220 ps | model bench, extracted with wiring resistance |
| Window opens (trig rises) | 214 ps | clock tree block bench, schematic |
| Tank at 90% of its steady state, calibrated code | 0.287 ns | calibration bench, extracted with wiring resistance |
| Output above half its maximum, WIDTH 0 | 0.367 to 0.629 ns | carrier bench, extracted with wiring resistance |
| Comparator samples the held envelopes (strobe rises) | 0.393 ns | clock tree block bench, schematic |
| CLK falls, oscillator and buffer off | 1.0 ns | |
| Logic clock falls, code and control bits step | 1.465 ns | clock tree block bench, schematic |

The block bench figures are from `make block` on the present circuit, and the extracted figures from `signoff sim` runs on the circuit of e0c3d0e, outside CI. The skew is 4.3 ps at code 1, 20.6 ps at code 4 and 39.3 ps at code 7 at typical (skew delay block bench, schematic). The strobe rises 0.604 ns after the edge at slow_cold and 0.289 ns at fast_hot.

## Calibration

After RST_N rises and two flip-flops have synchronised it, each code c from 0 to 7 gets four pulses:

| Pulse of the group | What happens |
|---|---|
| 0 | Settling pulse at the new code |
| 1 | The live sample is compared with the best one |
| 2 | The same comparison with the comparator's inputs exchanged (swap high) |
| 3 | If c is 0, or c won both comparisons, the best hold samples this pulse (track high) and c becomes the best code |

A code wins only when it wins both ways, so the comparator's offset becomes a dead band and cannot walk the choice along the codes. In group 7 the winner is known after pulse 2, so the code takes the best code before pulse 3 and DONE rises at that pulse's falling edge. Every pulse after DONE therefore follows one at the same code. Calibration takes 32 pulses, and DONE rises 34.1, 34.2 and 35.0 clock periods after RST_N at typical, slow_cold and fast_hot (limit 36 periods; full bench, extracted RC, circuit of e0c3d0e).

A calibration, once started, runs to its end whatever CAL_EN does. With CAL_EN low after reset, the code follows CODE_IN and DONE is high. Outside a calibration, a rise of CAL_EN holds the code until the next reset starts a calibration. Keep CLK running through the calibration, because the logic steps on the falling edge of a clock derived from CLK.

Code 0 has no skew. In the calibration bench it starts in 0.52, 0.69 and 0.48 ns at typical, slow_cold and fast_hot, against 0.29, 0.42 and 0.25 ns at the calibrated code, and with no injected impulse its phase is set by noise (the model's noise phase at typical is 6.0 deg rms with both starved inverters on one bias, against 0.085 deg). In bypass, set CODE_IN to the code that calibration keeps at the chip's conditions: 4, 3 and 6 at typical, slow_cold and fast_hot, and 4, 4 and 5 at 1.08 V and 105 C with typical, slow and fast MOS.

![Calibration and the first calibrated pulse](calibration.png)

The calibration trace is from the calibration bench at typical in the runs of `make plot-runs` at 5fe83ab, whose circuit is that of e0c3d0e (oscillator and attenuator extracted with their wiring resistance), drawn by `illsrr.plot` (`make main` draws it from a run of its own). The start-up of each code alone, with the code that the calibration keeps circled, is from the calibration bench at each corner in the same runs, drawn by `make plots`:

![Start-up of every skew code](startup_codes.png)

The envelope detector taps each tank node through 10 fF into the base of an npn13G2. The two collectors share a 500 ohm load, and their current grows as I0 of the tap amplitude over VT, so a faster start-up gives a lower level at the sampling instant. Two matched track-and-holds keep the live sample of every pulse and the best sample so far, and a StrongARM latch with an input swap and a set-reset latch compares them.

## Results

Every transistor figure below comes from `signoff sim` runs of the sign-off benches outside CI on the circuit of commit e0c3d0e, and is marked extracted RC: the oscillator and the attenuator are simulated as drawn and extracted with their wiring resistance and capacitance (with their parallel MOS fingers merged into devices with a multiplier), and every other block on its schematic. signoff labels such rows "met on the schematic", because some blocks stay schematic. The oscillator and attenuator configurations' own rows are in the README (Layout). The logic bench figures are from the CI run at abd95cb (the logic has not changed since) and the flow figures from `make flow` at 5fe83ab. Mismatch rows use four fixed-seed samples at typical.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Source, run |
|---|---|---|---|---|---|---|
| function_typical, function | calibrated pulses with 150 mV and an in-band carrier | at least 16 | 16 | 16, logic without gate delays | 16 | extracted RC, full bench |
| startup | worst of the 16 pulses after DONE, at the tank | at most 0.8 ns | 0.279 ns | 0.418 ns, logic without gate delays | 0.246 ns | extracted RC, full bench |
| startup_mismatch | start-up at the calibrated code, 4 samples | at most 0.8 ns | 0.284 to 0.289 ns | | | extracted RC, calibrate bench |
| calibration | calibrated over best start-up | at most 1.10 | 1.000 (code 4) | 1.000 (code 3), logic without gate delays | 1.000 (code 6) | extracted RC, calibrate bench |
| calibration_mismatch | the same, 4 samples | at most 1.10 | 1.000 to 1.002 | | | extracted RC, calibrate bench |
| phase | carrier phase spread over 16 pulses | at most 10 deg | 0.50 deg | 0.15 deg, logic without gate delays | 0.17 deg | extracted RC, full bench |
| phase_step | largest time step over the 16 pulses | at most 0.1 ps | 0.099 ps | 0.099 ps | 0.099 ps | extracted RC, full bench |
| frequency | carrier | 22.5 to 26.5 GHz | 24.20 GHz | 23.40 GHz | 25.09 GHz | extracted RC, carrier bench |
| output | pulse peak-to-peak into 100 ohm, smallest of three short pulses after a pause | at least 150 mV | 329 mV | 230 mV | 374 mV | extracted RC, carrier bench |
| (output in a train) | least output of the 16 pulses after DONE, judged by the function row | at least 150 mV | 280 mV | 200 mV, logic without gate delays | 324 mV | extracted RC, full bench |
| leakage | tank forced on, attenuator off, below the pulse | at least 25 dB | 37.5 dB | 36.4 dB | 35.3 dB | extracted RC, carrier bench |
| hbt_vce | largest collector-emitter voltage of the 29 HBTs | at most 1.5 V | 1.25 V | 1.12 V | 1.39 V | extracted RC, carrier bench |
| power | average at 500 MHz | at most 16 mW | 7.86 mW | | | extracted RC, full bench |
| startup_hot_low_supply | worst start-up of the 16 pulses after DONE at 1.08 V and 105 C | at most 0.8 ns | 0.462 ns | 0.501 ns | 0.455 ns | extracted RC, full bench |
| output_hot_low_supply | least output of those 16 pulses | at least 150 mV | 214.5 mV | 175.2 mV | 249.4 mV | extracted RC, full bench |
| model_agreement | model start-up against the transistors, code 4 | at most 15% | 5.7% | 5.2% | 9.0% | model and extracted RC, model bench |
| bandwidth (stretch) | -10 dB band of the shortest pulse | at least 1.5 GHz | 4.96 GHz | 4.26 GHz | 5.09 GHz | model, model bench |
| width_short (stretch) | shortest pulse at half maximum | at most 0.6 ns | 0.263 ns | 0.288 ns | 0.256 ns | extracted RC, width bench |
| width_long (stretch) | longest pulse at half maximum | at least 1.2 ns | 0.450 ns, unmet | 0.401 ns, unmet | 0.495 ns, unmet | extracted RC, width bench |
| logic_bench | failures of the logic's own bench | 0 | 0 | | | RTL, CI abd95cb |
| logic_reset | unknown logic outputs after reset | 0 | 0 | | | RTL, CI abd95cb |
| setup_slack | worst setup slack of the routed logic, slow and fast library | at least 0 ns | -0.447 ns, unmet | | | routed logic, `make flow` at 5fe83ab |
| hold_slack | worst hold slack, the same | at least 0 ns | 0.121 ns | | | routed logic, `make flow` at 5fe83ab |
| routing | violations after detailed routing | 0 | 0 | | | routed logic, `make flow` at 5fe83ab |

The output row is the smallest of the carrier bench's three short pulses after a pause. A continuous train, as after DONE, settles lower over its first ten or so pulses, and the full bench's least output of its 16 pulses after DONE is the train line. The rows at 1.08 V and 105 C are the project's own, at each MOS corner (typical, slow and fast, columns in that order) with the passives and IBIAS of its sign-off corner. The sign-off corners pair 1.08 V with -40 C only, and the hot low supply is where the core starts slowest. The full bench runs its 16 pulses after DONE at 1 ps there, because no phase row is judged, and the calibration keeps codes 4, 4 and 5. DONE rises 34.1, 34.2 and 35.0 periods after RST_N at typical, slow_cold and fast_hot (limit 36). The planted faults are caught: the tank inductance slip by the frequency row (17.18, 16.64 and 17.76 GHz at typical, slow_cold and fast_hot, in a run of signoff's fault check at 5fe83ab that was stopped once those runs had ended), the shunt gates driven in the series gates' phase by the output row (118, 86 and 127 mV, carrier bench on a patched copy), the logic that keeps a code which wins either comparison by the logic bench (108 failures, CI abd95cb), the unconnected attenuator finger by LVS, and the oscillator's tank leads narrowed to a thin Metal2 line by the oscillator bench, which finds no settled carrier. The late starved inverter fed from the early bias fails no row, because the core now starts without skew (What is not met).

![Tank and output over one pulse](carrier_pulse.png)

The envelopes above are of the carrier bench's third short pulse at code 4 and WIDTH 0, from the runs of `make plot-runs` at 5fe83ab (circuit of e0c3d0e) with the oscillator and attenuator extracted with their wiring resistance. The output is above half its maximum from 0.367 to 0.629 ns after the edge at typical, 0.553 to 0.840 ns at slow_cold and 0.276 to 0.533 ns at fast_hot. WIDTH sets the window:

| WIDTH | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 0.263 ns | 0.288 ns | 0.256 ns |
| 1 | 0.327 ns | 0.326 ns | 0.338 ns |
| 2 | 0.389 ns | 0.356 ns | 0.421 ns |
| 3 | 0.450 ns | 0.401 ns | 0.495 ns |

![Pulse width against WIDTH](pulse_width.png)

The widths are at half maximum of the output, from the width sweep of `make plot-runs` at 5fe83ab (circuit of e0c3d0e, extracted with wiring resistance), which runs the width bench's circuit at each setting outside the sign-off run.

Each code alone at typical starts up in 0.517, 0.331, 0.299, 0.288, 0.287, 0.295, 0.314 and 0.342 ns for codes 0 to 7 (calibration bench, extracted RC). The phase spread over the 16 pulses is 0.50, 0.15 and 0.17 deg at typical, slow_cold and fast_hot, and the largest change between consecutive pulses 0.47, 0.06 and 0.12 deg (full bench, extracted RC).

## Start-up model

`illsrr/model.py` integrates the van der Pol equation of the quadrature pulse generator paper (El-Gabaly and Saavedra, IEEE Transactions on Circuits and Systems I, 2011, Section II-A):

    v'' + eps w0 ((v / v0)^2 - 1) v' + w0^2 v = 0,    eps w0 = w0 (A - 1) / Q

where Q is the loaded tank's quality factor, A = gm R_P the loop gain and 2 v0 the limit amplitude. The carrier starts from the injected amplitude v(0) at the moment the second emitter has come down to the first, so that both halves of the pair conduct, and its start-up is measured on the integrated carrier exactly as on the transistors' tank: the time from the CLK edge after which the envelope stays above 90% of the long-gate steady state.

The model bench (`signoff sim signoff/illsrr.toml model`, command `illsrr.model_bench`) takes every parameter from block runs at the same corner, through the corner's models and the extracted cells:

| Parameter | Block run | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Tank Q | AC admittance across the tank with the core off (`benches/model/tank.sp`) | 11.30 | 10.86 | 11.73 |
| Loop gain A | AC admittance with the core on, at the pair current of the start-up | 4.13 | 3.41 | 4.25 |
| Tank resonance with the core on | the same | 24.18 GHz | 23.51 GHz | 24.89 GHz |
| Pair current during the start-up | injection run (`benches/model/inject.sp`), mean from the end of the injection to 90% | 2.73 mA | 1.74 mA | 2.99 mA |
| Second switch closes after the edge | injection run | 176 ps | 268 ps | 128 ps |
| End of the injection after the edge | injection run | 220 ps | 317 ps | 172 ps |
| Injected voltage v(0), differential | injection run, phase-plane envelope at the end of the injection | 209.5 mV | 86.7 mV | 205.4 mV |
| Limit amplitude 2 v0 | injection run, largest envelope of a 3 ns gate | 946 mV | 679 mV | 1148 mV |
| Long-gate steady state | injection run, last nanosecond of the gate | 574 mV | 434 mV | 730 mV |
| Tank noise, integrated | .noise with the core on, 4 to 64 GHz | 312 uV | 286 uV | 343 uV |

The model compares code 4 at every corner. It is the middle of the range and the calibrated code at typical, and since the model reads the injected voltage at the code that it compares, one code serves every corner. The transistors' start-up at code 4 comes from the model bench's own run of the whole pulse source (one pulse at the shortest window, then a long gate).

| Figure (model bench, extracted RC, circuit of e0c3d0e) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Model start-up | 0.270 ns | 0.421 ns | 0.234 ns |
| Transistors' start-up, code 4 | 0.287 ns | 0.444 ns | 0.257 ns |
| startup_error_pct (limit 15%) | 5.7% | 5.2% | 9.0% |
| Phase spread from tank noise, rms, estimate v_n / v(0) | 0.085 deg | 0.189 deg | 0.096 deg |
| Phase from CLK jitter, rms, per ps rms | 8.7 deg | 8.5 deg | 9.0 deg |
| bandwidth_ghz at the shortest window | 4.96 GHz | 4.26 GHz | 5.09 GHz |

![Model against transistors](model_envelope.png)

The tank's noise is an estimate from .noise at the running operating point: ngspice has no periodic noise analysis and its devices are silent in transient. The poly resistors and the PSP MOS devices of the kit were checked to make thermal noise in .noise. Noise that the growing tank integrates adds a quadrature part of v_n rms to the injected phasor, so the phase spread from tank noise scales as v_n / v(0). A larger injected voltage is what keeps the carrier's phase on the edge. Clock jitter moves the whole pulse with the edge, so its phase is the carrier's 360 f0 times the jitter. The jitter of your clock source is not part of the IP, and the added jitter of the clock tree and skew delay is not estimated, because a DC .noise of an inverter chain at one bias point does not describe an edge.

The spectrum is that of the model's carrier shaped by the window that the transistors measured: the transmission from the tank to the load over one pulse at WIDTH 0. Its -10 dB band runs from 21.58 to 26.55 GHz at typical (model bench, circuit of e0c3d0e).

![Model spectrum](model_spectrum.png)

`make model-runs` runs the model bench at the three corners and `make model-records` writes the long records that CI does not run: 4096 pulses of the van der Pol equation with a white noise current that gives the running tank its integrated noise voltage, and the spectrum of a train of 512 such pulses. Results from the model bench's runs on the circuit of e0c3d0e, outside CI (`python -m illsrr.model_records --runs FOLDER`, which also drew the two plots above), with the oscillator and attenuator extracted with their wiring resistance:

| Corner | Noise phase, rms, estimate | Noise phase, rms, 4096 pulses | Spread over 16 pulses, mean | Spread over 16 pulses, largest of 256 groups | Phase from 0.1, 0.3 and 1 ps rms of CLK jitter |
|---|---|---|---|---|---|
| typical | 0.085 deg | 0.105 deg | 0.376 deg | 0.590 deg | 0.87, 2.61 and 8.70 deg rms |
| slow_cold | 0.189 deg | 0.200 deg | 0.714 deg | 1.148 deg | 0.85, 2.54 and 8.46 deg rms |
| fast_hot | 0.096 deg | 0.115 deg | 0.412 deg | 0.649 deg | 0.90, 2.69 and 8.96 deg rms |

The phase row holds 10 deg over 16 pulses without noise. Tank noise adds about 0.4 to 1.1 deg to that spread, a third of what it added before the tail capacitor was enlarged, because the injected voltage is now 87 to 210 mV and the noise phase scales as v_n / v(0). A clock with 0.3 ps rms of jitter would add about 9 deg peak-to-peak over 16 pulses, so the clock source sets the phase coherence that you get.

## Mismatch and range crossings

The four mismatch samples of the sign-off run at typical keep code 3 or 4 with ratios of 1.000 to 1.002, and four samples at slow_cold, run outside CI at c07681d, all keep code 3 with a ratio of 1.000 and start in at most 0.427 ns. Samples 5 to 12 at typical in the crossings document (`doc/crossings.md`) ran on an earlier circuit, and each row names its commit.

Each block's shortest bench and the carrier bench ran once at every crossing of 1.08 and 1.32 V with -40 and 105 C, at each MOS corner with its passives and IBIAS, and at slow MOS against fast passives and fast MOS against slow passives, with the drawn cells extracted with their wiring resistance (`python -m illsrr.crossings` at e0c3d0e). The crossings document lists every figure. Every row of the specification that these benches measure is met at every crossing: the carrier bench's output is at least 208 mV (slow MOS at 1.08 V and 105 C), its carrier lies between 23.1 and 25.3 GHz, its leakage is at least 32.9 dB, and its largest collector-emitter voltage is 1.432 V (fast MOS at 1.32 V and -40 C). One bound of a block fails. At slow MOS, 1.08 V and 105 C, the glitch generator's longest window (WIDTH 3) closes 19 ps after CLK falls instead of before it. There the clk_int input of the window NAND ends the window, as it is meant to, about when the buffer's tail switch opens.

## Design

The circuit has three kinds of loop.

- The oscillator is a loop by design: the cross-coupled pair's loop gain is 3.41 to 4.25 at the pair current of the start-up (model bench, extracted RC, circuit of e0c3d0e), so it starts at every corner, and every bench that runs a pulse shows it starting (the startup row, each code alone in the calibration bench, the model bench). Its amplitude settles in every long gate, over which the carrier and steady-state figures are measured.
- The comparator's StrongARM latch and its set-reset latch, and the logic's registers, are regenerative by design. The StrongARM is reset between firings, and the comparator block bench shows it resolving a 12 mV input 288 ps before the logic clock falls at slow_cold (slow_cold range crossing at e0c3d0e, drawn cells extracted). The set-reset latch has no defined state before its first firing, and none is needed: the logic reads no decision of the first group, in which code 0 always wins, and every later decision follows at least four firings. The logic's reset test shows every logic output known after RST_N.
- The bias diodes (the IBIAS diode, the stacked HBT and NMOS diodes of the core and buffer bases, the buffer's PMOS and NMOS diodes, the skew delay's two references and the detector's replica) are each one device in shunt feedback, which is stable. Each is fed from IBIAS or by a resistor from VDD, so none has a zero-current operating point and none needs a start-up circuit. Bleed resistors keep the stacked diodes conducting at slow_cold, where the stack does not fit under 1.08 V. No block is self-biased and there is no feedback amplifier.

The envelope detector is a pair of npn13G2 transconductors tapped from the tank, not a diode peak rectifier. A diode rectifier behind a 14 fF tap moved its node by only 2 to 5 mV between a nominal and a 10% later start-up, because the tap cannot move a larger node within the ten carrier cycles of a start-up, and a DC-coupled diode lagged the envelope by about 100 mV on the steep part of the rise. The transconductors' collector current grows as I0 of the tap amplitude over VT, so the two start-ups are 75.8, 74.1 and 103.8 mV apart at typical, slow_cold and fast_hot (envelope detector block bench with the drawn cells extracted, circuit of e0c3d0e). The strobe rises about 0.1 ns after the best code reaches 90% of its steady state at typical, while the codes' envelopes still differ. Sampled on the settled envelope, every code from 2 to 7 gave nearly the same level and the calibration drifted to a later code (design failures).

The core's tail current is mirrored from IBIAS, twenty times the reference, into a shared tail node with a 0.68 pF capacitor. Between pulses the tail mirror sits in triode with its drain at VSS. When the first switch closes, the charge that lifts the tail capacitor from VSS flows through the first HBT alone for the length of the skew, and that is most of the current impulse that starts the tank (209.5 mV of injected voltage at code 4 at typical, model bench). The mirror's drain also lifts the gate node IBIAS through the channel capacitance, and the gate recovers through the 50 uA diode over a few nanoseconds. The pair therefore draws 2.73 mA while the tank grows at typical, against 0.94 mA with the clock held high, and the long gate's amplitude falls from 946 mV to 574 mV as the bias recovers (model bench's injection run, extracted RC, circuit of e0c3d0e). Every row is measured with this behaviour, and the model takes its loop gain at the current that the pair draws. In a continuous train the gate settles lower between pulses than after a pause, so the pulses after DONE give 13 to 15% less output than the carrier bench's three pulses after a pause.

## Layout

The oscillator (156 um by 153 um) and the attenuator (23.4 um by 15.3 um) are drawn by one KLayout script each from the kit's PCells, pass the kit's DRC deck and match their schematics in LVS. Every bench simulates them as signoff extracts them, with their wiring resistance and capacitance. Every RF branch of the oscillator runs on top metal or stacked wide metal with a cut array at every change of layer, and the core pair is point-symmetric, so that no line crosses another. The tank inductor stays outside the oscillator: ta, tb and the supply pin for its centre tap leave on TopMetal2 at the top edge. With its wiring resistance the tank's Q with the core off is 97% of the capacitance-only figure at every corner, and the loop gain 94.3%, 94.6% and 93.0% at typical, slow_cold and fast_hot (`make compare` on the circuit of e0c3d0e). The supply pin to each buffer load drops at most 9.9 mV at fast_hot (`python -m illsrr.supply fast_hot` on the circuit of e0c3d0e, extracted with wiring resistance), and every DC wire stays within the kit's current density at 105 C (README, Layout).

![Oscillator](oscillator_layout.png)

![Attenuator](attenuator_layout.png)

## Sign-off run

The whole `.ci/run` on a clean clone of 24846ff with an empty home folder (circuit of e0c3d0e) ended with exit 0 in 41.5 minutes on 8 cores and used 219.8 CPU minutes of user time. It ended SIGNOFF PASS for the oscillator and the attenuator and SIGNOFF OPEN for illsrr, with setup_slack and the skew fault open, and it repeated every figure above to its printed digits. Its full bench took 2188 to 2238 s of ngspice analysis time a corner (110 minutes allowed), and 499 to 550 s at 1.08 V and 105 C. On a machine with 2 cores the run needs at least 110 minutes, close to CI's 120 (README, Run time).

## What is not met

- setup_slack: the calibration logic cannot keep up with the comparator at slow_cold once it has gate delays. Routed through the stock flow (128 cells, 1941 um2 of cells) and timed against the circuit's own interface timing, it misses setup by 0.447 ns at the slow library corner (`make flow` at 5fe83ab). The logic clock falls 0.690 ns after CLK at slow_cold, the comparator resolves a 12 mV input 288 ps before that edge, and the best hold starts to track 0.382 ns after it. The routed logic needs the decision 0.73 ns before the edge and changes track 0.71 ns after it. With the logic's delays put into the co-simulation on the circuit before the core change, the calibration at slow_cold ended on code 0 with a ratio of 1.90, and its pulses after DONE started in 0.94 ns with far less than 150 mV and a phase no longer pinned by the skew, so the startup, output, phase and function rows failed at slow_cold as well (one run outside CI, design failures). That run has not been repeated on the present circuit, where code 0 alone starts in 0.69 ns at slow_cold, so the slow_cold figures of the calibration, startup, phase and function rows and of the output in a train hold for logic without gate delays. Every co-simulated bench, and so every calibration row above, runs the logic without gate delays. The kit has no slow library at -40 C, but the routed paths simulated in the kit's cells at slow_cold (logic delay block bench) take as long as at the slow library's 125 C: 0.67 ns from the logic clock to track. The interface between the analog blocks and the logic has to be planned again with the logic's own delays in it, with a decision that settles earlier at slow_cold and a logic clock edge placed for the routed logic, and that has not been built.
- width_long (stretch, at least 1.2 ns) reads 0.40 to 0.50 ns. The window must close before the clock falls, so at 50% duty the longest pulse is bounded by the clock's high time. A long-pulse mode that holds the oscillator on until the window closes and then quenches the tank is the route to it. At slow MOS, 1.08 V and 105 C the longest window closes 19 ps after CLK falls, where the clk_int gate ends it (range crossings).
- The planted skew fault (both starved inverters on the early bias) fails no row. The core now starts without skew, in 0.52 ns at typical for code 0, and with that fault the carrier bench gives 226, 194 and 308 mV. Its effect shows only in the model, whose injected voltage falls to 3.0 mV and whose noise phase rises to 6.0 deg rms at typical, and no row judges those. It stands in signoff/pending.
- Each change of swap moves the best sample toward live, so over 30 pulses best moves by 43.5 to 70.6 mV against a later start-up and 21.8 to 26.2 mV over 30 firings with the calibration's swaps, against a comparator offset of 12 mV at three sigma (envelope detector and comparator hold block benches, extracted RC). Calibration keeps the best code at all three corners and within 1.002 in the four mismatch samples, but this is the weakest point of the detector and comparator.
- The detector's split for a 10% later start-up is below the plan's 30 mV at three of the fourteen range crossings, 14.7 mV at fast MOS, 1.32 V and -40 C the least, and its supply is an estimated 0.3 to 0.4 mW over its budget, worked out from its bias currents and not simulated.
- The core HBTs' base-collector junctions are forward biased by up to 0.64 V at slow_cold and 0.91 V at fast MOS, 1.32 V and -40 C while the tank overshoots at the start of a pulse (oscillator block bench), against the plan's 0.4 V. The largest collector-emitter voltage is 1.39 V at fast_hot and 1.43 V at fast MOS, 1.32 V and -40 C on the carrier bench, against 1.5 V.
- With the oscillator's wiring resistance extracted, its loop gain at the start-up's pair current is 93.0 to 94.6% of the capacitance-only figure, short of the plan's 95% (`make compare`). It still starts at every corner with a loop gain of 3.41 to 4.25.
- The sign-off run used 219.8 CPU minutes against the plan's 180, and the full bench 36 to 37 minutes of analysis a corner against its 30. On 2 cores the run needs at least 110 of CI's 120 minutes.
- Not run again on the present circuit: the calibration's mismatch samples 5 to 12 at typical beyond CI. Their rows in the crossings document name the earlier commit that ran them.
- signoff joins each HBT terminal at one point of its net on the resistance extraction, so no bench sees the wiring between the HBTs of one bus, and a collector bus narrowed to one thin line shows in no bench (design failures).
