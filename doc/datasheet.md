# BUKAF datasheet

BUKAF is a fourth-order Butterworth low-pass filter with a trimmed 1 MHz cutoff, a hard macro on IHP SG13G2 for a 0.55 to 0.65 V rail. It is meant as the anti-aliasing stage of a sensor readout that shares the low rail with its logic, so that no 1.2 V analog supply is needed. The filter is two Gm-C biquads (Q 0.541, then 1.307) built from bulk-driven pseudo-differential transconductors, whose sg13_lv PMOS inputs take the signal on their own n-wells. A gmb lock holds the transconductance of every cell to a 5-bit DAC current over an rppd voltage, so the cutoff follows (34 + code)/(R C) and hardly moves with supply or temperature. A master-slave common-mode loop holds every node pair at half the supply. Two source-follower test buffers on a 1.2 V test pad let a tester trim the macro, and are off in mission mode.

## Block diagram

```
                 +-------------------- vdd 0.6 V ---------------------+
 inp/inm --+---->| biquad_lq (Q 0.541) |--->| biquad_hq (Q 1.307) |----+--> outp/outm
           |     | 4 x gm_cell, C1 C2  |    | 4 x gm_cell, C1 C2  |    |
           |     | 2 x cm_slave        |    | 2 x cm_slave        |    |
           |     +------^-------^------+    +------^-------^------+    |
           |            | vbp   | vngm, vcm        |       |           |
           |     +------+-------+------------------+-------+------+    |
 iref ---------->| bias_dac: gmb lock, 5-bit DAC   cmfb_master     |    |
 1 uA PTAT |     +-----^-------------------------------^----------+    |
           |           | code[4:0]                   vcm_ref           |
           v           |                                               v
   test_buffer in   trim_reg <- rst_n sclk sdi sle        test_buffer out
   (vdd_test)       -> sdo, test_en                       (vdd_test)
   -> tbi_p/tbi_m                                         -> tbo_p/tbo_m
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.55 to 0.65 V rail and ground |
| vdd_test | supply | 1.2 V test pad (1.08 to 1.32 V) in test mode, 0 V in mission mode |
| inp, inm | input | differential input, common mode at vdd/2 |
| outp, outm | output | differential output, common mode at vdd/2 |
| iref | input | 1 uA PTAT reference current, sunk by the macro |
| rst_n | input | active-low reset of the trim register, vdd levels |
| sclk, sdi, sle | input | shift clock, serial data and load strobe, vdd levels |
| sdo | output | serial read-back of the shift register |
| tbi_p, tbi_m | output | input test buffer (direct path), on vdd_test |
| tbo_p, tbo_m | output | output test buffer (filter path), on vdd_test |

## Trim register

The register holds six bits. A word is shifted in MSB first on rising sclk and is loaded into the held register on rising sle. sdo is the first bit shifted in, so the word held in the shift register reads back MSB first while the next one is shifted in. rst_n clears both registers to the reset word asynchronously.

| Bit | Name | Reset | Function |
|---|---|---|---|
| 5 | test_en | 0 | 1 turns on both test buffers (vdd_test must be up) |
| 4:0 | code | 14 | DAC code, cutoff about (34 + code)/48 of the untrimmed design value |

The trim register samples sdi into a six-bit shift register on every rising sclk, and a rising sle copies that shift register to the held word that drives test_en and code. rst_n clears both registers asynchronously. sclk need not run continuously and is normally held low between words.

### Writing a word

A word is shifted test_en first and code[0] last, one bit on each rising sclk. sle is raised once sclk is low after the sixth rising edge, either with sclk stopped or between two words with sclk running at full rate. sdo is the first bit of the shift register, so it changes after each rising sclk and the previous word reads back MSB first while the next one is shifted in.

sle loads the last six bits shifted, whatever their number. The register has no bit counter, so a short or long word is loaded as it stands in the shift register. Five bits (00011) after the word 110101 load test_en 1, the last bit of the earlier word, and code 3, and a seven-bit word loses its first bit. The host must shift exactly six bits for each load.

A reset swallows any rising sclk that comes before rst_n is released. The first bit of a word must therefore come on a rising edge at least t_rec after the release. A release just after a rising edge loses that edge, and with it test_en.

### Timing

The limits below are the interface's own. sle is high only while sclk is low. At 1 MHz it rises between the falling sclk edge and 250 ns before the next rising edge, and it falls by that rising edge.

| Symbol | Parameter | Min | Max | Unit |
|---|---|---|---|---|
| f_sclk | sclk frequency | | 1 | MHz |
| t_high, t_low | sclk high and low time | 500 | | ns |
| t_su | sdi setup to rising sclk | 400 | | ns |
| t_h | sdi hold after rising sclk | 100 | | ns |
| t_lead | sixth rising sclk to rising sle | 500 | | ns |
| t_trail | rising sle to the next rising sclk | 250 | | ns |
| t_sle | sle high time | 250 | | ns |
| t_rec | rst_n release to the first rising sclk | 500 | | ns |
| t_rem | rising sclk in reset to rst_n release | 100 | | ns |
| t_rec_sle | rst_n release to the first rising sle | 1000 | | ns |
| t_rem_sle | rising sle in reset to rst_n release | 350 | | ns |
| t_sdo | rising sclk to sdo valid | | 900 | ns |
| t_load | rising sle to test_en and code valid | | 750 | ns |

`flow/trim_reg/constraint.sdc` holds each limit. sclk is a 1 MHz clock and sle a clock of the same period rising half a period later, with a hold uncertainty of 250 ns from sclk that moves it to its latest edge. sdi and rst_n are input delays against rising sclk (600 and 500 ns at most, 100 ns at least), so the flow's STA makes the setup, hold, recovery and removal checks. The recovery check of the held register is moved to the next sle edge by a multicycle path, and its removal check stays at the edge before. sdo, test_en and code are output delays.

### Figures from the flow

The stock flow times the register against the interface limits at the kit's slow and fast Liberty corners (flow bench of this revision).

| Row | Figure | Check |
|---|---|---|
| flow_setup_slack | 399.945 ns (slow) | t_su, 400 ns less 0.055 ns |
| flow_hold_slack | 0.129 ns (fast) | the shift register's own chain, which no interface limit sets |

The Liberty covers 1.08 to 1.32 V only, so these figures do not hold on the 0.55 to 0.65 V rail, where the cells are far slower. There the system bench runs the register at transistor level at every corner, with sclk at 1 MHz, sdi moving 20 ns after the falling sclk edge and sle rising a whole period after the sixth rising edge. The edges of the windows are exercised only by the logic bench, in Icarus without delays, which writes short and long words, pulses sle at the earliest and latest point with sclk running, and releases rst_n t_rem after a rising edge and t_rec before the first bit.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.55 | 0.6 | 0.65 | V |
| Temperature | 0 | 27 | 70 | C |
| vdd_test, test mode | 1.08 | 1.2 | 1.32 | V |
| vdd_test, mission mode | | 0 | | V |
| iref, PTAT | | 1 | | uA |
| iref pin voltage | | | 0.35 | V |
| Source resistance, each input | | | 10 | kOhm |
| Load, each output | | | 200 | fF |
| Load change after trim, each output | | | 20 | fF |
| Test buffer load, each output | | | 10 | pF |
| sclk | | | 1 | MHz |

The operating load must be connected while the macro is trimmed, because the output load sits on the last integrating node. 20 fF more a side after trim moves the cutoff by 0.21 to 0.23 % (row cutoff_load_step), and the whole 200 fF by about 6 %.

## Electrical characteristics

Every analog figure is taken after the production trim at 0.6 V and 27 C, in mission mode at the corner. The corners are tt (0.6 V, 27 C), slow_cold (ss transistors, wcs passives, 0.55 V, 0 C) and fast_hot (ff transistors, bcs passives, 0.65 V, 70 C). The source column says which netlist made each figure:

- extracted: both biquads, both test buffers and the bias core from their extracted layout with the drawn wells' capacitance added, the levels above them on their schematics with estimated wire capacitance;
- model: the Verilog-A model, with its parameters from block benches at the same corner.

Figures come from the spec check of `signoff run signoff/bukaf.toml --only spec` on this revision (BENCH as named in the bench column, the mismatch row over 30 samples at slow_cold), the whole macro's function at every corner from `signoff sim signoff/bukaf.toml system --corner tt,slow_cold,fast_hot`, the fast_hot samples from `make trim-samples` (`--corner fast_hot --samples 30`), the lock's spread from `make lock-sigma`, and the leaves' rows from `signoff sim` of the benches of `signoff/biquad_lq.toml`, `signoff/biquad_hq.toml`, `signoff/test_buffer.toml` and `signoff/bias_core.toml` at the three corners.

| Parameter | Conditions | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Trimmed code | trim at 0.6 V, 27 C | | 15 | 25 | 6 | extracted | response |
| Cutoff error (cutoff_supply) | 0.55, 0.6 and 0.65 V at 27 C, code held | 4 % | 2.02 % | 1.83 % | 2.09 % | extracted | response |
| Cutoff error (cutoff_temperature) | 0 and 70 C at 0.55 and 0.65 V, code held | 8 % | 3.15 % | 2.89 % | 3.30 % | extracted | response |
| Cutoff shift, 20 fF more a side after trim | | 0.5 % | 0.20 % | 0.23 % | 0.22 % | extracted | response |
| Output common mode, worst node pair from vdd/2 | after trim, at the corner | 40 mV | 1.0 mV | 2.5 mV | 3.8 mV | extracted | response |
| Output common mode, worst node pair from vdd/2 | after trim, 0.55 and 0.65 V, 0 to 70 C | | 6.2 mV | 8.9 mV | 3.8 mV | extracted | response |
| Trim yield (trim_yield) | 30 fixed-seed mismatch samples | 28 of 30 | | 30 of 30 (codes 20 to 28) | | extracted | response |
| Trimmed codes of 30 samples | 30 fixed-seed mismatch samples, `make trim-samples` | | | 20 to 28 (all within 2.59 %) | 2 to 8 (all within 2.09 %) | extracted | response |
| Attenuation at 4 MHz (atten_4mhz, stretch) | | 44 dB | 47.9 dB | 47.8 dB | 47.8 dB | extracted | response |
| HD3 (hd3) | 100 mVpp differential at 330 kHz from 10 kOhm | -38 dB | -50.6 dB | -51.3 dB | -49.0 dB | extracted | distortion |
| HD3 | 100 mVpp at 330 kHz | | -54.7 dB | -56.1 dB | -53.1 dB | model | model records |
| Amplitude for HD3 of -40 dB | 330 kHz | | 232 mVpp | 251 mVpp | 211 mVpp | model | model records |
| Output noise (noise) | 10 kHz to 1.1 MHz, from .noise | 350 uV rms | 279.6 uV | 268.7 uV | 292.7 uV | extracted | noise |
| Common-mode phase margin (cm_loop_pm) | worst of the lock, the master and four slaves, codes 0 and 31 | 45 deg | 62.3 deg | 67.6 deg | 55.8 deg | extracted | cmloop |
| Common-mode settling (cm_settle) | 10 us supply ramp, timed from its end, every node pair within 10 mV of its final value, outputs from either rail | 20 us | 6.0 us | 15.0 us | 4.3 us | extracted | startup |
| Supply power (power) | 0.6 V, trimmed code, buffers off | 60 uW | 55.2 uW | | | extracted | power |
| Function, whole macro (function_typical, function_corners) | trim_reg at transistor level, tones at 200 kHz and 2 MHz, 5 ns steps | 2 dB | 0.24 dB | 0.30 dB | 0.56 dB | extracted | system |
| Gain at 200 kHz, whole macro | | | -0.05 dB | -0.05 dB | +0.08 dB | extracted | system |
| Function, low-Q section alone (biquad_lq_function) | | 2 dB | 0.47 dB | 0.51 dB | 0.63 dB | extracted | block (biquad_lq) |
| Function, high-Q section alone (biquad_hq_function) | | 2 dB | 1.07 dB | 0.93 dB | 1.15 dB | extracted | block (biquad_hq) |
| Input capacitance step, test against mission mode (test_buffer_function) | at 1 MHz, either input, 10 pF probe | 10 fF | 0.72 fF | 0.68 fF | 0.75 fF | extracted | block (test_buffer) |
| Net gmb drift of a probe cell on the bias core alone (bias_core_function) | codes 0 and 31, 0.55 to 0.65 V, 0 to 70 C | 2.5 % | 1.15 % | 1.37 % | 0.93 % | extracted | bias (bias_core) |
| Lock spread, sigma over mean of a probe cell's gmb | 40 samples, 0.6 V, 27 C, codes 0 and 31 | | 2.71 to 2.75 % | 2.57 to 2.59 % | 2.91 to 2.95 % | extracted | bias (bias_core), `make lock-sigma` |
| Model agreement (model_agreement) | trimmed cutoff, same corner and code | 3 % | 0.09 % | 0.12 % | 0.32 % | model against extracted | model |
| Cutoff range, codes 0 to 31 | mission mode at the corner | | 693 to 1338 kHz | 570 to 1096 kHz | 863 to 1669 kHz | model | model records |
| Cutoff drift, 0 to 70 C at the corner's supply | trimmed code held | | 1.01 % | 1.03 % | 1.17 % | model | model records |

A faster supply ramp settles later, because vbp then starts near vdd and the lock must slew it down. The figures are for a 10 us ramp.

The function rows give the larger error of the 200 kHz and 2 MHz gains against the ideal Butterworth response. The whole-macro figures come from one transient at 5 ns steps, whose Gear integration still adds about 0.05 dB of loss at 2 MHz (at tt on the netlist of the previous drawing step the 2 MHz gain read -24.49 dB against -24.45 dB with 2.5 ns breakpoints over the window), so the true errors are about 0.05 dB smaller; the section rows come from AC analyses and carry no such error. The model's cutoff is within 0.46 % of the transistors' at every code and at every temperature of its records (0.12 % at tt and slow_cold). The model is differential only, and its HD3 is 4.1 to 4.8 dB lower than the transistors' at 100 mVpp, so its HD3 curve is an optimistic bound. Interpolated in log amplitude between the transistor points at 100 and 232 mVpp, the transistors reach -40 dB HD3 near 184 mVpp at tt.

The trim register is judged by its own benches, at one corner because they run in Icarus and in the kit's Liberty.

| Row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench | 0 failures | 0 failures in 8774 checks on the RTL and 8774 on the gate netlist | logic |
| logic_reset | 0 unknown outputs | 0 of 9 outputs unknown after reset, on both netlists | logic |
| flow_violations | 0 | 0 (router DRC, antenna and the kit's KLayout deck) | flow |
| flow_setup_slack | 0 ns | 399.945 ns (slow Liberty, 1.08 V, 125 C, 5 % derate) | flow |
| flow_hold_slack | 0 ns | 0.129 ns (fast Liberty, 1.32 V, -40 C, 5 % derate) | flow |

The kit's Liberty covers 1.08 to 1.32 V only, so the register's operation on the 0.55 to 0.65 V rail is shown by the system bench, which shifts in and reads back the trim word with trim_reg at transistor level at every corner.

## Supply and common-mode rejection, offset

The rail is shared with the chip's logic, so supply ripple reaches the filter. The inputs see vdd on their sources, so a supply step enters as a common-mode input, and only mismatch turns it differential. The circuit is drawn alike for p and m, so its differential PSRR and offset come mostly from mismatch. The figures below come from mismatch samples, and those of the extraction without mismatch follow them. The specification has no row for them, and they gate nothing.

They come from `make rejection`, which runs `signoff sim signoff/bukaf.toml rejection --corner tt,slow_cold,fast_hot --samples 8` (seeds 1 to 8 at each corner, both biquads, the test buffer and the bias core extracted, the levels above them on their schematics; run on this revision with `-j 4`) and writes the table with `python3 -m benches.rejection table`. Each sample is trimmed at 0.6 V and 27 C and read in mission mode at its corner, with the input common mode held at half the corner's supply. PSRR is the differential output over an AC on vdd, the common-mode rejection is the differential gain at 100 kHz over the differential output for a common-mode input, and the offset is the differential output at the operating point.

| Figure | Corner | Median | Worst | Worst sample |
|---|---|---|---|---|
| Differential PSRR at 10 kHz (dB) | tt | -43.0 | -38.0 | seed 8 |
| Differential PSRR at 10 kHz (dB) | slow_cold | -42.7 | -36.8 | seed 8 |
| Differential PSRR at 10 kHz (dB) | fast_hot | -43.0 | -37.8 | seed 8 |
| Differential PSRR at 1 MHz (dB) | tt | -29.8 | -25.9 | seed 4 |
| Differential PSRR at 1 MHz (dB) | slow_cold | -29.7 | -25.7 | seed 4 |
| Differential PSRR at 1 MHz (dB) | fast_hot | -30.6 | -26.4 | seed 4 |
| Differential PSRR, highest from 10 kHz to 2 MHz (dB) | tt | -28.4 | -25.1 | seed 4, 833 kHz |
| Differential PSRR, highest from 10 kHz to 2 MHz (dB) | slow_cold | -27.8 | -25.1 | seed 4, 873 kHz |
| Differential PSRR, highest from 10 kHz to 2 MHz (dB) | fast_hot | -29.1 | -25.9 | seed 4, 873 kHz |
| Common-mode to differential rejection at 100 kHz (dB) | tt | 36.9 | 30.4 | seed 8 |
| Common-mode to differential rejection at 100 kHz (dB) | slow_cold | 36.2 | 29.7 | seed 8 |
| Common-mode to differential rejection at 100 kHz (dB) | fast_hot | 37.8 | 31.3 | seed 8 |
| DC differential output offset, magnitude (mV) | tt | 1.0 | 9.0 | seed 4 |
| DC differential output offset, magnitude (mV) | slow_cold | 1.3 | 9.1 | seed 4 |
| DC differential output offset, magnitude (mV) | fast_hot | 0.8 | 8.6 | seed 4 |

The worst PSRR sits near 0.8 to 0.9 MHz, where the high-Q section peaks. The offset's median is about 1 mV and its worst 9.1 mV, in one of the 24 samples (seed 4). With the input quads drawn compactly about their centres the worst offset fell from 16.2 mV, and the median from 4.0 to 5.6 mV, against the runs of the first drawing step. The drawn bias core moved no figure by more than 0.4 dB or 0.1 mV against the same samples with the bias core on its schematic.

Without mismatch the extracted macro reads -111.9 dB at 10 kHz, -56.4 dB at 1 MHz and at most -55.8 dB (833 kHz) at tt (`signoff sim signoff/bukaf.toml rejection --corner tt --samples 0`, this revision), against -86.6, -55.4 and -54.8 dB for the sections of the first drawing step (the same bench at d3e2877). The symmetric track orders, which bring the p/m difference of the supply coupling below 0.25 fF in each section, took 25 dB off the low-frequency term, but the term near the cutoff moved by only 1 dB, so it comes from another p/m difference of the drawing that this revision did not find. It stays 30 dB below the mismatch samples' worst.

## Trim procedure

The cutoff is trimmed once at test, at 0.6 V and 27 C, with the operating load connected.

1. Raise vdd_test to 1.2 V and shift in a word with test_en set.
2. Drive the differential input and read both buffer pairs. The ratio of the filter path (tbo) to the direct path (tbi) cancels the buffers' and probes' own response.
3. For a code, load it and measure the ratio at 1 MHz and at 10 kHz. The loss at 1 MHz below the 10 kHz value is the figure that the search drives to 3.01 dB.
4. The search measures codes 31 and 0, bisects for the pair of neighbouring codes that bracket 3.01 dB, measures two more codes on each side so that a non-monotonic step cannot trap it, and keeps the code closest to the target. It logs every code that it measured, in order.
5. Load the chosen code with test_en cleared and take vdd_test to 0 V. The platform loads the same word after every reset.

The search reports the macro as out of range, and the part is rejected, when the code is pinned at 0 or 31, when no two measured neighbours bracket the target, when a DAC step next to the best code moves the cutoff by more than 10 %, or when the best code misses the target by more than half its step. On the transistors, with the bias core drawn, the chosen code is 15 at tt, 25 at slow_cold and 6 at fast_hot, and 30 mismatch samples take codes 20 to 28 at slow_cold and 2 to 8 at fast_hot.

The procedure is the Python package `bukaf.trim`. A tester's recorded sweep (columns code, frequency_hz, and the real and imaginary part of the ratio at each frequency) replays through its command line:

```
python3 -m bukaf.trim SWEEP.csv [--log trim.log]
```

It prints one line for each step and then `trim code N` with the error in dB and exits 0, or prints `out of range: best code N` with the reason and exits 1. Every other failure exits 2 with one line that names the file and the cause: a missing or garbled sweep, a ratio that rises with frequency, a log that cannot be written, or a frequency that the search needs (10 kHz and 1 MHz) and the sweep lacks. The replay never interpolates, and a recorded frequency matches within a relative 1e-6. The benches run the same search through ngspice, so every sign-off figure is taken at the code that production would choose.

## Model

`model/bukaf.va` is a Verilog-A model of both biquads that OpenVAF compiles at build time. Each biquad is written as its integrator equations, in which each cell's gm follows the lock law, (W/W_replica)(34 + code)/(9 R) at the corner's R, times the cell's own measured lock factor, with its output conductance and one parasitic pole. W_replica is the 18.75 um replica device of the lock (4 of the cells' fingers) and 9 is the dV current in DAC units. The model bench takes these parameters in one process from block benches of the lock, each cell size with its slave, the test buffer and the node capacitances at the corner, then compares the model's trimmed cutoff with the transistors'.

The model's records are make targets outside CI (`make model-records MODEL_RECORD_CORNERS=tt,slow_cold,fast_hot`, about 27 minutes on this machine). Each writes a note under `doc/records/` with its command, its corner and the source of its parameters, and compares the model with the transistors at the same code.

## Curves

The response and noise curves come from the datasheet runs of this revision (`make datasheet-runs`, both biquads, the test buffers and the bias core extracted, the levels above them on their schematics), and the cutoff and HD3 curves from its model records at each corner (`make model-records MODEL_RECORD_CORNERS=tt,slow_cold,fast_hot`, on the same netlist). `make datasheet-plots` draws all four.

![Magnitude response at the three corners with their trimmed codes (extracted)](plots/response_corners.png)

![Output noise density at the trimmed code (extracted)](plots/noise_density.png)

![Cutoff against code, the model as lines and the transistors as dots](plots/cutoff_code.png)

![HD3 against amplitude at 330 kHz, the model as lines and the transistors as dots](plots/hd3_amplitude.png)

## Layout

Both biquads, the test buffer and the bias core are drawn, each by a short gdstk script, and each is clean in the kit's KLayout DRC and matches its schematic in netgen LVS. The low-Q section measures 242.9 x 457.8 um, the high-Q section 230.2 x 425.6 um, the test buffer 32.3 x 16.7 um (placed twice) and the bias core 327.2 x 149.4 um. Every cell uses one finger width, each input quad is common-centroid over four n-wells at one distance from its centre, each cell's loads are interdigitated with a dummy unit at each end and their degeneration beside them, each slave is mirrored about its reference pair, and each node pair has one array of equal cap_cmim units with its bridges and a dummy ring. Matched rows, arrays and trunks are marked so that the chip's fill keeps off them (NoMetFiller for the metals, Activ and GatPoly nofill over the device bands). In the sections' extractions the largest coupling between filter nodes of different pairs is 1.262 fF, the largest p/m difference of a node's capacitance 0.27 % and the largest p/m difference of a node's coupling to a supply 0.25 fF (`scripts/extraction_figures.py`). The register and the top level are not drawn yet.

In the bias core the 164 NMOS units of the lock's mirrors (2/16 um, every gate on iref) form one common-centroid array with a ring of dummy units, in which every branch's centroid lies on the array's centre and every binary bit of the DAC is point-symmetric about it. The replica pair and its dummies are drawn as a cell's input quad at four fingers, the two dV resistor halves and the two halves of the half-supply divider are interdigitated with a dummy bar at each end, and each error amplifier has identical input wells and an interdigitated mirror. vbp, vbp_rep, vngm, vngm_rep, vcm and vbt_test leave on the top edge, towards the sections, and code[4:0] and test_en on the left edge, towards the register.

![Layout of the low-Q biquad](plots/biquad_lq_layout.png) ![Layout of the high-Q biquad](plots/biquad_hq_layout.png) ![Layout of the test buffer](plots/test_buffer_layout.png)

![Layout of the bias core](plots/bias_core_layout.png)

## Not met and not built

Every row of the specification is met at tt, slow_cold and fast_hot, so none is listed with a best figure here. The following are not built:

- Both biquads, the test buffer and the bias core are drawn and extracted. The register is simulated on its gate netlist, the levels above the leaves on their schematics with estimated wire capacitance, and the macro has no layout, fill or LEF of its own.
- The p and m units of each capacitor array sit in alternate rows, not alternating within rows, so their centroids are 10 to 20 um apart (about 0.02 % of ratio at 10 ppm/um). Three attempts at a common-centroid plan are recorded in `doc/attempts/capacitor_centroids.md`.
- The register's density rules are left to the chip's fill.
- The noise figures are from .noise only, since ngspice's devices are silent in transient.
- The architecture's 10 us start-up budget is missed at slow_cold (15.0 us after a 10 us ramp, against the row's 20 us).
