# Model response at every code, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner slow_cold --samples 0 -j 1 --out build/records/model/run_codes_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 24.

The model's cutoff runs from 570.1 kHz at code 0 to 1096.2 kHz at code 31, in steps of 1.44 to 3.06 %. It is within 0.33 % of the transistors' at every code (worst at code 10).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 570.13 | 571.69 | 0.2718 |
| 1 | 587.56 | 589.39 | 0.3112 |
| 2 | 604.89 | 606.57 | 0.2765 |
| 3 | 622.34 | 624.30 | 0.3138 |
| 4 | 639.75 | 641.53 | 0.2770 |
| 5 | 656.97 | 659.03 | 0.3115 |
| 6 | 674.62 | 676.48 | 0.2740 |
| 7 | 691.41 | 693.52 | 0.3044 |
| 8 | 709.84 | 711.74 | 0.2681 |
| 9 | 726.05 | 728.20 | 0.2943 |
| 10 | 743.93 | 746.38 | 0.3278 |
| 11 | 760.73 | 762.88 | 0.2822 |
| 12 | 777.71 | 780.12 | 0.3099 |
| 13 | 795.89 | 798.04 | 0.2692 |
| 14 | 811.85 | 814.22 | 0.2912 |
| 15 | 829.15 | 831.80 | 0.3187 |
| 16 | 846.86 | 849.19 | 0.2739 |
| 17 | 862.96 | 865.51 | 0.2952 |
| 18 | 880.38 | 883.22 | 0.3214 |
| 19 | 897.62 | 900.08 | 0.2737 |
| 20 | 913.68 | 916.37 | 0.2933 |
| 21 | 930.87 | 933.83 | 0.3172 |
| 22 | 948.36 | 950.93 | 0.2698 |
| 23 | 964.04 | 966.81 | 0.2870 |
| 24 | 980.97 | 984.00 | 0.3081 |
| 25 | 998.98 | 1001.83 | 0.2838 |
| 26 | 1014.42 | 1017.23 | 0.2770 |
| 27 | 1030.51 | 1033.55 | 0.2945 |
| 28 | 1047.74 | 1051.06 | 0.3155 |
| 29 | 1064.69 | 1067.52 | 0.2648 |
| 30 | 1080.05 | 1083.07 | 0.2788 |
| 31 | 1096.24 | 1099.49 | 0.2953 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 683.78 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.94624 |
| gain_lq_in | 12.261 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.94624 |
| gain_lq_damp | 12.23 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.94624 |
| gain_lq_loop | 12.25 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.94624 |
| gain_lq_int | 12.25 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.94624 |
| gain_hq_in | 12.25 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.94624 |
| gain_hq_damp | 12.23 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.94624 |
| gain_hq_loop | 12.25 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.94624 |
| gain_hq_int | 12.25 |
| tau | 141.8 ps |
| a3 | 1.8502 |
| c_in | 0.3667 pF |
| c_lq1 | 2.9650 pF |
| c_lq2 | 11.5352 pF |
| c_hq1 | 7.8775 pF |
| c_hq2 | 4.0803 pF |

The data are in `build/records/model/cutoff_code_slow_cold.csv`, `build/records/model/response_code_slow_cold.csv`. The run took 5.5 min.
