# Model cutoff against temperature, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner tt --samples 0 -j 1 --out build/records/model/run_temperature_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 14.

At code 14 the model's cutoff moves by at most 1.19 % from its value at 27 C, and it is within 0.33 % of the transistors' at every temperature (worst at 10 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 999.19 | 1002.06 | 0.2858 |
| 10 | 994.76 | 998.07 | 0.3311 |
| 20 | 990.41 | 993.61 | 0.3219 |
| 27 | 987.47 | 990.57 | 0.3134 |
| 30 | 986.25 | 989.31 | 0.3091 |
| 40 | 982.59 | 985.43 | 0.2878 |
| 50 | 980.07 | 982.51 | 0.2490 |
| 60 | 979.91 | 981.60 | 0.1717 |
| 70 | 984.38 | 984.56 | 0.0183 |

## Parameters at the first point (code 14, 0 C)

| Parameter | Value |
|---|---|
| code | 14 |
| dv_units | 9 |
| r_dv | 623.31 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.95754 |
| gain_lq_in | 14.326 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.95754 |
| gain_lq_damp | 14.288 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.95754 |
| gain_lq_loop | 14.313 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.95754 |
| gain_lq_int | 14.313 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.95754 |
| gain_hq_in | 14.313 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.95754 |
| gain_hq_damp | 14.288 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.95754 |
| gain_hq_loop | 14.313 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.95754 |
| gain_hq_int | 14.313 |
| tau | 129.6 ps |
| a3 | 1.6662 |
| c_in | 0.3685 pF |
| c_lq1 | 2.8159 pF |
| c_lq2 | 10.6306 pF |
| c_hq1 | 7.3045 pF |
| c_hq2 | 3.7846 pF |

The data are in `build/records/model/cutoff_temperature_tt.csv`. The run took 0.8 min.
