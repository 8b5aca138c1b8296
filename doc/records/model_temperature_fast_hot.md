# Model cutoff against temperature, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner fast_hot --samples 0 -j 1 --out build/records/model/run_temperature_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 5.

At code 5 the model's cutoff moves by at most 1.18 % from its value at 27 C, and it is within 0.33 % of the transistors' at every temperature (worst at 27 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1007.13 | 1010.02 | 0.2861 |
| 10 | 1003.04 | 1005.85 | 0.2799 |
| 20 | 998.75 | 1001.73 | 0.2967 |
| 27 | 995.37 | 998.63 | 0.3272 |
| 30 | 993.98 | 997.18 | 0.3206 |
| 40 | 989.91 | 992.76 | 0.2872 |
| 50 | 987.44 | 989.65 | 0.2239 |
| 60 | 988.38 | 989.35 | 0.0975 |
| 70 | 996.08 | 994.52 | 0.1573 |

## Parameters at the first point (code 5, 0 C)

| Parameter | Value |
|---|---|
| code | 5 |
| dv_units | 9 |
| r_dv | 562.24 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.97762 |
| gain_lq_in | 15.101 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97762 |
| gain_lq_damp | 15.055 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97762 |
| gain_lq_loop | 15.085 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97762 |
| gain_lq_int | 15.085 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97762 |
| gain_hq_in | 15.085 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97762 |
| gain_hq_damp | 15.055 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97762 |
| gain_hq_loop | 15.085 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97762 |
| gain_hq_int | 15.085 |
| tau | 128.5 ps |
| a3 | 2.0151 |
| c_in | 0.3712 pF |
| c_lq1 | 2.6610 pF |
| c_lq2 | 9.7253 pF |
| c_hq1 | 6.7260 pF |
| c_hq2 | 3.4874 pF |

The data are in `build/records/model/cutoff_temperature_fast_hot.csv`. The run took 0.9 min.
