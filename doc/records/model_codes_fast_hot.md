# Model response at every code, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner fast_hot --samples 0 -j 1 --out build/records/model/run_codes_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

The model's cutoff runs from 863.3 kHz at code 0 to 1668.7 kHz at code 31, in steps of 1.51 to 3.20 %. It is within 0.46 % of the transistors' at every code (worst at code 1).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 863.27 | 859.58 | 0.4292 |
| 1 | 890.92 | 886.80 | 0.4638 |
| 2 | 915.78 | 912.20 | 0.3930 |
| 3 | 943.47 | 939.51 | 0.4219 |
| 4 | 968.33 | 964.89 | 0.3564 |
| 5 | 995.67 | 991.90 | 0.3799 |
| 6 | 1020.86 | 1017.61 | 0.3199 |
| 7 | 1047.52 | 1043.99 | 0.3385 |
| 8 | 1073.67 | 1070.62 | 0.2852 |
| 9 | 1099.44 | 1096.16 | 0.2997 |
| 10 | 1126.76 | 1123.91 | 0.2529 |
| 11 | 1151.52 | 1148.49 | 0.2637 |
| 12 | 1178.59 | 1175.34 | 0.2764 |
| 13 | 1204.23 | 1201.45 | 0.2312 |
| 14 | 1229.75 | 1226.80 | 0.2408 |
| 15 | 1257.48 | 1254.32 | 0.2517 |
| 16 | 1282.06 | 1279.38 | 0.2091 |
| 17 | 1307.88 | 1305.06 | 0.2168 |
| 18 | 1335.48 | 1332.96 | 0.1893 |
| 19 | 1359.65 | 1357.11 | 0.1868 |
| 20 | 1385.54 | 1382.87 | 0.1933 |
| 21 | 1413.22 | 1410.56 | 0.1884 |
| 22 | 1437.22 | 1434.84 | 0.1656 |
| 23 | 1462.64 | 1460.15 | 0.1704 |
| 24 | 1490.07 | 1487.45 | 0.1757 |
| 25 | 1514.77 | 1512.57 | 0.1454 |
| 26 | 1539.61 | 1537.32 | 0.1491 |
| 27 | 1565.98 | 1563.58 | 0.1533 |
| 28 | 1592.50 | 1590.48 | 0.1267 |
| 29 | 1616.49 | 1614.39 | 0.1298 |
| 30 | 1641.82 | 1639.65 | 0.1328 |
| 31 | 1668.70 | 1666.44 | 0.1357 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 558.96 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.9771 |
| gain_lq_in | 13.797 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.9771 |
| gain_lq_damp | 13.758 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.9771 |
| gain_lq_loop | 13.784 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.9771 |
| gain_lq_int | 13.784 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.9771 |
| gain_hq_in | 13.784 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.9771 |
| gain_hq_damp | 13.758 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.9771 |
| gain_hq_loop | 13.784 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.9771 |
| gain_hq_int | 13.784 |
| tau | 129.3 ps |
| a3 | 2.0174 |
| c_in | 0.3919 pF |
| c_lq1 | 2.6951 pF |
| c_lq2 | 9.7653 pF |
| c_hq1 | 6.7610 pF |
| c_hq2 | 3.5076 pF |

The data are in `build/records/model/cutoff_code_fast_hot.csv`, `build/records/model/response_code_fast_hot.csv`. The run took 6.2 min.
