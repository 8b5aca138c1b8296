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

The operating load must be connected while the macro is trimmed, because the output load sits on the last integrating node. 20 fF more a side after trim moves the cutoff by 0.20 to 0.22 % (row cutoff_load_step), and the whole 200 fF by about 6 %.

## Electrical characteristics

Every analog figure is taken after the production trim at 0.6 V and 27 C, in mission mode at the corner. The corners are tt (0.6 V, 27 C), slow_cold (ss transistors, wcs passives, 0.55 V, 0 C) and fast_hot (ff transistors, bcs passives, 0.65 V, 70 C). The source column says which netlist made each figure:

- extracted: the high-Q biquad from its extracted layout with the drawn wells' capacitance added, every other block on its schematic with estimated well and wire capacitance;
- model: the Verilog-A model, with its parameters from block benches at the same corner.

Figures come from `signoff sim signoff/bukaf.toml BENCH --corner tt,slow_cold,fast_hot --samples 0` runs of this revision (BENCH as named in the bench column), the mismatch row from `--corner slow_cold --samples 30` and the section row from `signoff sim signoff/biquad_hq.toml block`.

| Parameter | Conditions | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Trimmed code | trim at 0.6 V, 27 C | | 14 | 24 | 5 | extracted | response |
| Cutoff error (cutoff_supply) | 0.55, 0.6 and 0.65 V at 27 C, code held | 4 % | 1.96 % | 1.80 % | 1.81 % | extracted | response |
| Cutoff error (cutoff_temperature) | 0 and 70 C at 0.55 and 0.65 V, code held | 8 % | 3.02 % | 2.80 % | 2.92 % | extracted | response |
| Cutoff shift, 20 fF more a side after trim | | 0.5 % | 0.20 % | 0.22 % | 0.22 % | extracted | response |
| Output common mode, worst node pair from vdd/2 | after trim | 40 mV | 1.1 mV | 2.6 mV | 3.9 mV | extracted | response |
| Trim yield (trim_yield) | 30 fixed-seed mismatch samples | 28 of 30 | | 30 of 30 | | extracted | response |
| Attenuation at 4 MHz (atten_4mhz, stretch) | | 44 dB | 47.9 dB | 48.0 dB | 47.6 dB | extracted | response |
| HD3 (hd3) | 100 mVpp differential at 330 kHz from 10 kOhm | -38 dB | -51.1 dB | -51.4 dB | -49.9 dB | extracted | distortion |
| HD3 | 100 mVpp at 330 kHz | | -55.1 dB | -56.5 dB | -53.6 dB | model | model records |
| Amplitude for HD3 of -40 dB | 330 kHz | | 237 mVpp | 256 mVpp | 217 mVpp | model | model records |
| Output noise (noise) | 10 kHz to 1.1 MHz, from .noise | 350 uV rms | 288.0 uV | 277.1 uV | 300.8 uV | extracted | noise |
| Common-mode phase margin (cm_loop_pm) | worst of the lock, the master and four slaves, codes 0 and 31 | 45 deg | 62.4 deg | 65.3 deg | 56.9 deg | extracted | cmloop |
| Common-mode settling (cm_settle) | supply ramp, outputs from either rail | 20 us | 5.8 us | 14.1 us | 4.1 us | extracted | startup |
| Supply power (power) | 0.6 V, trimmed code, buffers off | 60 uW | 54.7 uW | | | extracted | power |
| Function, whole macro (function_typical, function_corners) | trim_reg at transistor level, tones at 200 kHz and 2 MHz | 2 dB | 0.12 dB | 0.08 dB | 0.49 dB | extracted | system |
| Function, high-Q section alone (biquad_hq_function) | | 2 dB | 0.06 dB | 0.04 dB | 0.19 dB | extracted | block (biquad_hq) |
| Model agreement (model_agreement) | trimmed cutoff, same corner and code | 3 % | 0.34 % | 0.37 % | 0.09 % | model against extracted | model |
| Cutoff range, codes 0 to 31 | mission mode at the corner | | 707 to 1359 kHz | 580 to 1113 kHz | 881 to 1698 kHz | model | model records |
| Cutoff drift, 0 to 70 C at the corner's supply | trimmed code held | | 0.94 % | 0.96 % | 1.06 % | model | model records |

The function rows give the larger error of the 200 kHz and 2 MHz gains against the ideal Butterworth response. The model's cutoff is within 0.43 % of the transistors' at every code and within 0.49 % at every temperature of its records. The model is differential only, and its HD3 is 4 to 5 dB lower than the transistors', so its HD3 curve is an optimistic bound. Interpolated between the transistor points at 100 and 237 mVpp, the transistors reach -40 dB HD3 near 190 mVpp at tt.

The trim register is judged by its own benches, at one corner because they run in Icarus and in the kit's Liberty.

| Row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench | 0 failures | 0 failures in 8397 checks on the RTL and 8397 on the gate netlist | logic |
| logic_reset | 0 unknown outputs | 0 of 9 outputs unknown after reset, on both netlists | logic |
| flow_violations | 0 | 0 (router DRC, antenna and the kit's KLayout deck) | flow |
| flow_setup_slack | 0 ns | 399.945 ns (slow Liberty, 1.08 V, 125 C, 5 % derate) | flow |
| flow_hold_slack | 0 ns | 0.129 ns (fast Liberty, 1.32 V, -40 C, 5 % derate) | flow |

The kit's Liberty covers 1.08 to 1.32 V only, so the register's operation on the 0.55 to 0.65 V rail is shown by the system bench, which shifts in and reads back the trim word with trim_reg at transistor level at every corner.

## Trim procedure

The cutoff is trimmed once at test, at 0.6 V and 27 C, with the operating load connected.

1. Raise vdd_test to 1.2 V and shift in a word with test_en set.
2. Drive the differential input and read both buffer pairs. The ratio of the filter path (tbo) to the direct path (tbi) cancels the buffers' and probes' own response.
3. For a code, load it and measure the ratio at 1 MHz and at 10 kHz. The loss at 1 MHz below the 10 kHz value is the figure that the search drives to 3.01 dB.
4. The search measures codes 31 and 0, bisects for the pair of neighbouring codes that bracket 3.01 dB, measures two more codes on each side so that a non-monotonic step cannot trap it, and keeps the code closest to the target. It logs every code that it measured, in order.
5. Load the chosen code with test_en cleared and take vdd_test to 0 V. The platform loads the same word after every reset.

The search reports the macro as out of range, and the part is rejected, when the code is pinned at 0 or 31, when no two measured neighbours bracket the target, when a DAC step next to the best code moves the cutoff by more than 10 %, or when the best code misses the target by more than half its step. On the transistors the chosen code is 14 at tt, 24 at slow_cold and 5 at fast_hot, and the 30 mismatch samples at slow_cold take codes 21 to 28.

The procedure is the Python package `bukaf.trim`. A tester's recorded sweep (columns code, frequency_hz, and the real and imaginary part of the ratio at each frequency) replays through its command line:

```
python3 -m bukaf.trim SWEEP.csv [--log trim.log]
```

It prints one line for each step and then `trim code N` with the error in dB and exits 0, or prints `out of range: best code N` with the reason and exits 1. A missing or garbled sweep is an input error (exit 2). The benches run the same search through ngspice, so every sign-off figure is taken at the code that production would choose.

## Model

`model/bukaf.va` is a Verilog-A model of both biquads that OpenVAF compiles at build time. Each biquad is written as its integrator equations, in which each cell's gm follows the lock law, (W/W_replica)(34 + code)/(9 R) at the corner's R, times the cell's own measured lock factor, with its output conductance and one parasitic pole. W_replica is the 20 um replica device of the lock and 9 is the dV current in DAC units. The model bench takes these parameters in one process from block benches of the lock, each cell size with its slave, the test buffer and the node capacitances at the corner, then compares the model's trimmed cutoff with the transistors'.

The model's records are make targets outside CI (`make model-records MODEL_RECORD_CORNERS=tt,slow_cold,fast_hot`, about 17 minutes). Each writes a note under `doc/records/` with its command, its corner and the source of its parameters, and compares the model with the transistors at the same code.

## Curves

The response and noise curves come from the datasheet runs of the response and noise benches (`make datasheet-runs`, with the high-Q biquad extracted), and the cutoff and HD3 curves from the model's records at each corner (`make model-records`). `make datasheet-plots` draws all four.

![Magnitude response at the three corners with their trimmed codes (extracted)](plots/response_corners.png)

![Output noise density at the trimmed code (extracted)](plots/noise_density.png)

![Cutoff against code, the model as lines and the transistors as dots](plots/cutoff_code.png)

![HD3 against amplitude at 330 kHz, the model as lines and the transistors as dots](plots/hd3_amplitude.png)

## Layout

The high-Q biquad is drawn (192 x 269 um). Its input pairs are common-centroid in four n-wells, the slaves' sense pairs are matched to their reference pairs in the same way, and C1 and C2 are arrays of 63 and 32 equal cap_cmim units. It is clean in the kit's KLayout DRC and matches its schematic in netgen LVS. The low-Q biquad and the bias blocks are not drawn yet.

![Layout of the high-Q biquad](plots/biquad_hq_layout.png)

## Not met and not built

Every row of the specification is met at tt, slow_cold and fast_hot, so none is listed with a best figure here. The following are not built:

- Only the high-Q biquad is drawn and extracted. The low-Q biquad, the bias blocks, the buffers and the register are simulated on their schematics with estimated well and wire capacitance, and the macro has no layout of its own.
- The register's density rules are left to the chip's fill.
- The noise figures are from .noise only, since ngspice's devices are silent in transient.
