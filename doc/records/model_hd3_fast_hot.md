# Model HD3 against amplitude, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner fast_hot --samples 0 -j 1 --out build/records/model/run_hd3_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

At 100 mVpp and 330 kHz the model gives -53.1 dB and the transistors -49.0 dB. The model's HD3 reaches -40 dB at 211 mVpp, where the transistors give -36.0 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 1.15 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -65.146 | - | 24.9401 |
| 70 | -59.293 | - | 34.9246 |
| 100 | -53.080 | - | 49.9175 |
| 140 | -47.204 | - | 69.9492 |
| 200 | -40.946 | - | 100.1142 |
| 280 | -34.999 | - | 140.6010 |
| 100 | - | -48.968 | 50.5516 |
| 211 | - | -36.013 | 107.2789 |

## Parameters at the first point (code 6)

| Parameter | Value |
|---|---|
| code | 6 |
| dv_units | 9 |
| r_dv | 558.97 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.97427 |
| gain_lq_in | 14.392 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97427 |
| gain_lq_damp | 14.352 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97427 |
| gain_lq_loop | 14.379 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97427 |
| gain_lq_int | 14.379 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97427 |
| gain_hq_in | 14.379 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97427 |
| gain_hq_damp | 14.352 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97427 |
| gain_hq_loop | 14.379 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97427 |
| gain_hq_int | 14.379 |
| tau | 126.8 ps |
| a3 | 1.89 |
| c_in | 0.3916 pF |
| c_lq1 | 2.6967 pF |
| c_lq2 | 9.7655 pF |
| c_hq1 | 6.7626 pF |
| c_hq2 | 3.5080 pF |

The data are in `build/records/model/hd3_amplitude_fast_hot.csv`. The run took 2.7 min.
