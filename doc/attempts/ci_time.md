# CI time attempts

CI aims to run `.ci/run` whole on a clean clone within 30 minutes on 8 cores, with room left for the bias core and the top. Every time below is the wall time of `.ci/run` on a clean clone of main with nothing beside it and an empty HOME, on this machine.

| Attempt | Change | CI time | Evidence |
|---|---|---|---|
| 0 | none (first drawing step, both sections extracted) | 36.3 and 35.6 min; spec check of bukaf 1668 s, system runs 640 to 730 s starting 850 to 990 s in | two CI runs |
| 1 | benches listed longest run first in signoff/bukaf.toml | no change (spec check 1638 s): sign-off starts the runs in the order of the rows of the locked limits; taken back | CI run; design failures, "Bench order does not set the run order" |
| 2 | every deck that takes operating points is solved once and loaded again with that solution as .nodeset (0.3 to 0.6 s an operating point instead of 3 s) | 37.0 min at e850e4b (second drawing step, test buffers extracted too): response runs 37 to 82 s instead of 81 to 155 s, but the system bench, a transient from zero without operating points, ran 970 to 1070 s and ended the spec check at 1591 s; faults check 376 s | CI run at e850e4b |
| 3 | system bench with chgtol at its default (the grid kept) and 5 ns steps; start-up transients with steps up to 100 ns; the leaf configurations run beside the macro's at the lowest priority | 26.6 min (1593 s) at 9205e24: spec check 1343 s, system runs 785 to 823 s, start-up runs 59 to 77 s, faults check 132 s | CI run at 9205e24; ngspice runs of the system deck at tt (20070 points and 847 s at chgtol 1e-18, 12970 and 510 s at the default, 18709 and 684 s at 5 ns); `signoff sim signoff/bukaf.toml system` and `startup` at tt, slow_cold and fast_hot on each change |

The third attempt meets the aim. Each change left its figures where they were, or moved them by the integration error that it removed: the system bench's gains within 1.1e-4 dB at chgtol's default and the same register words at every corner, the start-up figures within 0.012 us and 1e-4 mV, and the 2 MHz gain 0.14 dB closer to the value with 2.5 ns breakpoints (design failures, "Gear steps of 10 ns read the 2 MHz tone 0.18 dB low"). A 20 ns step in the system bench was tried and dropped, since it put 0.57 dB of loss on the 2 MHz tone, and so was the run without its breakpoint grid, which stopped at the first sclk edge. The system runs still form the spec check's tail, since they start about 510 s in.
