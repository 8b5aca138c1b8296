# Model response at every code, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner tt --samples 0 -j 1 --out build/records/model/run_codes_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 15.

The model's cutoff runs from 692.6 kHz at code 0 to 1337.8 kHz at code 31, in steps of 1.53 to 3.12 %. It is within 0.12 % of the transistors' at every code (worst at code 27).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 692.58 | 692.98 | 0.0578 |
| 1 | 714.22 | 714.62 | 0.0561 |
| 2 | 734.87 | 735.37 | 0.0668 |
| 3 | 756.48 | 756.96 | 0.0632 |
| 4 | 777.03 | 777.61 | 0.0738 |
| 5 | 798.89 | 799.44 | 0.0686 |
| 6 | 819.09 | 819.73 | 0.0787 |
| 7 | 841.51 | 842.12 | 0.0728 |
| 8 | 861.19 | 861.89 | 0.0816 |
| 9 | 882.79 | 883.62 | 0.0936 |
| 10 | 903.50 | 904.25 | 0.0833 |
| 11 | 924.12 | 924.99 | 0.0932 |
| 12 | 946.26 | 947.06 | 0.0840 |
| 13 | 965.88 | 966.77 | 0.0922 |
| 14 | 987.16 | 988.18 | 0.1028 |
| 15 | 1008.33 | 1009.24 | 0.0904 |
| 16 | 1028.30 | 1029.32 | 0.0990 |
| 17 | 1049.90 | 1051.05 | 0.1097 |
| 18 | 1070.50 | 1071.52 | 0.0952 |
| 19 | 1090.48 | 1091.61 | 0.1034 |
| 20 | 1112.02 | 1113.29 | 0.1137 |
| 21 | 1132.62 | 1133.73 | 0.0979 |
| 22 | 1152.38 | 1153.59 | 0.1053 |
| 23 | 1173.53 | 1174.88 | 0.1148 |
| 24 | 1194.78 | 1195.97 | 0.0990 |
| 25 | 1214.08 | 1215.36 | 0.1054 |
| 26 | 1234.60 | 1236.00 | 0.1134 |
| 27 | 1256.60 | 1258.15 | 0.1235 |
| 28 | 1275.78 | 1277.11 | 0.1041 |
| 29 | 1295.49 | 1296.93 | 0.1106 |
| 30 | 1316.44 | 1318.00 | 0.1187 |
| 31 | 1337.76 | 1339.12 | 0.1017 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 625.87 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.96186 |
| gain_lq_in | 13.03 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.96186 |
| gain_lq_damp | 12.995 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.96186 |
| gain_lq_loop | 13.018 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.96186 |
| gain_lq_int | 13.018 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.96186 |
| gain_hq_in | 13.018 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.96186 |
| gain_hq_damp | 12.995 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.96186 |
| gain_hq_loop | 13.018 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.96186 |
| gain_hq_int | 13.018 |
| tau | 136.0 ps |
| a3 | 1.8914 |
| c_in | 0.3752 pF |
| c_lq1 | 2.8230 pF |
| c_lq2 | 10.6424 pF |
| c_hq1 | 7.3122 pF |
| c_hq2 | 3.7898 pF |

The data are in `build/records/model/cutoff_code_tt.csv`, `build/records/model/response_code_tt.csv`. The run took 1.8 min.
