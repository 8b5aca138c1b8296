* BUKAF reference mirror, 5-bit trim DAC and vbp loop
* The DAC sinks I = iref x (34 + code) / 48 from a replica input device whose drain the vbp
* loop holds at vcm, so the replica sees the inputs' own bias and every branch keeps about
* vdd/2 across it. The replica gate (vbp_rep) is joined to vbp one level up, so that a
* testbench can open the loop there.

.subckt bias_dac iref code0 code1 code2 code3 code4 test_en vcm vbp vbp_rep vcf vbt vbt_test vdd vdd_test vss

* REFERENCE DIODE
* 48 units of 2u/4u (iref/48 each, deep weak inversion), so VGS stays near 0.27 V at ss 0 C
* and the unit area holds the bias-path mismatch near 1 %
xmref iref iref vss vss sg13_lv_nmos w=96u l=4u ng=48

* DAC BRANCHES
* 34 fixed units and binary bits of 1 to 16 units, each through an equal switch so that
* every branch sees the same drop
xmb34 d34 iref vss vss sg13_lv_nmos w=68u l=4u ng=34
xms34 x vdd d34 vss sg13_lv_nmos w=4u l=0.5u
xmb0 d0 iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xms0 x code0 d0 vss sg13_lv_nmos w=4u l=0.5u
xmb1 d1 iref vss vss sg13_lv_nmos w=4u l=4u ng=2
xms1 x code1 d1 vss sg13_lv_nmos w=4u l=0.5u
xmb2 d2 iref vss vss sg13_lv_nmos w=8u l=4u ng=4
xms2 x code2 d2 vss sg13_lv_nmos w=4u l=0.5u
xmb3 d3 iref vss vss sg13_lv_nmos w=16u l=4u ng=8
xms3 x code3 d3 vss sg13_lv_nmos w=4u l=0.5u
xmb4 d4 iref vss vss sg13_lv_nmos w=32u l=4u ng=16
xms4 x code4 d4 vss sg13_lv_nmos w=4u l=0.5u

* VBP REPLICA
* input-device density at the DAC current (1.12 uA at code 14, the mirror gains 12 % from the
* drain step between diode and branches) against 5.5 uA in 40u, with the well at vcm
xmrep x vbp_rep vdd vcm sg13_lv_pmos w=8.2u l=1u ng=2

* VBP LOOP
* holds x at vcm; the gates of all input devices on vbp are its dominant pole
xea x vcm vbp vbt vdd vss error_amp

* TAIL BIAS
* 12 units, 0.25 uA, into a PMOS diode equal to each error_amp input, well at vcm as theirs
xmtb vbt iref vss vss sg13_lv_nmos w=24u l=4u ng=12
xmtd vbt vbt vdd vcm sg13_lv_pmos w=2u l=4u

* ICMFB BIAS
* one unit, about 21 nA, into a diode 4 times the icmfb unit, so each Rcm carries near 5 nA;
* the load-gate nodes slew on this current after a start at a rail
xmcb vcf iref vss vss sg13_lv_nmos w=2u l=4u ng=1
xmcd vcf vcf vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* TEST BUFFER BIAS
* 24 units, 0.5 uA, only while test_en is high, into a diode on vdd_test
xmtt dtt iref vss vss sg13_lv_nmos w=48u l=4u ng=24
xmst vbt_test test_en dtt vss sg13_lv_nmos w=4u l=0.5u
xmtp vbt_test vbt_test vdd_test vdd_test sg13_lv_pmos w=0.5u l=0.5u

* N-WELL CAPACITANCE
* estimate for the wells of the replica and the tail diode, on vcm
xcwr vcm vss cparasitic c=15f

* WIRE LOADS
* estimate
xwx x vss cparasitic c=10f
xwvbp vbp vss cparasitic c=100f
xwiref iref vss cparasitic c=20f

.ends bias_dac
