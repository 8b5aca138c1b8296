# Model cutoff against temperature, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner fast_hot --samples 0 -j 1 --out build/records/model/run_temperature_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

At code 6 the model's cutoff moves by at most 1.09 % from its value at 27 C, and it is within 0.29 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1013.56 | 1016.51 | 0.2907 |
| 10 | 1009.44 | 1012.32 | 0.2845 |
| 20 | 1005.37 | 1008.15 | 0.2763 |
| 27 | 1002.62 | 1005.31 | 0.2676 |
| 30 | 1001.50 | 1004.14 | 0.2628 |
| 40 | 997.74 | 1000.57 | 0.2827 |
| 50 | 995.28 | 997.60 | 0.2333 |
| 60 | 996.36 | 997.43 | 0.1077 |
| 70 | 1003.57 | 1002.40 | 0.1163 |

## Parameters at the first point (code 6, 0 C)

| Parameter | Value |
|---|---|
| code | 6 |
| dv_units | 9 |
| r_dv | 562.24 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.97716 |
| gain_lq_in | 15.161 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97716 |
| gain_lq_damp | 15.13 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97716 |
| gain_lq_loop | 15.161 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97716 |
| gain_lq_int | 15.161 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97716 |
| gain_hq_in | 15.161 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97716 |
| gain_hq_damp | 15.13 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97716 |
| gain_hq_loop | 15.161 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97716 |
| gain_hq_int | 15.161 |
| tau | 128.0 ps |
| a3 | 1.991 |
| c_in | 0.3361 pF |
| c_lq1 | 2.6447 pF |
| c_lq2 | 9.9900 pF |
| c_hq1 | 6.8791 pF |
| c_hq2 | 3.5595 pF |

The data are in `build/records/model/cutoff_temperature_fast_hot.csv`. The run took 2.6 min.
