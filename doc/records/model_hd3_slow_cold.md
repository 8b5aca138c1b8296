# Model HD3 against amplitude, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner slow_cold --samples 0 -j 1 --out build/records/model/run_hd3_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 24.

At 100 mVpp and 330 kHz the model gives -56.5 dB and the transistors -51.4 dB. The model's HD3 reaches -40 dB at 256 mVpp, where the transistors give -35.1 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 1.01 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -68.562 | - | 24.8551 |
| 70 | -62.710 | - | 34.8032 |
| 100 | -56.501 | - | 49.7370 |
| 140 | -50.630 | - | 69.6789 |
| 200 | -44.382 | - | 99.6795 |
| 280 | -38.444 | - | 139.8917 |
| 100 | - | -51.388 | 50.4456 |
| 256 | - | -35.057 | 129.9795 |

## Parameters at the first point (code 24)

| Parameter | Value |
|---|---|
| code | 24 |
| dv_units | 9 |
| r_dv | 641.21 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.93413 |
| gain_lq_in | 13.422 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.94369 |
| gain_lq_damp | 13.628 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.93628 |
| gain_lq_loop | 13.465 |
| w_lq_int | 75 um |
| lock_lq_int | 0.93628 |
| gain_lq_int | 13.465 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.93613 |
| gain_hq_in | 13.467 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.94993 |
| gain_hq_damp | 13.789 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93831 |
| gain_hq_loop | 13.512 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93831 |
| gain_hq_int | 13.512 |
| tau | 130.8 ps |
| a3 | 1.3921 |
| c_in | 0.4236 pF |
| c_lq1 | 3.0803 pF |
| c_lq2 | 10.7360 pF |
| c_hq1 | 7.6613 pF |
| c_hq2 | 4.2481 pF |

The data are in `build/records/model/hd3_amplitude_slow_cold.csv`. The run took 2.1 min.
