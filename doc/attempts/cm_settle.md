# cm_settle attempts

The row asks for every output common mode to stay within 10 mV of its final value within 20 us after the supply ramp, at every corner.

| Attempt | Change | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1 | first cut, icmfb about 1 nA for each Rcm | 45 us | 25.6 to 45 us over the three corners (which corner gave which was not kept) | | startup bench in the first whole sign-off run, schematic |
| 2 | icmfb about 5 nA for each Rcm (vcf diode 4 units instead of 20) | 10.8 us | 41.1 us | 1.5 us | startup bench in the second whole sign-off run, schematic |

At slow_cold the load-gate nodes sit near the rail and the icmfb sources have no headroom, so the remaining miss belongs to the headroom problem in the design failures notes.
