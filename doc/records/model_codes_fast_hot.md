# Model response at every code, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner fast_hot --samples 0 -j 1 --out build/records/model/run_codes_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

The model's cutoff runs from 848.5 kHz at code 0 to 1636.5 kHz at code 31, in steps of 1.47 to 3.01 %. It is within 0.22 % of the transistors' at every code (worst at code 1).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 848.52 | 846.71 | 0.2138 |
| 1 | 873.71 | 871.79 | 0.2196 |
| 2 | 900.00 | 898.39 | 0.1792 |
| 3 | 925.21 | 923.54 | 0.1818 |
| 4 | 951.70 | 950.30 | 0.1467 |
| 5 | 976.64 | 975.21 | 0.1469 |
| 6 | 1003.57 | 1002.40 | 0.1163 |
| 7 | 1027.98 | 1026.80 | 0.1147 |
| 8 | 1055.04 | 1053.87 | 0.1113 |
| 9 | 1079.60 | 1078.67 | 0.0865 |
| 10 | 1105.46 | 1104.55 | 0.0820 |
| 11 | 1131.53 | 1130.83 | 0.0614 |
| 12 | 1156.27 | 1155.61 | 0.0566 |
| 13 | 1183.12 | 1182.53 | 0.0495 |
| 14 | 1207.71 | 1207.29 | 0.0348 |
| 15 | 1232.94 | 1232.58 | 0.0286 |
| 16 | 1260.28 | 1260.08 | 0.0159 |
| 17 | 1284.05 | 1283.91 | 0.0107 |
| 18 | 1309.54 | 1309.50 | 0.0029 |
| 19 | 1336.41 | 1336.48 | 0.0051 |
| 20 | 1360.24 | 1360.39 | 0.0109 |
| 21 | 1385.53 | 1385.79 | 0.0188 |
| 22 | 1412.78 | 1413.11 | 0.0234 |
| 23 | 1436.22 | 1436.63 | 0.0290 |
| 24 | 1461.20 | 1461.74 | 0.0370 |
| 25 | 1487.76 | 1488.46 | 0.0473 |
| 26 | 1512.37 | 1513.04 | 0.0445 |
| 27 | 1536.50 | 1537.30 | 0.0516 |
| 28 | 1562.21 | 1563.16 | 0.0607 |
| 29 | 1588.68 | 1589.59 | 0.0572 |
| 30 | 1612.04 | 1613.06 | 0.0630 |
| 31 | 1636.54 | 1637.70 | 0.0710 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 559.02 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.97757 |
| gain_lq_in | 13.785 |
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
| c_in | 0.3545 pF |
| c_lq1 | 2.6785 pF |
| c_lq2 | 10.0300 pF |
| c_hq1 | 6.9138 pF |
| c_hq2 | 3.5796 pF |

The data are in `build/records/model/cutoff_code_fast_hot.csv`, `build/records/model/response_code_fast_hot.csv`. The run took 4.2 min.
