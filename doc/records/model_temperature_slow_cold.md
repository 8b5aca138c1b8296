# Model cutoff against temperature, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner slow_cold --samples 0 -j 1 --out build/records/model/run_temperature_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 24.

At code 24 the model's cutoff moves by at most 0.96 % from its value at 27 C, and it is within 0.37 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 996.39 | 1000.05 | 0.3662 |
| 10 | 992.88 | 996.50 | 0.3629 |
| 20 | 989.38 | 992.93 | 0.3574 |
| 27 | 986.96 | 990.45 | 0.3523 |
| 30 | 985.94 | 989.40 | 0.3497 |
| 40 | 982.71 | 986.04 | 0.3375 |
| 50 | 980.08 | 983.18 | 0.3151 |
| 60 | 978.79 | 981.46 | 0.2713 |
| 70 | 980.25 | 982.06 | 0.1844 |

## Parameters at the first point (code 24, 0 C)

| Parameter | Value |
|---|---|
| code | 24 |
| dv_units | 9 |
| r_dv | 641.21 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.93413 |
| gain_lq_in | 13.422 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.94369 |
| gain_lq_damp | 13.628 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.93628 |
| gain_lq_loop | 13.465 |
| w_lq_int | 75 um |
| lock_lq_int | 0.93628 |
| gain_lq_int | 13.465 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.93613 |
| gain_hq_in | 13.467 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.94993 |
| gain_hq_damp | 13.789 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93831 |
| gain_hq_loop | 13.512 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93831 |
| gain_hq_int | 13.512 |
| tau | 130.8 ps |
| a3 | 1.3921 |
| c_in | 0.4236 pF |
| c_lq1 | 3.0803 pF |
| c_lq2 | 10.7360 pF |
| c_hq1 | 7.6613 pF |
| c_hq2 | 4.2481 pF |

The data are in `build/records/model/cutoff_temperature_slow_cold.csv`. The run took 1.2 min.
