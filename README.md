# illsrr: 24 GHz pulse source

illsrr is a duty-cycled 24 GHz pulse source for the UWB front end of a short-range radar chip, in IHP SG13G2 at 1.2 V. Each rising edge of a 500 MHz clock starts a gated LC oscillator of npn13G2 HBTs. Its two emitter switches close a few picoseconds apart, so for that skew the whole tail current flows through one half of the tank. The current impulse leaves the tank with a large initial voltage of fixed phase, and the carrier reaches full amplitude within a few hundred picoseconds, phase-locked to the edge instead of growing from noise. The oscillator is off while the clock is low, so no carrier leaks and no current flows between pulses.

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

Every figure below is from one run of `.ci/run` (`make check`) on a clean clone at commit 8387177, with an empty home folder, except the model rows, which are from the run at abd95cb: the model bench of the first run failed at slow_cold, because the slower recovery of the tail mirror there left its injection run unsettled, and 03d63bc mended the model bench alone. The whole run at abd95cb then ended green: it repeated all 199 figures of the run at 8387177 to the last printed digit, measured the model rows at every corner, caught every planted fault, and ended `SIGNOFF OPEN` for illsrr with setup_slack alone open and `SIGNOFF PASS` for the oscillator and the attenuator. Both runs simulate the oscillator and the attenuator as drawn and extracted with their wiring resistance and every other block on its schematic. signoff extracts both cells with resistance and capacitance, and the benches simulate that extraction with its parallel MOS fingers merged (see Run time). Mismatch rows use the four fixed-seed samples at the typical corner. signoff labels every row of this configuration "met on the schematic", because some of its blocks stay schematic. The datasheet holds the same table with the source and run of every figure.

| Row | Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_typical, function | calibrated pulses with 150 mV and an in-band carrier | at least 16 | 16 | 16 | 16 |
| startup | worst of the 16 pulses after DONE, at the tank | at most 0.8 ns | 0.522 ns | 0.697 ns | 0.546 ns |
| phase | carrier phase spread over the 16 pulses | at most 10 deg | 0.10 deg | 0.03 deg | 1.39 deg |
| phase_step | largest step over the 16 pulses | at most 0.1 ps | 0.099 ps | 0.099 ps | 0.099 ps |
| power | average at 500 MHz | at most 16 mW | 7.00 mW | | |
| calibration | calibrated over best start-up | at most 1.10 | 1.000 | 1.000 | 1.003 |
| calibration_mismatch | the same, 4 mismatch samples | at most 1.10 | 1.000 to 1.061 | | |
| startup_mismatch | start-up at the calibrated code, 4 samples | at most 0.8 ns | 0.422 to 0.454 ns | | |
| frequency | carrier | 22.5 to 26.5 GHz | 24.05 GHz | 23.27 GHz | 24.94 GHz |
| output | pulse peak-to-peak into 100 ohm | at least 150 mV | 247 mV | 172 mV | 279 mV |
| leakage | attenuator off, below the pulse peak | at least 25 dB | 37.0 dB | 35.7 dB | 35.0 dB |
| hbt_vce | largest collector-emitter voltage of the 29 HBTs | at most 1.5 V | 1.14 V | 1.02 V | 1.26 V |
| width_short (stretch) | shortest pulse at half maximum | at most 0.6 ns | 0.258 ns | 0.281 ns | 0.246 ns |
| width_long (stretch) | longest pulse at half maximum | at least 1.2 ns | 0.448 ns, unmet | 0.394 ns, unmet | 0.486 ns, unmet |
| model_agreement | model start-up against the transistors at code 4 | at most 15% | 7.4% | 2.7% | 12.0% |
| bandwidth (stretch) | -10 dB band of the model's shortest pulse | at least 1.5 GHz | 5.31 GHz | 4.54 GHz | 5.82 GHz |
| logic_bench, logic_reset | logic bench failures, unknown logic outputs after reset (RTL, no corner) | 0 each | 0 and 0 | | |
| setup_slack | worst setup slack of the routed logic, slow and fast library | at least 0 ns | -0.631 ns, unmet | | |
| hold_slack | worst hold slack, the same | at least 0 ns | 0.121 ns | | |
| routing | violations after detailed routing of the logic | 0 | 0 | | |

The calibration keeps the best of the eight codes at typical and slow_cold, and code 7 against the best code 6 at fast_hot, a ratio of 1.003. Each code's start-up alone at typical, from the calibration bench in the same run, is 0.731, 0.511, 0.453, 0.429, 0.424, 0.432, 0.450 and 0.465 ns for codes 0 to 7. DONE rises 34.1, 34.2 and 35.0 periods after RST_N at typical, slow_cold and fast_hot (limit 36). Of the mismatch runs beyond the sign-off run (doc/crossings.md), the four samples at slow_cold were run again on the resistance extraction at 6f32bcc (circuit of 8387177) and pass with a worst ratio of 1.023; the twelve at typical ran on the capacitance-only extraction and have not been run again.

The largest phase change between consecutive pulses after DONE (`full.phase_max_change_deg`, printed beside the rows) is 0.06, 0.02 and 1.39 deg at typical, slow_cold and fast_hot. The planted faults are caught: the tank inductance slip by the frequency row (17.2, 16.6 and 17.8 GHz at typical, slow_cold and fast_hot, CI run at abd95cb), the late starved inverter fed from the early bias by the output row (77, 25 and 69 mV, the same run), the logic that keeps a code which wins either comparison by the logic bench (108 failures), the unconnected attenuator finger by LVS, and the oscillator's tank leads narrowed to a thin Metal2 line by the oscillator bench, which finds no settled carrier. setup_slack is missed because the routed logic cannot keep up with the comparator at slow_cold (see Open design issues).

The output at slow_cold (172 mV on the carrier bench) is the row with the least margin, and the pulses after DONE in the full bench, at the calibrated code in a long train, sit lower than the carrier bench's three pulses, which follow the operating point (see the design failures). The longest pulse is bounded by the clock's high time, so width_long is out of reach of this architecture at 50% duty, as the plan states.

![Calibration and the first calibrated pulse](doc/calibration.png)

The plot is drawn by `illsrr.plot` from the calibration bench at typical in the CI run at 8387177. `make main` draws it from a run of its own.

## Plots

The datasheet plots are drawn from runs at the three corners, with the oscillator and the attenuator extracted with their wiring resistance and their fingers merged, as in the sign-off benches, and every other block on its schematic. `make plot-runs` makes the runs in `build/plots/`, with at most two ngspice processes at once, and `make plots` then draws every plot from those runs in a few seconds, without simulating, and prints the figures that it reads off them. Each title names the bench and the commit that the run was made at. The present plots were drawn by the same commands (`python -m illsrr.datasheet carrier FOLDER` and `startup FOLDER`) from the carrier and calibrate runs of the CI run at 8387177, which are the runs of `make plot-runs` with the mismatch samples left out, and from one width sweep at 76f8ea0, whose circuit is that of 8387177 (its uncommitted changes were to the documents and the plot titles), which took about 4 minutes of wall time. The calibration trace (`doc/calibration.png`) is from the calibration bench at typical in the CI run at 8387177, and the model plots (`doc/model_envelope.png`, `doc/model_spectrum.png`) are from the model bench runs of the CI run at abd95cb, by `python -m illsrr.model_records --runs FOLDER`.

| Plot | Contents | Run |
|---|---|---|
| `doc/carrier_pulse.png` | Envelopes of the differential tank voltage and of the output into 100 ohm over the carrier bench's third short pulse (code 4, WIDTH 0), from the CLK edge | carrier bench, `signoff sim` |
| `doc/startup_codes.png` | Start-up of each skew code alone, with the calibrated code circled | calibrate bench, `signoff sim` without the mismatch samples |
| `doc/pulse_width.png` | Output pulse width at half maximum for WIDTH 0 to 3 | width sweep, `python -m illsrr.width_sweep CORNER` outside signoff |

The width bench of the sign-off run holds WIDTH 0 and 3 only. The width sweep runs the width bench's own deck (`benches/width.sp`) with its two WIDTH settings replaced, once for WIDTH 0 and 1 and once for 2 and 3, and reads the second pulse at each setting with the width bench's own measurement. Its WIDTH 0 and 3 figures agree with the width rows under Results within 1 ps.

The figures below are those that `illsrr.datasheet` printed while drawing the plots (carrier and calibrate benches at 8387177, width sweep at 76f8ea0), all with the drawn cells extracted with their wiring resistance.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Output of the third short pulse, peak-to-peak | 247.4 mV | 172.3 mV | 278.9 mV |
| Tank envelope, largest before CLK falls | 382 mV | 242 mV | 491 mV |
| Tank envelope, largest after CLK falls, and its time from the edge | 462 mV, 1.29 ns | 333 mV, 1.40 ns | 604 mV, 1.22 ns |
| Output above half maximum, WIDTH 0, from the edge | 0.371 to 0.627 ns | 0.559 to 0.839 ns | 0.286 to 0.534 ns |
| Output width at half maximum, WIDTH 0, 1, 2 and 3 (ns) | 0.258, 0.323, 0.387, 0.448 | 0.281, 0.320, 0.351, 0.394 | 0.246, 0.328, 0.409, 0.486 |
| Calibrated code | 4 | 3 | 7 (best 6) |
| Start-up of the calibrated code | 0.424 ns | 0.582 ns | 0.404 ns |
| Start-up of codes 0 to 7 (ns) | 0.731, 0.511, 0.453, 0.429, 0.424, 0.432, 0.450, 0.465 | 0.925, 0.677, 0.602, 0.582, 0.597, 0.625, 0.608, 0.598 | 0.694, 0.541, 0.476, 0.442, 0.422, 0.409, 0.403, 0.404 |

The calibration keeps the fastest code at typical and slow_cold, and at fast_hot code 7, 1.2 ps slower than the best code 6 (ratio 1.003). The tank envelope grows by another 21 to 37% in the 0.2 to 0.4 ns after CLK falls, before the oscillator is off, and is largest there. The attenuator's window has closed by then at every corner, so the output does not show it.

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

The tail mirror row holds its fourteen tail fingers with the reference and the buffer's reference in its centre and a dummy at each end, every unit one 10 um finger on its own diffusion. The buffer's current source is two rows of 25 fingers of 10 um with its diode between them and a dummy at each end, and the PMOS mirror that feeds that diode is drawn dummy, mirror, diode, mirror, diode, mirror, dummy. The reference and its mirrors reach the ground at one point, the centre of the mirror's source bus, on a Metal5 line to the ground pin. The pin sits on the ground bus where that line lands, so the buffer's tail current shares no wire with the mirror's ground.

![Drawn oscillator](doc/oscillator_layout.png)

The picture shows the diffusion, poly, the metals and the capacitors, each in the kit's colour: TopMetal2 leads and lines to the input capacitors, the TopMetal1 buses, rail and trunks, and the MIM capacitors.

Every wire that carries DC stays within the kit's current density at 105 C (the process specification's limits for 11 years at 105 C) both while the buffer is on and averaged over the period. The layout script gives the width, the current and the limit beside each of them. The currents are from `python -m illsrr.supply fast_hot`, which runs the oscillator block bench on the extracted cell at the corner of the largest currents: the buffer draws 5.78 mA while it is on and 3.32 mA averaged over the period, the core 0.89 mA and 0.64 mA, and the bias 0.58 mA. The largest instantaneous currents in the same run, at the switching edges, are 9.0 mA into the supply pin and 3.9 mA into the tank's centre tap. Those figures, the table and the layout script's comments are from a run of that command during the redraw whose commit was not recorded. The same command at 6b0c85d, whose circuit is that of the CI run at 8387177, gives 5.78 and 3.32 mA for the buffer, 0.88 and 0.63 mA for the core, 0.60 mA for the bias, 8.9 and 3.8 mA at the edges, and a drop of 5.9 mV while the buffer is on and 9.0 mV at the peak, from its idle_ma figure for the bias. The table keeps the earlier figures.

| Path | Drawn | Current on / average | Limit | Margin on |
|---|---|---|---|---|
| Supply pin to the rail | 6 TopVia2 cuts | 6.4 / 3.9 mA | 60 mA | 9.4 |
| Rail to each trunk | TopMetal1 3 um, TopMetal2 3 um over it | 3.2 / 2.0 mA | 93 mA | 29 |
| Trunk to each load | TopMetal1 and TopMetal2, 4 um and 3.8 um | 2.9 / 1.7 mA | 118 mA | 41 |
| Load's supply pad | 36 TopVia1, 152 cuts on each via level | 2.9 / 1.7 mA | 50 mA | 17 |
| Load's collector pad and link | 9 TopVia1, 76 cuts a level, TopMetal1 2 um | 2.9 / 1.7 mA | 12.6 mA | 4.3 |
| Buffer collector buses and strap | TopMetal1 2.7 um and 4 um | 1.45 / 0.83 mA a bus | 40 mA | 28 |
| Each buffer collector | 12 cuts a via level, 2 TopVia1 | 0.36 / 0.21 mA | 2.8 mA | 7.8 |
| Buffer emitter bus, each row | Metal2 to Metal4, 1.55 um | 2.9 / 1.7 mA | 9.3 mA | 3.2 |
| Emitter strap on the axis | Metal2 to Metal4, 3 um | 5.8 / 3.3 mA | 18 mA | 3.1 |
| Tail switch's drain bus | Metal2 to Metal4, 1.5 um under the 3 um strap | 5.8 / 3.3 mA | 9 mA | 1.6 |
| Tail switch's strips | 4 drain strips of Metal1, Metal2 and Metal3 0.26 um | 1.45 / 0.83 mA each | 1.56 mA | 1.08 |
| Buffer source, etail bus | Metal2 and Metal3, 2.5 um | 5.8 / 3.3 mA | 10 mA | 1.7 |
| Buffer source's strips | 26 drain strips of Metal1 and Metal2 0.26 um | 0.22 / 0.13 mA each | 0.96 mA | 4.3 |
| Ground bus | Metal2 and Metal3, 2.7 um | 5.8 / 3.3 mA | 10.8 mA | 1.9 |
| Core collectors | 12 cuts a via level, 2 TopVia1 each | 0.22 / 0.16 mA | 2.8 mA | 13 |
| Core emitter bus and line | Metal2 to Metal4, 1.55 um and 2 um | 0.89 / 0.64 mA | 9.3 mA | 10 |
| Emitter switches' strips | 4 drain strips of Metal1 and Metal2 | 0.22 / 0.16 mA each | 0.96 mA | 4.4 |
| Tail bus and its line to the mirror | Metal2 and Metal3 1.7 um, Metal3 2 um | 0.89 / 0.64 mA | 4 mA | 4.5 |
| Mirror's drain bus | Metal3 1 um | 0.89 / 0.64 mA | 2 mA | 2.2 |
| Mirror's ground | Metal2 and Metal3 1.5 um, then Metal5 2 um | 0.94 / 0.69 mA | 4 mA | 4.3 |

The supply pin to each buffer load drops 5.9 mV while the buffer is on and 9.2 mV at the peak of the pulse, against 10 mV (the same earlier run; 9.0 mV at 6b0c85d).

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
| Wiring capacitance | 824 fF | 50.7 fF |
| Row, extracted with resistance, typical, slow_cold, fast_hot | frequency 24.05, 23.26 and 24.94 GHz (22.5 to 26.5 GHz) | leakage 33.8, 33.8 and 32.0 dB (at least 25 dB) |
| Planted fault | the tank leads narrowed to one 0.2 um Metal2 line with single cuts: the carrier dies and the oscillator bench finds no settled carrier | one finger of each series switch left unconnected: caught by LVS |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

The figures are from the CI run at 8387177 (`.ci/run` on a clean clone with an empty home folder). The oscillator's narrowed-lead fault stops the carrier, so the frequency row can no longer be measured at all, and signoff counts a row that gives no value as no catch. The fault therefore names its own command, the oscillator bench at typical through `signoff sim`, which must fail and report that no carrier settled. The design failures explain why it narrows the leads and not the collector bus: signoff joins every HBT terminal at one point of its net, so a narrowed collector bus is invisible to every bench.

### Resistance against capacitance only

`make compare` extracts the oscillator a second time without its wiring resistance and runs the model and carrier benches on both extractions at every corner, the attenuator extracted with resistance in both. The table is from `make compare` at commit 03d63bc. Q is the tank's with the core off, and the loop gain is the model's at the pair current that the injection run measures while the tank grows.

| Figure | Extraction | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Carrier (carrier bench) | capacitance only | 24.058 GHz | 23.271 GHz | 24.947 GHz |
| | with resistance | 24.053 GHz | 23.265 GHz | 24.945 GHz |
| Output, smallest of three pulses (carrier bench) | capacitance only | 256.7 mV | 180.2 mV | 293.7 mV |
| | with resistance | 247.4 mV | 172.3 mV | 278.9 mV |
| Start-up at code 4, transistors (model bench) | capacitance only | 0.402 ns | 0.573 ns | 0.396 ns |
| | with resistance | 0.424 ns | 0.597 ns | 0.422 ns |
| Tank Q, core off (model bench) | capacitance only | 11.63 | 11.18 | 12.05 |
| | with resistance | 11.30 (97.2%) | 10.86 (97.1%) | 11.73 (97.4%) |
| Loop gain at the start-up's pair current (model bench) | capacitance only | 2.721 | 2.472 | 2.768 |
| | with resistance | 2.596 (95.4%) | 2.360 (95.5%) | 2.624 (94.8%) |
| Pair current while the tank grows (model bench) | capacitance only | 1.183 mA | 0.911 mA | 1.355 mA |
| | with resistance | 1.166 mA | 0.895 mA | 1.325 mA |
| Injected voltage at code 4 (model bench) | capacitance only | 72.2 mV | 31.6 mV | 68.6 mV |
| | with resistance | 60.9 mV | 27.3 mV | 57.6 mV |

Q with resistance is at least 97% of the capacitance-only figure at every corner, and the loop gain at least 95% at typical and slow_cold. At fast_hot the loop gain is 94.8%, 0.2 points short of the 95% that the plan budgets, partly because the pair current is 2% lower with resistance. What is left of the tank lines' resistance costs most of the rest: on the cell as drawn at bcb3f16, a copy of the model's tank deck at typical with every wiring resistor of ta and tb set to 1 mohm read Q 11.85 against 11.55, and 11.88 with every wiring resistor of the cell so set (outside CI). The resistance costs the output 4 to 5% and delays the start-up at code 4 by 22 to 25 ps, mostly through the injected voltage, which falls by 14 to 16%. That loss sits in the loop that the injection closes from the emitter capacitors through the switches and the tail capacitor back through the ground: on the cell at bcb3f16, a copy of the injection deck at typical with the wiring resistance of e1 and e2, the tail, clka and clkb and the ground set to 1 mohm read 66.0 mV against 55.1 mV, and with that of the ground, the tail, the emitters or the switch gates alone 58.9, 58.1, 56.7 and 56.8 mV (outside CI).

## Commands

You need the tools listed under Tools on your PATH and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). The first command builds the logic and the layouts, runs the calibration bench at the typical corner (the whole circuit calibrating itself with the logic co-simulated, a few pulses after DONE, and each skew code alone), prints its figures and writes `doc/calibration.png`. It took about 11 minutes of ngspice analysis time in the CI run above:

    make main

The second command runs the unit tests and `signoff run` on every configuration in `signoff/`, side by side:

    make check

While you work on one bench at one corner, `make bench BENCH=carrier CORNER=slow_cold` runs it through signoff, and `make block BLOCK=skew_delay CORNER=fast_hot` runs a block bench from `benches/blocks/` outside signoff. `make calibrate CORNER=typical` runs the calibration bench outside signoff on the schematic. `make layout` writes the GDS of every drawn cell into `build/layout/` and its picture into `doc/`. `make crossings` runs every block bench and the carrier bench, one at a time, at the range crossings and writes `doc/crossings.md`. `python -m illsrr.crossings glitch_gen` runs the named blocks only and keeps the other rows, each of which names the commit that it ran at. The same document holds the calibration's mismatch runs beyond the sign-off run, written from `signoff sim` run folders by `python -m illsrr.crossings --mismatch FOLDER`. `make plot-runs` and `make plots` make the datasheet plots (see Plots). `make merged` writes the drawn cells as signoff extracts them with their wiring resistance, with each group of equal parallel MOS fingers written as one device with a multiplier, into `build/merged/`, which the sign-off benches simulate (see Run time). `make compare` runs the model and carrier benches at every corner on the oscillator extracted with and without its wiring resistance, and `python -m illsrr.supply fast_hot` runs the oscillator block bench on the extracted cell and prints the drop from the supply pin to each buffer load and the cell's currents (see Layout).

`make logic` runs the calibration logic's own benches in Icarus, the same command that signoff runs as the `logic` bench (rows logic_bench and logic_reset, at no analog corner). The first bench (`benches/logic/cal_bench.sv`) runs `rtl/cal_fsm.sv` beside a reference model (`cal_model.sv`) written from the calibration sequence under Calibration. Each of them has its own stand-in for the detector and comparator (`front_end.sv`), which holds an envelope sample for every code and a comparator offset, samples best on a track pulse, and exchanges the comparator's inputs while swap is high. Code, track, swap and DONE are compared in every pulse. The tables cover the best code first, last and in the middle, ties, codes that never start, leads inside the offset of either sign, a reset in the middle and in the last group of a calibration, CAL_EN changed without a reset, and bypass with CODE_IN stepped. After each calibration the code must also equal the winner that the table gives directly, and DONE must rise within 36 periods of RST_N. The second bench (`reset_test.sv`) asserts RST_N after every number of falling edges through a calibration and past DONE, in bypass, and with CAL_EN toggled around and during a calibration, and counts the outputs that are unknown (X or Z) on a 50 ps grid from the first fall of RST_N. The command prints `failures` and `unknown_outputs`, and it fails when Icarus reports an error or a summary line is missing. It takes about a second.

The planted logic fault (`tests/faults/either_comparison.patch`) lets a code win when it wins either comparison instead of both, so a lead inside the offset displaces the best code. With it applied the logic bench reports 108 failures.

`make bench BENCH=model CORNER=typical` runs the start-up model's bench at one corner (`illsrr/model_bench.py`). It measures the tank's Q with the core off and its admittance and noise with the core on at five tail currents (`benches/model/tank.sp`, AC and .noise), the switch instants, the injected voltage, the pair current and the limit amplitude in a 3 ns gate of the oscillator driven through the clock tree and skew delay at code 4 (`benches/model/inject.sp`), and the transistors' start-up at code 4 in the whole pulse source, then runs the model (`illsrr/model.py`) and prints `startup_error_pct`, `bandwidth_ghz` and the model's own figures. It took 121 to 143 s of analysis a corner in the CI run at 8387177, with other benches sharing the cores. `make model-runs` runs it at the three corners, and `make model-records` then writes the model's long records (4096 pulses with tank noise, the spectrum of a train of 512 pulses) and the plots `doc/model_envelope.png` and `doc/model_spectrum.png`. The model is described in the datasheet.

The planted circuit fault that the model sees (`tests/faults/skew_shared_bias.patch`) feeds the late starved inverter from the early bias, as if copied from the early path. No code then injects a current impulse: the model bench, run outside signoff at typical with every block on its schematic (`python -m illsrr.model_bench typical`, circuit of 7dd4833), reads an injected voltage of 0.02 mV against 104 mV and a noise phase of several hundred degrees, and the transistors start in 0.97 ns. In the CI run at abd95cb the output row fails at every corner (77, 25 and 69 mV, drawn cells extracted with their wiring resistance).

`make flow` takes the calibration logic (`rtl/cal_fsm.sv`) through the stock OpenROAD flow for ihp-sg13g2 in `$FLOW_HOME` to a routed layout, on two cores, with every work folder under `build/flow/`. The flow's configuration is `flow/config.mk` and its constraints are `flow/cal_fsm.sdc`. It repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners with a 5% derate. The routed layout is then timed again in one OpenSTA session for each corner, and the command prints the worst setup and hold slack over both corners and the violations left after detailed routing. These are the figures of the `flow` bench, which `signoff sim signoff/illsrr.toml flow` runs. The run takes about 1.5 minutes and 2 CPU-minutes. The flow's own `make lvs` fails as installed, and signoff needs no LVS of the logic.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog, Python 3.11 with numpy, matplotlib and pytest (installed into `.venv` from `requirements.txt` by `make venv`), KLayout 0.30 for the layout scripts, OpenVAF for the full bench's step limiter (`benches/step_limit.va`), OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and Yosys for the logic's flow, and the sign-off command `signoff`. `signoff` judges every figure of the specification at every corner. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, block and planted fault that is not met or not built yet, each with its reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| CLK | input | 500 MHz CMOS clock, each rising edge starts a pulse |
| IBIAS | input | 50 uA into the pin, reference for every mirror |
| RST_N | input | Low resets the logic, calibration starts when it rises |
| CAL_EN | input | High calibrates after reset, low takes CODE_IN |
| CODE_IN[2:0] | input | Skew code used while CAL_EN is low |
| WIDTH[1:0] | input | Gate window, 0 shortest |
| GATE_EN | input | Low holds the attenuator off |
| OUTP, OUTN | output | Differential pulse into 100 ohm |
| CODE[2:0], DONE | output | Code in use, and calibration finished |

## Calibration

After RST_N rises and two flip-flops have synchronised it, each code from 0 to 7 gets four pulses: a settling pulse at the new code, a comparison of the live sample with the best one, the same comparison with the comparator's inputs exchanged, and an update pulse in which the best hold samples if the code won both comparisons (code 0 always does). A code wins only when it wins both ways, so the comparator's offset becomes a dead band and cannot walk the choice along the codes. Swap is high only for the exchanged comparison, and track only for the update pulse. In the last group the winner is applied before the last pulse in place of an update pulse, and DONE rises at that pulse's falling edge, so every pulse after DONE follows one at the same code. Calibration takes 32 pulses. With CAL_EN low the code follows CODE_IN and DONE is high after reset. A calibration, once started, runs to its end whatever CAL_EN does. Outside a calibration, CAL_EN low makes the code follow CODE_IN, and a rise of CAL_EN holds the code until the next reset calibrates.

The logic acts on the falling edge of its clock, which is delayed by about 0.45 ns after the CLK falling edge at typical, so that the comparator has resolved and the new code settles while the oscillator is off. The envelope detector samples the tank through two npn13G2 transconductors whose collector current grows with the carrier amplitude, so a better code gives a lower held level. The comparator reads the held samples about 0.52 ns after the CLK edge at typical.

## Block benches

These figures are from `make block BLOCK=name CORNER=corner` on the schematic of the current circuit. The skew delay bench steps the code through 0 to 7, four pulses each, and then jumps to code 1, with each change timed about 30 ps after the logic clock falls. An error is the skew of the first pulse at a code less the skew of that code held alone. The comparator bench reads the decision through the logic's buffer and gives the margin to the logic clock's falling edge for an input of 12 mV, the pair's offset at three sigma, which is the smallest difference that a code must resolve to win both ways. The hold and detector benches read the holds at a fixed phase with the comparator in reset, and their hold is 30 pulses, the longest for which calibration keeps best.

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| skew_delay | skew at codes 1 and 7 | 4.3, 39.3 ps | 6.6, 63.8 ps | 2.7, 23.2 ps |
| skew_delay | largest error of a first pulse, codes 0 to 7 | 0.12 ps | 1.03 ps | 0.04 ps |
| skew_delay | error of the first pulse after the jump from 7 to 1 | 0.71 ps | 6.2 ps | 0.25 ps |
| skew_delay | error of the second pulse, any change | below 0.01 ps | below 0.01 ps | below 0.01 ps |
| comparator | margin to the logic clock, 12 mV input | 488 ps | 104 ps | 617 ps |
| logic_delay | logic clock to track at the port, through the routed clock tree, in the kit's cells (commit f2af926) | 0.424 ns | 0.671 ns | 0.301 ns |
| logic_delay | decision through its four routed gates to a register (the same runs) | 0.359 ns | 0.572 ns | 0.261 ns |
| comparator | margin to the logic clock, 5 mV input | 464 ps | 18 ps | 601 ps |
| comparator_hold | best move over 30 firings, swap held | 0.91 mV | 0.29 mV | 0.54 mV |
| comparator_hold | share of the live-to-best difference that a swap moves onto best | 7.7% | 6.2% | 7.8% |
| env_detector | live split between a nominal and a 10% later start-up | 35.1 mV | 26.5 mV | 43.9 mV |
| env_detector | best move over 30 pulses against the later start-up | 24.2 mV | 13.6 mV | 34.5 mV |
| env_detector | live less best at the same skew | -1.6 mV | 9.9 mV | -1.7 mV |

The slow_cold figures of the comparator, hold and detector benches come from the range crossing at slow_cold (doc/crossings.md, commit 4784301), which simulates the drawn cells extracted; the others are from `make block` on the schematic at the same commit. The detector's split is below the plan's 30 mV budget at slow_cold. Its best move is two to three times the comparator's offset at three sigma (12 mV), and live and best now agree within it (see Open design issues).

The calibration bench (`make calibrate CORNER=corner`, schematic, every block on its schematic without wire loads) on the current circuit gives the following. Each code's start-up is that code alone from rest.

| Corner | Calibrated code | Best code | Ratio | Start-up of codes 0 to 7 (ns) |
|---|---|---|---|---|
| typical | 4 | 4 | 1.000 | 0.835, 0.381, 0.343, 0.330, 0.330, 0.338, 0.350, 0.361 |
| slow_cold | 7 | 3 | 1.059 | none, 0.511, 0.473, 0.467, 0.482, 0.498, 0.492, 0.494 |
| fast_hot | 6 | 6 | 1.000 | 0.738, 0.381, 0.338, 0.315, 0.303, 0.297, 0.297, 0.300 |

On the schematic at slow_cold, codes 4 and 5 each beat the stored best although their held levels were 5.6 and 3.8 mV worse, and the calibration walks on to code 7. With the drawn cells extracted (`signoff sim signoff/illsrr.toml calibrate --corner slow_cold`, commit 4784301) it keeps code 3, the best, and its four mismatch samples end on codes 2 to 4 with ratios up to 1.008 (doc/crossings.md). Before the hold repairs both slow_cold and fast_hot ended on code 7.

## Open design issues

These are known from the block benches and the sign-off run, and are not rows of the specification that fail.

- Each change of swap still moves best 6 to 8% of the way to live (comparator_hold block bench), because best is connected to the comparator's input node, which held live. With 108 fF holds and 1 um swap switches this is half of what it was. Over a hold of 30 pulses against the live samples of a start-up 10% later, best moves by 24.2 mV at typical, 13.6 mV at slow_cold and 34.5 mV at fast_hot (envelope detector block bench, Block benches above), against a comparator offset at three sigma of 12 mV (the design review's estimate). The move favours later codes, because a losing code's level is higher than best. A source follower between each hold and the swap was tried and dropped. At slow_cold its output sits about 0.45 V above VSS, where neither an NMOS nor a PMOS latch input has drive at 1.08 V, and its offset would sit outside the swap, where the two-way comparison does not cancel it. Shorting the two inputs during the swap made the share worse (9.8%).
- The detector's rectifier pair now runs at 80 uA into a 500 ohm level load, so that the 8 um hold switches and 108 fF holds settle within the sampling window. This raises the detector's supply by an estimated 0.3 to 0.4 mW (from its bias currents, not measured), over the plan's 0.3 mW budget for the whole detector. Its split for a 10% later start-up is 35.1, 26.5 and 43.9 mV at typical, slow_cold and fast_hot, short of the plan's 30 mV at slow_cold.
- The comparator now fires after the hold switches have opened, which costs margin at slow_cold: 104 ps for a 12 mV input and 18 ps for 5 mV to the logic clock's falling edge (comparator block bench).
- Under mismatch at typical, on the capacitance-only extraction (4784301), eight of the twelve samples keep a code below the best (2 or 3 against 4), the worst with a ratio of 1.084 against the limit of 1.10 (sample 7, doc/crossings.md). Before the hold repairs the worst of twelve was 1.050. A code must beat best both ways, so two codes whose levels differ by less than the comparator's offset cannot displace each other, and the ratio under mismatch is set by the detector's split against that offset.
- At slow_cold the first pulse after a code change is up to 1.0 ps short of its final skew, and 6.2 ps after the jump from code 7 to code 1, because the logic clock falls 0.69 ns after CLK and leaves about 0.45 ns. Calibration never compares the first pulse at a code, and every pulse after DONE is the second or a later one at its code.
- The skew delay's new reference moved the code range: code 7 gives 39.3, 63.8 and 23.2 ps at typical, slow_cold and fast_hot, against 39.9, 55.1 and 27.4 ps before, and at fast_hot only code 7 lies above the best code 6. Its two 300 uA references raise the clock tree and skew delay supply from 1.09 mW to 1.74 mW at typical (skew delay block bench), and the power row read 6.24 mW in the sign-off run before the glitch and hold repairs and 7.02 mW after them.
- With every block on its schematic, the calibration at slow_cold still keeps code 7 over the best code 3, with a ratio of 1.059 against 1.056 for the circuit before the hold repairs. With the drawn cells extracted it keeps code 3. In the schematic run codes 4 and 5 each beat the stored best although their held levels were 5.6 and 3.8 mV worse, so something still favours live by a few millivolts there, and it has not been traced.
- In the capacitance-only run at 7dd4833 the first pulse after DONE sat 0.91 deg (typical) and 0.96 deg (fast_hot) from the phase that every later pulse held, and its cause was not traced. In the run at 8387177, with the wiring resistance extracted, the phase spread over the 16 pulses is 0.10 deg at typical and 1.39 deg at fast_hot, where the largest change between consecutive pulses is also 1.39 deg; which pulse it is at fast_hot has not been read from the waveform.
- Between pulses the tail mirror sits in triode with its drain at VSS. When the switches close, its drain lifts the gate node IBIAS by about 60 mV through the channel capacitance, and the gate recovers through the 50 uA diode over a few nanoseconds. The pair then draws about 1.24 mA while the tank grows at typical, against 0.67 mA with the clock held high, and a long gate's amplitude falls from its first maximum of 455 mV to 323 mV as the bias recovers (model bench at typical, pair current 1.17 mA, oscillator extracted with its wiring resistance, CI run at abd95cb; 341 to 246 mV at slow_cold, 565 to 412 mV at fast_hot). The rows are measured with it, and the model takes its loop gain at the pair current of the start-up. Holding the tail near its running voltage between pulses is one way to keep the current near the plan's 0.7 mA, and it has not been tried.
- clka rises about 150 ps after the CLK edge at typical instead of the planned 100 ps, and the clka and clkb drivers fall about 0.25 ns after the clock, which leaves about 1.1% of the tank amplitude at the next edge against the plan's 1%.
- With the oscillator's wiring resistance extracted, the loop gain at the start-up's pair current is 94.8% of the capacitance-only figure at fast_hot, 0.2 points short of the plan's 95% (95.4% and 95.5% at typical and slow_cold), and the injected voltage at code 4 falls by 14 to 16% (Layout, `make compare`).
- signoff joins each HBT terminal at one point of its net on the resistance extraction, so no bench sees the wiring between the HBTs of one bus. Each bus is labelled at the middle of its row, which puts the resistance from the bus's middle to its capacitors and switches into every bench, and a collector bus narrowed to one thin line would not show in any of them (design failures). signoff/pending carries this as a tool row, with the narrowed tank leads as the planted fault that stands in.
- The range crossings in `doc/crossings.md` and the calibration's twelve mismatch samples at typical beyond CI ran with the drawn cells extracted as capacitance only, and have not been run again on the resistance extraction. The four mismatch samples of the sign-off run are on the resistance extraction. The four samples at slow_cold were run again at 6f32bcc, whose circuit is that of 8387177, with the drawn cells extracted with their wiring resistance, through `signoff sim` outside CI: all pass, the nominal run and samples 1 and 3 keep the best code, sample 2 keeps code 7 against the best 4 and sample 4 code 2 against the best 3, each a ratio of 1.023, and the longest start-up at the calibrated code is 0.602 ns.
- The sign-off run's CPU rose by half with the wiring resistance extracted (Run time): 210.5 and 218.5 CPU minutes in the two whole runs on it against the plan's 180, which needs at least 109 minutes on a machine with 2 cores, close to CI's 120. The full bench is over half of it, and at 43 to 55 minutes of analysis a corner it misses the plan's 30. The finger merge is the one lever built; the full bench's points and its co-simulation have not been cut further.
- The calibration logic cannot keep up with the comparator at slow_cold once it has gate delays. Routed through the stock flow and timed against the circuit's own interface timing, it misses setup by 0.631 ns at the slow library corner (flow bench, CI runs at 7dd4833 and 8387177): the decision settles 104 ps before the logic clock falls, where the routed logic needs it 0.73 ns before, and track changes 0.71 ns after that edge, where the best hold starts to track 0.382 ns after it. With those delays put into the co-simulation, the calibration at slow_cold ends on code 0 with a ratio of 1.90 (one run outside CI, doc/failures.md). Every co-simulated bench runs the logic without gate delays, so none of the rows shows it. The logic delay block bench gives the routed paths in the kit's cells at each corner (table under Block benches), and slow_cold is no faster than the slow library's 125 C. The interface has to change, and the design failure names the two ways out.

## Run time

The sign-off benches integrate by the trapezoidal rule. The full bench takes the calibration at a 2 ps step, the 16 pulses after DONE at 0.099 ps and the long gate at 1 ps. A Verilog-A device compiled by OpenVAF bounds the step through $bound_step, from a bound that the deck sets as a node voltage, so the window costs no breakpoints. The calibration bench takes its co-simulated run at 2 ps, one pulse of each code at 1 ps, and the long gate only at the calibrated code. At 2 ps the calibration gives the same comparator decisions, code and DONE instant as at 1 ps (typical, extracted, all 39 decisions), and at 1 ps the same as gear at 0.5 ps.

The drawn cells are simulated as signoff extracts them, with their wiring resistance and capacitance, with one change. Magic writes every MOS finger as its own device, and with the resistance extracted each finger's terminals become their own nodes, so device evaluation and the matrix are most of the CPU. `make merged` (`illsrr/merge.py`) writes each group of equal fingers as one device with the multiplier m and the group's mean junction areas and perimeters. Each terminal's contact nodes are joined in one node, and the wiring between them is reduced exactly for the fingers' currents held equal, so the joined node reads the fingers' mean voltage. A group whose contacts on one terminal spread by more than 10 ohm a finger (`SPREAD` in `illsrr/merge.py`) stays apart, because the fingers' currents then differ. The capacitances are untouched, and every HBT stays its own instance for mismatch. On the carrier bench at typical, on the same extraction, the merged netlist gives the figures of Magic's to the fourth digit (carrier 24.101 GHz in both, output 235.335 against 235.332 mV, leakage 37.102 dB in both, largest HBT collector-emitter voltage 1.14 V in both) in 110 s of ngspice analysis time against 162 s. PSP's nf was not used for the merge, because it models one device with shared diffusions: with nf the attenuator's off-state coupling halved and the output rose by 2 to 3% (capacitance-only extraction).

Before the wiring resistance was extracted, the deck's own changes (the bound-step limiter, trapezoidal integration at 1 ps, the calibration at 2 ps and one pulse a code) had brought the full bench at typical from 3746 s of CPU on the schematic (commit 24b73bd) to 1807 s on the drawn cells extracted with capacitance alone and merged (commit fca3fae), and a whole CI run to 8243 CPU seconds (commit a7e92a6).

In the CI run on a clean clone at 8387177 (the run of the Results), each bench took the following ngspice analysis time, summed over its simulations, with the benches of all three configurations sharing the machine's 8 cores, so these run above the CPU of a bench alone, against its `minutes`. That run was stopped once its benches had ended, so it has no total. The whole run at abd95cb took 2714, 2735 and 2720 s for the full bench at the three corners.

| Bench | typical | slow_cold | fast_hot | minutes |
|---|---|---|---|---|
| full | 3266 s | 3274 s | 3297 s | 110 |
| calibrate (co-simulated run) | 553 s | 539 s | 488 s | 45 |
| calibrate, each of the 4 mismatch samples at typical | 551 to 592 s | | | 45 |
| calibrate, one pulse of each code, 8 runs | 313 s in all | 154 s in all | 151 s in all | 45 |
| carrier | 135 s | 143 s | 128 s | 20 |
| width | 80 s | 96 s | 93 s | 20 |
| model (gate and whole source) | 121 s | 143 s | 142 s | 10 |
| oscillator (oscillator configuration) | 354 s | 356 s | 349 s | 30, signoff's default |
| attenuator (attenuator configuration) | 138 s | 131 s | 146 s | 30, signoff's default |

The whole CI run at bcb3f16, the first on the resistance-extracted cells, used 210.5 CPU minutes of user time and took 49.3 minutes on the 8 cores, with other jobs sharing the machine; its full bench took 2581 to 2675 s a corner. That is 1.5 times the 137 CPU minutes of the last run on the capacitance-only extraction, and the full bench alone is over half of it. The whole green run at abd95cb used 218.5 CPU minutes of user time and took 50.2 minutes, with a width sweep and a mismatch run of the calibration sharing the machine for part of it. On a machine with 2 cores the same work needs at least 109 minutes, close to CI's 120, and more on a slower machine. The plan's budgets (Pulse source architecture, Layout) are at most 180 CPU minutes for the whole run and 30 for the full bench at a corner: the runs on the resistance extraction are 30 to 38 minutes over the first, and the full bench, at 43 to 55 minutes of analysis a corner in these runs, misses the second. Both stand open (see Open design issues). The full bench's `minutes` is 110 and the calibration command's 45; the longest full bench above, 3297 s under contention, is half of its 110 minutes.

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
