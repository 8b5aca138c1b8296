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

Every run took both biquads and the test buffer from their extraction with the drawn wells, and every other block from its schematic (`python3 scripts/crossings.py -j 8`, the command of `make crossings` with two more cores, on the third revision's second step at 4e2be60, whose layouts are the same shape for shape as those of today's scripts). It took 459 s. Its settling times come from the start-up bench's 20 ns step limit of that commit; on the three sign-off corners the present 100 ns limit moved them by at most 0.012 us. The bias bench sweeps supply and temperature itself at codes 0 and 31, so its figures depend only on process and passives. The response bench also runs its own supply and temperature points at each crossing's process and passives, and the worst of those is in its own column.

| Crossing | Trim code | Cutoff error | Worst cutoff error over 0.55 to 0.65 V and 0 to 70 C | Worst loop margin | Settling after the ramp | Final common mode off vdd/2 | Net gmb drift | DAC over dV drift | Load-gate margin |
|---|---|---|---|---|---|---|---|---|---|
| ss_high_cold | 24 | 1.40 % | 3.37 % (70 C, 0.55 V) | 70.2 deg | 9.0 us | 2.2 mV | 1.79 % | 0.28 % | 22.8 mV |
| ss_low_hot | 24 | 3.37 % | 3.37 % | 70.5 deg | 12.8 us | 4.7 mV | 1.79 % | 0.28 % | 22.8 mV |
| ff_low_hot | 5 | 3.98 % | 3.98 % | 65.5 deg | 2.4 us | 1.0 mV | 1.23 % | 0.21 % | 56.7 mV |
| ff_high_cold | 5 | 1.00 % | 3.98 % (70 C, 0.55 V) | 66.2 deg | 4.0 us | 0.2 mV | 1.23 % | 0.21 % | 56.7 mV |
| ss_bcs | 7 | 0.06 % | 3.05 % (0 C, 0.65 V) | 69.8 deg | 10.7 us | 1.0 mV | 1.60 % | 0.27 % | 8.3 mV |
| ff_wcs | 23 | 1.12 % | 2.55 % (70 C, 0.55 V) | 66.4 deg | 3.3 us | 9.4 mV | 1.47 % | 0.20 % | 45.9 mV |

Every block works at every crossing, and each figure is within its row (cutoff 4 % over supply and 8 % over temperature, 45 degrees, 20 us, 40 mV, 2.5 %, 0.5 % and a positive load-gate margin). No trim was out of range, and every bench trimmed to the same code at a crossing. Over all six crossings the supply points at 27 C stay within 2.58 % (ff at 0.55 V), the attenuation at 4 MHz is at least 47.3 dB (ss_bcs) and the load step moves the cutoff by at most 0.25 %.

Two results have little margin and are worth watching:

- The load-gate window at ss_bcs keeps only 8.3 mV, at code 31, 0.55 V and 0 C. The lock sets gmb against a low rppd there, so every cell runs at its highest current while the slow loads need the most gate voltage for it. The window's top (vdd - 0.15 V) is the binding side. A part at ss_bcs trims near code 7, so code 31 is never used there, but the bias row holds the whole code range. The bias core is still on its schematic, so this figure will be read again once it is drawn.
- The final common mode at ff_wcs is 9.4 mV off vdd/2 (70 C, 0.65 V), the largest of any run, still far inside 40 mV.

The worst cutoff error of any point is 3.98 %, at ff, 70 C and 0.55 V. It belongs to the temperature row (8 %).

No row was added for the crossings, since each of them is met here with the limits of the sign-off rows.
