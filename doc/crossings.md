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

The bias, response and cmloop runs took the high-Q section from its schematic, because the drawn section joined the configuration while this run was going. The startup runs took it from its extraction with the drawn wells. The bias bench sweeps supply and temperature itself at codes 0 and 31, so its figures depend only on process and passives.

| Crossing | Trim code | Cutoff error | Worst loop margin | Settling after the ramp | Final common mode off vdd/2 | Net gmb drift | DAC over dV drift | Load-gate margin |
|---|---|---|---|---|---|---|---|---|
| ss_high_cold | 24 | 2.79 % | 63.5 deg | 8.6 us | 2.4 mV | 1.71 % | 0.28 % | 22.0 mV |
| ss_low_hot | 24 | 1.95 % | 63.7 deg | 12.3 us | 4.9 mV | 1.71 % | 0.28 % | 22.0 mV |
| ff_low_hot | 5 | 1.73 % | 59.4 deg | 2.1 us | 1.3 mV | 1.20 % | 0.21 % | 57.3 mV |
| ff_high_cold | 5 | 3.17 % | 60.3 deg | 4.3 us | 0.7 mV | 1.20 % | 0.21 % | 57.3 mV |
| ss_bcs | 5 to 6 | 1.96 % | 63.8 deg | 10.4 us | 1.1 mV | 1.58 % | 0.27 % | 7.7 mV |
| ff_wcs | 22 to 23 | 1.65 % | 59.7 deg | 3.9 us | 9.3 mV | 1.37 % | 0.21 % | 46.3 mV |

Every block works at every crossing, and each figure is within its row (cutoff 4 % over supply and 8 % over temperature, 45 degrees, 20 us, 40 mV, 2.5 %, 0.5 % and a positive load-gate margin). No trim was out of range. The trim code moves by one between benches at ss_bcs and ff_wcs because the startup runs had the extracted section.

Two results have little margin and are worth watching:

- The load-gate window at ss_bcs keeps only 7.7 mV, at code 31, 0.55 V and 0 C. The lock sets gmb against a low rppd there, so every cell runs at its highest current while the slow loads need the most gate voltage for it. The window's top (vdd - 0.15 V) is the binding side. A part at ss_bcs trims near code 5, so code 31 is never used there, but the bias row holds the whole code range.
- The final common mode at ff_wcs is 9.3 mV off vdd/2, the largest of any run, still far inside 40 mV.

No row was added for the crossings, since each of them is met here with the limits of the sign-off rows.
