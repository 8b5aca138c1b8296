# Model HD3 against amplitude, fast_hot

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner fast_hot --samples 0 -j 1 --out build/records/model/run_hd3_fast_hot`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the fast_hot netlist of signoff/bukaf.toml (extracted biquad_hq, every other block on its schematic), in mission mode at 0.65 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 5.

At 100 mVpp and 330 kHz the model gives -53.6 dB and the transistors -49.9 dB. The model's HD3 reaches -40 dB at 217 mVpp, where the transistors give -36.4 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 1.09 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -65.621 | - | 25.1377 |
| 70 | -59.767 | - | 35.2000 |
| 100 | -53.553 | - | 50.3074 |
| 140 | -47.676 | - | 70.4859 |
| 200 | -41.414 | - | 100.8541 |
| 280 | -35.458 | - | 141.5727 |
| 100 | - | -49.900 | 50.7372 |
| 217 | - | -36.394 | 110.8169 |

## Parameters at the first point (code 5)

| Parameter | Value |
|---|---|
| code | 5 |
| dv_units | 9 |
| r_dv | 524.72 kOhm |
| w_replica | 20 um |
| w_lq_in | 80.4 um |
| lock_lq_in | 0.97377 |
| gain_lq_in | 14.149 |
| w_lq_damp | 59.7 um |
| lock_lq_damp | 0.99379 |
| gain_lq_damp | 14.493 |
| w_lq_loop | 75 um |
| lock_lq_loop | 0.97806 |
| gain_lq_loop | 14.223 |
| w_lq_int | 75 um |
| lock_lq_int | 0.97806 |
| gain_lq_int | 14.223 |
| w_hq_in | 80.4 um |
| lock_hq_in | 0.97774 |
| gain_hq_in | 14.225 |
| w_hq_damp | 52.96 um |
| lock_hq_damp | 1.0086 |
| gain_hq_damp | 14.751 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.98221 |
| gain_hq_loop | 14.301 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.98221 |
| gain_hq_int | 14.301 |
| tau | 127.5 ps |
| a3 | 1.9058 |
| c_in | 0.4167 pF |
| c_lq1 | 2.6934 pF |
| c_lq2 | 8.9586 pF |
| c_hq1 | 6.5181 pF |
| c_hq2 | 3.6139 pF |

The data are in `build/records/model/hd3_amplitude_fast_hot.csv`. The run took 1.5 min.
