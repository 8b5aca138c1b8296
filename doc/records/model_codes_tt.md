# Model response at every code, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner tt --samples 0 -j 1 --out build/records/model/run_codes_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 15.

The model's cutoff runs from 679.8 kHz at code 0 to 1310.8 kHz at code 31, in steps of 1.50 to 3.09 %. It is within 0.33 % of the transistors' at every code (worst at code 28).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 679.81 | 681.46 | 0.2418 |
| 1 | 700.84 | 702.81 | 0.2796 |
| 2 | 721.19 | 723.00 | 0.2506 |
| 3 | 742.25 | 744.38 | 0.2869 |
| 4 | 762.62 | 764.57 | 0.2553 |
| 5 | 783.41 | 785.68 | 0.2888 |
| 6 | 804.13 | 806.20 | 0.2563 |
| 7 | 824.42 | 826.78 | 0.2863 |
| 8 | 845.86 | 848.01 | 0.2543 |
| 9 | 865.48 | 867.91 | 0.2802 |
| 10 | 887.07 | 889.86 | 0.3137 |
| 11 | 906.79 | 909.26 | 0.2719 |
| 12 | 927.27 | 930.06 | 0.3000 |
| 13 | 948.61 | 951.11 | 0.2628 |
| 14 | 967.98 | 970.75 | 0.2851 |
| 15 | 988.99 | 992.10 | 0.3135 |
| 16 | 1009.52 | 1012.27 | 0.2712 |
| 17 | 1029.12 | 1032.14 | 0.2933 |
| 18 | 1050.30 | 1053.68 | 0.3208 |
| 19 | 1070.44 | 1073.39 | 0.2753 |
| 20 | 1089.98 | 1093.22 | 0.2961 |
| 21 | 1110.99 | 1114.58 | 0.3216 |
| 22 | 1131.34 | 1134.46 | 0.2752 |
| 23 | 1150.57 | 1153.96 | 0.2940 |
| 24 | 1171.14 | 1174.86 | 0.3170 |
| 25 | 1192.30 | 1195.56 | 0.2719 |
| 26 | 1211.04 | 1214.54 | 0.2880 |
| 27 | 1230.90 | 1234.70 | 0.3079 |
| 28 | 1252.13 | 1256.29 | 0.3315 |
| 29 | 1271.60 | 1275.16 | 0.2796 |
| 30 | 1290.63 | 1294.46 | 0.2958 |
| 31 | 1310.79 | 1314.93 | 0.3155 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 625.92 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.96223 |
| gain_lq_in | 13.02 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.96223 |
| gain_lq_damp | 12.996 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.96223 |
| gain_lq_loop | 13.02 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.96223 |
| gain_lq_int | 13.02 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.96223 |
| gain_hq_in | 13.02 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.96223 |
| gain_hq_damp | 12.996 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.96223 |
| gain_hq_loop | 13.02 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.96223 |
| gain_hq_int | 13.02 |
| tau | 136.0 ps |
| a3 | 1.8911 |
| c_in | 0.3396 pF |
| c_lq1 | 2.8114 pF |
| c_lq2 | 10.9379 pF |
| c_hq1 | 7.4846 pF |
| c_hq2 | 3.8720 pF |

The data are in `build/records/model/cutoff_code_tt.csv`, `build/records/model/response_code_tt.csv`. The run took 3.8 min.
