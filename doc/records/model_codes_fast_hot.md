# Model response at every code, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner fast_hot --samples 0 -j 1 --out build/records/model/run_codes_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 5.

The model's cutoff runs from 863.6 kHz at code 0 to 1669.3 kHz at code 31, in steps of 1.51 to 3.21 %. It is within 0.23 % of the transistors' at every code (worst at code 1).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 863.60 | 861.63 | 0.2286 |
| 1 | 891.30 | 889.21 | 0.2347 |
| 2 | 916.13 | 914.38 | 0.1917 |
| 3 | 943.88 | 942.04 | 0.1951 |
| 4 | 968.69 | 967.17 | 0.1572 |
| 5 | 996.08 | 994.52 | 0.1573 |
| 6 | 1021.23 | 1019.95 | 0.1251 |
| 7 | 1047.94 | 1046.65 | 0.1227 |
| 8 | 1074.04 | 1073.01 | 0.0961 |
| 9 | 1099.86 | 1098.84 | 0.0928 |
| 10 | 1127.13 | 1126.33 | 0.0704 |
| 11 | 1151.92 | 1151.16 | 0.0666 |
| 12 | 1179.04 | 1178.33 | 0.0603 |
| 13 | 1204.63 | 1204.10 | 0.0439 |
| 14 | 1230.19 | 1229.72 | 0.0380 |
| 15 | 1257.96 | 1257.59 | 0.0301 |
| 16 | 1282.48 | 1282.23 | 0.0193 |
| 17 | 1308.35 | 1308.19 | 0.0122 |
| 18 | 1335.89 | 1335.86 | 0.0025 |
| 19 | 1360.09 | 1360.12 | 0.0028 |
| 20 | 1386.02 | 1386.17 | 0.0106 |
| 21 | 1413.64 | 1413.87 | 0.0163 |
| 22 | 1437.67 | 1437.98 | 0.0216 |
| 23 | 1463.13 | 1463.56 | 0.0294 |
| 24 | 1490.60 | 1491.19 | 0.0395 |
| 25 | 1515.23 | 1515.80 | 0.0377 |
| 26 | 1540.10 | 1540.79 | 0.0448 |
| 27 | 1566.50 | 1567.35 | 0.0541 |
| 28 | 1592.96 | 1593.77 | 0.0508 |
| 29 | 1616.97 | 1617.89 | 0.0569 |
| 30 | 1642.34 | 1643.41 | 0.0649 |
| 31 | 1669.26 | 1670.51 | 0.0750 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 559.02 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.97757 |
| gain_lq_in | 13.797 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97757 |
| gain_lq_damp | 13.759 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97757 |
| gain_lq_loop | 13.785 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97757 |
| gain_lq_int | 13.785 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97757 |
| gain_hq_in | 13.785 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97757 |
| gain_hq_damp | 13.759 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97757 |
| gain_hq_loop | 13.785 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97757 |
| gain_hq_int | 13.785 |
| tau | 129.3 ps |
| a3 | 2.017 |
| c_in | 0.3919 pF |
| c_lq1 | 2.6951 pF |
| c_lq2 | 9.7653 pF |
| c_hq1 | 6.7610 pF |
| c_hq2 | 3.5076 pF |

The data are in `build/records/model/cutoff_code_fast_hot.csv`, `build/records/model/response_code_fast_hot.csv`. The run took 5.7 min.
