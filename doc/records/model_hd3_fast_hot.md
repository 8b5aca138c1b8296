# Model HD3 against amplitude, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner fast_hot --samples 0 -j 1 --out build/records/model/run_hd3_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 6.

At 100 mVpp and 330 kHz the model gives -54.6 dB and the transistors -50.1 dB. The model's HD3 reaches -40 dB at 230 mVpp, where the transistors give -35.6 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 0.91 mV at 660 kHz on xdut.xhq.n1p, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -66.715 | - | 22.1735 |
| 70 | -60.861 | - | 31.0543 |
| 100 | -54.645 | - | 44.3979 |
| 140 | -48.764 | - | 62.2471 |
| 200 | -42.493 | - | 89.1904 |
| 280 | -36.515 | - | 125.5296 |
| 100 | - | -50.066 | 44.9701 |
| 230 | - | -35.588 | 104.3475 |

## Parameters at the first point (code 6)

| Parameter | Value |
|---|---|
| code | 6 |
| dv_units | 9 |
| r_dv | 559.03 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.97472 |
| gain_lq_in | 14.379 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.97472 |
| gain_lq_damp | 14.353 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.97472 |
| gain_lq_loop | 14.379 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.97472 |
| gain_lq_int | 14.379 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.97472 |
| gain_hq_in | 14.379 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.97472 |
| gain_hq_damp | 14.353 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.97472 |
| gain_hq_loop | 14.379 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.97472 |
| gain_hq_int | 14.379 |
| tau | 126.8 ps |
| a3 | 1.8896 |
| c_in | 0.3543 pF |
| c_lq1 | 2.6800 pF |
| c_lq2 | 10.0301 pF |
| c_hq1 | 6.9154 pF |
| c_hq2 | 3.5800 pF |

The data are in `build/records/model/hd3_amplitude_fast_hot.csv`. The run took 3.1 min.
