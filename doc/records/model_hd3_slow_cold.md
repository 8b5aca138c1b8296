# Model HD3 against amplitude, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner slow_cold --samples 0 -j 1 --out build/records/model/run_hd3_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, extracted test_buffer, extracted bias_core, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 25.

At 100 mVpp and 330 kHz the model gives -56.1 dB and the transistors -51.3 dB. The model's HD3 reaches -40 dB at 251 mVpp, where the transistors give -35.3 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 1.06 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -68.187 | - | 24.3982 |
| 70 | -62.336 | - | 34.1648 |
| 100 | -56.127 | - | 48.8289 |
| 140 | -50.258 | - | 68.4177 |
| 200 | -44.013 | - | 97.9083 |
| 280 | -38.082 | - | 137.4892 |
| 100 | - | -51.306 | 49.5646 |
| 251 | - | -35.344 | 125.0582 |

## Parameters at the first point (code 25)

| Parameter | Value |
|---|---|
| code | 25 |
| dv_units | 9 |
| r_dv | 683.77 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 84.42 um |
| lock_lq_in | 0.93302 |
| gain_lq_in | 13.544 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.93302 |
| gain_lq_damp | 13.513 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.93302 |
| gain_lq_loop | 13.534 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.93302 |
| gain_lq_int | 13.534 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.93302 |
| gain_hq_in | 13.534 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.93302 |
| gain_hq_damp | 13.513 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93302 |
| gain_hq_loop | 13.534 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93302 |
| gain_hq_int | 13.534 |
| tau | 130.2 ps |
| a3 | 1.3813 |
| c_in | 0.3665 pF |
| c_lq1 | 2.9728 pF |
| c_lq2 | 11.5377 pF |
| c_hq1 | 7.8849 pF |
| c_hq2 | 4.0830 pF |

The data are in `build/records/model/hd3_amplitude_slow_cold.csv`. The run took 2.8 min.
