# Model response at every code, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner slow_cold --samples 0 -j 1 --out build/records/model/run_codes_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 25.

The model's cutoff runs from 570.1 kHz at code 0 to 1096.2 kHz at code 31, in steps of 1.44 to 3.06 %. It is within 0.12 % of the transistors' at every code (worst at code 25).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 570.05 | 570.58 | 0.0914 |
| 1 | 587.47 | 588.10 | 0.1062 |
| 2 | 604.82 | 605.40 | 0.0957 |
| 3 | 622.26 | 622.94 | 0.1099 |
| 4 | 639.68 | 640.31 | 0.0982 |
| 5 | 656.89 | 657.63 | 0.1117 |
| 6 | 674.55 | 675.23 | 0.0994 |
| 7 | 691.33 | 692.10 | 0.1112 |
| 8 | 709.77 | 710.47 | 0.0988 |
| 9 | 725.98 | 726.77 | 0.1091 |
| 10 | 743.85 | 744.76 | 0.1225 |
| 11 | 760.66 | 761.47 | 0.1061 |
| 12 | 777.63 | 778.55 | 0.1170 |
| 13 | 795.83 | 796.64 | 0.1023 |
| 14 | 811.79 | 812.69 | 0.1110 |
| 15 | 829.09 | 830.10 | 0.1219 |
| 16 | 846.81 | 847.70 | 0.1054 |
| 17 | 862.90 | 863.88 | 0.1137 |
| 18 | 880.32 | 881.41 | 0.1242 |
| 19 | 897.57 | 898.52 | 0.1061 |
| 20 | 913.63 | 914.67 | 0.1137 |
| 21 | 930.82 | 931.97 | 0.1232 |
| 22 | 948.32 | 949.32 | 0.1051 |
| 23 | 964.00 | 965.07 | 0.1117 |
| 24 | 980.93 | 982.11 | 0.1199 |
| 25 | 998.94 | 1000.19 | 0.1247 |
| 26 | 1014.38 | 1015.48 | 0.1078 |
| 27 | 1030.47 | 1031.65 | 0.1145 |
| 28 | 1047.71 | 1049.00 | 0.1225 |
| 29 | 1064.67 | 1065.77 | 0.1030 |
| 30 | 1080.02 | 1081.19 | 0.1082 |
| 31 | 1096.22 | 1097.48 | 0.1143 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 683.77 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.94611 |
| gain_lq_in | 12.259 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.94611 |
| gain_lq_damp | 12.229 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.94611 |
| gain_lq_loop | 12.249 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.94611 |
| gain_lq_int | 12.249 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.94611 |
| gain_hq_in | 12.249 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.94611 |
| gain_hq_damp | 12.229 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.94611 |
| gain_hq_loop | 12.249 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.94611 |
| gain_hq_int | 12.249 |
| tau | 141.8 ps |
| a3 | 1.8503 |
| c_in | 0.3667 pF |
| c_lq1 | 2.9650 pF |
| c_lq2 | 11.5352 pF |
| c_hq1 | 7.8775 pF |
| c_hq2 | 4.0803 pF |

The data are in `build/records/model/cutoff_code_slow_cold.csv`, `build/records/model/response_code_slow_cold.csv`. The run took 5.6 min.
