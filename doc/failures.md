# Design failures

Each note gives what went wrong, why, and what was changed. Figures are from scratch runs of the schematic at tt, 0.6 V and 27 C unless stated.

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
