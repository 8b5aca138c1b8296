# Model response at every code, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner tt --samples 0 -j 1 --out build/records/model/run_codes_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 14.

The model's cutoff runs from 707.2 kHz at code 0 to 1358.6 kHz at code 31, in steps of 1.44 to 3.11 %. It is within 0.43 % of the transistors' at every code (worst at code 29).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 707.18 | 709.36 | 0.3073 |
| 1 | 727.53 | 729.88 | 0.3223 |
| 2 | 750.16 | 752.39 | 0.2963 |
| 3 | 770.36 | 772.92 | 0.3321 |
| 4 | 792.89 | 795.59 | 0.3402 |
| 5 | 813.15 | 815.90 | 0.3365 |
| 6 | 835.21 | 838.41 | 0.3814 |
| 7 | 856.00 | 858.89 | 0.3363 |
| 8 | 877.40 | 880.71 | 0.3759 |
| 9 | 899.08 | 902.09 | 0.3330 |
| 10 | 919.63 | 923.01 | 0.3665 |
| 11 | 942.15 | 945.63 | 0.3681 |
| 12 | 962.21 | 965.64 | 0.3551 |
| 13 | 983.48 | 987.34 | 0.3910 |
| 14 | 1005.40 | 1008.87 | 0.3435 |
| 15 | 1025.45 | 1029.28 | 0.3718 |
| 16 | 1047.13 | 1051.42 | 0.4081 |
| 17 | 1068.41 | 1072.21 | 0.3543 |
| 18 | 1088.57 | 1092.74 | 0.3819 |
| 19 | 1110.24 | 1114.90 | 0.4172 |
| 20 | 1131.40 | 1135.49 | 0.3601 |
| 21 | 1151.39 | 1155.85 | 0.3858 |
| 22 | 1172.77 | 1177.70 | 0.4182 |
| 23 | 1194.38 | 1198.70 | 0.3612 |
| 24 | 1214.02 | 1218.70 | 0.3843 |
| 25 | 1234.84 | 1239.96 | 0.4129 |
| 26 | 1257.14 | 1262.02 | 0.3867 |
| 27 | 1276.56 | 1281.41 | 0.3784 |
| 28 | 1296.65 | 1301.89 | 0.4027 |
| 29 | 1317.97 | 1323.69 | 0.4323 |
| 30 | 1339.32 | 1344.30 | 0.3702 |
| 31 | 1358.57 | 1363.89 | 0.3899 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 586.92 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.96287 |
| gain_lq_in | 12.882 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.97699 |
| gain_lq_damp | 13.228 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.96597 |
| gain_lq_loop | 12.958 |
| w_lq_int | 75 um |
| lock_lq_int | 0.96597 |
| gain_lq_int | 12.958 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.96574 |
| gain_hq_in | 12.958 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.98687 |
| gain_hq_damp | 13.477 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.96893 |
| gain_hq_loop | 13.036 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.96893 |
| gain_hq_int | 13.036 |
| tau | 136.2 ps |
| a3 | 1.8864 |
| c_in | 0.4165 pF |
| c_lq1 | 2.8752 pF |
| c_lq2 | 9.8379 pF |
| c_hq1 | 7.0785 pF |
| c_hq2 | 3.9254 pF |

The data are in `build/records/model/cutoff_code_tt.csv`, `build/records/model/response_code_tt.csv`. The run took 2.2 min.
