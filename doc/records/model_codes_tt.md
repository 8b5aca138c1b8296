# Model response at every code, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner tt --samples 0 -j 1 --out build/records/model/run_codes_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 14.

The model's cutoff runs from 692.8 kHz at code 0 to 1338.0 kHz at code 31, in steps of 1.52 to 3.12 %. It is within 0.33 % of the transistors' at every code (worst at code 20).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 692.82 | 694.67 | 0.2669 |
| 1 | 714.44 | 716.18 | 0.2429 |
| 2 | 735.12 | 737.16 | 0.2764 |
| 3 | 756.71 | 758.60 | 0.2492 |
| 4 | 777.29 | 779.48 | 0.2810 |
| 5 | 799.12 | 801.14 | 0.2517 |
| 6 | 819.34 | 821.65 | 0.2807 |
| 7 | 841.74 | 843.86 | 0.2514 |
| 8 | 861.45 | 863.84 | 0.2765 |
| 9 | 883.08 | 885.83 | 0.3097 |
| 10 | 903.76 | 906.20 | 0.2701 |
| 11 | 924.40 | 927.16 | 0.2977 |
| 12 | 946.51 | 949.00 | 0.2623 |
| 13 | 966.15 | 968.91 | 0.2848 |
| 14 | 987.47 | 990.57 | 0.3134 |
| 15 | 1008.59 | 1011.34 | 0.2716 |
| 16 | 1028.59 | 1031.62 | 0.2944 |
| 17 | 1050.21 | 1053.61 | 0.3226 |
| 18 | 1070.77 | 1073.74 | 0.2768 |
| 19 | 1090.77 | 1094.04 | 0.2985 |
| 20 | 1112.34 | 1115.97 | 0.3251 |
| 21 | 1132.90 | 1136.05 | 0.2776 |
| 22 | 1152.67 | 1156.11 | 0.2972 |
| 23 | 1173.85 | 1177.64 | 0.3215 |
| 24 | 1195.06 | 1198.35 | 0.2750 |
| 25 | 1214.38 | 1217.93 | 0.2919 |
| 26 | 1234.92 | 1238.79 | 0.3128 |
| 27 | 1256.94 | 1260.74 | 0.3012 |
| 28 | 1276.07 | 1279.70 | 0.2838 |
| 29 | 1295.80 | 1299.72 | 0.3010 |
| 30 | 1316.77 | 1321.02 | 0.3219 |
| 31 | 1338.04 | 1341.71 | 0.2737 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 625.92 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.96223 |
| gain_lq_in | 13.031 |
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
| c_in | 0.3752 pF |
| c_lq1 | 2.8230 pF |
| c_lq2 | 10.6424 pF |
| c_hq1 | 7.3122 pF |
| c_hq2 | 3.7898 pF |

The data are in `build/records/model/cutoff_code_tt.csv`, `build/records/model/response_code_tt.csv`. The run took 2.0 min.
