# illsrr: 24 GHz pulse source

illsrr is a duty-cycled 24 GHz pulse source for the UWB front end of a short-range radar chip, in IHP SG13G2 at 1.2 V. Each rising edge of a 500 MHz clock starts a gated LC oscillator of npn13G2 HBTs. Its two emitter switches close a few picoseconds apart, so for that skew the whole tail current flows through one half of the tank. The current impulse leaves the tank with a large initial voltage of fixed phase, and the carrier reaches full amplitude within a few hundred picoseconds, phase-locked to the edge instead of growing from noise. The oscillator is off while the clock is low, so no carrier leaks and no tail current flows between pulses. The bias diodes, the skew delay's two references and the detector's loads keep drawing current while the clock is low.

The best skew moves with process, supply and temperature. After reset a state machine tries the eight skew codes, samples the tank envelope at a fixed instant after the edge, and keeps the code that starts fastest. An HBT buffer drives a pi-network NMOS attenuator, which a NAND glitch generator opens for a set window, into a 100 ohm differential load.

```
                       code[2:0]               track, swap
           +-------------------------+     +--------------------------+
           |                         |     |                          |
      +----+----+   decision    +----+-----+---+   live, best   +-----+--------+
      | cal_fsm |<--------------|  comparator  |<---------------| env_detector |<-------+
      +----+----+               +------+-------+                +--------------+        |
           ^ fsm_clk                   ^ strobe                                  tank taps
           |                           |                                                |
 CLK --+---+--------+  clk_int  +------+-----+  clka, clkb  +---------------------------+-+    +------------+
 (50 R)| clock_tree +---------->| skew_delay +------------->| oscillator                  +--->| attenuator +--> OUTP, OUTN
       +---+--------+           +------------+              | pair, split switches, tail, |    +-----+------+   (100 ohm)
           | trig                                           | bias, buffer                |          ^
           v                                                +--------------+--------------+          | vctrl, vctrl_b
      +----+-------+  <- WIDTH[1:0], GATE_EN                               | tank                    |
      | glitch_gen +-------------------------------------------------------|-------------------------+
      +------------+                                               +-------+--------+
                                                                   | tank_inductor  |
                                                                   +----------------+
```

The datasheet ([doc/datasheet.md](doc/datasheet.md)) is the user guide: pins, operating conditions, calibration and its timing, every result with the run that made it, the start-up model, and what is not met. This README adds how to build and check the IP, and the design detail behind the results.

## Results

Every figure below is from `signoff sim` runs of the sign-off benches outside CI on the circuit of commit e0c3d0e: the full, calibrate (with its four mismatch samples), carrier, width and model benches. The oscillator and attenuator rows are from `signoff run` of their own configurations at 61913a0, and the logic's figures from `make flow` at 5fe83ab. The runs simulate the oscillator and the attenuator as drawn and extracted with their wiring resistance and every other block on its schematic. signoff extracts both cells with resistance and capacitance, and the benches simulate that extraction with its parallel MOS fingers merged (see Run time). Mismatch rows use the four fixed-seed samples at the typical corner. signoff labels every row of this configuration "met on the schematic", because some of its blocks stay schematic. The datasheet holds the same table with the source and run of every figure.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_typical, function | calibrated pulses with 150 mV and an in-band carrier | at least 16 | 16 | 16, logic without gate delays | 16 |
| startup | worst of the 16 pulses after DONE, at the tank | at most 0.8 ns | 0.279 ns | 0.418 ns, logic without gate delays | 0.246 ns |
| phase | carrier phase spread over the 16 pulses | at most 10 deg | 0.50 deg | 0.15 deg, logic without gate delays | 0.17 deg |
| phase_step | largest step over the 16 pulses | at most 0.1 ps | 0.099 ps | 0.099 ps | 0.099 ps |
| power | average at 500 MHz | at most 16 mW | 7.86 mW | | |
| calibration | calibrated over best start-up | at most 1.10 | 1.000 | 1.000, logic without gate delays | 1.000 |
| calibration_mismatch | the same, 4 mismatch samples | at most 1.10 | 1.000 to 1.002 | | |
| startup_mismatch | start-up at the calibrated code, 4 samples | at most 0.8 ns | 0.284 to 0.289 ns | | |
| frequency | carrier | 22.5 to 26.5 GHz | 24.20 GHz | 23.40 GHz | 25.09 GHz |
| output | pulse peak-to-peak into 100 ohm, smallest of the carrier bench's three short pulses after a pause | at least 150 mV | 329 mV | 230 mV | 374 mV |
| (output in a train) | least output of the 16 pulses after DONE (`full.output_min_mvpp`, judged by the function row) | at least 150 mV | 280 mV | 200 mV, logic without gate delays | 324 mV |
| leakage | attenuator off, below the pulse peak | at least 25 dB | 37.5 dB | 36.4 dB | 35.3 dB |
| hbt_vce | largest collector-emitter voltage of the 29 HBTs | at most 1.5 V | 1.25 V | 1.12 V | 1.39 V |
| startup_hot_low_supply | worst of the 16 pulses after DONE at 1.08 V and 105 C, each MOS corner with its passives and IBIAS | at most 0.8 ns | 0.462 ns | 0.501 ns | 0.455 ns |
| output_hot_low_supply | least output of the same 16 pulses | at least 150 mV | 214.5 mV | 175.2 mV | 249.4 mV |
| width_short (stretch) | shortest pulse at half maximum | at most 0.6 ns | 0.263 ns | 0.288 ns | 0.256 ns |
| width_long (stretch) | longest pulse at half maximum | at least 1.2 ns | 0.450 ns, unmet | 0.401 ns, unmet | 0.495 ns, unmet |
| model_agreement | model start-up against the transistors at code 4 | at most 15% | 5.7% | 5.2% | 9.0% |
| bandwidth (stretch) | -10 dB band of the model's shortest pulse | at least 1.5 GHz | 4.96 GHz | 4.26 GHz | 5.09 GHz |
| logic_bench, logic_reset | logic bench failures, unknown logic outputs after reset (RTL, no corner) | 0 each | 0 and 0 | | |
| setup_slack | worst setup slack of the routed logic, slow and fast library | at least 0 ns | -0.447 ns, unmet | | |
| hold_slack | worst hold slack, the same | at least 0 ns | 0.121 ns | | |
| routing | violations after detailed routing of the logic | 0 | 0 | | |

The two rows at 1.08 V and 105 C are the project's own. The sign-off corners pair 1.08 V with -40 C only, and the hot low supply is where the core starts slowest. Their columns are the MOS corner (typical, slow, fast), each with the passives and IBIAS of its sign-off corner. The full bench runs there with its 16 pulses after DONE at 1 ps, because no phase row is judged, and the calibration keeps code 4, 4 and 5.

The calibration keeps the best of the eight codes at every corner. Each code's start-up alone at typical, from the calibration bench, is 0.517, 0.331, 0.299, 0.288, 0.287, 0.295, 0.314 and 0.342 ns for codes 0 to 7. DONE rises 34.1, 34.2 and 35.0 periods after RST_N at typical, slow_cold and fast_hot (limit 36). Of the mismatch runs beyond the sign-off run in doc/crossings.md, the four samples at slow_cold were run again on this circuit at c07681d and all keep code 3 with a ratio of 1.000; samples 5 to 12 at typical ran on an earlier circuit and have not been run again.

The largest phase change between consecutive pulses after DONE (`full.phase_max_change_deg`, printed beside the rows) is 0.47, 0.06 and 0.12 deg at typical, slow_cold and fast_hot. The planted faults are caught: the tank inductance slip by the frequency row (17.18, 16.64 and 17.76 GHz at typical, slow_cold and fast_hot, in a run of signoff's fault check at 5fe83ab that was stopped once those runs had ended, and the model bench on it reads a tank resonance of 17.29 GHz at typical), the shunt gates driven in the series gates' phase by the output row (118, 86 and 127 mV, carrier bench on a patched copy), the logic that keeps a code which wins either comparison by the logic bench (108 failures, CI run at abd95cb, logic unchanged since), the unconnected attenuator finger by LVS, and the oscillator's tank leads narrowed to a thin Metal2 line by the oscillator bench, which finds no settled carrier (the configurations' own runs at 61913a0). The late starved inverter fed from the early bias no longer fails a row, because the core now starts without skew (signoff/pending). setup_slack is missed because the routed logic cannot keep up with the comparator at slow_cold (see Open design issues).

The output row is the smallest of the carrier bench's three short pulses after a pause. A continuous train settles lower over its first ten or so pulses: the least output of the 16 pulses after DONE in the full bench is 280.1, 199.6 and 324.2 mV at typical, slow_cold and fast_hot (`full.output_min_mvpp`). The longest pulse is bounded by the clock's high time, so width_long is out of reach of this architecture at 50% duty, as the plan states.

![Calibration and the first calibrated pulse](doc/calibration.png)

The plot is drawn by `illsrr.plot` from the calibration bench at typical in the runs of `make plot-runs` at 5fe83ab, whose circuit is that of e0c3d0e. `make main` draws it from a run of its own.

## Plots

The datasheet plots are drawn from runs at the three corners, with the oscillator and the attenuator extracted with their wiring resistance and their fingers merged, as in the sign-off benches, and every other block on its schematic. `make plot-runs` makes the runs in `build/plots/`, with at most two ngspice processes at once, and `make plots` then draws every plot from those runs in a few seconds, without simulating, and prints the figures that it reads off them. Each title names the bench and the commit that the run was made at. The present plots are from `make plot-runs` at 5fe83ab, whose circuit is that of e0c3d0e (its uncommitted changes were to the documents and the sign-off configuration's planted faults). The calibration trace (`doc/calibration.png`) is drawn by `illsrr.plot` from the calibration bench at typical in the same runs, and the model plots (`doc/model_envelope.png`, `doc/model_spectrum.png`) from the model bench's runs on the circuit of e0c3d0e, by `python -m illsrr.model_records --runs FOLDER`.

| Plot | Contents | Run |
|---|---|---|
| `doc/carrier_pulse.png` | Envelopes of the differential tank voltage and of the output into 100 ohm over the carrier bench's third short pulse (code 4, WIDTH 0), from the CLK edge | carrier bench, `signoff sim` |
| `doc/startup_codes.png` | Start-up of each skew code alone, with the calibrated code circled | calibrate bench, `signoff sim` without the mismatch samples |
| `doc/pulse_width.png` | Output pulse width at half maximum for WIDTH 0 to 3 | width sweep, `python -m illsrr.width_sweep CORNER` outside signoff |

The width bench of the sign-off run holds WIDTH 0 and 3 only. The width sweep runs the width bench's own deck (`benches/width.sp`) with its two WIDTH settings replaced, once for WIDTH 0 and 1 and once for 2 and 3, and reads the second pulse at each setting with the width bench's own measurement. Its WIDTH 0 and 3 figures agree with the width rows under Results within 1 ps.

The figures below are those that `illsrr.datasheet` printed while drawing the plots, all with the drawn cells extracted with their wiring resistance.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Output of the third short pulse, peak-to-peak | 328.7 mV | 229.5 mV | 378.4 mV |
| Tank envelope, largest before CLK falls | 795 mV | 544 mV | 957 mV |
| Tank envelope, largest after CLK falls, and its time from the edge | 669 mV, 1.26 ns | 486 mV, 1.37 ns | 853 mV, 1.22 ns |
| Output above half maximum, WIDTH 0, from the edge | 0.367 to 0.629 ns | 0.553 to 0.840 ns | 0.276 to 0.533 ns |
| Output width at half maximum, WIDTH 0, 1, 2 and 3 (ns) | 0.263, 0.327, 0.389, 0.450 | 0.288, 0.326, 0.356, 0.401 | 0.256, 0.338, 0.421, 0.495 |
| Calibrated code | 4 | 3 | 6 |
| Start-up of the calibrated code | 0.287 ns | 0.424 ns | 0.251 ns |
| Start-up of codes 0 to 7 (ns) | 0.517, 0.331, 0.299, 0.288, 0.287, 0.295, 0.314, 0.342 | 0.694, 0.461, 0.429, 0.424, 0.444, 0.494, 0.480, 0.467 | 0.482, 0.326, 0.285, 0.266, 0.257, 0.252, 0.251, 0.254 |

The calibration keeps the fastest code at every corner. The tank envelope peaks about 0.45 ns after the edge, while the tail current is still lifted above its mirrored value, and settles lower before CLK falls (see Design in the datasheet). The output is the carrier bench's third short pulse. The smallest of its three pulses, which the output row takes, is 373.9 mV at fast_hot.

![Tank and output over one pulse](doc/carrier_pulse.png)

![Start-up of every skew code](doc/startup_codes.png)

![Pulse width against WIDTH](doc/pulse_width.png)

## Layout

The oscillator and the attenuator are drawn by one KLayout script each (`layout/oscillator.py`, `layout/attenuator.py`) from the kit's PCells, and `make layout` writes their GDS into `build/layout/` and their pictures into `doc/`. signoff extracts both with their wiring resistance and capacitance (`parasitics = "rc"`) in every configuration, and every bench simulates them that way. Note that signoff extracts no resistance in the wires to an npn13G2 and joins each HBT terminal at one point of its net, its pin or a label, so every HBT bus of the oscillator carries a label in the middle of its row (see the design failures).

### Oscillator

The oscillator is one leaf cell, 156 um by 153 um, with the kit's fixed single-emitter npn13G2 cell, so each Nx 4 core HBT and each Nx 8 buffer HBT is four or eight instances in the schematic too. The core pair is point-symmetric about the centre of the cell: the left row of four HBTs is the right row turned by a half turn. Each coupling capacitor sits on the axis and takes its tank line from one side on TopMetal1 and its base bus from the other on Metal5, so no line crosses another. The emitter switches, their holds and capacitors, the buffer, its loads and output capacitors are mirrored about the axis.

Every RF branch is drawn low-resistance on both of its sides, with a cut array at every change of layer:

| Net | Drawn |
|---|---|
| ta, tb | Leads from the inductor pins at the top edge on TopMetal2 6 um wide, strapped to TopMetal1 5.5 um below them by TopVia2 arrays along their whole length. A TopMetal1 collector bus 2.7 um wide over each row, every collector on its own pad with 12 cuts a via level and 2 TopVia1 cuts. The tank capacitor between the leads, its bottom plate on Metal5 with 24 TopVia1 cuts up to tb |
| b1, b2 | A Metal5 bus 1.8 um wide along each row into the bottom plate of its coupling capacitor, every base on its own pad with 12 cuts a level |
| bb1, bb2 | One Metal5 bus 5.7 um wide between the two buffer rows of a side, whose bases face each other, into the bottom plate of the input capacitor (6.4 um by 8 um). The input capacitors are fed from the leads on TopMetal2 8 um wide |
| e1, e2 | An emitter bus on Metal2 to Metal4, 1.55 um, through each row, then a Metal2 to Metal4 line 2 um wide down to the switch, whose strips are cut to Metal2 along their length |
| tail | A Metal2 and Metal3 bus under both switches, strapped up to the tail capacitor's top plate by TopMetal1 with 11 TopVia1 cuts |
| col1, col2 | TopMetal1 collector buses 2.7 um wide, joined at the rows' outer end by a TopMetal1 strap 4 um wide into the 1 pF output capacitor and the 130 ohm load |

The inductor stays outside the cell. ta, tb and the supply pin for its centre tap leave on TopMetal2 at the top edge, and `spice/tank_inductor.sp` models each 20 um lead with its resistance and its capacitance to the substrate, each figure with its sum beside it.

A contacted ptap ring 1 um wide surrounds the core pair and the switches, and the emitter and tail capacitors' bottom plates are tied to it beside the switches. Contacted ties run beside the tail mirror, both buffer rows, the buffer's source row and each bias block, so every NMOS and every HBT has one within the kit's 20 um latch-up distance without counting the HBT cells' own uncontacted rings. NoMetFiller keeps chip fill out of the core, the tank capacitor and its leads, the lines to the input capacitors and the buffer rows. Activ.nofill and GatPoly.nofill cover the capacitors and the leads only where no device lies, because Magic reads them over a device as a fill obstruction that hides it.

The tail mirror row holds its twenty tail fingers with the reference and the buffer's reference in its centre and a dummy at each end, every unit one 10 um finger on its own diffusion. The buffer's current source is two rows of 25 fingers of 10 um with its diode between them and a dummy at each end, and the PMOS mirror that feeds that diode is drawn dummy, mirror, diode, mirror, diode, mirror, dummy. The tail capacitor (38 um by 17.6 um) fills the space between the switches and the mirror row, its bottom plate joined to the emitter capacitors' on Metal5. The reference and its mirrors reach the ground at one point, the centre of the mirror's source bus, on a Metal5 line to the ground pin. The pin sits on the ground bus where that line lands, so the buffer's tail current shares no wire with the mirror's ground.

![Drawn oscillator](doc/oscillator_layout.png)

The picture shows the diffusion, poly, the metals and the capacitors, each in the kit's colour: TopMetal2 leads and lines to the input capacitors, the TopMetal1 buses, rail and trunks, and the MIM capacitors.

Every wire that carries DC stays within the kit's current density at 105 C (the process specification's limits for 11 years at 105 C) both while the buffer is on and averaged over the period. The layout script gives the width, the current and the limit beside each of them. The currents are from `python -m illsrr.supply fast_hot` on the circuit of e0c3d0e, which runs the oscillator block bench on the extracted cell at the corner of the largest currents: the buffer draws 6.11 mA while it is on and 3.55 mA averaged over the period, the core 1.34 mA and 1.03 mA, and the bias 0.63 mA. The largest instantaneous currents in the same run, at the switching edges, are 9.4 mA into the supply pin and 7.3 mA into the tank's centre tap. The buffer draws more while it is on than its mirror ratio gives, because its reference shares the gate node IBIAS with the core's tail mirror, which lifts it at each pulse (see Open design issues).

| Path | Drawn | Current on / average | Limit | Margin on |
|---|---|---|---|---|
| Supply pin to the rail | 6 TopVia2 cuts | 6.7 / 4.2 mA | 60 mA | 8.9 |
| Rail to each trunk | TopMetal1 3 um, TopMetal2 3 um over it | 3.4 / 2.1 mA | 93 mA | 28 |
| Trunk to each load | TopMetal1 and TopMetal2, 4 um and 3.8 um | 3.1 / 1.8 mA | 118 mA | 39 |
| Load's supply pad | 36 TopVia1, 152 cuts on each via level | 3.1 / 1.8 mA | 50 mA | 16 |
| Load's collector pad and link | 9 TopVia1, 76 cuts a level, TopMetal1 2 um | 3.1 / 1.8 mA | 12.6 mA | 4.1 |
| Buffer collector buses and strap | TopMetal1 2.7 um and 4 um | 1.53 / 0.89 mA a bus | 40 mA | 26 |
| Each buffer collector | 12 cuts a via level, 2 TopVia1 | 0.38 / 0.22 mA | 2.8 mA | 7.4 |
| Buffer emitter bus, each row | Metal2 to Metal4, 1.55 um | 3.1 / 1.8 mA | 9.3 mA | 3.0 |
| Emitter strap on the axis | Metal2 to Metal4, 3 um | 6.1 / 3.6 mA | 18 mA | 2.9 |
| Tail switch's drain bus | Metal2 to Metal4, 1.5 um under the 3 um strap | 6.1 / 3.6 mA | 9 mA | 1.5 |
| Tail switch's strips | 4 drain strips of Metal1, Metal2 and Metal3 0.26 um | 1.53 / 0.89 mA each | 1.56 mA | 1.02 |
| Buffer source, etail bus | Metal2 and Metal3, 2.5 um | 6.1 / 3.6 mA | 10 mA | 1.6 |
| Buffer source's strips | 26 drain strips of Metal1 and Metal2 0.26 um | 0.24 / 0.14 mA each | 0.96 mA | 4.1 |
| Ground bus | Metal2 and Metal3, 2.7 um | 6.1 / 3.6 mA | 10.8 mA | 1.8 |
| Core collectors | 12 cuts a via level, 2 TopVia1 each | 0.34 / 0.26 mA | 2.8 mA | 8.4 |
| Core emitter bus and line | Metal2 to Metal4, 1.55 um and 2 um | 1.34 / 1.03 mA | 9.3 mA | 6.9 |
| Emitter switches' strips | 4 drain strips of Metal1 and Metal2 | 0.34 / 0.26 mA each | 0.96 mA | 2.9 |
| Tail bus and its line to the mirror | Metal2 and Metal3 1.7 um, Metal3 2 um | 1.34 / 1.03 mA | 4 mA | 3.0 |
| Mirror's drain bus | Metal3 1 um | 1.34 / 1.03 mA | 2 mA | 1.5 |
| Mirror's ground | Metal2 and Metal3 1.5 um, then Metal5 2 um | 1.39 / 1.08 mA | 4 mA | 2.9 |

The tail switch's strips keep 2% of margin while the buffer is on, and their average current is 57% of the limit. The supply pin to each buffer load drops 6.3 mV while the buffer is on and 9.9 mV at the peak of the pulse, against 10 mV (the same run).

### Attenuator

The attenuator is 23.4 um by 15.3 um (356.5 um2), its two lines mirrored about the axis along which vctrl (Metal3) and vctrl_b (Metal4) run. Each series switch is two devices of two 10 um fingers turned along its line, so the line crosses three diffusion strips, each cut to Metal2 by a row of 11 Via1 cuts. Each side of a switch is a plate of Metal2 and Metal3 strapped by Via2 arrays, and inp and outp leave at the top edge and inn and outn at the bottom. From its pin to the switch each line extracts at 0.56 ohm, which is mostly the diffusion contacts (Magic counts 17 ohm a contact). Metal4, Metal5 and top metal over the plates were tried and left off: they lowered that resistance by less than 1 mohm and added 6.6 fF, which cost 2.4 mV of output. The shunt switches keep their two single fingers of 8 um, each point-symmetric about its own centre, now with their gates closed by a bar on each side, so that each line sees the same coupling to vctrl_b (1.64 and 1.66 fF). A contacted ptap ring surrounds the cell, and every nofill layer covers it, each kept 0.5 um clear of its own drawn layer, because Magic reads a nofill layer that touches a drawn edge as an obstruction that drops that edge's capacitance.

![Drawn attenuator](doc/attenuator_layout.png)

### Sign-off of the drawn cells

Each drawn cell has its own configuration, `signoff/oscillator.toml` and `signoff/attenuator.toml`, which checks the cell alone on its resistance extraction. The oscillator bench (`benches/oscillator.sp`) drives the extracted oscillator from CLK through 50 ohm by the clock tree and the skew delay at code 4, loads it with the attenuator into 100 ohm and the envelope detector's taps, and measures the settled carrier over the last nanosecond of a 4.5 ns gate. The attenuator bench (`benches/attenuator.sp`) feeds the extracted attenuator from the oscillator's buffer on the schematic pulse source, with the clock held high for 3 ns while GATE_EN is low and then one pulse at the longest window with GATE_EN high.

| Check | Oscillator | Attenuator |
|---|---|---|
| DRC, the kit's KLayout deck | no errors | no errors |
| LVS, Magic and netgen | match | match, 12 nmos fingers and 4 rppd |
| Area | 156 um by 153 um, 23,868 um2 | 23.4 um by 15.3 um, 356.5 um2 |
| Wiring capacitance | 858 fF | 50.7 fF |
| Row, extracted with resistance, typical, slow_cold, fast_hot | frequency 24.20, 23.41 and 25.09 GHz (22.5 to 26.5 GHz) | leakage 34.6, 34.7 and 32.4 dB (at least 25 dB) |
| Planted fault | the tank leads narrowed to one 0.2 um Metal2 line with single cuts: the carrier dies and the oscillator bench finds no settled carrier | one finger of each series switch left unconnected: caught by LVS |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

The figures are from `signoff run` of each configuration at 61913a0, outside CI. Both benches integrate by the trapezoidal rule at 1 ps, which reads the frequency within 2 MHz and the leakage within 0.1 dB of gear at 0.5 ps in half the points. The oscillator's narrowed-lead fault stops the carrier, so the frequency row can no longer be measured at all, and signoff counts a row that gives no value as no catch. The fault therefore names its own command, the oscillator bench at typical through `signoff sim`, which must fail and report that no carrier settled. The design failures explain why it narrows the leads and not the collector bus: signoff joins every HBT terminal at one point of its net, so a narrowed collector bus is invisible to every bench.

### Resistance against capacitance only

`make compare` extracts the oscillator a second time without its wiring resistance and runs the model and carrier benches on both extractions at every corner, the attenuator extracted with resistance in both. The table is from `make compare` on the circuit of e0c3d0e. Q is the tank's with the core off, and the loop gain is the model's at the pair current that the injection run measures while the tank grows.

| Figure | Extraction | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Carrier (carrier bench) | capacitance only | 24.201 GHz | 23.408 GHz | 25.087 GHz |
| | with resistance | 24.201 GHz | 23.404 GHz | 25.091 GHz |
| Output, smallest of three pulses (carrier bench) | capacitance only | 340.2 mV | 238.8 mV | 380.4 mV |
| | with resistance | 328.7 mV | 229.5 mV | 373.9 mV |
| Start-up at code 4, transistors (model bench) | capacitance only | 0.274 ns | 0.428 ns | 0.243 ns |
| | with resistance | 0.287 ns | 0.444 ns | 0.257 ns |
| Tank Q, core off (model bench) | capacitance only | 11.62 | 11.18 | 12.05 |
| | with resistance | 11.30 (97.2%) | 10.86 (97.1%) | 11.73 (97.4%) |
| Loop gain at the start-up's pair current (model bench) | capacitance only | 4.386 | 3.602 | 4.565 |
| | with resistance | 4.135 (94.3%) | 3.407 (94.6%) | 4.247 (93.0%) |
| Pair current while the tank grows (model bench) | capacitance only | 2.809 mA | 1.799 mA | 3.140 mA |
| | with resistance | 2.725 mA | 1.740 mA | 2.991 mA |
| Injected voltage at code 4 (model bench) | capacitance only | 252.9 mV | 103.1 mV | 113.5 mV |
| | with resistance | 209.5 mV | 86.7 mV | 205.4 mV |

Q with resistance is at least 97% of the capacitance-only figure at every corner. The loop gain is 93.0 to 94.6% of it, short of the 95% that the plan budgets, and part of that is the pair current, which is 3 to 5% lower with resistance. The loop gain itself is 3.4 to 4.2. The resistance costs the output 2 to 4% and delays the start-up at code 4 by 13 to 16 ps. At fast_hot the capacitance-only extraction reads a smaller injected voltage than the resistance extraction, 113.5 against 205.4 mV, while its start-up is still the faster. That has not been traced. On the cell as drawn at bcb3f16, a copy of the model's tank deck at typical with every wiring resistor of ta and tb set to 1 mohm read Q 11.85 against 11.55, and 11.88 with every wiring resistor of the cell so set (outside CI).

## Commands

You need the tools listed under Tools on your PATH and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). The first command builds the logic and the layouts, runs the calibration bench at the typical corner (the whole circuit calibrating itself with the logic co-simulated, a few pulses after DONE, and each skew code alone), prints its figures and writes `doc/calibration.png`. It took about 8 minutes of ngspice analysis time in the plot runs at 5fe83ab:

    make main

The second command runs the unit tests and `signoff run` on every configuration in `signoff/`, side by side:

    make check

While you work on one bench at one corner, `make bench BENCH=carrier CORNER=slow_cold` runs it through signoff, and `make block BLOCK=skew_delay CORNER=fast_hot` runs a block bench from `benches/blocks/` outside signoff. `make calibrate CORNER=typical` runs the calibration bench outside signoff on the schematic. `make layout` writes the GDS of every drawn cell into `build/layout/` and its picture into `doc/`. `make crossings` runs every block bench and the carrier bench at the range crossings, one at a time (`python -m illsrr.crossings -j N` runs N side by side), and writes `doc/crossings.md`. `python -m illsrr.crossings glitch_gen` runs the named blocks only and keeps the other rows, each of which names the commit that it ran at. The same document holds the calibration's mismatch runs beyond the sign-off run, written from `signoff sim` run folders by `python -m illsrr.crossings --mismatch FOLDER`. `make plot-runs` and `make plots` make the datasheet plots (see Plots). `make merged` writes the drawn cells as signoff extracts them with their wiring resistance, with each group of equal parallel MOS fingers written as one device with a multiplier, into `build/merged/`, which the sign-off benches simulate (see Run time). `make compare` runs the model and carrier benches at every corner on the oscillator extracted with and without its wiring resistance, and `python -m illsrr.supply fast_hot` runs the oscillator block bench on the extracted cell and prints the drop from the supply pin to each buffer load and the cell's currents (see Layout).

`make logic` runs the calibration logic's own benches in Icarus, the same command that signoff runs as the `logic` bench (rows logic_bench and logic_reset, at no analog corner). The first bench (`benches/logic/cal_bench.sv`) runs `rtl/cal_fsm.sv` beside a reference model (`cal_model.sv`) written from the calibration sequence under Calibration. Each of them has its own stand-in for the detector and comparator (`front_end.sv`), which holds an envelope sample for every code and a comparator offset, samples best on a track pulse, and exchanges the comparator's inputs while swap is high. Code, track, swap and DONE are compared in every pulse. The tables cover the best code first, last and in the middle, ties, codes that never start, leads inside the offset of either sign, a reset in the middle and in the last group of a calibration, CAL_EN changed without a reset, and bypass with CODE_IN stepped. After each calibration the code must also equal the winner that the table gives directly, and DONE must rise within 36 periods of RST_N. The second bench (`reset_test.sv`) asserts RST_N after every number of falling edges through a calibration and past DONE, in bypass, and with CAL_EN toggled around and during a calibration, and counts the outputs that are unknown (X or Z) on a 50 ps grid from the first fall of RST_N. The command prints `failures` and `unknown_outputs`, and it fails when Icarus reports an error or a summary line is missing. It takes about a second.

The planted logic fault (`tests/faults/either_comparison.patch`) lets a code win when it wins either comparison instead of both, so a lead inside the offset displaces the best code. With it applied the logic bench reports 108 failures.

`make bench BENCH=model CORNER=typical` runs the start-up model's bench at one corner (`illsrr/model_bench.py`). It measures the tank's Q with the core off and its admittance and noise with the core on at eight tail currents, from one to five times IBIAS (`benches/model/tank.sp`, AC and .noise), the switch instants, the injected voltage, the pair current and the limit amplitude in a 3 ns gate of the oscillator driven through the clock tree and skew delay at code 4 (`benches/model/inject.sp`), and the transistors' start-up at code 4 in the whole pulse source, then runs the model (`illsrr/model.py`) and prints `startup_error_pct`, `bandwidth_ghz` and the model's own figures. It took about 200 s of analysis at typical on the present circuit (outside CI, with other runs sharing the cores). `make model-runs` runs it at the three corners, and `make model-records` then writes the model's long records (4096 pulses with tank noise, the spectrum of a train of 512 pulses) and the plots `doc/model_envelope.png` and `doc/model_spectrum.png`. The model is described in the datasheet.

The planted circuit fault that the model sees is the tank inductance slip (`tests/faults/tank_inductance.patch`), which doubles each winding half: the model bench on it reads a tank resonance of 17.29 GHz against 24.18 GHz at typical (a patched copy through `signoff sim`, outside CI), and the frequency row catches it. The skew fault (`tests/faults/skew_shared_bias.patch`) feeds the late starved inverter from the early bias, as if copied from the early path, so no code injects a current impulse. The model bench on it reads an injected voltage of 3.0 mV against 209.5 mV and a noise phase of 6.0 deg rms against 0.085 deg at typical, but the core now starts without skew, in 0.516 ns at code 4, and the carrier bench gives 226, 194 and 308 mV at typical, slow_cold and fast_hot. No row judges the injected voltage or the noise phase, so this fault fails no row and stands in signoff/pending. The shunt fault (`tests/faults/shunt_drive_phase.patch`) drives the attenuator's shunt gates in the series gates' phase, and the output row catches it with 118, 86 and 127 mV.

`make flow` takes the calibration logic (`rtl/cal_fsm.sv`) through the stock OpenROAD flow for ihp-sg13g2 in `$FLOW_HOME` to a routed layout, on two cores, with every work folder under `build/flow/`. The flow's configuration is `flow/config.mk` and its constraints are `flow/cal_fsm.sdc`. It repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners with a 5% derate. The routed layout is then timed again in one OpenSTA session for each corner, and the command prints the worst setup and hold slack over both corners and the violations left after detailed routing. These are the figures of the `flow` bench, which `signoff sim signoff/illsrr.toml flow` runs. The run takes about 1.5 minutes and 2 CPU-minutes. The flow's own `make lvs` fails as installed, and signoff needs no LVS of the logic.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog, Python 3.11 with numpy, matplotlib and pytest (installed into `.venv` from `requirements.txt` by `make venv`), KLayout 0.30 for the layout scripts, OpenVAF for the full bench's step limiter (`benches/step_limit.va`), OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and Yosys for the logic's flow, and the sign-off command `signoff`. `signoff` judges every figure of the specification at every corner. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, block and planted fault that is not met or not built yet, each with its reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| CLK | input | 500 MHz CMOS clock, each rising edge starts a pulse |
| IBIAS | input | 50 uA into the pin from a current source, with no capacitor on the pin, reference for every mirror |
| RST_N | input | Low resets the logic, calibration starts when it rises |
| CAL_EN | input | High calibrates after reset, low takes CODE_IN |
| CODE_IN[2:0] | input | Skew code used while CAL_EN is low. Use the code that calibration keeps at the chip's conditions (4, 3 and 6 at typical, slow_cold and fast_hot). Code 0 has no skew and injects no impulse, so it starts late and its phase is not pinned to the edge. |
| WIDTH[1:0] | input | Gate window, 0 shortest |
| GATE_EN | input | Low holds the attenuator off |
| OUTP, OUTN | output | Differential pulse into 100 ohm |
| CODE[2:0], DONE | output | Code in use, and calibration finished |

## Calibration

After RST_N rises and two flip-flops have synchronised it, each code from 0 to 7 gets four pulses: a settling pulse at the new code, a comparison of the live sample with the best one, the same comparison with the comparator's inputs exchanged, and an update pulse in which the best hold samples if the code won both comparisons (code 0 always does). A code wins only when it wins both ways, so the comparator's offset becomes a dead band and cannot walk the choice along the codes. Swap is high only for the exchanged comparison, and track only for the update pulse. In the last group the winner is applied before the last pulse in place of an update pulse, and DONE rises at that pulse's falling edge, so every pulse after DONE follows one at the same code. Calibration takes 32 pulses. With CAL_EN low the code follows CODE_IN and DONE is high after reset. A calibration, once started, runs to its end whatever CAL_EN does. Outside a calibration, CAL_EN low makes the code follow CODE_IN, and a rise of CAL_EN holds the code until the next reset calibrates.

The logic acts on the falling edge of its clock, which is delayed by about 0.45 ns after the CLK falling edge at typical, so that the comparator has resolved and the new code settles while the oscillator is off. The envelope detector samples the tank through two npn13G2 transconductors whose collector current grows with the carrier amplitude, so a better code gives a lower held level. The comparator reads the held samples about 0.39 ns after the CLK edge at typical, about 0.1 ns after the best code has reached 90% of its steady state.

## Block benches

These figures are from the block benches on the circuit of e0c3d0e with the drawn cells extracted as the sign-off benches simulate them: at slow_cold and fast_hot from the range crossings (doc/crossings.md), and at typical from a run of the same deck and netlist outside CI. `make block BLOCK=name CORNER=corner` runs a bench on the schematic. The skew delay bench steps the code through 0 to 7, four pulses each, and then jumps to code 1, with each change timed about 30 ps after the logic clock falls. An error is the skew of the first pulse at a code less the skew of that code held alone. The comparator bench reads the decision through the logic's buffer and gives the margin to the logic clock's falling edge for an input of 12 mV, the pair's offset at three sigma, which is the smallest difference that a code must resolve to win both ways. The hold and detector benches read the holds at a fixed phase with the comparator in reset, and their hold is 30 pulses, the longest for which calibration keeps best.

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| skew_delay | skew at codes 1 and 7 | 4.3, 39.3 ps | 6.6, 63.8 ps | 2.7, 23.3 ps |
| skew_delay | largest error of a first pulse, codes 0 to 7 | 0.13 ps | 1.02 ps | 0.04 ps |
| skew_delay | error of the first pulse after the jump from 7 to 1 | 0.71 ps | 6.2 ps | 0.25 ps |
| skew_delay | error of the second pulse, any change | below 0.01 ps | below 0.01 ps | below 0.01 ps |
| comparator | margin to the logic clock, 12 mV input | 623 ps | 288 ps | 729 ps |
| comparator | margin to the logic clock, 5 mV input | 598 ps | 202 ps | 714 ps |
| logic_delay | logic clock to track at the port, through the routed clock tree, in the kit's cells (commit f2af926) | 0.424 ns | 0.671 ns | 0.301 ns |
| logic_delay | decision through its four routed gates to a register (the same runs) | 0.359 ns | 0.572 ns | 0.261 ns |
| comparator_hold | best move over 30 firings, swap held | 0.94 mV | 0.56 mV | 0.98 mV |
| comparator_hold | best move over 30 firings with the calibration's swaps | 26.1 mV | 21.8 mV | 26.2 mV |
| comparator_hold | share of the live-to-best difference that a swap moves onto best | 7.7% | 0.05% | 7.8% |
| env_detector | live split between a nominal and a 10% later start-up | 75.8 mV | 74.1 mV | 103.8 mV |
| env_detector | best move over 30 pulses against the later start-up | 45.9 mV | 43.5 mV | 70.6 mV |
| env_detector | live less best at the same skew | -7.2 mV | -0.5 mV | -4.6 mV |

The hold bench's share at slow_cold reads 0.05% over its first set and clear of swap, while best still moves 21.8 mV over the 30 firings with swaps, so the share there no longer describes the move. Its swaps are timed from the logic clock and its reading from the strobe, and the strobe now rises earlier, which has not been traced further. The detector's split is 14.7 to 111.7 mV over the crossings, least at fast MOS, 1.32 V and -40 C, and below the plan's 30 mV budget at three crossings, all at -40 C with typical or fast MOS (14.7, 22.1 and 29.5 mV).

The calibration bench on the schematic (`make calibrate CORNER=corner`, every block on its schematic without wire loads) on the present circuit gives the following. Each code's start-up is that code alone from rest.

| Corner | Calibrated code | Best code | Ratio | Start-up of codes 0 to 7 (ns) |
|---|---|---|---|---|
| typical | 3 | 3 | 1.000 | 0.516, 0.248, 0.232, 0.226, 0.227, 0.235, 0.251, 0.264 |
| slow_cold | 7 | 2 | 1.111 | 0.796, 0.361, 0.344, 0.345, 0.363, 0.390, 0.379, 0.382 |
| fast_hot | 5 | 5 | 1.000 | 0.440, 0.220, 0.200, 0.191, 0.186, 0.184, 0.185, 0.189 |

On the schematic at slow_cold the calibration walks on to code 7, as it did before the core was changed (1.059 then), so something still favours live by a few millivolts there on the schematic, and it has not been traced. With the drawn cells extracted it keeps code 3, the best.

## Open design issues

These are known from the block benches, the range crossings and the sign-off benches, and are not rows of the specification that fail.

- Each change of swap still moves best toward live, because best is connected to the comparator's input node, which held live. Over 30 firings with the calibration's swaps best moves 26.1, 21.8 and 26.2 mV at typical, slow_cold and fast_hot (comparator hold block bench), and over a hold of 30 pulses against the live samples of a start-up 10% later 45.9, 43.5 and 70.6 mV (envelope detector block bench), against a comparator offset at three sigma of 12 mV (the design review's estimate). The move favours later codes, because a losing code's level is higher than best. The calibration keeps the best code at every corner and within a ratio of 1.002 in the four mismatch samples of the sign-off run. A source follower between each hold and the swap was tried and dropped: at slow_cold its output sits about 0.45 V above VSS, where neither an NMOS nor a PMOS latch input has drive at 1.08 V, and its offset would sit outside the swap, where the two-way comparison does not cancel it. Shorting the two inputs during the swap made the share worse (9.8%).
- The detector's rectifier pair runs at 80 uA into a 500 ohm level load, so that the 8 um hold switches and 108 fF holds settle within the sampling window. This raises the detector's supply by an estimated 0.3 to 0.4 mW (from its bias currents, not measured), over the plan's 0.3 mW budget for the whole detector. Its split for a 10% later start-up is below the plan's 30 mV at three of the fourteen crossings (Block benches).
- The core HBTs' base-collector junctions are forward biased by up to 0.64 V at slow_cold, 0.73 V at fast_hot and 0.91 V at fast MOS, 1.32 V and -40 C in the oscillator block bench, against the plan's 0.4 V at slow_cold (0.33 V before the tail current was raised). The bias lift at each edge gives the pair about three times the mirrored tail current while the tank grows, and the tank overshoots to 946 mV differential at typical before it settles at 574 mV (model bench). The rows hold, and the largest collector-emitter voltage is 1.39 V at fast_hot and 1.43 V at the crossing of fast MOS, 1.32 V and -40 C on the carrier bench (1.46 V in the oscillator block bench there), against 1.5 V.
- At slow_cold the first pulse after a code change is up to 1.0 ps short of its final skew, and 6.2 ps after the jump from code 7 to code 1, because the logic clock falls 0.69 ns after CLK and leaves about 0.45 ns. Calibration never compares the first pulse at a code, and every pulse after DONE is the second or a later one at its code.
- At fast_hot only code 7 lies above the best code 6 (skew 23.3 ps at code 7). The skew delay's two 300 uA references draw 1.74 mW with the clock tree at typical (skew delay block bench), and the power row reads 7.86 mW.
- Between pulses the tail mirror sits in triode with its drain at VSS. When the switches close, its drain lifts the gate node IBIAS through the channel capacitance, and the gate recovers through the 50 uA diode over a few nanoseconds. The pair then draws 2.73 mA while the tank grows at typical, against 0.94 mA with the clock held high, and a long gate's amplitude falls from its first maximum of 946 mV to 574 mV as the bias recovers (model bench, 679 to 434 mV at slow_cold, 1148 to 730 mV at fast_hot). The lift also reaches the buffer's reference, so the buffer draws 6.1 mA while it is on at fast_hot. In a continuous train the gate settles lower between pulses than after a pause, so the output of the pulses after DONE is 13 to 15% below the carrier bench's three pulses after a pause. The rows are measured with all of this, and the model takes its loop gain at the pair current of the start-up.
- clka rises about 150 ps after the CLK edge at typical instead of the planned 100 ps, and the clka and clkb drivers fall about 0.25 ns after the clock. The tank keeps 0.53 to 0.62% of its amplitude at the next edge at the crossings (oscillator block bench), inside the plan's 1%.
- With the oscillator's wiring resistance extracted, the loop gain at the start-up's pair current is 93.0 to 94.6% of the capacitance-only figure, short of the plan's 95% (Layout, `make compare`). The loop gain itself is 3.4 to 4.2.
- signoff joins each HBT terminal at one point of its net on the resistance extraction, so no bench sees the wiring between the HBTs of one bus. Each bus is labelled at the middle of its row, which puts the resistance from the bus's middle to its capacitors and switches into every bench, and a collector bus narrowed to one thin line would not show in any of them (design failures). signoff/pending carries this as a tool row, with the narrowed tank leads as the planted fault that stands in.
- The core now starts without skew: code 0, which has no skew, starts in 0.52 ns at typical in the calibration bench, so something in the drawn cell still kicks the tank differentially when both switches close together. What it is has not been traced. The skew fault no longer fails a row and stands in signoff/pending. With no skew the phase would follow noise instead of the edge (the model's noise phase at typical is 6.0 deg rms with the skew fault against 0.085 deg), which no transistor row can show, because ngspice's devices are silent in transient.
- At slow MOS, 1.08 V and 105 C the glitch generator's longest window (WIDTH 3) closes 19 ps after CLK falls, where its clk_int gate ends it (range crossings).
- The supply pin to each buffer load drops 9.9 mV at the peak of the pulse at fast_hot against the plan's 10 mV, and the buffer's tail switch strips carry 1.53 mA while the buffer is on against their 1.56 mA limit (Layout).
- The calibration's mismatch samples 5 to 12 at typical in doc/crossings.md ran on an earlier circuit and have not been run again on this one.
- The sign-off run used 219.8 CPU minutes against the plan's 180, and the full bench 36 to 37 minutes of analysis a corner against 30 (Run time). On 2 cores the run needs at least 110 of CI's 120 minutes. The finger merge is the one lever built; the full bench's points and its co-simulation have not been cut further.
- The calibration logic cannot keep up with the comparator at slow_cold once it has gate delays. Routed through the stock flow and timed against the circuit's own interface timing, it misses setup by 0.447 ns at the slow library corner (`make flow` at 5fe83ab): the decision settles 288 ps before the logic clock falls, where the routed logic needs it 0.73 ns before, and track changes 0.71 ns after that edge, where the best hold starts to track 0.382 ns after it. With the logic's delays put into the co-simulation on the circuit before the core change, the calibration at slow_cold ended on code 0 with a ratio of 1.90, and its pulses after DONE started in 0.94 ns with far less than 150 mV and a phase no longer pinned by the skew, so the startup, output, phase and function rows failed at slow_cold as well (one run outside CI, doc/failures.md). That run has not been repeated on the present circuit, where code 0 alone starts in 0.69 ns at slow_cold, so the slow_cold figures of the calibration, startup, phase and function rows and of the output in a train hold for logic without gate delays. Every co-simulated bench runs the logic without gate delays, so none of the rows shows it. The logic delay block bench gives the routed paths in the kit's cells at each corner (table under Block benches), and slow_cold is no faster than the slow library's 125 C. The interface has to change, and the design failure names the two ways out.

## Run time

The sign-off benches integrate by the trapezoidal rule. The full bench takes the calibration at a 2 ps step, the 16 pulses after DONE at 0.099 ps and the long gate at 1 ps. A Verilog-A device compiled by OpenVAF bounds the step through $bound_step, from a bound that the deck sets as a node voltage, so the window costs no breakpoints. The calibration bench takes its co-simulated run at 2 ps, one pulse of each code at 1 ps, and the long gate only at the calibrated code. At 2 ps the calibration gives the same comparator decisions, code and DONE instant as at 1 ps (typical, extracted, all 39 decisions), and at 1 ps the same as gear at 0.5 ps.

The drawn cells are simulated as signoff extracts them, with their wiring resistance and capacitance, with one change. Magic writes every MOS finger as its own device, and with the resistance extracted each finger's terminals become their own nodes, so device evaluation and the matrix are most of the CPU. `make merged` (`illsrr/merge.py`) writes each group of equal fingers as one device with the multiplier m and the group's mean junction areas and perimeters. Each terminal's contact nodes are joined in one node, and the wiring between them is reduced exactly for the fingers' currents held equal, so the joined node reads the fingers' mean voltage. A group whose contacts on one terminal spread by more than 10 ohm a finger (`SPREAD` in `illsrr/merge.py`) stays apart, because the fingers' currents then differ. The capacitances are untouched, and every HBT stays its own instance for mismatch. On the carrier bench at typical, on the same extraction, the merged netlist gives the figures of Magic's to the fourth digit (carrier 24.101 GHz in both, output 235.335 against 235.332 mV, leakage 37.102 dB in both, largest HBT collector-emitter voltage 1.14 V in both) in 110 s of ngspice analysis time against 162 s. PSP's nf was not used for the merge, because it models one device with shared diffusions: with nf the attenuator's off-state coupling halved and the output rose by 2 to 3% (capacitance-only extraction).

Before the wiring resistance was extracted, the deck's own changes (the bound-step limiter, trapezoidal integration at 1 ps, the calibration at 2 ps and one pulse a code) had brought the full bench at typical from 3746 s of CPU on the schematic (commit 24b73bd) to 1807 s on the drawn cells extracted with capacitance alone and merged (commit fca3fae), and a whole CI run to 8243 CPU seconds (commit a7e92a6).

The whole `.ci/run` on a clean clone of 24846ff with an empty home folder (its circuit is that of e0c3d0e) ended with exit 0 in 41.5 minutes on 8 cores and used 219.8 CPU minutes of user time: SIGNOFF PASS for the oscillator and the attenuator, and SIGNOFF OPEN for illsrr with setup_slack and the skew fault open. Every figure of Results repeated in it to its printed digits. Each bench took the following ngspice analysis time in that run, summed over its simulations, with the benches of all three configurations sharing the 8 cores, against its `minutes`.

| Bench | typical | slow_cold | fast_hot | minutes |
|---|---|---|---|---|
| full | 2188 s | 2205 s | 2238 s | 110 |
| full at 1.08 V and 105 C, 1 ps over the 16 pulses | 514 s | 499 s | 550 s | 110 |
| calibrate (co-simulated run) | 417 s | 368 s | 373 s | 45 |
| calibrate, each of the 4 mismatch samples at typical (co-simulated run) | 418 to 439 s | | | 45 |
| calibrate, one pulse of each code, 8 runs | 227 s in all | 128 s in all | 123 s in all | 45 |
| carrier | 116 s | 122 s | 120 s | 20 |
| width | 51 s | 52 s | 49 s | 20 |
| model (injection run and whole source; the tank's AC and noise sweeps print no analysis time) | 93 s | 91 s | 76 s | 10 |
| oscillator (oscillator configuration) | 168 s | 180 s | 166 s | 30, signoff's default |
| attenuator (attenuator configuration) | 60 s | 66 s | 59 s | 30, signoff's default |

The rows at 1.08 V and 105 C added three runs of the full bench with the window at 1 ps, about 26 minutes of analysis in this run, and the shunt fault three carrier runs. The oscillator and attenuator benches integrate by the trapezoidal rule at 1 ps instead of gear at 0.5 ps, which about halved their time. The whole run used about as much CPU as the run at abd95cb on the circuit before (218.5 CPU minutes), so on a machine with 2 cores it needs at least 110 minutes, close to CI's 120. The plan's budgets (Pulse source architecture, Layout) are at most 180 CPU minutes for the whole run and 30 for the full bench at a corner, and both are missed (see Open design issues). The full bench's `minutes` is 110 and the calibration command's 45, each more than twice the longest time above.

## Files

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the two levels above (`pulse_source.sp`, `illsrr_top.sp`) that the benches include |
| `rtl/cal_fsm.sv` | Calibration state machine |
| `flow/` | Configuration, constraints and routing tracks of the logic for the stock OpenROAD flow, and its timing script |
| `benches/` | Sign-off benches (`full`, `carrier`, `width`, `oscillator`, `attenuator`, and the decks of the `calibrate` command), the step limiter, block benches in `benches/blocks/`, the model's block decks in `benches/model/`, and the logic's Icarus benches in `benches/logic/` |
| `illsrr/` | Measurements, the calibration command, the start-up model with its bench and long records, the logic bench command, the logic flow's runner, the crossings, the finger merge of the extracted cells, the supply drop of the drawn oscillator, deck assembly, the width sweep and the plots |
| `tests/` | Tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `layout/` | One KLayout script a drawn cell |
| `doc/crossings.md` | The range crossings, written by `make crossings`, and the calibration's mismatch runs |
| `doc/datasheet.md` | The datasheet |
| `doc/` | Design review, design failures, pictures |
