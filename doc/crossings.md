# Range crossings

Each block bench from benches/blocks/ and the carrier bench runs once at each crossing below, one at a time, through `make crossings` (`python -m illsrr.crossings`, or with block names and `--at CROSSING` for a few runs). The drawn cells are simulated as the sign-off benches simulate them, extracted by signoff with their parallel fingers merged, and every other block on its schematic. A bound is a row of the specification or what the block needs to work. A figure marked measured has no bound and is recorded. Each row names the commit at which it ran.

| Crossing | MOS | HBT, resistors, capacitors | VDD | Temperature | IBIAS |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 1.08 V | -40 C | 45 uA |
| fast_hot_low_supply | ff | bcs | 1.08 V | 105 C | 55 uA |
| slow_mos_fast_passives | ss | bcs | 1.08 V | -40 C | 45 uA |
| fast_mos_slow_passives | ff | wcs | 1.32 V | 105 C | 55 uA |

| Block | Crossing | Figure | Value | Bound | Result | Commit |
|---|---|---|---|---|---|---|
| carrier | slow_cold | frequency_ghz | 23.24 | 22.5 to 26.5 | pass | 348f61e |
| carrier | slow_cold | output_mvpp | 188.7 | at least 150 | pass | 348f61e |
| carrier | slow_cold | leakage_db | 39.47 | at least 25 | pass | 348f61e |
| carrier | slow_cold | vce_max_v | 1.026 | at most 1.5 | pass | 348f61e |
| carrier | fast_hot_low_supply | frequency_ghz | 25.26 | 22.5 to 26.5 | pass | 348f61e |
| carrier | fast_hot_low_supply | output_mvpp | 230.1 | at least 150 | pass | 348f61e |
| carrier | fast_hot_low_supply | leakage_db | 35.7 | at least 25 | pass | 348f61e |
| carrier | fast_hot_low_supply | vce_max_v | 1.06 | at most 1.5 | pass | 348f61e |
| carrier | slow_mos_fast_passives | frequency_ghz | 25.48 | 22.5 to 26.5 | pass | 348f61e |
| carrier | slow_mos_fast_passives | output_mvpp | 201 | at least 150 | pass | 348f61e |
| carrier | slow_mos_fast_passives | leakage_db | 37.61 | at least 25 | pass | 348f61e |
| carrier | slow_mos_fast_passives | vce_max_v | 1.033 | at most 1.5 | pass | 348f61e |
| carrier | fast_mos_slow_passives | frequency_ghz | 23.02 | 22.5 to 26.5 | pass | 348f61e |
| carrier | fast_mos_slow_passives | output_mvpp | 254.8 | at least 150 | pass | 348f61e |
| carrier | fast_mos_slow_passives | leakage_db | 40.36 | at least 25 | pass | 348f61e |
| carrier | fast_mos_slow_passives | vce_max_v | 1.258 | at most 1.5 | pass | 348f61e |
| oscillator | slow_cold | started | 1 | at least 1 | pass | 348f61e |
| oscillator | slow_cold | startup_ns | 0.3956 | at most 0.8 | pass | 348f61e |
| oscillator | slow_cold | frequency_ghz | 23.2 | 22.5 to 26.5 | pass | 348f61e |
| oscillator | slow_cold | vce_max_v | 1.014 | at most 1.5 | pass | 348f61e |
| oscillator | slow_cold | residue_pct | 0.9828 | measured | pass | 348f61e |
| oscillator | slow_cold | injected_mv | 0.9119 | measured | pass | 348f61e |
| oscillator | fast_hot_low_supply | started | 1 | at least 1 | pass | 348f61e |
| oscillator | fast_hot_low_supply | startup_ns | 0.4837 | at most 0.8 | pass | 348f61e |
| oscillator | fast_hot_low_supply | frequency_ghz | 25.24 | 22.5 to 26.5 | pass | 348f61e |
| oscillator | fast_hot_low_supply | vce_max_v | 1.074 | at most 1.5 | pass | 348f61e |
| oscillator | fast_hot_low_supply | residue_pct | 0.8532 | measured | pass | 348f61e |
| oscillator | fast_hot_low_supply | injected_mv | 22.27 | measured | pass | 348f61e |
| oscillator | slow_mos_fast_passives | started | 1 | at least 1 | pass | 348f61e |
| oscillator | slow_mos_fast_passives | startup_ns | 0.3532 | at most 0.8 | pass | 348f61e |
| oscillator | slow_mos_fast_passives | frequency_ghz | 25.46 | 22.5 to 26.5 | pass | 348f61e |
| oscillator | slow_mos_fast_passives | vce_max_v | 1.023 | at most 1.5 | pass | 348f61e |
| oscillator | slow_mos_fast_passives | residue_pct | 0.8736 | measured | pass | 348f61e |
| oscillator | slow_mos_fast_passives | injected_mv | 2.16 | measured | pass | 348f61e |
| oscillator | fast_mos_slow_passives | started | 1 | at least 1 | pass | 348f61e |
| oscillator | fast_mos_slow_passives | startup_ns | 0.3577 | at most 0.8 | pass | 348f61e |
| oscillator | fast_mos_slow_passives | frequency_ghz | 22.99 | 22.5 to 26.5 | pass | 348f61e |
| oscillator | fast_mos_slow_passives | vce_max_v | 1.25 | at most 1.5 | pass | 348f61e |
| oscillator | fast_mos_slow_passives | residue_pct | 0.9798 | measured | pass | 348f61e |
| oscillator | fast_mos_slow_passives | injected_mv | 49.94 | measured | pass | 348f61e |
| attenuator | slow_cold | on_off_ratio_db | 40.69 | at least 25 | pass | 348f61e |
| attenuator | slow_cold | on_loss_db | 2.678 | measured | pass | 348f61e |
| attenuator | fast_hot_low_supply | on_off_ratio_db | 38.57 | at least 25 | pass | 348f61e |
| attenuator | fast_hot_low_supply | on_loss_db | 3.108 | measured | pass | 348f61e |
| attenuator | slow_mos_fast_passives | on_off_ratio_db | 40.66 | at least 25 | pass | 348f61e |
| attenuator | slow_mos_fast_passives | on_loss_db | 2.687 | measured | pass | 348f61e |
| attenuator | fast_mos_slow_passives | on_off_ratio_db | 41.25 | at least 25 | pass | 348f61e |
| attenuator | fast_mos_slow_passives | on_loss_db | 2.606 | measured | pass | 348f61e |
| clock_tree | slow_cold | clk_int_rise_delay_ps | 72.3 | measured | pass | 348f61e |
| clock_tree | slow_cold | trig_rise_delay_ps | 320.2 | measured | pass | 348f61e |
| clock_tree | slow_cold | strobe_rise_delay_ps | 784 | measured | pass | 348f61e |
| clock_tree | slow_cold | fsm_clk_fall_delay_ps | 689.8 | measured | pass | 348f61e |
| clock_tree | fast_hot_low_supply | clk_int_rise_delay_ps | 50.66 | measured | pass | 348f61e |
| clock_tree | fast_hot_low_supply | trig_rise_delay_ps | 208.9 | measured | pass | 348f61e |
| clock_tree | fast_hot_low_supply | strobe_rise_delay_ps | 477.2 | measured | pass | 348f61e |
| clock_tree | fast_hot_low_supply | fsm_clk_fall_delay_ps | 410.3 | measured | pass | 348f61e |
| clock_tree | slow_mos_fast_passives | clk_int_rise_delay_ps | 72.29 | measured | pass | 348f61e |
| clock_tree | slow_mos_fast_passives | trig_rise_delay_ps | 300.6 | measured | pass | 348f61e |
| clock_tree | slow_mos_fast_passives | strobe_rise_delay_ps | 681.9 | measured | pass | 348f61e |
| clock_tree | slow_mos_fast_passives | fsm_clk_fall_delay_ps | 572.6 | measured | pass | 348f61e |
| clock_tree | fast_mos_slow_passives | clk_int_rise_delay_ps | 38.89 | measured | pass | 348f61e |
| clock_tree | fast_mos_slow_passives | trig_rise_delay_ps | 173.7 | measured | pass | 348f61e |
| clock_tree | fast_mos_slow_passives | strobe_rise_delay_ps | 471 | measured | pass | 348f61e |
| clock_tree | fast_mos_slow_passives | fsm_clk_fall_delay_ps | 434.4 | measured | pass | 348f61e |
| glitch_gen | slow_cold | window_ns_width0 | 0.3661 | measured | pass | 7fc4ebb |
| glitch_gen | slow_cold | window_ns_width3 | 0.4816 | measured | pass | 7fc4ebb |
| glitch_gen | slow_cold | close_before_clock_fall_ps | 60.79 | at least 0 | pass | 7fc4ebb |
| glitch_gen | slow_cold | disabled_vctrl_max_v | 0.0009065 | at most 0.12 | pass | 7fc4ebb |
| glitch_gen | fast_hot_low_supply | window_ns_width0 | 0.337 | measured | pass | 7fc4ebb |
| glitch_gen | fast_hot_low_supply | window_ns_width3 | 0.5323 | measured | pass | 7fc4ebb |
| glitch_gen | fast_hot_low_supply | close_before_clock_fall_ps | 175.2 | at least 0 | pass | 7fc4ebb |
| glitch_gen | fast_hot_low_supply | disabled_vctrl_max_v | 0.001171 | at most 0.12 | pass | 7fc4ebb |
| glitch_gen | slow_mos_fast_passives | window_ns_width0 | 0.354 | measured | pass | 7fc4ebb |
| glitch_gen | slow_mos_fast_passives | window_ns_width3 | 0.4265 | measured | pass | 7fc4ebb |
| glitch_gen | slow_mos_fast_passives | close_before_clock_fall_ps | 135.6 | at least 0 | pass | 7fc4ebb |
| glitch_gen | slow_mos_fast_passives | disabled_vctrl_max_v | 0.0009072 | at most 0.12 | pass | 7fc4ebb |
| glitch_gen | fast_mos_slow_passives | window_ns_width0 | 0.3235 | measured | pass | 7fc4ebb |
| glitch_gen | fast_mos_slow_passives | window_ns_width3 | 0.632 | measured | pass | 7fc4ebb |
| glitch_gen | fast_mos_slow_passives | close_before_clock_fall_ps | 135.7 | at least 0 | pass | 7fc4ebb |
| glitch_gen | fast_mos_slow_passives | disabled_vctrl_max_v | 0.001507 | at most 0.12 | pass | 7fc4ebb |
| skew_delay | slow_cold | skew_code1 | 6.57 | measured | pass | 348f61e |
| skew_delay | slow_cold | skew_code7 | 63.78 | measured | pass | 348f61e |
| skew_delay | slow_cold | skew_rises |  | skew rises with every code | pass | 348f61e |
| skew_delay | slow_cold | first_pulse_error_ps | 6.2 | measured | pass | 348f61e |
| skew_delay | fast_hot_low_supply | skew_code1 | 3.243 | measured | pass | 348f61e |
| skew_delay | fast_hot_low_supply | skew_code7 | 26.27 | measured | pass | 348f61e |
| skew_delay | fast_hot_low_supply | skew_rises |  | skew rises with every code | pass | 348f61e |
| skew_delay | fast_hot_low_supply | first_pulse_error_ps | 0.647 | measured | pass | 348f61e |
| skew_delay | slow_mos_fast_passives | skew_code1 | 5.177 | measured | pass | 348f61e |
| skew_delay | slow_mos_fast_passives | skew_code7 | 48.74 | measured | pass | 348f61e |
| skew_delay | slow_mos_fast_passives | skew_rises |  | skew rises with every code | pass | 348f61e |
| skew_delay | slow_mos_fast_passives | first_pulse_error_ps | 1.293 | measured | pass | 348f61e |
| skew_delay | fast_mos_slow_passives | skew_code1 | 3.432 | measured | pass | 348f61e |
| skew_delay | fast_mos_slow_passives | skew_code7 | 29.03 | measured | pass | 348f61e |
| skew_delay | fast_mos_slow_passives | skew_rises |  | skew rises with every code | pass | 348f61e |
| skew_delay | fast_mos_slow_passives | first_pulse_error_ps | 0.888 | measured | pass | 348f61e |
| comparator | slow_cold | margin_mv12_ps | 103.7 | at least 0 | pass | 4784301 |
| comparator | slow_cold | margin_mv5_ps | 18.13 | measured | pass | 4784301 |
| comparator | fast_hot_low_supply | margin_mv12_ps | 486.2 | at least 0 | pass | 4784301 |
| comparator | fast_hot_low_supply | margin_mv5_ps | 464.4 | measured | pass | 4784301 |
| comparator | slow_mos_fast_passives | margin_mv12_ps | 90.82 | at least 0 | pass | 4784301 |
| comparator | slow_mos_fast_passives | margin_mv5_ps | 5.273 | measured | pass | 4784301 |
| comparator | fast_mos_slow_passives | margin_mv12_ps | 625.7 | at least 0 | pass | 4784301 |
| comparator | fast_mos_slow_passives | margin_mv5_ps | 609.9 | measured | pass | 4784301 |
| comparator_hold | slow_cold | firing_best_move_30_mv | 0.2912 | measured | pass | 4784301 |
| comparator_hold | slow_cold | swap_share | 0.06237 | measured | pass | 4784301 |
| comparator_hold | fast_hot_low_supply | firing_best_move_30_mv | 0.9786 | measured | pass | 4784301 |
| comparator_hold | fast_hot_low_supply | swap_share | 0.0978 | measured | pass | 4784301 |
| comparator_hold | slow_mos_fast_passives | firing_best_move_30_mv | 0.9759 | measured | pass | 4784301 |
| comparator_hold | slow_mos_fast_passives | swap_share | 0.08135 | measured | pass | 4784301 |
| comparator_hold | fast_mos_slow_passives | firing_best_move_30_mv | 0.4336 | measured | pass | 4784301 |
| comparator_hold | fast_mos_slow_passives | swap_share | 0.07658 | measured | pass | 4784301 |
| env_detector | slow_cold | live_split_mv | 26.5 | at least 0 | pass | 4784301 |
| env_detector | slow_cold | live_minus_best_mv | 9.887 | measured | pass | 4784301 |
| env_detector | slow_cold | best_move_30_mv | 13.59 | measured | pass | 4784301 |
| env_detector | fast_hot_low_supply | live_split_mv | 23.76 | at least 0 | pass | 4784301 |
| env_detector | fast_hot_low_supply | live_minus_best_mv | -0.847 | measured | pass | 4784301 |
| env_detector | fast_hot_low_supply | best_move_30_mv | 19.24 | measured | pass | 4784301 |
| env_detector | slow_mos_fast_passives | live_split_mv | 32.95 | at least 0 | pass | 4784301 |
| env_detector | slow_mos_fast_passives | live_minus_best_mv | 2.332 | measured | pass | 4784301 |
| env_detector | slow_mos_fast_passives | best_move_30_mv | 26.15 | measured | pass | 4784301 |
| env_detector | fast_mos_slow_passives | live_split_mv | 30.16 | at least 0 | pass | 4784301 |
| env_detector | fast_mos_slow_passives | live_minus_best_mv | -1.616 | measured | pass | 4784301 |
| env_detector | fast_mos_slow_passives | best_move_30_mv | 23.61 | measured | pass | 4784301 |

## Mismatch

Each row is one run of the calibration bench with mismatch on, through `signoff sim signoff/illsrr.toml calibrate --corner CORNER --samples N`, with the drawn cells extracted. The seeds are fixed, so the first four samples at typical are those of the sign-off run. A sample is judged against the specification's bounds on the calibrated code's start-up over the best code's (at most 1.1) and on its start-up (at most 0.8 ns). The rows are written by `python -m illsrr.crossings --mismatch FOLDER`. Rows at 4784301 ran on the drawn cells extracted as capacitance only, and later rows on the cells extracted with their wiring resistance.

| Corner | Sample | Calibrated code | Best code | Ratio | Start-up (ns) | Result | Commit |
|---|---|---|---|---|---|---|---|
| typical | nominal | 4 | 4 | 1.000 | 0.338 | pass | 4784301 |
| typical | 1 | 4 | 4 | 1.000 | 0.340 | pass | 4784301 |
| typical | 2 | 3 | 4 | 1.032 | 0.347 | pass | 4784301 |
| typical | 3 | 3 | 4 | 1.012 | 0.344 | pass | 4784301 |
| typical | 4 | 3 | 4 | 1.005 | 0.342 | pass | 4784301 |
| typical | 5 | 3 | 4 | 1.018 | 0.344 | pass | 4784301 |
| typical | 6 | 3 | 4 | 1.013 | 0.352 | pass | 4784301 |
| typical | 7 | 2 | 4 | 1.084 | 0.367 | pass | 4784301 |
| typical | 8 | 3 | 4 | 1.000 | 0.339 | pass | 4784301 |
| typical | 9 | 3 | 4 | 1.012 | 0.339 | pass | 4784301 |
| typical | 10 | 4 | 4 | 1.000 | 0.333 | pass | 4784301 |
| typical | 11 | 3 | 4 | 1.002 | 0.339 | pass | 4784301 |
| typical | 12 | 3 | 3 | 1.000 | 0.337 | pass | 4784301 |
| slow_cold | nominal | 3 | 3 | 1.000 | 0.582 | pass | 6f32bcc |
| slow_cold | 1 | 4 | 4 | 1.000 | 0.588 | pass | 6f32bcc |
| slow_cold | 2 | 7 | 4 | 1.023 | 0.600 | pass | 6f32bcc |
| slow_cold | 3 | 3 | 3 | 1.000 | 0.591 | pass | 6f32bcc |
| slow_cold | 4 | 2 | 3 | 1.023 | 0.602 | pass | 6f32bcc |
