# Model HD3 against amplitude, slow_cold

This record is written by `scripts/model_records.py` (`make model-records`), which ran `signoff sim build/records/model/records.toml model_hd3 --corner slow_cold --samples 0 -j 1 --out build/records/model/run_hd3_slow_cold`. Edits by hand are lost at the next run.

The model is `model/bukaf.va` with its parameters taken in the same process from the model bench's block decks (the gmb lock, every cell size with its slaves and the test buffer, and the node capacitors) on the slow_cold netlist of signoff/bukaf.toml (extracted biquad_lq, extracted biquad_hq, every other block on its schematic), in mission mode at 0.55 V. The transistor figures come from the macro in the same process, trimmed at 0.6 V and 27 C to code 26.

At 100 mVpp and 330 kHz the model gives -57.6 dB and the transistors -52.3 dB. The model's HD3 reaches -40 dB at 273 mVpp, where the transistors give -34.8 dB.

The model is differential only. Each cell follows one odd law, fitted over 150 mV of differential input either side of zero, so the model is extrapolated beyond about 300 mVpp. In the transistors, the second harmonic of each half of a cell also reaches the wells of the next cells as common mode (at 100 mVpp, 0.84 mV at 660 kHz on outp, the largest of the four node pairs), which the model leaves out.

| Amplitude (mVpp) | Model HD3 (dB) | Transistor HD3 (dB) | Output fundamental (mV peak) |
|---|---|---|---|
| 50 | -69.687 | - | 21.7075 |
| 70 | -63.836 | - | 30.3995 |
| 100 | -57.626 | - | 43.4549 |
| 140 | -51.756 | - | 60.9076 |
| 200 | -45.508 | - | 87.2222 |
| 280 | -39.569 | - | 122.6492 |
| 100 | - | -52.271 | 44.1439 |
| 273 | - | -34.836 | 121.4786 |

## Parameters at the first point (code 26)

| Parameter | Value |
|---|---|
| code | 26 |
| dv_units | 9 |
| r_dv | 683.78 kOhm |
| w_replica | 18.75 um |
| w_lq_in | 75.04 um |
| lock_lq_in | 0.93244 |
| gain_lq_in | 13.558 |
| w_lq_damp | 56.28 um |
| lock_lq_damp | 0.93244 |
| gain_lq_damp | 13.538 |
| w_lq_loop | 75.04 um |
| lock_lq_loop | 0.93244 |
| gain_lq_loop | 13.558 |
| w_lq_int | 75.04 um |
| lock_lq_int | 0.93244 |
| gain_lq_int | 13.558 |
| w_hq_in | 75.04 um |
| lock_hq_in | 0.93244 |
| gain_hq_in | 13.558 |
| w_hq_damp | 56.28 um |
| lock_hq_damp | 0.93244 |
| gain_hq_damp | 13.538 |
| w_hq_loop | 75.04 um |
| lock_hq_loop | 0.93244 |
| gain_hq_loop | 13.558 |
| w_hq_int | 75.04 um |
| lock_hq_int | 0.93244 |
| gain_hq_int | 13.558 |
| tau | 129.8 ps |
| a3 | 1.3668 |
| c_in | 0.3320 pF |
| c_lq1 | 2.9662 pF |
| c_lq2 | 11.8642 pF |
| c_hq1 | 8.0773 pF |
| c_hq2 | 4.1753 pF |

The data are in `build/records/model/hd3_amplitude_slow_cold.csv`. The run took 3.1 min.
