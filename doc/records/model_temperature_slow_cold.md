# Model cutoff against temperature, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner slow_cold --samples 0 -j 1 --out build/records/model/run_temperature_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 25.

At code 25 the model's cutoff moves by at most 1.03 % from its value at 27 C, and it is within 0.13 % of the transistors' at every temperature (worst at 10 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 998.94 | 1000.19 | 0.1247 |
| 10 | 995.16 | 996.44 | 0.1286 |
| 20 | 991.38 | 992.63 | 0.1266 |
| 27 | 988.76 | 989.99 | 0.1239 |
| 30 | 987.66 | 988.87 | 0.1222 |
| 40 | 984.19 | 985.30 | 0.1127 |
| 50 | 981.37 | 982.27 | 0.0912 |
| 60 | 980.05 | 980.48 | 0.0445 |
| 70 | 981.75 | 981.23 | 0.0536 |

## Parameters at the first point (code 25, 0 C)

| Parameter | Value |
|---|---|
| code | 25 |
| dv_units | 9 |
| r_dv | 683.77 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.93302 |
| gain_lq_in | 13.544 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.93302 |
| gain_lq_damp | 13.513 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.93302 |
| gain_lq_loop | 13.534 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.93302 |
| gain_lq_int | 13.534 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.93302 |
| gain_hq_in | 13.534 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.93302 |
| gain_hq_damp | 13.513 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93302 |
| gain_hq_loop | 13.534 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93302 |
| gain_hq_int | 13.534 |
| tau | 130.2 ps |
| a3 | 1.3813 |
| c_in | 0.3665 pF |
| c_lq1 | 2.9728 pF |
| c_lq2 | 11.5377 pF |
| c_hq1 | 7.8849 pF |
| c_hq2 | 4.0830 pF |

The data are in `build/records/model/cutoff_temperature_slow_cold.csv`. The run took 1.3 min.
