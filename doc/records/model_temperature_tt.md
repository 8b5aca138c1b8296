# Model cutoff against temperature, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner tt --samples 0 -j 1 --out build/records/model/run_temperature_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 15.

At code 15 the model's cutoff moves by at most 1.16 % from its value at 27 C, and it is within 0.33 % of the transistors' at every temperature (worst at 10 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1000.41 | 1003.11 | 0.2689 |
| 10 | 996.17 | 999.47 | 0.3308 |
| 20 | 991.88 | 995.09 | 0.3218 |
| 27 | 988.99 | 992.10 | 0.3135 |
| 30 | 987.79 | 990.86 | 0.3093 |
| 40 | 984.19 | 987.05 | 0.2889 |
| 50 | 981.73 | 984.20 | 0.2509 |
| 60 | 981.65 | 983.38 | 0.1764 |
| 70 | 986.20 | 986.47 | 0.0279 |

## Parameters at the first point (code 15, 0 C)

| Parameter | Value |
|---|---|
| code | 15 |
| dv_units | 9 |
| r_dv | 623.31 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.95706 |
| gain_lq_in | 14.361 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.95706 |
| gain_lq_damp | 14.336 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.95706 |
| gain_lq_loop | 14.361 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.95706 |
| gain_lq_int | 14.361 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.95706 |
| gain_hq_in | 14.361 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.95706 |
| gain_hq_damp | 14.336 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.95706 |
| gain_hq_loop | 14.361 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.95706 |
| gain_hq_int | 14.361 |
| tau | 129.1 ps |
| a3 | 1.6473 |
| c_in | 0.3337 pF |
| c_lq1 | 2.8045 pF |
| c_lq2 | 10.9262 pF |
| c_hq1 | 7.4772 pF |
| c_hq2 | 3.8669 pF |

The data are in `build/records/model/cutoff_temperature_tt.csv`. The run took 2.2 min.
