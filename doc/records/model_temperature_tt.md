# Model cutoff against temperature, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner tt --samples 0 -j 1 --out build/records/model/run_temperature_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 14.

At code 14 the model's cutoff moves by at most 0.94 % from its value at 27 C, and it is within 0.36 % of the transistors' at every temperature (worst at 0 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1014.83 | 1018.50 | 0.3598 |
| 10 | 1011.29 | 1014.89 | 0.3549 |
| 20 | 1007.78 | 1011.31 | 0.3491 |
| 27 | 1005.40 | 1008.87 | 0.3435 |
| 30 | 1004.42 | 1007.85 | 0.3405 |
| 40 | 1001.43 | 1004.70 | 0.3256 |
| 50 | 999.17 | 1002.31 | 0.3133 |
| 60 | 998.96 | 1001.56 | 0.2598 |
| 70 | 1002.72 | 1003.96 | 0.1235 |

## Parameters at the first point (code 14, 0 C)

| Parameter | Value |
|---|---|
| code | 14 |
| dv_units | 9 |
| r_dv | 584.47 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.95705 |
| gain_lq_in | 14.197 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.97074 |
| gain_lq_damp | 14.475 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.96006 |
| gain_lq_loop | 14.256 |
| w_lq_int | 75 um |
| lock_lq_int | 0.96006 |
| gain_lq_int | 14.256 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.95984 |
| gain_hq_in | 14.259 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.98028 |
| gain_hq_damp | 14.685 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.96293 |
| gain_hq_loop | 14.32 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.96293 |
| gain_hq_int | 14.32 |
| tau | 129.8 ps |
| a3 | 1.6618 |
| c_in | 0.4101 pF |
| c_lq1 | 2.8679 pF |
| c_lq2 | 9.8258 pF |
| c_hq1 | 7.0711 pF |
| c_hq2 | 3.9202 pF |

The data are in `build/records/model/cutoff_temperature_tt.csv`. The run took 1.2 min.
