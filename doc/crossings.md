# Range crossings

Each block bench from benches/blocks/ and the carrier bench runs once at each crossing below through `make crossings` (`python -m illsrr.crossings`, with `-j N` for N runs side by side, or with block names and `--at CROSSING` for a few runs). The drawn cells are simulated as the sign-off benches simulate them, extracted by signoff with their parallel fingers merged, and every other block on its schematic. A bound is a row of the specification or what the block needs to work. A figure marked measured has no bound and is recorded. Each row names the commit at which it ran.

| Crossing | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |
|---|---|---|---|---|---|
| typical_low_cold | tt | typ | 1.08 V | -40 C | 50 uA |
| typical_low_hot | tt | typ | 1.08 V | 105 C | 50 uA |
| typical_high_cold | tt | typ | 1.32 V | -40 C | 50 uA |
| typical_high_hot | tt | typ | 1.32 V | 105 C | 50 uA |
| slow_cold | ss | wcs | 1.08 V | -40 C | 45 uA |
| slow_low_hot | ss | wcs | 1.08 V | 105 C | 45 uA |
| slow_high_cold | ss | wcs | 1.32 V | -40 C | 45 uA |
| slow_high_hot | ss | wcs | 1.32 V | 105 C | 45 uA |
| fast_low_cold | ff | bcs | 1.08 V | -40 C | 55 uA |
| fast_low_hot | ff | bcs | 1.08 V | 105 C | 55 uA |
| fast_high_cold | ff | bcs | 1.32 V | -40 C | 55 uA |
| fast_hot | ff | bcs | 1.32 V | 105 C | 55 uA |
| slow_mos_fast_passives | ss | bcs | 1.08 V | -40 C | 45 uA |
| fast_mos_slow_passives | ff | wcs | 1.32 V | 105 C | 55 uA |

| Block | Crossing | Figure | Value | Bound | Result | Commit |
|---|---|---|---|---|---|---|
| carrier | typical_low_cold | frequency_ghz | 24.31 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | typical_low_cold | output_mvpp | 274.3 | at least 150 | pass | e0c3d0e |
| carrier | typical_low_cold | leakage_db | 36.27 | at least 25 | pass | e0c3d0e |
| carrier | typical_low_cold | vce_max_v | 1.172 | at most 1.5 | pass | e0c3d0e |
| carrier | typical_low_hot | frequency_ghz | 24.07 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | typical_low_hot | output_mvpp | 250.9 | at least 150 | pass | e0c3d0e |
| carrier | typical_low_hot | leakage_db | 33.7 | at least 25 | pass | e0c3d0e |
| carrier | typical_low_hot | vce_max_v | 1.111 | at most 1.5 | pass | e0c3d0e |
| carrier | typical_high_cold | frequency_ghz | 24.31 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | typical_high_cold | output_mvpp | 405.3 | at least 150 | pass | e0c3d0e |
| carrier | typical_high_cold | leakage_db | 40.07 | at least 25 | pass | e0c3d0e |
| carrier | typical_high_cold | vce_max_v | 1.383 | at most 1.5 | pass | e0c3d0e |
| carrier | typical_high_hot | frequency_ghz | 24.07 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | typical_high_hot | output_mvpp | 345.3 | at least 150 | pass | e0c3d0e |
| carrier | typical_high_hot | leakage_db | 37.21 | at least 25 | pass | e0c3d0e |
| carrier | typical_high_hot | vce_max_v | 1.328 | at most 1.5 | pass | e0c3d0e |
| carrier | slow_cold | frequency_ghz | 23.4 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | slow_cold | output_mvpp | 229.5 | at least 150 | pass | e0c3d0e |
| carrier | slow_cold | leakage_db | 36.4 | at least 25 | pass | e0c3d0e |
| carrier | slow_cold | vce_max_v | 1.123 | at most 1.5 | pass | e0c3d0e |
| carrier | slow_low_hot | frequency_ghz | 23.15 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | slow_low_hot | output_mvpp | 208 | at least 150 | pass | e0c3d0e |
| carrier | slow_low_hot | leakage_db | 33.99 | at least 25 | pass | e0c3d0e |
| carrier | slow_low_hot | vce_max_v | 1.059 | at most 1.5 | pass | e0c3d0e |
| carrier | slow_high_cold | frequency_ghz | 23.4 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | slow_high_cold | output_mvpp | 365.4 | at least 150 | pass | e0c3d0e |
| carrier | slow_high_cold | leakage_db | 41.3 | at least 25 | pass | e0c3d0e |
| carrier | slow_high_cold | vce_max_v | 1.327 | at most 1.5 | pass | e0c3d0e |
| carrier | slow_high_hot | frequency_ghz | 23.15 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | slow_high_hot | output_mvpp | 308.1 | at least 150 | pass | e0c3d0e |
| carrier | slow_high_hot | leakage_db | 38.82 | at least 25 | pass | e0c3d0e |
| carrier | slow_high_hot | vce_max_v | 1.271 | at most 1.5 | pass | e0c3d0e |
| carrier | fast_low_cold | frequency_ghz | 25.28 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | fast_low_cold | output_mvpp | 322.5 | at least 150 | pass | e0c3d0e |
| carrier | fast_low_cold | leakage_db | 35.76 | at least 25 | pass | e0c3d0e |
| carrier | fast_low_cold | vce_max_v | 1.233 | at most 1.5 | pass | e0c3d0e |
| carrier | fast_low_hot | frequency_ghz | 25.07 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | fast_low_hot | output_mvpp | 286.7 | at least 150 | pass | e0c3d0e |
| carrier | fast_low_hot | leakage_db | 32.91 | at least 25 | pass | e0c3d0e |
| carrier | fast_low_hot | vce_max_v | 1.174 | at most 1.5 | pass | e0c3d0e |
| carrier | fast_high_cold | frequency_ghz | 25.28 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | fast_high_cold | output_mvpp | 439.7 | at least 150 | pass | e0c3d0e |
| carrier | fast_high_cold | leakage_db | 38.48 | at least 25 | pass | e0c3d0e |
| carrier | fast_high_cold | vce_max_v | 1.432 | at most 1.5 | pass | e0c3d0e |
| carrier | fast_hot | frequency_ghz | 25.09 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | fast_hot | output_mvpp | 373.9 | at least 150 | pass | e0c3d0e |
| carrier | fast_hot | leakage_db | 35.32 | at least 25 | pass | e0c3d0e |
| carrier | fast_hot | vce_max_v | 1.391 | at most 1.5 | pass | e0c3d0e |
| carrier | slow_mos_fast_passives | frequency_ghz | 25.32 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | slow_mos_fast_passives | output_mvpp | 241.2 | at least 150 | pass | e0c3d0e |
| carrier | slow_mos_fast_passives | leakage_db | 35.38 | at least 25 | pass | e0c3d0e |
| carrier | slow_mos_fast_passives | vce_max_v | 1.155 | at most 1.5 | pass | e0c3d0e |
| carrier | fast_mos_slow_passives | frequency_ghz | 23.14 | 22.5 to 26.5 | pass | e0c3d0e |
| carrier | fast_mos_slow_passives | output_mvpp | 319.2 | at least 150 | pass | e0c3d0e |
| carrier | fast_mos_slow_passives | leakage_db | 36.38 | at least 25 | pass | e0c3d0e |
| carrier | fast_mos_slow_passives | vce_max_v | 1.336 | at most 1.5 | pass | e0c3d0e |
| oscillator | typical_low_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | typical_low_cold | startup_ns | 0.3249 | at most 0.8 | pass | e0c3d0e |
| oscillator | typical_low_cold | frequency_ghz | 24.28 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | typical_low_cold | vce_max_v | 1.2 | at most 1.5 | pass | e0c3d0e |
| oscillator | typical_low_cold | residue_pct | 0.5721 | measured | pass | e0c3d0e |
| oscillator | typical_low_cold | injected_mv | 0.9259 | measured | pass | e0c3d0e |
| oscillator | typical_low_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | typical_low_hot | startup_ns | 0.4295 | at most 0.8 | pass | e0c3d0e |
| oscillator | typical_low_hot | frequency_ghz | 24.04 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | typical_low_hot | vce_max_v | 1.138 | at most 1.5 | pass | e0c3d0e |
| oscillator | typical_low_hot | residue_pct | 0.5772 | measured | pass | e0c3d0e |
| oscillator | typical_low_hot | injected_mv | 6.722 | measured | pass | e0c3d0e |
| oscillator | typical_high_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | typical_high_cold | startup_ns | 0.2058 | at most 0.8 | pass | e0c3d0e |
| oscillator | typical_high_cold | frequency_ghz | 24.28 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | typical_high_cold | vce_max_v | 1.413 | at most 1.5 | pass | e0c3d0e |
| oscillator | typical_high_cold | residue_pct | 0.6202 | measured | pass | e0c3d0e |
| oscillator | typical_high_cold | injected_mv | 79.52 | measured | pass | e0c3d0e |
| oscillator | typical_high_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | typical_high_hot | startup_ns | 0.2482 | at most 0.8 | pass | e0c3d0e |
| oscillator | typical_high_hot | frequency_ghz | 24.05 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | typical_high_hot | vce_max_v | 1.361 | at most 1.5 | pass | e0c3d0e |
| oscillator | typical_high_hot | residue_pct | 0.6001 | measured | pass | e0c3d0e |
| oscillator | typical_high_hot | injected_mv | 62.95 | measured | pass | e0c3d0e |
| oscillator | slow_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | slow_cold | startup_ns | 0.3184 | at most 0.8 | pass | e0c3d0e |
| oscillator | slow_cold | frequency_ghz | 23.37 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | slow_cold | vce_max_v | 1.141 | at most 1.5 | pass | e0c3d0e |
| oscillator | slow_cold | residue_pct | 0.5585 | measured | pass | e0c3d0e |
| oscillator | slow_cold | injected_mv | 0.7546 | measured | pass | e0c3d0e |
| oscillator | slow_low_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | slow_low_hot | startup_ns | 0.4667 | at most 0.8 | pass | e0c3d0e |
| oscillator | slow_low_hot | frequency_ghz | 23.13 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | slow_low_hot | vce_max_v | 1.073 | at most 1.5 | pass | e0c3d0e |
| oscillator | slow_low_hot | residue_pct | 0.6044 | measured | pass | e0c3d0e |
| oscillator | slow_low_hot | injected_mv | 2.294 | measured | pass | e0c3d0e |
| oscillator | slow_high_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | slow_high_cold | startup_ns | 0.1891 | at most 0.8 | pass | e0c3d0e |
| oscillator | slow_high_cold | frequency_ghz | 23.37 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | slow_high_cold | vce_max_v | 1.358 | at most 1.5 | pass | e0c3d0e |
| oscillator | slow_high_cold | residue_pct | 0.6231 | measured | pass | e0c3d0e |
| oscillator | slow_high_cold | injected_mv | 75.83 | measured | pass | e0c3d0e |
| oscillator | slow_high_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | slow_high_hot | startup_ns | 0.2328 | at most 0.8 | pass | e0c3d0e |
| oscillator | slow_high_hot | frequency_ghz | 23.12 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | slow_high_hot | vce_max_v | 1.287 | at most 1.5 | pass | e0c3d0e |
| oscillator | slow_high_hot | residue_pct | 0.6232 | measured | pass | e0c3d0e |
| oscillator | slow_high_hot | injected_mv | 49.08 | measured | pass | e0c3d0e |
| oscillator | fast_low_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | fast_low_cold | startup_ns | 0.334 | at most 0.8 | pass | e0c3d0e |
| oscillator | fast_low_cold | frequency_ghz | 25.29 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | fast_low_cold | vce_max_v | 1.266 | at most 1.5 | pass | e0c3d0e |
| oscillator | fast_low_cold | residue_pct | 0.5689 | measured | pass | e0c3d0e |
| oscillator | fast_low_cold | injected_mv | 8.41 | measured | pass | e0c3d0e |
| oscillator | fast_low_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | fast_low_hot | startup_ns | 0.4321 | at most 0.8 | pass | e0c3d0e |
| oscillator | fast_low_hot | frequency_ghz | 25.05 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | fast_low_hot | vce_max_v | 1.209 | at most 1.5 | pass | e0c3d0e |
| oscillator | fast_low_hot | residue_pct | 0.5339 | measured | pass | e0c3d0e |
| oscillator | fast_low_hot | injected_mv | 19.33 | measured | pass | e0c3d0e |
| oscillator | fast_high_cold | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | fast_high_cold | startup_ns | 0.2224 | at most 0.8 | pass | e0c3d0e |
| oscillator | fast_high_cold | frequency_ghz | 25.29 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | fast_high_cold | vce_max_v | 1.462 | at most 1.5 | pass | e0c3d0e |
| oscillator | fast_high_cold | residue_pct | 0.6147 | measured | pass | e0c3d0e |
| oscillator | fast_high_cold | injected_mv | 75.48 | measured | pass | e0c3d0e |
| oscillator | fast_hot | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | fast_hot | startup_ns | 0.2641 | at most 0.8 | pass | e0c3d0e |
| oscillator | fast_hot | frequency_ghz | 25.07 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | fast_hot | vce_max_v | 1.433 | at most 1.5 | pass | e0c3d0e |
| oscillator | fast_hot | residue_pct | 0.5666 | measured | pass | e0c3d0e |
| oscillator | fast_hot | injected_mv | 62 | measured | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | startup_ns | 0.3045 | at most 0.8 | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | frequency_ghz | 25.29 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | vce_max_v | 1.175 | at most 1.5 | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | residue_pct | 0.5625 | measured | pass | e0c3d0e |
| oscillator | slow_mos_fast_passives | injected_mv | 0.7544 | measured | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | started | 1 | at least 1 | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | startup_ns | 0.296 | at most 0.8 | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | frequency_ghz | 23.12 | 22.5 to 26.5 | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | vce_max_v | 1.368 | at most 1.5 | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | residue_pct | 0.565 | measured | pass | e0c3d0e |
| oscillator | fast_mos_slow_passives | injected_mv | 53.01 | measured | pass | e0c3d0e |
| attenuator | typical_low_cold | on_off_ratio_db | 38.29 | at least 25 | pass | e0c3d0e |
| attenuator | typical_low_cold | on_loss_db | 2.74 | measured | pass | e0c3d0e |
| attenuator | typical_low_hot | on_off_ratio_db | 35.27 | at least 25 | pass | e0c3d0e |
| attenuator | typical_low_hot | on_loss_db | 3.338 | measured | pass | e0c3d0e |
| attenuator | typical_high_cold | on_off_ratio_db | 42.2 | at least 25 | pass | e0c3d0e |
| attenuator | typical_high_cold | on_loss_db | 2.154 | measured | pass | e0c3d0e |
| attenuator | typical_high_hot | on_off_ratio_db | 38.35 | at least 25 | pass | e0c3d0e |
| attenuator | typical_high_hot | on_loss_db | 2.743 | measured | pass | e0c3d0e |
| attenuator | slow_cold | on_off_ratio_db | 37.53 | at least 25 | pass | e0c3d0e |
| attenuator | slow_cold | on_loss_db | 2.869 | measured | pass | e0c3d0e |
| attenuator | slow_low_hot | on_off_ratio_db | 34.55 | at least 25 | pass | e0c3d0e |
| attenuator | slow_low_hot | on_loss_db | 3.493 | measured | pass | e0c3d0e |
| attenuator | slow_high_cold | on_off_ratio_db | 42.02 | at least 25 | pass | e0c3d0e |
| attenuator | slow_high_cold | on_loss_db | 2.174 | measured | pass | e0c3d0e |
| attenuator | slow_high_hot | on_off_ratio_db | 38.07 | at least 25 | pass | e0c3d0e |
| attenuator | slow_high_hot | on_loss_db | 2.787 | measured | pass | e0c3d0e |
| attenuator | fast_low_cold | on_off_ratio_db | 38.77 | at least 25 | pass | e0c3d0e |
| attenuator | fast_low_cold | on_loss_db | 2.668 | measured | pass | e0c3d0e |
| attenuator | fast_low_hot | on_off_ratio_db | 35.51 | at least 25 | pass | e0c3d0e |
| attenuator | fast_low_hot | on_loss_db | 3.295 | measured | pass | e0c3d0e |
| attenuator | fast_high_cold | on_off_ratio_db | 41.89 | at least 25 | pass | e0c3d0e |
| attenuator | fast_high_cold | on_loss_db | 2.202 | measured | pass | e0c3d0e |
| attenuator | fast_hot | on_off_ratio_db | 38.03 | at least 25 | pass | e0c3d0e |
| attenuator | fast_hot | on_loss_db | 2.806 | measured | pass | e0c3d0e |
| attenuator | slow_mos_fast_passives | on_off_ratio_db | 37.5 | at least 25 | pass | e0c3d0e |
| attenuator | slow_mos_fast_passives | on_loss_db | 2.878 | measured | pass | e0c3d0e |
| attenuator | fast_mos_slow_passives | on_off_ratio_db | 38.06 | at least 25 | pass | e0c3d0e |
| attenuator | fast_mos_slow_passives | on_loss_db | 2.797 | measured | pass | e0c3d0e |
| clock_tree | typical_low_cold | clk_int_rise_delay_ps | 60.81 | measured | pass | e0c3d0e |
| clock_tree | typical_low_cold | trig_rise_delay_ps | 260.7 | measured | pass | e0c3d0e |
| clock_tree | typical_low_cold | strobe_rise_delay_ps | 482.9 | measured | pass | e0c3d0e |
| clock_tree | typical_low_cold | fsm_clk_fall_delay_ps | 543.3 | measured | pass | e0c3d0e |
| clock_tree | typical_low_hot | clk_int_rise_delay_ps | 59.71 | measured | pass | e0c3d0e |
| clock_tree | typical_low_hot | trig_rise_delay_ps | 256 | measured | pass | e0c3d0e |
| clock_tree | typical_low_hot | strobe_rise_delay_ps | 462.9 | measured | pass | e0c3d0e |
| clock_tree | typical_low_hot | fsm_clk_fall_delay_ps | 510.7 | measured | pass | e0c3d0e |
| clock_tree | typical_high_cold | clk_int_rise_delay_ps | 42.3 | measured | pass | e0c3d0e |
| clock_tree | typical_high_cold | trig_rise_delay_ps | 181.7 | measured | pass | e0c3d0e |
| clock_tree | typical_high_cold | strobe_rise_delay_ps | 340 | measured | pass | e0c3d0e |
| clock_tree | typical_high_cold | fsm_clk_fall_delay_ps | 422.5 | measured | pass | e0c3d0e |
| clock_tree | typical_high_hot | clk_int_rise_delay_ps | 44.47 | measured | pass | e0c3d0e |
| clock_tree | typical_high_hot | trig_rise_delay_ps | 190.5 | measured | pass | e0c3d0e |
| clock_tree | typical_high_hot | strobe_rise_delay_ps | 348 | measured | pass | e0c3d0e |
| clock_tree | typical_high_hot | fsm_clk_fall_delay_ps | 424.1 | measured | pass | e0c3d0e |
| clock_tree | slow_cold | clk_int_rise_delay_ps | 72.3 | measured | pass | e0c3d0e |
| clock_tree | slow_cold | trig_rise_delay_ps | 320.2 | measured | pass | e0c3d0e |
| clock_tree | slow_cold | strobe_rise_delay_ps | 604.5 | measured | pass | e0c3d0e |
| clock_tree | slow_cold | fsm_clk_fall_delay_ps | 689.5 | measured | pass | e0c3d0e |
| clock_tree | slow_low_hot | clk_int_rise_delay_ps | 71.94 | measured | pass | e0c3d0e |
| clock_tree | slow_low_hot | trig_rise_delay_ps | 316.6 | measured | pass | e0c3d0e |
| clock_tree | slow_low_hot | strobe_rise_delay_ps | 581.8 | measured | pass | e0c3d0e |
| clock_tree | slow_low_hot | fsm_clk_fall_delay_ps | 644.1 | measured | pass | e0c3d0e |
| clock_tree | slow_high_cold | clk_int_rise_delay_ps | 48.44 | measured | pass | e0c3d0e |
| clock_tree | slow_high_cold | trig_rise_delay_ps | 213.2 | measured | pass | e0c3d0e |
| clock_tree | slow_high_cold | strobe_rise_delay_ps | 406.3 | measured | pass | e0c3d0e |
| clock_tree | slow_high_cold | fsm_clk_fall_delay_ps | 515.6 | measured | pass | e0c3d0e |
| clock_tree | slow_high_hot | clk_int_rise_delay_ps | 51.86 | measured | pass | e0c3d0e |
| clock_tree | slow_high_hot | trig_rise_delay_ps | 226.3 | measured | pass | e0c3d0e |
| clock_tree | slow_high_hot | strobe_rise_delay_ps | 416.9 | measured | pass | e0c3d0e |
| clock_tree | slow_high_hot | fsm_clk_fall_delay_ps | 513.6 | measured | pass | e0c3d0e |
| clock_tree | fast_low_cold | clk_int_rise_delay_ps | 51.3 | measured | pass | e0c3d0e |
| clock_tree | fast_low_cold | trig_rise_delay_ps | 210.8 | measured | pass | e0c3d0e |
| clock_tree | fast_low_cold | strobe_rise_delay_ps | 380 | measured | pass | e0c3d0e |
| clock_tree | fast_low_cold | fsm_clk_fall_delay_ps | 428.6 | measured | pass | e0c3d0e |
| clock_tree | fast_low_hot | clk_int_rise_delay_ps | 50.66 | measured | pass | e0c3d0e |
| clock_tree | fast_low_hot | trig_rise_delay_ps | 208.9 | measured | pass | e0c3d0e |
| clock_tree | fast_low_hot | strobe_rise_delay_ps | 369 | measured | pass | e0c3d0e |
| clock_tree | fast_low_hot | fsm_clk_fall_delay_ps | 410.1 | measured | pass | e0c3d0e |
| clock_tree | fast_high_cold | clk_int_rise_delay_ps | 37.08 | measured | pass | e0c3d0e |
| clock_tree | fast_high_cold | trig_rise_delay_ps | 153 | measured | pass | e0c3d0e |
| clock_tree | fast_high_cold | strobe_rise_delay_ps | 279.6 | measured | pass | e0c3d0e |
| clock_tree | fast_high_cold | fsm_clk_fall_delay_ps | 346.6 | measured | pass | e0c3d0e |
| clock_tree | fast_hot | clk_int_rise_delay_ps | 38.88 | measured | pass | e0c3d0e |
| clock_tree | fast_hot | trig_rise_delay_ps | 160.7 | measured | pass | e0c3d0e |
| clock_tree | fast_hot | strobe_rise_delay_ps | 288.7 | measured | pass | e0c3d0e |
| clock_tree | fast_hot | fsm_clk_fall_delay_ps | 351 | measured | pass | e0c3d0e |
| clock_tree | slow_mos_fast_passives | clk_int_rise_delay_ps | 72.29 | measured | pass | e0c3d0e |
| clock_tree | slow_mos_fast_passives | trig_rise_delay_ps | 300.5 | measured | pass | e0c3d0e |
| clock_tree | slow_mos_fast_passives | strobe_rise_delay_ps | 559.1 | measured | pass | e0c3d0e |
| clock_tree | slow_mos_fast_passives | fsm_clk_fall_delay_ps | 572.5 | measured | pass | e0c3d0e |
| clock_tree | fast_mos_slow_passives | clk_int_rise_delay_ps | 38.89 | measured | pass | e0c3d0e |
| clock_tree | fast_mos_slow_passives | trig_rise_delay_ps | 173.7 | measured | pass | e0c3d0e |
| clock_tree | fast_mos_slow_passives | strobe_rise_delay_ps | 325 | measured | pass | e0c3d0e |
| clock_tree | fast_mos_slow_passives | fsm_clk_fall_delay_ps | 434.1 | measured | pass | e0c3d0e |
| glitch_gen | typical_low_cold | window_ns_width0 | 0.3309 | measured | pass | e0c3d0e |
| glitch_gen | typical_low_cold | window_ns_width3 | 0.4678 | measured | pass | e0c3d0e |
| glitch_gen | typical_low_cold | close_before_clock_fall_ps | 161.3 | at least 0 | pass | e0c3d0e |
| glitch_gen | typical_low_cold | disabled_vctrl_max_v | 0.001018 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | typical_low_hot | window_ns_width0 | 0.3731 | measured | pass | e0c3d0e |
| glitch_gen | typical_low_hot | window_ns_width3 | 0.5543 | measured | pass | e0c3d0e |
| glitch_gen | typical_low_hot | close_before_clock_fall_ps | 85.7 | at least 0 | pass | e0c3d0e |
| glitch_gen | typical_low_hot | disabled_vctrl_max_v | 0.00107 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | typical_high_cold | window_ns_width0 | 0.267 | measured | pass | e0c3d0e |
| glitch_gen | typical_high_cold | window_ns_width3 | 0.4725 | measured | pass | e0c3d0e |
| glitch_gen | typical_high_cold | close_before_clock_fall_ps | 278.8 | at least 0 | pass | e0c3d0e |
| glitch_gen | typical_high_cold | disabled_vctrl_max_v | 0.001388 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | typical_high_hot | window_ns_width0 | 0.3135 | measured | pass | e0c3d0e |
| glitch_gen | typical_high_hot | window_ns_width3 | 0.5535 | measured | pass | e0c3d0e |
| glitch_gen | typical_high_hot | close_before_clock_fall_ps | 186.5 | at least 0 | pass | e0c3d0e |
| glitch_gen | typical_high_hot | disabled_vctrl_max_v | 0.001402 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | slow_cold | window_ns_width0 | 0.3661 | measured | pass | e0c3d0e |
| glitch_gen | slow_cold | window_ns_width3 | 0.4816 | measured | pass | e0c3d0e |
| glitch_gen | slow_cold | close_before_clock_fall_ps | 60.81 | at least 0 | pass | e0c3d0e |
| glitch_gen | slow_cold | disabled_vctrl_max_v | 0.0009068 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | slow_low_hot | window_ns_width0 | 0.413 | measured | pass | e0c3d0e |
| glitch_gen | slow_low_hot | window_ns_width3 | 0.5715 | measured | pass | e0c3d0e |
| glitch_gen | slow_low_hot | close_before_clock_fall_ps | -19.02 | at least 0 | fail | e0c3d0e |
| glitch_gen | slow_low_hot | disabled_vctrl_max_v | 0.0009609 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | slow_high_cold | window_ns_width0 | 0.2851 | measured | pass | e0c3d0e |
| glitch_gen | slow_high_cold | window_ns_width3 | 0.4872 | measured | pass | e0c3d0e |
| glitch_gen | slow_high_cold | close_before_clock_fall_ps | 221 | at least 0 | pass | e0c3d0e |
| glitch_gen | slow_high_cold | disabled_vctrl_max_v | 0.001252 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | slow_high_hot | window_ns_width0 | 0.3359 | measured | pass | e0c3d0e |
| glitch_gen | slow_high_hot | window_ns_width3 | 0.5696 | measured | pass | e0c3d0e |
| glitch_gen | slow_high_hot | close_before_clock_fall_ps | 121 | at least 0 | pass | e0c3d0e |
| glitch_gen | slow_high_hot | disabled_vctrl_max_v | 0.00127 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | fast_low_cold | window_ns_width0 | 0.2955 | measured | pass | e0c3d0e |
| glitch_gen | fast_low_cold | window_ns_width3 | 0.4497 | measured | pass | e0c3d0e |
| glitch_gen | fast_low_cold | close_before_clock_fall_ps | 252 | at least 0 | pass | e0c3d0e |
| glitch_gen | fast_low_cold | disabled_vctrl_max_v | 0.001137 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | fast_low_hot | window_ns_width0 | 0.337 | measured | pass | e0c3d0e |
| glitch_gen | fast_low_hot | window_ns_width3 | 0.5323 | measured | pass | e0c3d0e |
| glitch_gen | fast_low_hot | close_before_clock_fall_ps | 175.2 | at least 0 | pass | e0c3d0e |
| glitch_gen | fast_low_hot | disabled_vctrl_max_v | 0.001171 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | fast_high_cold | window_ns_width0 | 0.248 | measured | pass | e0c3d0e |
| glitch_gen | fast_high_cold | window_ns_width3 | 0.4557 | measured | pass | e0c3d0e |
| glitch_gen | fast_high_cold | close_before_clock_fall_ps | 335.3 | at least 0 | pass | e0c3d0e |
| glitch_gen | fast_high_cold | disabled_vctrl_max_v | 0.001521 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | fast_hot | window_ns_width0 | 0.2922 | measured | pass | e0c3d0e |
| glitch_gen | fast_hot | window_ns_width3 | 0.5331 | measured | pass | e0c3d0e |
| glitch_gen | fast_hot | close_before_clock_fall_ps | 247.7 | at least 0 | pass | e0c3d0e |
| glitch_gen | fast_hot | disabled_vctrl_max_v | 0.00151 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | slow_mos_fast_passives | window_ns_width0 | 0.354 | measured | pass | e0c3d0e |
| glitch_gen | slow_mos_fast_passives | window_ns_width3 | 0.4265 | measured | pass | e0c3d0e |
| glitch_gen | slow_mos_fast_passives | close_before_clock_fall_ps | 135.6 | at least 0 | pass | e0c3d0e |
| glitch_gen | slow_mos_fast_passives | disabled_vctrl_max_v | 0.0009074 | at most 0.12 | pass | e0c3d0e |
| glitch_gen | fast_mos_slow_passives | window_ns_width0 | 0.3235 | measured | pass | e0c3d0e |
| glitch_gen | fast_mos_slow_passives | window_ns_width3 | 0.632 | measured | pass | e0c3d0e |
| glitch_gen | fast_mos_slow_passives | close_before_clock_fall_ps | 135.7 | at least 0 | pass | e0c3d0e |
| glitch_gen | fast_mos_slow_passives | disabled_vctrl_max_v | 0.001507 | at most 0.12 | pass | e0c3d0e |
| skew_delay | typical_low_cold | skew_code1 | 5.339 | measured | pass | e0c3d0e |
| skew_delay | typical_low_cold | skew_code7 | 51.36 | measured | pass | e0c3d0e |
| skew_delay | typical_low_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | typical_low_cold | first_pulse_error_ps | 1.221 | measured | pass | e0c3d0e |
| skew_delay | typical_low_hot | skew_code1 | 4.118 | measured | pass | e0c3d0e |
| skew_delay | typical_low_hot | skew_code7 | 33.66 | measured | pass | e0c3d0e |
| skew_delay | typical_low_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | typical_low_hot | first_pulse_error_ps | 1.872 | measured | pass | e0c3d0e |
| skew_delay | typical_high_cold | skew_code1 | 4.81 | measured | pass | e0c3d0e |
| skew_delay | typical_high_cold | skew_code7 | 41.27 | measured | pass | e0c3d0e |
| skew_delay | typical_high_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | typical_high_cold | first_pulse_error_ps | 0.25 | measured | pass | e0c3d0e |
| skew_delay | typical_high_hot | skew_code1 | 3.308 | measured | pass | e0c3d0e |
| skew_delay | typical_high_hot | skew_code7 | 28.85 | measured | pass | e0c3d0e |
| skew_delay | typical_high_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | typical_high_hot | first_pulse_error_ps | 0.642 | measured | pass | e0c3d0e |
| skew_delay | slow_cold | skew_code1 | 6.571 | measured | pass | e0c3d0e |
| skew_delay | slow_cold | skew_code7 | 63.78 | measured | pass | e0c3d0e |
| skew_delay | slow_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | slow_cold | first_pulse_error_ps | 6.179 | measured | pass | e0c3d0e |
| skew_delay | slow_low_hot | skew_code1 | 5.165 | measured | pass | e0c3d0e |
| skew_delay | slow_low_hot | skew_code7 | 42.81 | measured | pass | e0c3d0e |
| skew_delay | slow_low_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | slow_low_hot | first_pulse_error_ps | 6.165 | measured | pass | e0c3d0e |
| skew_delay | slow_high_cold | skew_code1 | 5.867 | measured | pass | e0c3d0e |
| skew_delay | slow_high_cold | skew_code7 | 51.3 | measured | pass | e0c3d0e |
| skew_delay | slow_high_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | slow_high_cold | first_pulse_error_ps | 0.913 | measured | pass | e0c3d0e |
| skew_delay | slow_high_hot | skew_code1 | 4.039 | measured | pass | e0c3d0e |
| skew_delay | slow_high_hot | skew_code7 | 35.75 | measured | pass | e0c3d0e |
| skew_delay | slow_high_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | slow_high_hot | first_pulse_error_ps | 1.691 | measured | pass | e0c3d0e |
| skew_delay | fast_low_cold | skew_code1 | 4.306 | measured | pass | e0c3d0e |
| skew_delay | fast_low_cold | skew_code7 | 40.76 | measured | pass | e0c3d0e |
| skew_delay | fast_low_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | fast_low_cold | first_pulse_error_ps | 0.284 | measured | pass | e0c3d0e |
| skew_delay | fast_low_hot | skew_code1 | 3.242 | measured | pass | e0c3d0e |
| skew_delay | fast_low_hot | skew_code7 | 26.27 | measured | pass | e0c3d0e |
| skew_delay | fast_low_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | fast_low_hot | first_pulse_error_ps | 0.648 | measured | pass | e0c3d0e |
| skew_delay | fast_high_cold | skew_code1 | 3.876 | measured | pass | e0c3d0e |
| skew_delay | fast_high_cold | skew_code7 | 33.05 | measured | pass | e0c3d0e |
| skew_delay | fast_high_cold | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | fast_high_cold | first_pulse_error_ps | 0.074 | measured | pass | e0c3d0e |
| skew_delay | fast_hot | skew_code1 | 2.661 | measured | pass | e0c3d0e |
| skew_delay | fast_hot | skew_code7 | 23.25 | measured | pass | e0c3d0e |
| skew_delay | fast_hot | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | fast_hot | first_pulse_error_ps | 0.249 | measured | pass | e0c3d0e |
| skew_delay | slow_mos_fast_passives | skew_code1 | 5.178 | measured | pass | e0c3d0e |
| skew_delay | slow_mos_fast_passives | skew_code7 | 48.75 | measured | pass | e0c3d0e |
| skew_delay | slow_mos_fast_passives | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | slow_mos_fast_passives | first_pulse_error_ps | 1.282 | measured | pass | e0c3d0e |
| skew_delay | fast_mos_slow_passives | skew_code1 | 3.433 | measured | pass | e0c3d0e |
| skew_delay | fast_mos_slow_passives | skew_code7 | 29.03 | measured | pass | e0c3d0e |
| skew_delay | fast_mos_slow_passives | skew_rises |  | skew rises with every code | pass | e0c3d0e |
| skew_delay | fast_mos_slow_passives | first_pulse_error_ps | 0.887 | measured | pass | e0c3d0e |
| comparator | typical_low_cold | margin_mv12_ps | 474 | at least 0 | pass | e0c3d0e |
| comparator | typical_low_cold | margin_mv5_ps | 431.4 | measured | pass | e0c3d0e |
| comparator | typical_low_hot | margin_mv12_ps | 494.8 | at least 0 | pass | e0c3d0e |
| comparator | typical_low_hot | margin_mv5_ps | 465.7 | measured | pass | e0c3d0e |
| comparator | typical_high_cold | margin_mv12_ps | 708.2 | at least 0 | pass | e0c3d0e |
| comparator | typical_high_cold | margin_mv5_ps | 688.6 | measured | pass | e0c3d0e |
| comparator | typical_high_hot | margin_mv12_ps | 675.8 | at least 0 | pass | e0c3d0e |
| comparator | typical_high_hot | margin_mv5_ps | 656.7 | measured | pass | e0c3d0e |
| comparator | slow_cold | margin_mv12_ps | 288.1 | at least 0 | pass | e0c3d0e |
| comparator | slow_cold | margin_mv5_ps | 202.4 | measured | pass | e0c3d0e |
| comparator | slow_low_hot | margin_mv12_ps | 352.7 | at least 0 | pass | e0c3d0e |
| comparator | slow_low_hot | margin_mv5_ps | 309.5 | measured | pass | e0c3d0e |
| comparator | slow_high_cold | margin_mv12_ps | 651.3 | at least 0 | pass | e0c3d0e |
| comparator | slow_high_cold | margin_mv5_ps | 624.6 | measured | pass | e0c3d0e |
| comparator | slow_high_hot | margin_mv12_ps | 610.3 | at least 0 | pass | e0c3d0e |
| comparator | slow_high_hot | margin_mv5_ps | 586.4 | measured | pass | e0c3d0e |
| comparator | fast_low_cold | margin_mv12_ps | 601.5 | at least 0 | pass | e0c3d0e |
| comparator | fast_low_cold | margin_mv5_ps | 574.7 | measured | pass | e0c3d0e |
| comparator | fast_low_hot | margin_mv12_ps | 599.6 | at least 0 | pass | e0c3d0e |
| comparator | fast_low_hot | margin_mv5_ps | 577.8 | measured | pass | e0c3d0e |
| comparator | fast_high_cold | margin_mv12_ps | 761.5 | at least 0 | pass | e0c3d0e |
| comparator | fast_high_cold | margin_mv5_ps | 746.3 | measured | pass | e0c3d0e |
| comparator | fast_hot | margin_mv12_ps | 729.4 | at least 0 | pass | e0c3d0e |
| comparator | fast_hot | margin_mv5_ps | 713.6 | measured | pass | e0c3d0e |
| comparator | slow_mos_fast_passives | margin_mv12_ps | 220.3 | at least 0 | pass | e0c3d0e |
| comparator | slow_mos_fast_passives | margin_mv5_ps | 134.6 | measured | pass | e0c3d0e |
| comparator | fast_mos_slow_passives | margin_mv12_ps | 775.1 | at least 0 | pass | e0c3d0e |
| comparator | fast_mos_slow_passives | margin_mv5_ps | 759.3 | measured | pass | e0c3d0e |
| comparator_hold | typical_low_cold | firing_best_move_30_mv | 0.8872 | measured | pass | e0c3d0e |
| comparator_hold | typical_low_cold | swap_share | 0.08659 | measured | pass | e0c3d0e |
| comparator_hold | typical_low_hot | firing_best_move_30_mv | 1.041 | measured | pass | e0c3d0e |
| comparator_hold | typical_low_hot | swap_share | 0.0923 | measured | pass | e0c3d0e |
| comparator_hold | typical_high_cold | firing_best_move_30_mv | 0.6169 | measured | pass | e0c3d0e |
| comparator_hold | typical_high_cold | swap_share | 0.07356 | measured | pass | e0c3d0e |
| comparator_hold | typical_high_hot | firing_best_move_30_mv | 0.9131 | measured | pass | e0c3d0e |
| comparator_hold | typical_high_hot | swap_share | 0.07535 | measured | pass | e0c3d0e |
| comparator_hold | slow_cold | firing_best_move_30_mv | 0.5599 | measured | pass | e0c3d0e |
| comparator_hold | slow_cold | swap_share | 0.0005245 | measured | pass | e0c3d0e |
| comparator_hold | slow_low_hot | firing_best_move_30_mv | 0.7472 | measured | pass | e0c3d0e |
| comparator_hold | slow_low_hot | swap_share | 0.01186 | measured | pass | e0c3d0e |
| comparator_hold | slow_high_cold | firing_best_move_30_mv | 0.4086 | measured | pass | e0c3d0e |
| comparator_hold | slow_high_cold | swap_share | 0.06976 | measured | pass | e0c3d0e |
| comparator_hold | slow_high_hot | firing_best_move_30_mv | 1.454 | measured | pass | e0c3d0e |
| comparator_hold | slow_high_hot | swap_share | 0.07304 | measured | pass | e0c3d0e |
| comparator_hold | fast_low_cold | firing_best_move_30_mv | 1.248 | measured | pass | e0c3d0e |
| comparator_hold | fast_low_cold | swap_share | 0.08888 | measured | pass | e0c3d0e |
| comparator_hold | fast_low_hot | firing_best_move_30_mv | 0.9124 | measured | pass | e0c3d0e |
| comparator_hold | fast_low_hot | swap_share | 0.09793 | measured | pass | e0c3d0e |
| comparator_hold | fast_high_cold | firing_best_move_30_mv | 0.4286 | measured | pass | e0c3d0e |
| comparator_hold | fast_high_cold | swap_share | 0.07551 | measured | pass | e0c3d0e |
| comparator_hold | fast_hot | firing_best_move_30_mv | 0.9762 | measured | pass | e0c3d0e |
| comparator_hold | fast_hot | swap_share | 0.07777 | measured | pass | e0c3d0e |
| comparator_hold | slow_mos_fast_passives | firing_best_move_30_mv | 1.121 | measured | pass | e0c3d0e |
| comparator_hold | slow_mos_fast_passives | swap_share | 0.08109 | measured | pass | e0c3d0e |
| comparator_hold | fast_mos_slow_passives | firing_best_move_30_mv | 0.4843 | measured | pass | e0c3d0e |
| comparator_hold | fast_mos_slow_passives | swap_share | 0.07769 | measured | pass | e0c3d0e |
| env_detector | typical_low_cold | live_split_mv | 54.27 | at least 0 | pass | e0c3d0e |
| env_detector | typical_low_cold | live_minus_best_mv | -3.758 | measured | pass | e0c3d0e |
| env_detector | typical_low_cold | best_move_30_mv | 34.01 | measured | pass | e0c3d0e |
| env_detector | typical_low_hot | live_split_mv | 52.33 | at least 0 | pass | e0c3d0e |
| env_detector | typical_low_hot | live_minus_best_mv | -4.183 | measured | pass | e0c3d0e |
| env_detector | typical_low_hot | best_move_30_mv | 36.96 | measured | pass | e0c3d0e |
| env_detector | typical_high_cold | live_split_mv | 22.06 | at least 0 | pass | e0c3d0e |
| env_detector | typical_high_cold | live_minus_best_mv | -1.74 | measured | pass | e0c3d0e |
| env_detector | typical_high_cold | best_move_30_mv | 13.99 | measured | pass | e0c3d0e |
| env_detector | typical_high_hot | live_split_mv | 111.7 | at least 0 | pass | e0c3d0e |
| env_detector | typical_high_hot | live_minus_best_mv | -8.843 | measured | pass | e0c3d0e |
| env_detector | typical_high_hot | best_move_30_mv | 69.66 | measured | pass | e0c3d0e |
| env_detector | slow_cold | live_split_mv | 74.09 | at least 0 | pass | e0c3d0e |
| env_detector | slow_cold | live_minus_best_mv | -0.547 | measured | pass | e0c3d0e |
| env_detector | slow_cold | best_move_30_mv | 43.52 | measured | pass | e0c3d0e |
| env_detector | slow_low_hot | live_split_mv | 33.92 | at least 0 | pass | e0c3d0e |
| env_detector | slow_low_hot | live_minus_best_mv | -3.738 | measured | pass | e0c3d0e |
| env_detector | slow_low_hot | best_move_30_mv | 18.74 | measured | pass | e0c3d0e |
| env_detector | slow_high_cold | live_split_mv | 36.25 | at least 0 | pass | e0c3d0e |
| env_detector | slow_high_cold | live_minus_best_mv | -2.68 | measured | pass | e0c3d0e |
| env_detector | slow_high_cold | best_move_30_mv | 21.31 | measured | pass | e0c3d0e |
| env_detector | slow_high_hot | live_split_mv | 94.8 | at least 0 | pass | e0c3d0e |
| env_detector | slow_high_hot | live_minus_best_mv | -10.22 | measured | pass | e0c3d0e |
| env_detector | slow_high_hot | best_move_30_mv | 55.95 | measured | pass | e0c3d0e |
| env_detector | fast_low_cold | live_split_mv | 29.49 | at least 0 | pass | e0c3d0e |
| env_detector | fast_low_cold | live_minus_best_mv | -1.662 | measured | pass | e0c3d0e |
| env_detector | fast_low_cold | best_move_30_mv | 20.1 | measured | pass | e0c3d0e |
| env_detector | fast_low_hot | live_split_mv | 76.66 | at least 0 | pass | e0c3d0e |
| env_detector | fast_low_hot | live_minus_best_mv | -3.905 | measured | pass | e0c3d0e |
| env_detector | fast_low_hot | best_move_30_mv | 57.31 | measured | pass | e0c3d0e |
| env_detector | fast_high_cold | live_split_mv | 14.65 | at least 0 | pass | e0c3d0e |
| env_detector | fast_high_cold | live_minus_best_mv | -0.6965 | measured | pass | e0c3d0e |
| env_detector | fast_high_cold | best_move_30_mv | 10.44 | measured | pass | e0c3d0e |
| env_detector | fast_hot | live_split_mv | 103.8 | at least 0 | pass | e0c3d0e |
| env_detector | fast_hot | live_minus_best_mv | -4.599 | measured | pass | e0c3d0e |
| env_detector | fast_hot | best_move_30_mv | 70.62 | measured | pass | e0c3d0e |
| env_detector | slow_mos_fast_passives | live_split_mv | 41.72 | at least 0 | pass | e0c3d0e |
| env_detector | slow_mos_fast_passives | live_minus_best_mv | -2.388 | measured | pass | e0c3d0e |
| env_detector | slow_mos_fast_passives | best_move_30_mv | 28.1 | measured | pass | e0c3d0e |
| env_detector | fast_mos_slow_passives | live_split_mv | 87.57 | at least 0 | pass | e0c3d0e |
| env_detector | fast_mos_slow_passives | live_minus_best_mv | -6.898 | measured | pass | e0c3d0e |
| env_detector | fast_mos_slow_passives | best_move_30_mv | 57.58 | measured | pass | e0c3d0e |

## Mismatch

Each row is one run of the calibration bench with mismatch on, through `signoff sim signoff/illsrr.toml calibrate --corner CORNER --samples N`, with the drawn cells extracted. The seeds are fixed, so the first four samples at typical are those of the sign-off run. A sample is judged against the specification's bounds on the calibrated code's start-up over the best code's (at most 1.1) and on its start-up (at most 0.8 ns). The rows are written by `python -m illsrr.crossings --mismatch FOLDER`. Rows at 4784301 ran on the drawn cells extracted as capacitance only, and later rows on the cells extracted with their wiring resistance. Rows at e0c3d0e and c07681d ran on the present circuit.

| Corner | Sample | Calibrated code | Best code | Ratio | Start-up (ns) | Result | Commit |
|---|---|---|---|---|---|---|---|
| typical | nominal | 4 | 4 | 1.000 | 0.287 | pass | e0c3d0e |
| typical | 1 | 4 | 4 | 1.000 | 0.289 | pass | e0c3d0e |
| typical | 2 | 4 | 4 | 1.000 | 0.284 | pass | e0c3d0e |
| typical | 3 | 4 | 4 | 1.000 | 0.287 | pass | e0c3d0e |
| typical | 4 | 3 | 4 | 1.002 | 0.285 | pass | e0c3d0e |
| typical | 5 | 3 | 4 | 1.018 | 0.344 | pass | 4784301 |
| typical | 6 | 3 | 4 | 1.013 | 0.352 | pass | 4784301 |
| typical | 7 | 2 | 4 | 1.084 | 0.367 | pass | 4784301 |
| typical | 8 | 3 | 4 | 1.000 | 0.339 | pass | 4784301 |
| typical | 9 | 3 | 4 | 1.012 | 0.339 | pass | 4784301 |
| typical | 10 | 4 | 4 | 1.000 | 0.333 | pass | 4784301 |
| typical | 11 | 3 | 4 | 1.002 | 0.339 | pass | 4784301 |
| typical | 12 | 3 | 3 | 1.000 | 0.337 | pass | 4784301 |
| slow_cold | nominal | 3 | 3 | 1.000 | 0.424 | pass | c07681d |
| slow_cold | 1 | 3 | 3 | 1.000 | 0.427 | pass | c07681d |
| slow_cold | 2 | 3 | 3 | 1.000 | 0.423 | pass | c07681d |
| slow_cold | 3 | 3 | 3 | 1.000 | 0.424 | pass | c07681d |
| slow_cold | 4 | 3 | 2 | 1.000 | 0.423 | pass | c07681d |
