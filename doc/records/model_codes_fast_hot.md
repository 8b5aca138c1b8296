# Model response at every code, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner fast_hot --samples 0 -j 1 --out build/records/model/run_codes_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 5.

The model's cutoff runs from 880.7 kHz at code 0 to 1697.7 kHz at code 31, in steps of 1.48 to 3.00 %. It is within 0.34 % of the transistors' at every code (worst at code 30).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 880.70 | 880.85 | 0.0167 |
| 1 | 907.11 | 907.39 | 0.0314 |
| 2 | 934.20 | 934.72 | 0.0558 |
| 3 | 960.49 | 961.11 | 0.0639 |
| 4 | 987.48 | 988.36 | 0.0894 |
| 5 | 1014.03 | 1014.97 | 0.0921 |
| 6 | 1040.48 | 1041.70 | 0.1169 |
| 7 | 1067.71 | 1068.95 | 0.1163 |
| 8 | 1093.56 | 1095.08 | 0.1391 |
| 9 | 1121.80 | 1123.39 | 0.1409 |
| 10 | 1146.74 | 1148.53 | 0.1564 |
| 11 | 1173.68 | 1175.85 | 0.1846 |
| 12 | 1200.47 | 1202.52 | 0.1707 |
| 13 | 1226.09 | 1228.47 | 0.1937 |
| 14 | 1253.97 | 1256.80 | 0.2253 |
| 15 | 1279.29 | 1281.86 | 0.2006 |
| 16 | 1305.57 | 1308.53 | 0.2258 |
| 17 | 1333.77 | 1336.54 | 0.2077 |
| 18 | 1358.34 | 1361.41 | 0.2259 |
| 19 | 1384.48 | 1387.96 | 0.2509 |
| 20 | 1412.74 | 1415.97 | 0.2280 |
| 21 | 1437.13 | 1440.66 | 0.2453 |
| 22 | 1463.04 | 1466.99 | 0.2692 |
| 23 | 1490.76 | 1495.25 | 0.2998 |
| 24 | 1515.96 | 1519.91 | 0.2596 |
| 25 | 1541.27 | 1545.62 | 0.2810 |
| 26 | 1568.25 | 1573.10 | 0.3084 |
| 27 | 1594.75 | 1599.07 | 0.2697 |
| 28 | 1619.42 | 1624.09 | 0.2878 |
| 29 | 1645.32 | 1650.46 | 0.3110 |
| 30 | 1672.93 | 1678.63 | 0.3401 |
| 31 | 1697.74 | 1702.70 | 0.2911 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 524.72 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.97635 |
| gain_lq_in | 13.636 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.99673 |
| gain_lq_damp | 14.004 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.98071 |
| gain_lq_loop | 13.716 |
| w_lq_int | 75 um |
| lock_lq_int | 0.98071 |
| gain_lq_int | 13.716 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.98039 |
| gain_hq_in | 13.717 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 1.0118 |
| gain_hq_damp | 14.274 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.98494 |
| gain_hq_loop | 13.799 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.98494 |
| gain_hq_int | 13.799 |
| tau | 129.6 ps |
| a3 | 2.0129 |
| c_in | 0.4170 pF |
| c_lq1 | 2.6921 pF |
| c_lq2 | 8.9585 pF |
| c_hq1 | 6.5167 pF |
| c_hq2 | 3.6135 pF |

The data are in `build/records/model/cutoff_code_fast_hot.csv`, `build/records/model/response_code_fast_hot.csv`. The run took 2.3 min.
