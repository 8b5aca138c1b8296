# Model cutoff against temperature, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner fast_hot --samples 0 -j 1 --out build/records/model/run_temperature_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 5.

At code 5 the model's cutoff moves by at most 1.06 % from its value at 27 C, and it is within 0.49 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1024.17 | 1029.25 | 0.4930 |
| 10 | 1020.13 | 1025.08 | 0.4832 |
| 20 | 1016.13 | 1020.95 | 0.4719 |
| 27 | 1013.43 | 1018.13 | 0.4617 |
| 30 | 1012.32 | 1016.96 | 0.4562 |
| 40 | 1009.05 | 1013.40 | 0.4298 |
| 50 | 1007.05 | 1010.89 | 0.3804 |
| 60 | 1007.82 | 1010.68 | 0.2834 |
| 70 | 1014.03 | 1014.97 | 0.0921 |

## Parameters at the first point (code 5, 0 C)

| Parameter | Value |
|---|---|
| code | 5 |
| dv_units | 9 |
| r_dv | 527.19 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.97505 |
| gain_lq_in | 14.921 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.99662 |
| gain_lq_damp | 15.311 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.97968 |
| gain_lq_loop | 15.006 |
| w_lq_int | 75 um |
| lock_lq_int | 0.97968 |
| gain_lq_int | 15.006 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.97934 |
| gain_hq_in | 15.007 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 1.0125 |
| gain_hq_damp | 15.597 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.98415 |
| gain_hq_loop | 15.094 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.98415 |
| gain_hq_int | 15.094 |
| tau | 128.7 ps |
| a3 | 2.0102 |
| c_in | 0.3974 pF |
| c_lq1 | 2.6572 pF |
| c_lq2 | 8.9173 pF |
| c_hq1 | 6.4826 pF |
| c_hq2 | 3.5933 pF |

The data are in `build/records/model/cutoff_temperature_fast_hot.csv`. The run took 1.2 min.
