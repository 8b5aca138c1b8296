# Model HD3 against amplitude, tt

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner tt --samples 0 -j 1 --out build/records/model/run_hd3_tt`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the tt netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.6 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 14.

At 100 mVpp and 330 kHz the model gives -55.1 dB and the transistors -51.1 dB. The model's HD3 reaches -40 dB at 237 mVpp, where the transistors give -36.0 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 0.95 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -67.196 | - | 25.0719 |
| 70 | -61.344 | - | 35.1071 |
| 100 | -55.132 | - | 50.1720 |
| 140 | -49.258 | - | 70.2901 |
| 200 | -43.003 | - | 100.5577 |
| 280 | -37.056 | - | 141.1266 |
| 100 | - | -51.086 | 50.3972 |
| 237 | - | -36.037 | 120.4191 |

## Parameters at the first point (code 14)

| Parameter | Value |
|---|---|
| code | 14 |
| dv_units | 9 |
| r_dv | 586.92 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.95629 |
| gain_lq_in | 13.922 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.96986 |
| gain_lq_damp | 14.191 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.95926 |
| gain_lq_loop | 13.979 |
| w_lq_int | 75 um |
| lock_lq_int | 0.95926 |
| gain_lq_int | 13.979 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.95905 |
| gain_hq_in | 13.981 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 0.97936 |
| gain_hq_damp | 14.396 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.96211 |
| gain_hq_loop | 14.041 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.96211 |
| gain_hq_int | 14.041 |
| tau | 129.9 ps |
| a3 | 1.6051 |
| c_in | 0.4162 pF |
| c_lq1 | 2.8796 pF |
| c_lq2 | 9.8391 pF |
| c_hq1 | 7.0827 pF |
| c_hq2 | 3.9269 pF |

The data are in `build/records/model/hd3_amplitude_tt.csv`. The run took 1.7 min.
