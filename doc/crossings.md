# Crossings

Besides the three sign-off corners, we ran the shortest bench of each block once at the crossings that the operating ranges allow. The runs are outside CI and were made with

```
make crossings        # python3 scripts/crossings.py -j 6
```

which writes a configuration with the six corners below into `build/crossings/` and runs `signoff sim` on the bias, response, cmloop and startup benches with no mismatch samples. Every analog figure is taken after the trim at 0.6 V and 27 C at the same process and passives, in mission mode at the crossing's own supply and temperature.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_high_cold | ss | 0.65 V | 0 C | wcs |
| ss_low_hot | ss | 0.55 V | 70 C | wcs |
| ff_low_hot | ff | 0.55 V | 70 C | bcs |
| ff_high_cold | ff | 0.65 V | 0 C | bcs |
| ss_bcs | ss | 0.55 V | 0 C | bcs |
| ff_wcs | ff | 0.65 V | 70 C | wcs |

## Results

Every run took both biquads from their extraction with the drawn wells, and every other block from its schematic (`python3 scripts/crossings.py -j 5`, the command of `make crossings` with one core fewer, on the third revision's first step). The bias bench sweeps supply and temperature itself at codes 0 and 31, so its figures depend only on process and passives. The response bench also runs its own supply and temperature points at each crossing's process and passives, and the worst of those is in its own column.

| Crossing | Trim code | Cutoff error | Worst cutoff error over 0.55 to 0.65 V and 0 to 70 C | Worst loop margin | Settling after the ramp | Final common mode off vdd/2 | Net gmb drift | DAC over dV drift | Load-gate margin |
|---|---|---|---|---|---|---|---|---|---|
| ss_high_cold | 26 | 2.72 % | 2.72 % | 70.3 deg | 9.1 us | 2.4 mV | 1.79 % | 0.28 % | 22.8 mV |
| ss_low_hot | 26 | 1.98 % | 2.72 % | 70.6 deg | 12.9 us | 5.0 mV | 1.79 % | 0.28 % | 22.8 mV |
| ff_low_hot | 6 | 3.24 % | 3.24 % | 65.6 deg | 2.4 us | 1.1 mV | 1.23 % | 0.20 % | 56.7 mV |
| ff_high_cold | 6 | 1.65 % | 3.24 % | 66.3 deg | 3.9 us | 0.1 mV | 1.23 % | 0.20 % | 56.7 mV |
| ss_bcs | 7 | 1.88 % | 3.74 % (70 C, 0.55 V) | 70.0 deg | 10.9 us | 1.0 mV | 1.60 % | 0.27 % | 8.3 mV |
| ff_wcs | 24 | 0.87 % | 2.79 % (70 C, 0.55 V) | 66.4 deg | 3.4 us | 9.4 mV | 1.46 % | 0.20 % | 45.9 mV |

Every block works at every crossing, and each figure is within its row (cutoff 4 % over supply and 8 % over temperature, 45 degrees, 20 us, 40 mV, 2.5 %, 0.5 % and a positive load-gate margin). No trim was out of range, and every bench trimmed to the same code at a crossing.

Two results have little margin and are worth watching:

- The load-gate window at ss_bcs keeps only 8.3 mV, at code 31, 0.55 V and 0 C. The lock sets gmb against a low rppd there, so every cell runs at its highest current while the slow loads need the most gate voltage for it. The window's top (vdd - 0.15 V) is the binding side. A part at ss_bcs trims near code 7, so code 31 is never used there, but the bias row holds the whole code range.
- The final common mode at ff_wcs is 9.4 mV off vdd/2, the largest of any run, still far inside 40 mV.

The ss_bcs point at 70 C and 0.55 V reads 3.74 % of cutoff error. It belongs to the temperature row (8 %), and the supply points at that crossing stay within 2.82 %.

No row was added for the crossings, since each of them is met here with the limits of the sign-off rows.
