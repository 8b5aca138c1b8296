# cm_settle attempts

The row asks for every output common mode to stay within 10 mV of its final value within 20 us after the supply ramp, at every corner.

| Attempt | Change | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1 | first cut, icmfb about 1 nA for each Rcm | 45 us | 25.6 to 45 us over the three corners (which corner gave which was not kept) | | startup bench in the first whole sign-off run, schematic |
| 2 | icmfb about 5 nA for each Rcm (vcf diode 4 units instead of 20) | 10.8 us | 41.1 us | 1.5 us | startup bench in the second whole sign-off run, schematic |
| 3 | second revision: active slaves at 0.76 uA with bulk-sensing pairs, master load-gate voltage, gmb lock | 5.8 us | 14.1 us | 4.1 us | `signoff sim signoff/bukaf.toml startup --corner tt,slow_cold,fast_hot --samples 0`, extracted high-Q section |

In the first cut, the load-gate nodes sat near the rail at slow_cold and the icmfb sources had no headroom. The third attempt meets the row at every corner. The architecture's budget of 10 us is still missed at slow_cold, where the gmb lock slews vbp on the bulk-driven error amplifier's current (design failures, "Lock start-up is slew-limited").
