# Model cutoff against temperature, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_temperature --corner tt --samples 0 -j 1 --out build/records/model/run_temperature_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 15.

At code 15 the model's cutoff moves by at most 1.01 % from its value at 27 C, and it is within 0.15 % of the transistors' at every temperature (worst at 70 C).

| Temperature (C) | Model cutoff (kHz) | Transistor cutoff (kHz) | Difference (%) |
|---|---|---|---|
| 0 | 1018.51 | 1019.52 | 0.0997 |
| 10 | 1014.68 | 1015.67 | 0.0976 |
| 20 | 1010.90 | 1011.85 | 0.0943 |
| 27 | 1008.33 | 1009.24 | 0.0904 |
| 30 | 1007.27 | 1008.16 | 0.0881 |
| 40 | 1004.07 | 1004.82 | 0.0741 |
| 50 | 1001.86 | 1002.31 | 0.0444 |
| 60 | 1001.75 | 1001.56 | 0.0189 |
| 70 | 1005.72 | 1004.22 | 0.1491 |

## Parameters at the first point (code 15, 0 C)

| Parameter | Value |
|---|---|
| code | 15 |
| dv_units | 9 |
| r_dv | 623.28 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.95677 |
| gain_lq_in | 14.373 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.95677 |
| gain_lq_damp | 14.335 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.95677 |
| gain_lq_loop | 14.36 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.95677 |
| gain_lq_int | 14.36 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.95677 |
| gain_hq_in | 14.36 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.95677 |
| gain_hq_damp | 14.335 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.95677 |
| gain_hq_loop | 14.36 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.95677 |
| gain_hq_int | 14.36 |
| tau | 129.1 ps |
| a3 | 1.6476 |
| c_in | 0.3685 pF |
| c_lq1 | 2.8162 pF |
| c_lq2 | 10.6307 pF |
| c_hq1 | 7.3048 pF |
| c_hq2 | 3.7848 pF |

The data are in `build/records/model/cutoff_temperature_tt.csv`. The run took 1.0 min.
