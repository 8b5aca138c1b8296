# Model cutoff against temperature, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner fast_hot --samples 0 -j 1 --out build/records/model/run_temperature_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

At code 6 the model's cutoff moves by at most 1.17 % from its value at 27 C, and it is within 0.32 % of the transistors' at every temperature (worst at 70 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1031.99 | 1032.99 | 0.0972 |
| 10 | 1027.46 | 1028.43 | 0.0940 |
| 20 | 1023.01 | 1023.92 | 0.0889 |
| 27 | 1020.01 | 1020.85 | 0.0821 |
| 30 | 1018.79 | 1019.58 | 0.0780 |
| 40 | 1015.17 | 1015.73 | 0.0547 |
| 50 | 1013.00 | 1013.04 | 0.0042 |
| 60 | 1013.90 | 1012.87 | 0.1020 |
| 70 | 1020.86 | 1017.61 | 0.3199 |

## Parameters at the first point (code 6, 0 C)

| Parameter | Value |
|---|---|
| code | 6 |
| dv_units | 9 |
| r_dv | 562.20 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.97669 |
| gain_lq_in | 15.175 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97669 |
| gain_lq_damp | 15.129 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97669 |
| gain_lq_loop | 15.16 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97669 |
| gain_lq_int | 15.16 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97669 |
| gain_hq_in | 15.16 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97669 |
| gain_hq_damp | 15.129 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97669 |
| gain_hq_loop | 15.16 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97669 |
| gain_hq_int | 15.16 |
| tau | 128.0 ps |
| a3 | 1.9915 |
| c_in | 0.3712 pF |
| c_lq1 | 2.6613 pF |
| c_lq2 | 9.7254 pF |
| c_hq1 | 6.7263 pF |
| c_hq2 | 3.4875 pF |

The data are in `build/records/model/cutoff_temperature_fast_hot.csv`. The run took 0.8 min.
