# Design failures

Each note gives what went wrong, why, and what was changed. Figures are from scratch runs of the schematic at tt, 0.6 V and 27 C unless stated. The notes up to "Load gates reach the rail at slow_cold" belong to the first cut; the rest came up while the second revision (gmb lock, active slaves, inputs at L = 0.5 um) was designed, in block decks of our own with the bias or the filter cells stood in by bench sources.

## Wide single-finger PMOS leaves the model's range

A 40 um wide sg13_lv_pmos drawn as one finger carried 0.14 uA/um where a 10 um finger carried 0.62 uA/um at the same bias, so the first input-pair sizes were wrong by a factor of four. The kit's model is not valid for such fingers. Every device wider than 10 um now uses fingers of 5 um or less (ng), and the gm/ID tables are taken at W = 10 um.

## Input capacitance swamped the node capacitors

With the input pair at W/L = 80u/2u, each bulk input loaded its node with about 1 pF (gate-to-well capacitance in weak inversion plus the junctions), and both biquads came out near 0.75 MHz with every capacitor budgeted. The pair went to 40u/1u (8 fingers), which gives the same gmb at 5.5 uA with 0.29 pF per input, and the capacitors were sized again less the measured cell capacitance.

## Rcm with its gate at vdd carried tens of nA

With the Rcm gates at vdd, the pseudo-resistors carried 36 nA at the output common mode, so an icmfb of a few nA could not move the common mode and the outputs sat at 0.36 V. The master now drives the Rcm gates (vrcm) and icmfb is fixed near 1 nA for each Rcm from a bias_dac branch, so the Rcm devices stay near 26 MOhm.

## Error amplifier output clipped at its tail

The first error_amp had a PMOS tail and its output could not rise above the tail node, about 0.28 V, so neither vbp (0.29 V needed) nor vrcm (0.44 V needed) could be reached and both loops sat at the clip. The pair now has no tail, its gates take vbt, and the NMOS mirror still rejects the input common mode.

## Load output conductance cost gain and Q

The degenerated NMOS load still has an Early voltage near 2 V at 0.21 V drain-source, so each cell's output conductance is 1.9 uS against 27.7 uS of gmb. Each biquad lost 0.7 dB of gain and the high-Q section reached only Q = 1.08. The input cell is now 8 % wider (finger width 5.4 um), and C1/C2 was re-centred on the measured conductance (Q 0.536 and 1.27 in block runs).

## DAC mirror gain from the drain step

The reference diode sits at 0.14 V and the DAC branches at vcm, so the sub-threshold mirror gains 12 % (1.12 uA at code 14) and the inputs drew 6.1 uA each. The vbp replica was resized to that current. The same drain step makes the DAC gain move with supply, which the bias bench on the schematic shows (9.1 % at tt and 18.6 % at fast_hot in the whole sign-off run); it is still open.

## System testbench lost its stimulus without an error

Lines that held two cards joined by a newline were passed to ngspice as one card, so the second source of each pair was never made. The register inputs were then undriven and the input tones missing, and because the reset code (14) equals the typical trim code, the run still reported the right code. The deck builder now splits such entries into cards, and the system bench first loads a different word, checks it and reads it back on sdo, before it loads the trimmed code.

## Standard cells at transistor level

With the default chgtol of 1e-14 C, the truncation check never shortened the step across a clock edge, so flops captured on the wrong edge or runs stopped with "timestep too small". The cell decks use chgtol = 1e-18 and a breakpoint-only source that forces 2 ns steps for 100 ns after every register input edge. The operating point of the whole macro with the register did not converge (gmin and source stepping failed), so the system bench powers up from zero with the register held in reset.

## Synthesis of the trim register

The kit's only direct flop is reset-only, so bits that reset to 1 became flops with inverters, and abc left buffers where two of them cancelled. dfflibmap -prepare, a generic abc and opt now run before the cell mapping. Yosys reported every output as undriven until the Liberty was read with read_liberty -lib before the RTL, and an assign survived bus merging until splitnets and opt_clean -purge were added.

## ngspice shared library reported no errors

ngSpice_Circ and ngSpice_Command return 0 even when the deck or a command fails. The session scans the output of each call for error lines. A case-insensitive match on "error" also caught the option listing ("Truncation error correction"), so "Error" is matched with its case. ngSpice_nospiceinit crashes when called before ngSpice_Init and is not used.

## Phase margin of a loop whose phase leads

The slave common-mode loop's phase rises through +180 degrees on its way to the crossing, so an unwrapped phase gave a margin of 443 degrees. The margin is now taken as the distance from -180 degrees in (-180, 180].

## Common mode slews on nA currents after a rail start

The load-gate nodes are charged only by icmfb (then about 2 nA for each node) and discharged by the Rcm devices, so after a start with the outputs at a rail the common mode took 45 us to settle within 10 mV (startup bench, tt). icmfb went up five times (about 5 nA for each Rcm), which brought tt to 10.8 us. The extra Rcm loading cost 0.4 dB of gain, which the wider input cell makes up. slow_cold still takes 41 us (see the next note).

## Load gates reach the rail at slow_cold

The degenerated loads need their gate at about 0.54 V at slow_cold and code 29 (VGS near 0.41 V plus 0.12 V across Rs), so the icmfb sources, which sit between vdd = 0.55 V and the load-gate node, lose their headroom. At code 31 the master and slave loops have no gain left, the cmloop bench finds no unity-gain crossing, and some mismatch samples lose their common mode. With the load gate also required above the output common mode at fast_hot, the window for the gate voltage is about 0.1 V wide against a spread of about 0.19 V over process, temperature and code. This is open. Ways out are less degeneration at the cost of noise, a load whose VGS tracks the PMOS side, or a different level shift.

## Slave mirror offset

In the first active slave the NMOS mirror was 2u/2u, whose output conductance (0.17 uS at 0.2 uA) and a diode 60 mV below ng gave a 6 % mirror error. Every node pair sat 10 mV high and the cells lost 6 % of their current. The mirror is now 2.6u/8u with its diode VGS near ng, which leaves 1.5 mV at tt and 5.6 mV at worst.

## Gain and Q lost to output conductance

With four equal cells at L = 0.5 um the sections reached only Q = 0.46 and 1.03, and each lost 0.45 dB of gain, because the cells' output conductance damps node 1 and takes gain. The damping cells are now 80 % (low-Q section) and 71 % (high-Q section) of a cell and the input cells are 7 % wider.

## Bridges use up the low-Q section's C1

Bridges of twice the load-gate capacitance come to 3.5 pF on node 1 of the low-Q section, since the new loads (0.65 of the input width at L = 2 um) carry far more gate area than the first cut's. Node 1 is then almost all bridge and cell capacitance, with only a 6u x 6u cap_cmim left. There is no room there if the loads grow.

## Master loop margin with a shunt capacitor

A shunt RC on vngm gave the master 42 degrees at tt and 18 degrees at fast_hot and 1.35 times the current, because the error amplifier's output and the replica output (near 1 MHz) are both high-impedance poles. The master now has a Miller capacitor across the replica load with a series rppd that takes the right-half-plane zero out (80 to 88 degrees in the block decks).

## Slow common-mode tail from a rail start

With 0.3 uA a slave the common mode took up to 23 us to settle after a rail start at slow_cold and 0.71 of the nominal current, since each slave must recharge its bridges through the whole swing on its sense current. Each slave now runs at 0.76 uA.

## Margin of the low-Q section's node 2 slave

With bridges equal to the gate capacitance the low-Q node 2 slave had 54 degrees at fast_hot and 1.35 times the current. Its bridges went to 1.18 pF (3.9 times the gates on ng2).

## Pseudo-resistor does not help start-up

The anti-parallel PMOS diodes from vngm to ng pass only about 3 nA at 0.2 V (tt), so they do not pull a load gate in after a start at a rail, as we first assumed. The sense pair sets ng at DC, and the pseudo-resistor only centres ng on vngm.

## Well centring by an amplifier

The first dV network centred the replica wells on vcm with an error_amp loop, whose offset (-2 to -16 mV at a gain of 9) moved the wells off vcm. The cells' gmb moves about 6 % for 10 mV of centring error, so the lock drifted -5.9 to +4.0 % at tt. The middle of the dV resistor is now tied to vcm itself, and the top current comes from a PMOS copy whose reference drain a local loop holds at the lower well.

## Drain offsets against short Early voltages

An error_amp gain of 9 left 10 to 20 mV on the loops that hold the matched drains, and the NMOS mirrors' Early voltage is only 1.4 to 2 V at these currents, so the DAC over dV ratio drifted 0.6 % at slow_cold with L = 8 um mirrors. error_amp now has 10u/4u inputs and 2u/16u loads (gain 17 at tt) and the mirrors are at L = 16 um, which holds the ratio within 0.3 %.

## Local loops of the lock drew too much

On vbt, the local error amplifiers drew 0.38 uA a side instead of 0.25 uA, because their input wells sit about 60 mV below the vbt diode's well. They now have their own 0.14 uA bias (vbl) from a diode whose well is at the lower replica well.

## Miller zero in the dV source loop

The PMOS copy pair's small gm put the right-half-plane zero inside the band of the dV source loop: 2.5 degrees with 0.2 pF, and worse with more (9 degrees at 2.4 pF). A 545 kOhm rhigh in series with the 0.94 pF capacitor now gives 61 to 78 degrees.

## Doublet of the inner loop in the lock

While the loop that copies the second replica current crossed near 700 kHz, the lock's gain stepped up by about 1.8 near its own crossing, which gave several crossings and 30 to 47 degrees. The inner loop was slowed to 100 to 160 kHz, and the lock is compensated by 52 kOhm and 7.4 pF from vbp to vdd.

## dV source out of range at slow_cold

With its wells at vdd, the PMOS copy pair needed 0.45 V of VSG at ss, 0 C and 0.55 V, so its loop output fell to 0.10 V, where error_amp has no gain, and its drain sat 34 mV off. The pair's wells moved to vcm.

## Lock start-up is slew-limited

The bulk-driven error_amp delivers at most about 3.6 times its bias, about 30 mV/us on the 11 pF at vbp, so vbp settles 5 to 9 us after a supply ramp and up to 17.5 us from a start with vbp at vdd (block decks, slow_cold). The macro's common mode still settles within 14.2 us of the ramp at slow_cold (startup bench, schematic), inside the 20 us row but outside the 10 us budget. This is open; a slew assist that acts only on large errors would be the fix.

## An inner best code passed as trimmed

At slow_cold the first cut's search took code 29 with a 0.42 dB error and reported it as in range, because only a code pinned at 0 or 31 was flagged. The search now reports out of range whenever no two neighbouring measured codes straddle the target, or the best code misses by more than half its step across the target. A first rule that took the smaller of the two neighbouring steps would have rejected about 2 % of ordinary samples whose target falls near the middle of a step, so the step across the target is used.

## Contacts past the end of a finger row

The first drawn devices ended their Activ at a whole number of finger pitches plus 0.22 um, where the kit's PCell uses n (L + 0.38) + 0.3 um, so the last contact column stood outside the diffusion. LVS still matched and only the kit's DRC deck saw it (320 Cnt.g errors). The layout script now uses the PCell's formula.

## Metal rules on the drawn core

A lone via pad made the inp and inm trunks too small (M3.d), since each of those nets reaches only one row, so trunks now have a least length of 0.5 um. TopMetal1 straps snapped edge by edge came out 1.635 um wide (TM1.a), so the strap centre is snapped first. The notch between the capacitor unit plates and their strap bar was 1.35 um (TM1.b), so the bar sits 1.5 um above the array at a unit pitch of 8.005 um.

## Load gates shorted in the layout script

A lambda made in a loop kept the last ng, so ng1 and ng2 were joined and LVS found 10 NMOS where 12 were expected. The loop variable is now bound through a default argument.

## Wiring load on the drawn signal nodes

The first drawn core put 285 and 300 fF of wiring on n1p and n1m, against a 20 fF estimate, with 65 fF between the two halves. Most of it was Metal2 fringe to the substrate from tracks running to the trunk channel. A wider track pitch and an alternating track order brought it to 257 and 273 fF. The load gates carry 187 fF (ng1) and 120 fF (ng2) of wiring, against 5 fF estimated, which cost the high-Q node 1 slave about 17 degrees (90.6 degrees on the extraction at tt against 107.7 on the schematic).

## No n-well capacitance in the extraction

Magic's extraction rules for the kit define no n-well capacitance, and LVS takes the schematic's cparasitic well estimates for ideal capacitors. The schematic that LVS compares is therefore the circuits files less those estimates, and the netlist that sign-off simulates is Magic's extraction with a capacitor on every drawn well's net, from the kit's zero-bias NWell to substrate junction (0.070 fF/um2 and 0.471 fF/um). The drawn wells come to about 1.3 fF per um of input width, against the 1.9 fF of the schematic estimate.

## A floating well also tripped a well rule

The first version of the planted layout fault left a PMOS without its tap and also broke NW.c, because the script drew no well enclosure for an untapped device. The script now keeps 0.31 um of well around every PMOS, so the fault is caught by LVS alone, as the slip it stands for would be.

## The kit's deck misses parts of two rules

The own rule check follows the kit's deck for LU.b and the wide-metal spacing rules, but the deck flags an N+ area only when it misses every tie completely, and its shielded spacing check hides the gap between two wide lines and a notch of a wide shape. Our check flags the part of an N+ area beyond 20 um and measures unshielded, and its tests hold both cases.

## Unknown outputs missed by Icarus

The reset test first asked `$isunknown` of the concatenated outputs, which Icarus 13 evaluated as true inside an `if` even when no bit was unknown, so the count did not follow the outputs. The test now compares the reduction XOR of each output with 1'bx, which is unknown when any bit is X or Z, and counts the outputs one by one.

## No reset edge at time zero

rst_n was declared with the value 0, so the simulator saw no falling edge, the asynchronous reset never ran and the registers stayed X. The benches now start rst_n at X and drive it low a little later, as a supply ramp would leave it.

## Kit cell models in Icarus

The kit's standard-cell Verilog does not compile whole in Icarus, because its specify blocks hold `ifnone` edge paths that Icarus cannot build. The gate-level bench passes the cell and primitive files as libraries (`-l`), so only the cells that the netlist uses are read, and compiles with `-gno-specify`, which leaves the cells without delays.

## A route error beside the power ring

Detailed routing of trim_reg left one Metal3 spacing error between the sle pin and a VDD via stack for 19 iterations. The pin had been placed on the east edge, next to the stack where a followpin meets the platform's ring. Pins are now kept to the north and south edges (`PLACE_PINS_ARGS`), and routing is clean after two iterations.

## Density rules on a bare block

The flow's own `make drc` reported 15 errors on trim_reg, all of them density rules of a whole chip (AFil, GFil, Metal1 to Metal5 and TopMetal fill) over the 95 x 98 um block. The chip's fill has to meet them, so the flow script runs the kit's maximal deck itself with `densityRules=false`, and density stays an item for the top level.

## Model high at slow_cold

The first model read the trimmed cutoff 2.7 % high at slow_cold (1.3 % at tt). The cell deck held its ports at vcm, but the slaves hold every node pair about 1.5 mV above it, which lowers gmb by about 1 %. The lock deck now includes one cell with its slave, and the cell deck takes the node common mode from it.

## gm scaled by width

gm was first scaled by width from the 5 um-finger cell, but the narrower damping fingers give 1 to 1.6 % more gm per width, and the drawn section uses 16 fingers of 3.31 to 5.025 um. Each cell size is now measured on its own, with its own lock factor and gm/gds, and the drawn section is sized from its extracted input fingers.

## Block deck over the sign-off netlist

A block deck written as `cells.spice` in the run folder overwrote the sign-off netlist of the same name, which the deck then included in itself, and ngspice crashed. Block decks are now written as `*_deck.spice`.

## Section gain after the finger counts

The third revision draws every cell from one finger width, with 16 fingers for the input, loop and integrator cells and 12 for damping. The second revision's input cell was 7 % wider to make up the gain that the cells' output conductance takes, and a multiple of four fingers cannot hold that ratio. At the macro's operating point the degenerated NMOS load has 4.7 uS of gds at 5.1 uA (intrinsic gain 28), so a cell's output conductance is about 2.3 uS against 32 uS of net gmb, and each section's DC gain is 0.937 (block runs on the schematic and on both extractions at tt). A fifth group of four input fingers in the low-Q section gave 1.176 there (section error 1.58 dB on the schematic) and was left out. Both input cells stay at 16 fingers, Q and f0 were re-centred by the capacitor counts, and the macro's shape error rose from 0.12 dB to about 1.5 dB at tt, most of it this gain. Raising the loads' output resistance would recover it, but it moves the load-gate window, which has 22 mV of margin at slow_cold. The fix is an 18-finger low-Q input cell (nine input and nine dummy fingers a well, the odd count ending each Activ in the two drains with the halves meeting on a shared source). The macro's gain at 200 kHz is now -0.06, -0.05 and +0.07 dB at tt, slow_cold and fast_hot and its shape error 0.53, 0.35 and 0.38 dB (system bench, both sections and the buffers extracted).

## Floating dummy poly slowed every operating point tenfold

The first drawing of both sections left its dummy poly lines and dummy rppd bars unconnected. The extraction then held 144 nodes a section that only sign-off's 1e15 Ohm resistors tied to ground, and one operating point of the macro took 30 s against 3 s with those nodes tied (timing deck of our own at tt). Every response run took about 9 minutes. Each dummy poly line is now contacted at gate height and taken to vdd in a PMOS row and to vss in an NMOS row, and each dummy bar to the vss line of its degeneration. Eight nodes a section remain, the bodies of the degeneration resistors as Magic extracts them.

## Rules met while drawing both sections

n-wells of different nets were drawn 1.0 um apart where NW.b1 asks for 1.8 um. Via centres off the 10 nm grid were rounded to a different via size, and tracks on a 5 nm grid left an M1.b notch where neighbouring pads merge. Once the low-Q node-2 array grew wider than the vss trunk's position, a Metal2 tie was drawn reversed and missed its vias. Wells are now 1.8 um apart, via centres and tracks sit on the 10 nm grid, and the tie spans both ends. KLayout DRC is clean on both sections.

## p/m imbalance from split rows

When the rows were split around the central trunk channel, the strips to the lower track of each pair were shorter than those to the upper track, and inp/inm differed by 1.15 % in total capacitance (extraction figure script). The strip to the lower track now runs on to the height of the other, and the largest p/m difference is 0.21 % in both sections.

## sle modelled by source latency

A first SDC for the register's timing table moved sle to its latest edge with a source latency on the sle clock. That also shifted the reference of the output delays on code and test_en and gave -249 ns of hold slack there. The window is now a hold uncertainty of 250 ns from sclk to sle, and the flow's slack rows are as before.

## Bench order does not set the run order

The spec check of the whole macro takes about 27 minutes on 8 cores, and for its last 430 to 470 s only the three system runs (640 to 730 s each) are left, because they start 850 to 990 s in. Listing the benches longest first in the configuration left the start times as they were (1668 s before, 1638 s after), since sign-off starts the runs in the order of the rows of the locked limits. The configuration was put back. CI took 35.6 to 36.3 minutes on this machine, and the benches themselves must become shorter to bring it under 30.

## Activ.nofill opened every gate in Magic's extraction

The first drawing of the test buffer covered the whole cell with the kit's nofill layers. KLayout's DRC was clean, but LVS found ten devices with a gate net of their own each. Magic reads Activ.nofill (1/23) as an obstruction on its active plane, painted wherever there is no Activ, and that paint erases the poly outside the Activ, so every gate finger lost its bar and its contact. Activ.nofill was then drawn as the cell outline less the poly, and LVS matched. The metal and GatPoly nofill layers hide wiring capacitance in the same way (next note): the buffer's inputs read 0.12 fF of wiring with them and 1.43 fF without. The buffer now marks its metals with NoMetFiller and keeps Activ.nofill and GatPoly.nofill 0.2 um off every drawn shape, as the sections do, and mode_step_ff went from 0.68 to 0.72 fF at tt.

## Metal and GatPoly nofill hid wiring capacitance in Magic's extraction

Marking the sections' rows, arrays and trunks with every nofill layer (Activ.nofill less the poly, GatPoly.nofill and Metal1.nofill to TopMetal2.nofill) left LVS matched, but the extraction lost a quarter of the input nodes' capacitance (inp 96.5 fF without the marks, 71.9 fF with them) and nearly all lateral coupling (1.26 fF between pairs fell to 0.07 fF). Magic reads each of these layers as an obstruction painted wherever its own layer is absent, and the obstruction takes the place of the space across which Magic computes sidewall and fringe capacitance. GatPoly.nofill alone still cost 0.9 fF on inp, and Activ.nofill less the poly 3 fF. The metals are now marked with NoMetFiller (160/0), which the kit's metal and top-metal fillers honour and Magic keeps on a plane of its own. Activ.nofill and GatPoly.nofill cover only the device band of each row and keep 0.2 um off every drawn Activ, poly and metal shape, so no fill fits in the gaps. The extraction then reads within 0.06 fF of the unmarked one on every filter node.

## Checkerboard capacitor arrays cost trim range and supply balance

A plan with p and m units alternating along every row and up every column put both centroids within 0.3 um of each other in every array. Its top plates could no longer share a TopMetal1 strap a row, so two TopMetal2 combs (p from the left, m from the right, a 2 um lane of each net along every row) joined them. The lanes and the plates' new side-by-side neighbours raised the p-m coupling of the high-Q node 1 from 97 to 363 fF and of the low-Q output from 162 to 582 fF. The nominal sample then trimmed to code 18 at tt instead of 14, the high-Q section's shape error was 1.61 dB against 1.07 dB with the row plan, and the p and m halves of node 1 and the outputs differed by 2.4 to 5.3 fF in their coupling to vss. Swapping the lanes from row to row, so that facing lanes carry one net, still left 297 and 474 fF of p-m coupling and 5 to 8 fF of vss difference. The arrays were put back to the row plan (p rows and m rows as point images), which meets every extraction figure. Common-centroid arrays need a top-plate routing with far less p-m coupling before they can come back.

## Column-pair capacitor arrays found no centred plan

We tried arrays in which every column holds one net, the m column of each pair mirrors its p column, and each column is one stack of C, bridge and C units with its dummies at the ends, so that TopMetal1 straps run up the columns and two TopMetal2 buses outside the ring join them. The C counts are odd (65, 29 and 125 a side), and the x sum of an odd count over an even number of columns cannot be zero, nor the y sum over an even number of rows. An exact centroid therefore needs an odd number of columns and of rows, and with the schematic's dummy totals (120 and 128) only 9 x 21 with 9 x 11 (or 11 x 9) remain for the high-Q section and no shape at all for the low-Q section.

Accepting half a pitch of x and y sum (the least an odd count allows) did not rescue it. With columns of near-equal length and bridge count, no plan was found for the high-Q node 1 at 16 x 12, 12 x 16, 14 x 14, 10 x 19 or 14 x 13, for the high-Q node 2 at 16 x 6, 12 x 8 or 10 x 10, or for the low-Q node 2 at 16 x 19, 16 x 18 or 18 x 16. Only 14 x 7 and 10 x 11 (high-Q node 2) and 12 x 4 (low-Q node 1) worked. The arrays stay on the row plan. A next attempt needs columns of freely unequal length or bridge count, or a dummy count per section that admits odd shapes, and its bus side must keep the inner column nearest each trunk on the near bus, because a TopMetal1 crossing there would sit 0.03 um from the trunk's via pad.

## A .nodeset guess also set the start of every uic transient

The benches now solve their deck once and load it again with that solution as .nodeset, which cut each operating point of the macro from about 3 s to 0.3 to 0.6 s with the same figures to 1e-4. The start-up bench then read 6.0 us of common-mode settling at slow_cold, against 14.6 us with the same netlist and no guess (bench run at slow_cold on both). ngspice applies the .nodeset values as the initial state of a uic transient, so every power-up started near the operating point instead of from zero. The start-up bench now runs its trim and operating point on the guessed deck and its power-ups on the deck's first copy, which holds no guess (14.588 us at slow_cold again, 6.19 and 4.10 us at tt and fast_hot), and the session refuses a uic transient on a circuit that holds one (tests/test_ngspice.py).

## Quadrant-row capacitor arrays have no centred plan for odd counts

We tried arrays of an odd number of rows and columns in which every row holds a p run on one side of the centre column and an m run on the other, the sides swapping from row to row, each run starting at the centre with the bridge units first and dummies at the outer ends. p and m had the same count in every row, rows at equal distance from the middle row had the same counts, and the centre unit of every row went to p or to m.

No such plan exists when a side's total is odd. Adding the zero x sums of p and m gives the sum over the rows of s t² = 0, where t is the count of either net in a row and s is +1 or -1 with the side of p. Rows at equal distance from the middle have the same side and the same count, so the middle row's count must be even, while an odd side total with symmetric rows makes it odd. The totals are 91 and 47 in the high-Q section and 143 at the low-Q output (24 at the low-Q node 1), so three of the four arrays fail for any shape. An exhaustive search (bridge and C units separately, without any limit on the islands) confirmed it for the high-Q node 2 at 7 x 15 and 9 x 13, and found nothing for the low-Q node 1 at 5 x 11 either. Making the middle row's centre unit a dummy lifts the parity bar, but the high-Q node 2 still had no plan at 7 x 15. A point-image variant (each m run the image of a p run, the array's centre unit a dummy, rows paired by count) had no plan at 7 x 15 to 7 x 19, 9 x 13 or 5 x 19 (high-Q node 2), 13 x 15 or 11 x 19 (high-Q node 1).

Nothing was drawn, and the arrays stay on the row plan. A next attempt must let p and m differ in count within a row, or let rows at equal distance from the middle differ in count and hold the y sums to zero explicitly. Its centre units that belong to neither net need a vss tie, for example a TopMetal2 stub to the ring row on the side away from the feed.

## Magic crashed without a HOME

Set-up was tried on a clean clone with only the system directories on PATH and HOME unset. `make setup` passed, but the extraction in `make gds` ended with Magic exiting -11 right after it read the system .magicrc. With HOME set to an empty folder, the same clone ran `make all test` (525 tests) and the power bench. `.ci/run` already sets HOME to `build/home` when it is unset or empty, and the README now says that Magic needs one.

## Symmetric supply tracks left the PSRR near the cutoff as it was

The review traced the supply ripple that reaches the output at about -57 dB to the unequal coupling of p and m tracks to vdd. With the track orders made symmetric the p/m difference of every node's supply coupling fell from 5 to 6.6 fF to at most 0.25 fF, and the macro's differential PSRR without mismatch at tt went from -86.6 to -111.8 dB at 10 kHz, but only from -55.4 to -56.5 dB at 1 MHz (`signoff sim signoff/bukaf.toml rejection --corner tt --samples 0`, on d3e2877 and on this drawing). The term near the cutoff therefore comes from another p/m difference of the drawing, perhaps the cross-pair coupling of 1.26 fF or the capacitor arrays' row plan, and it was not traced. It stays 30 dB below the worst of the mismatch samples.

## Gear steps of 10 ns read the 2 MHz tone 0.18 dB low

The system bench measures its two tones in one transient, and ngspice's Gear integration, which the kit's devices need, damps a sinusoid by about the square of the step. On the system deck at tt, from ngspice runs of the bench's own deck with the step changed alone, the 2 MHz gain read -25.20 dB at 20 ns steps, -24.63 dB at 10 ns and -24.49 dB at 5 ns, and -24.45 dB with breakpoints every 2.5 ns over the measured window. The 10 ns step of every earlier run therefore added about 0.18 dB of loss at 2 MHz, which made function_typical and function_corners read 0.53, 0.35 and 0.38 dB at tt, slow_cold and fast_hot. The 2.5 ns run puts the tt figure at 0.35 dB, and the same step ratio puts the others near 0.16 and 0.19 dB. Since this filter already falls faster than the ideal response at 2 MHz, the damping made the figure worse, not better; a filter that fell slower would have had its error hidden. The bench now steps at 5 ns, about 0.05 dB from the converged value (0.39, 0.21 and 0.24 dB in CI), and its 200 kHz gain moved by less than 0.001 dB.

## A tight chgtol cost the system bench half again its time points

The system bench carried the register decks' chgtol of 1e-18 C from the time when no breakpoint grid kept a step off a clock edge. With the grid, the default chgtol took 12970 time points against 20070 at 10 ns steps, and ngspice ran the deck in 510 s against 847 s, with the same gains within 1.1e-4 dB and the same register words at all three corners. The grid itself cannot go: without it the run stopped at the first sclk edge with "timestep too small". Breakpoints are not a cheap way to shorten the step over a window either, since ngspice cuts the step after each one: 5 ns breakpoints over the last 25 us gave 32563 points.

## Unit devices one by one made the macro's benches 40 % slower

Magic writes every finger and every unit of the drawn bias core as an instance of its own, 380 transistors where the schematic has 56. With that extraction the distortion bench at tt took 154 s against 108 s with the bias blocks on their schematics, which would have taken CI past 30 minutes. `scripts/parallel_devices.py` now merges the transistors of one size whose terminals are the same into one instance with m equal to their count and the mean of their junction areas (the kit scales mismatch by 1/sqrt(m w l), so the spread of the sum is kept), and drops the dummies with every terminal on vss. The bias core's extraction has 56 transistors, the distortion bench took 117 s, and its figures and the bias core's own bench read the same to four or five digits as on the unmerged netlist (HD3 -50.4701 against -50.4702 dB, gmb at code 0 23.173 uS on both).

## The drawn summing node took the lock's phase margin

The first drawing of the bias core loaded the lock's summing node x with 148.5 fF, y with 118 fF and q with 140 fF, against about 35 fF in the schematic's estimates (10 fF of wire and 25 fF of well). Every Metal4 bridge between the block's two trunk groups sat at its bottom edge, so a net from the switch row to the replica rows ran down one trunk and up another, and each loop node ran the width of its row beside other tracks at a 0.8 um pitch. The lock's phase margin fell from 72.6 to 54.8 degrees at tt and to 48.8 degrees at fast_hot (cmloop bench). The lock rows now sit level with the switch row, each bridge at the height of the rows that it joins, and the loop nodes have an empty track and trunk place on each side. x, y and q read 70.8, 85.3 and 80.2 fF (31.3 fF of each the drawn well), and the margin 58.0, 63.9 and 50.8 degrees at tt, slow_cold and fast_hot.

## Rules met while drawing the bias core

The first resistor stacks drew every bar at the whole resistor's length, which the width of the dV pair (624 um) gave away; each bar is now the length over the bar count, and the extracted bars of every resistor add up to its schematic length. The iref track began at the first iref drain and left gate vias beyond its end (M2.c1). The dV source pair's 34 um Activ with 8 um dummy poly put its middle 25 um from the well taps (LU.a), so that device takes 1 um dummy poly. The five steering PMOS wells were 0.6 um apart (NW.b, 0.62 um), and the code and test_en tracks reached the edge without labels. KLayout DRC is clean and LVS matches.

## The system bench stopped at an sclk edge at fast_hot

With the bias core drawn, the nominal sample trims to code 6 at fast_hot instead of 5, so the system bench shifts in the words 25 and 6. Its transient then stopped at 24.01 us, at the falling sclk edge of the second word, with "timestep too small" and ngspice naming the node iref. The macro's nodes were quiet up to that point (within 0.2 mV of their levels over the last 100 ns), the same deck stopped at the same time with the bias core on its schematic, and it ran on with the words of code 5, so the circuit was not at fault. Newton stopped converging at that edge under reltol 1e-4: 40 iterations a time point instead of 10, or a gmin of 1e-13, stopped at the same time. A reltol of 5e-5 passes it, as do a chgtol of 1e-16 (40 % longer) and a 1e12 Ohm shunt on every node, which changes the circuit. The system bench now runs its transient at reltol 5e-5. Its fast_hot deck reached 25 us in 374 s against 369 s at reltol 1e-4 with the words of code 5 (repeat runs of our own), and its runs at tt and slow_cold read the same figures to five digits as at reltol 1e-4.
