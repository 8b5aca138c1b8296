# Model cutoff against temperature, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner slow_cold --samples 0 -j 1 --out build/records/model/run_temperature_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 26.

At code 26 the model's cutoff moves by at most 0.97 % from its value at 27 C, and it is within 0.33 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 995.04 | 998.29 | 0.3258 |
| 10 | 991.48 | 994.68 | 0.3212 |
| 20 | 987.92 | 991.05 | 0.3160 |
| 27 | 985.44 | 988.51 | 0.3111 |
| 30 | 984.40 | 987.44 | 0.3085 |
| 40 | 981.10 | 984.02 | 0.2961 |
| 50 | 978.43 | 981.11 | 0.2728 |
| 60 | 977.21 | 979.43 | 0.2262 |
| 70 | 978.95 | 980.24 | 0.1323 |

## Parameters at the first point (code 26, 0 C)

| Parameter | Value |
|---|---|
| code | 26 |
| dv_units | 9 |
| r_dv | 683.78 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.93244 |
| gain_lq_in | 13.558 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.93244 |
| gain_lq_damp | 13.538 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.93244 |
| gain_lq_loop | 13.558 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.93244 |
| gain_lq_int | 13.558 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.93244 |
| gain_hq_in | 13.558 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.93244 |
| gain_hq_damp | 13.538 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93244 |
| gain_hq_loop | 13.558 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93244 |
| gain_hq_int | 13.558 |
| tau | 129.8 ps |
| a3 | 1.3668 |
| c_in | 0.3320 pF |
| c_lq1 | 2.9662 pF |
| c_lq2 | 11.8642 pF |
| c_hq1 | 8.0773 pF |
| c_hq2 | 4.1753 pF |

The data are in `build/records/model/cutoff_temperature_slow_cold.csv`. The run took 2.6 min.
