# Model response at every code, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_codes --corner slow_cold --samples 0 -j 1 --out build/records/model/run_codes_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 26.

The model's cutoff runs from 559.5 kHz at code 0 to 1074.8 kHz at code 31, in steps of 1.39 to 3.10 %. It is within 0.33 % of the transistors' at every code (worst at code 11).

| Code | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 559.51 | 561.28 | 0.3147 |
| 1 | 575.91 | 577.52 | 0.2794 |
| 2 | 593.75 | 595.66 | 0.3209 |
| 3 | 609.96 | 611.69 | 0.2822 |
| 4 | 627.75 | 629.77 | 0.3214 |
| 5 | 644.05 | 645.86 | 0.2811 |
| 6 | 661.40 | 663.50 | 0.3165 |
| 7 | 678.12 | 680.00 | 0.2761 |
| 8 | 695.10 | 697.25 | 0.3074 |
| 9 | 712.54 | 714.46 | 0.2689 |
| 10 | 728.65 | 730.81 | 0.2954 |
| 11 | 746.37 | 748.83 | 0.3286 |
| 12 | 762.53 | 764.69 | 0.2818 |
| 13 | 779.21 | 781.62 | 0.3090 |
| 14 | 796.86 | 799.00 | 0.2678 |
| 15 | 812.52 | 814.87 | 0.2894 |
| 16 | 829.68 | 832.32 | 0.3167 |
| 17 | 846.78 | 849.08 | 0.2715 |
| 18 | 862.51 | 865.04 | 0.2922 |
| 19 | 879.46 | 882.26 | 0.3173 |
| 20 | 896.54 | 898.98 | 0.2706 |
| 21 | 912.09 | 914.74 | 0.2894 |
| 22 | 928.76 | 931.67 | 0.3123 |
| 23 | 946.19 | 948.72 | 0.2663 |
| 24 | 961.55 | 964.28 | 0.2828 |
| 25 | 977.70 | 980.67 | 0.3024 |
| 26 | 995.04 | 998.29 | 0.3258 |
| 27 | 1010.74 | 1013.50 | 0.2725 |
| 28 | 1026.29 | 1029.26 | 0.2891 |
| 29 | 1042.73 | 1045.96 | 0.3084 |
| 30 | 1060.12 | 1062.89 | 0.2608 |
| 31 | 1074.85 | 1077.80 | 0.2737 |

## Parameters at the first point (code 0)

| Parameter | Value |
|---|---|
| code | 0 |
| dv_units | 9 |
| r_dv | 683.78 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.94624 |
| gain_lq_in | 12.25 |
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
| c_in | 0.3321 pF |
| c_lq1 | 2.9584 pF |
| c_lq2 | 11.8616 pF |
| c_hq1 | 8.0696 pF |
| c_hq2 | 4.1726 pF |

The data are in `build/records/model/cutoff_code_slow_cold.csv`, `build/records/model/response_code_slow_cold.csv`. The run took 4.0 min.
