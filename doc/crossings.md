# Crossings

Besides the three sign-off corners, we ran the shortest bench of each block once at the crossings that the operating ranges allow. The runs are outside CI and were made with

```
make crossings        # python3 scripts/crossings.py -j 6
```

which writes a configuration with the six corners below into `build/crossings/` and runs `signoff sim` on the bias, response, cmloop and startup benches of the whole macro, and on the bias core's own bench, with no mismatch samples. Every analog figure is taken after the trim at 0.6 V and 27 C at the same process and passives, in mission mode at the crossing's own supply and temperature.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_high_cold | ss | 0.65 V | 0 C | wcs |
| ss_low_hot | ss | 0.55 V | 70 C | wcs |
| ff_low_hot | ff | 0.55 V | 70 C | bcs |
| ff_high_cold | ff | 0.65 V | 0 C | bcs |
| ss_bcs | ss | 0.55 V | 0 C | bcs |
| ff_wcs | ff | 0.65 V | 70 C | wcs |

## Results

Every run took both biquads, the test buffer and the bias core from their extraction with the drawn wells (the bias core's parallel transistors merged), and the levels above them from their schematics (`python3 scripts/crossings.py -j 8`, the command of `make crossings` with two more cores, on this revision). It took 847 s. The bias bench sweeps supply and temperature itself at codes 0 and 31, so its figures depend only on process and passives. The response bench also runs its own supply and temperature points at each crossing's process and passives, and the worst of those is in its own column. The last column is the bias core's own bench (`signoff/bias_core.toml`, the extracted bias core alone with one schematic probe cell).

| Crossing | Trim code | Cutoff error | Worst cutoff error over 0.55 to 0.65 V and 0 to 70 C | Worst loop margin | Settling after the ramp | Final common mode off vdd/2 | Net gmb drift | DAC over dV drift | Load-gate margin | Net gmb drift, bias core alone |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_high_cold | 25 | 2.89 % | 2.89 % (0 C, 0.65 V) | 61.9 deg | 9.2 us | 2.3 mV | 1.79 % | 0.27 % | 22.6 mV | 1.37 % |
| ss_low_hot | 25 | 1.88 % | 2.89 % (0 C, 0.65 V) | 67.5 deg | 13.1 us | 4.8 mV | 1.79 % | 0.27 % | 22.6 mV | 1.37 % |
| ff_low_hot | 6 | 1.67 % | 3.30 % (0 C, 0.65 V) | 62.1 deg | 2.5 us | 1.1 mV | 1.24 % | 0.20 % | 56.7 mV | 0.93 % |
| ff_high_cold | 6 | 3.30 % | 3.30 % | 57.4 deg | 4.9 us | 0.2 mV | 1.24 % | 0.20 % | 56.7 mV | 0.93 % |
| ss_bcs | 7 | 0.17 % | 2.80 % (0 C, 0.65 V) | 70.3 deg | 10.7 us | 1.0 mV | 1.60 % | 0.26 % | 8.0 mV | 1.11 % |
| ff_wcs | 23 | 0.93 % | 2.74 % (70 C, 0.55 V) | 54.7 deg | 4.2 us | 9.3 mV | 1.47 % | 0.20 % | 45.9 mV | 1.24 % |

Every block works at every crossing, and each figure is within its row (cutoff 4 % over supply and 8 % over temperature, 45 degrees, 20 us, 40 mV, 2.5 %, 0.5 % and a positive load-gate margin). No trim was out of range, and every bench trimmed to the same code at a crossing. Over all six crossings the supply points at 27 C stay within 2.09 % (ff at 0.65 V), the attenuation at 4 MHz is at least 47.4 dB (ss_bcs) and the load step moves the cutoff by at most 0.26 %.

Three results have little margin and are worth watching:

- The load-gate window at ss_bcs keeps only 8.0 mV, at code 31, 0.55 V and 0 C (8.3 mV with the bias core on its schematic). The lock sets gmb against a low rppd there, so every cell runs at its highest current while the slow loads need the most gate voltage for it. The window's top (vdd - 0.15 V) is the binding side. A part at ss_bcs trims near code 7, so code 31 is never used there, but the bias row holds the whole code range.
- The worst loop margin is the gmb lock's at ff_wcs, 54.7 degrees, 0.3 degrees below the architecture's 55 degree budget and well above the row's 45. On the drawn bias core the lock's summing node carries 70.8 fF, against the 35 fF that its compensation was first sized for (design failures, "The drawn summing node took the lock's phase margin").
- The final common mode at ff_wcs is 9.3 mV off vdd/2 (70 C, 0.65 V), the largest of any run, still far inside 40 mV.

The worst cutoff error of any point is 3.30 %, at ff, 0 C and 0.65 V. It belongs to the temperature row (8 %).

No row was added for the crossings, since each of them is met here with the limits of the sign-off rows.
