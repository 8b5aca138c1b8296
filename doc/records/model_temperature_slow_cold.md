# Model cutoff against temperature, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner slow_cold --samples 0 -j 1 --out build/records/model/run_temperature_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 24.

At code 24 the model's cutoff moves by at most 0.96 % from its value at 27 C, and it is within 0.31 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 980.97 | 984.00 | 0.3081 |
| 10 | 977.49 | 980.47 | 0.3039 |
| 20 | 974.01 | 976.93 | 0.2989 |
| 27 | 971.61 | 974.47 | 0.2942 |
| 30 | 970.59 | 973.43 | 0.2917 |
| 40 | 967.39 | 970.11 | 0.2795 |
| 50 | 964.80 | 967.28 | 0.2562 |
| 60 | 963.58 | 965.60 | 0.2093 |
| 70 | 965.15 | 966.26 | 0.1146 |

## Parameters at the first point (code 24, 0 C)

| Parameter | Value |
|---|---|
| code | 24 |
| dv_units | 9 |
| r_dv | 683.78 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.9337 |
| gain_lq_in | 13.519 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.9337 |
| gain_lq_damp | 13.488 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.9337 |
| gain_lq_loop | 13.509 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.9337 |
| gain_lq_int | 13.509 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.9337 |
| gain_hq_in | 13.509 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.9337 |
| gain_hq_damp | 13.488 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.9337 |
| gain_hq_loop | 13.509 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.9337 |
| gain_hq_int | 13.509 |
| tau | 130.6 ps |
| a3 | 1.396 |
| c_in | 0.3665 pF |
| c_lq1 | 2.9724 pF |
| c_lq2 | 11.5376 pF |
| c_hq1 | 7.8846 pF |
| c_hq2 | 4.0828 pF |

The data are in `build/records/model/cutoff_temperature_slow_cold.csv`. The run took 1.3 min.
