# Model response at every code, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner slow_cold --samples 0 -j 1 --out build/records/model/run_codes_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 24.

The model's cutoff runs from 580.0 kHz at code 0 to 1112.5 kHz at code 31, in steps of 1.46 to 3.16 %. It is within 0.37 % of the transistors' at every code (worst at code 31).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 580.05 | 581.61 | 0.2693 |
| 1 | 598.35 | 599.83 | 0.2462 |
| 2 | 615.23 | 616.96 | 0.2795 |
| 3 | 633.55 | 635.16 | 0.2533 |
| 4 | 650.37 | 652.23 | 0.2848 |
| 5 | 668.93 | 670.65 | 0.2571 |
| 6 | 685.38 | 687.35 | 0.2856 |
| 7 | 703.54 | 705.82 | 0.3230 |
| 8 | 720.64 | 722.69 | 0.2831 |
| 9 | 738.11 | 740.45 | 0.3161 |
| 10 | 755.90 | 758.01 | 0.2781 |
| 11 | 772.56 | 774.93 | 0.3058 |
| 12 | 790.90 | 793.61 | 0.3412 |
| 13 | 807.45 | 809.84 | 0.2944 |
| 14 | 824.57 | 827.25 | 0.3232 |
| 15 | 842.88 | 845.27 | 0.2831 |
| 16 | 859.13 | 861.77 | 0.3061 |
| 17 | 876.39 | 879.33 | 0.3347 |
| 18 | 894.38 | 896.98 | 0.2906 |
| 19 | 910.37 | 913.22 | 0.3122 |
| 20 | 927.58 | 930.73 | 0.3393 |
| 21 | 945.68 | 948.46 | 0.2936 |
| 22 | 961.44 | 964.46 | 0.3134 |
| 23 | 978.17 | 981.49 | 0.3378 |
| 24 | 996.39 | 1000.05 | 0.3662 |
| 25 | 1012.45 | 1015.60 | 0.3107 |
| 26 | 1028.65 | 1032.07 | 0.3320 |
| 27 | 1045.86 | 1049.61 | 0.3575 |
| 28 | 1063.35 | 1066.60 | 0.3050 |
| 29 | 1078.84 | 1082.33 | 0.3226 |
| 30 | 1095.20 | 1098.97 | 0.3439 |
| 31 | 1112.53 | 1116.65 | 0.3689 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 641.21 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.94773 |
| gain_lq_in | 12.118 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.95765 |
| gain_lq_damp | 12.452 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.94998 |
| gain_lq_loop | 12.191 |
| w_lq_int | 75 um |
| lock_lq_int | 0.94998 |
| gain_lq_int | 12.191 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.94982 |
| gain_hq_in | 12.191 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.96409 |
| gain_hq_damp | 12.691 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.95209 |
| gain_hq_loop | 12.266 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.95209 |
| gain_hq_int | 12.266 |
| tau | 142.0 ps |
| a3 | 1.846 |
| c_in | 0.4238 pF |
| c_lq1 | 3.0728 pF |
| c_lq2 | 10.7336 pF |
| c_hq1 | 7.6540 pF |
| c_hq2 | 4.2455 pF |

The data are in `build/records/model/cutoff_code_slow_cold.csv`, `build/records/model/response_code_slow_cold.csv`. The run took 2.9 min.
