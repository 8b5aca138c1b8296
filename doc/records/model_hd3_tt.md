# Model HD3 against amplitude, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner tt --samples 0 -j 1 --out build/records/model/run_hd3_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 15.

At 100 mVpp and 330 kHz the model gives -54.7 dB and the transistors -50.6 dB. The model's HD3 reaches -40 dB at 232 mVpp, where the transistors give -35.9 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 1.00 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -66.789 | - | 24.7153 |
| 70 | -60.937 | - | 34.6091 |
| 100 | -54.726 | - | 49.4646 |
| 140 | -48.854 | - | 69.3101 |
| 200 | -42.602 | - | 99.1887 |
| 280 | -36.661 | - | 139.2871 |
| 100 | - | -50.555 | 49.7567 |
| 232 | - | -35.927 | 116.2707 |

## Parameters at the first point (code 15)

| Parameter | Value |
|---|---|
| code | 15 |
| dv_units | 9 |
| r_dv | 625.87 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.95547 |
| gain_lq_in | 14.096 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.95547 |
| gain_lq_damp | 14.059 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.95547 |
| gain_lq_loop | 14.084 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.95547 |
| gain_lq_int | 14.084 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.95547 |
| gain_hq_in | 14.084 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.95547 |
| gain_hq_damp | 14.059 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.95547 |
| gain_hq_loop | 14.084 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.95547 |
| gain_hq_int | 14.084 |
| tau | 129.2 ps |
| a3 | 1.5927 |
| c_in | 0.3749 pF |
| c_lq1 | 2.8277 pF |
| c_lq2 | 10.6437 pF |
| c_hq1 | 7.3166 pF |
| c_hq2 | 3.7914 pF |

The data are in `build/records/model/hd3_amplitude_tt.csv`. The run took 2.8 min.
