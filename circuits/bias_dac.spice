* BUKAF gmb lock, 5-bit trim DAC and bias
* Two replica inputs with their wells dV apart around vcm run at the current difference that
* the DAC sets, so the net gmb of every cell is (16/4) (34 + code) / (9 R) times x/sinh(x),
* whatever iref, the supply or the forward bias. Every mirror branch that enters that ratio
* has its drain at wa. vbp_rep is joined to vbp one level up, so that a testbench can open
* the lock there.

.subckt bias_dac iref code0 code1 code2 code3 code4 test_en vcm vbp vbp_rep vbt vbt_test vdd vdd_test vss

* REFERENCE DIODE
* 43 units of 2u/16u, 23 nA each; L 16u because the branch gain moves by 0.5 % for
* 10 mV of drain step even at this length
xmref iref iref vss vss sg13_lv_nmos w=86u l=16u ng=43

* DAC BRANCHES
* 34 fixed units and binary bits of 1 to 16 units. Each switch is 0.5u wide a unit, so every
* branch sees the same drop. An off bit steers its unit to vdd through the PMOS, because the
* low-threshold NMOS switch alone still passes 8 % of its unit at ff and 70 C.
xmb34 d34 iref vss vss sg13_lv_nmos w=68u l=16u ng=34
xms34 x vdd d34 vss sg13_lv_nmos w=17u l=0.5u ng=4
xmb0 d0 iref vss vss sg13_lv_nmos w=2u l=16u ng=1
xms0 x code0 d0 vss sg13_lv_nmos w=0.5u l=0.5u
xmp0 d0 code0 vdd vdd sg13_lv_pmos w=0.5u l=1u
xmb1 d1 iref vss vss sg13_lv_nmos w=4u l=16u ng=2
xms1 x code1 d1 vss sg13_lv_nmos w=1u l=0.5u
xmp1 d1 code1 vdd vdd sg13_lv_pmos w=0.5u l=1u
xmb2 d2 iref vss vss sg13_lv_nmos w=8u l=16u ng=4
xms2 x code2 d2 vss sg13_lv_nmos w=2u l=0.5u
xmp2 d2 code2 vdd vdd sg13_lv_pmos w=0.5u l=1u
xmb3 d3 iref vss vss sg13_lv_nmos w=16u l=16u ng=8
xms3 x code3 d3 vss sg13_lv_nmos w=4u l=0.5u
xmp3 d3 code3 vdd vdd sg13_lv_pmos w=0.5u l=1u
xmb4 d4 iref vss vss sg13_lv_nmos w=32u l=16u ng=16
xms4 x code4 d4 vss sg13_lv_nmos w=8u l=0.5u ng=2
xmp4 d4 code4 vdd vdd sg13_lv_pmos w=0.5u l=1u

* DV SINK
* 9 units, 0.21 uA, through a switch of the DAC's density; its drain is wa
xmbdv ddv iref vss vss sg13_lv_nmos w=18u l=16u ng=9
xmsdv wa vdd ddv vss sg13_lv_nmos w=4.5u l=0.5u

* DV SOURCE
* 9 more units into q, which a local loop holds at wa, and a PMOS pair that copies them into
* wb, so vcm takes only the mismatch of the two halves. The pair is long because its drains
* stay dV apart. The loop has a nulling resistor, because the pair's small gm puts the
* Miller zero inside the loop's band (27 degrees of margin without it).
xmbq dq iref vss vss sg13_lv_nmos w=18u l=16u ng=9
xmsq q vdd dq vss sg13_lv_nmos w=4.5u l=0.5u
xmpq q gp vdd vcm sg13_lv_pmos w=8u l=8u ng=2
xmps wb gp vdd vcm sg13_lv_pmos w=8u l=8u ng=2
xeaq q wa gp vbl vdd vss error_amp
xrzq gp gz vss rhigh w=0.5u l=200u
xccq gz q cap_cmim w=25u l=25u

* DV RESISTOR
* 2 x 324 kOhm, centred on vcm itself, so the wells sit around vcm whatever the offsets of
* the loops; 16/15 of the 75/20 design, since the replica is 4 of the cells' 16 fingers
xrdvb wb vcm vss rppd w=0.5u l=617.6u
xrdva vcm wa vss rppd w=0.5u l=617.6u

* REPLICA PAIR
* 4 fingers of the cells' 4.6875u (L 0.5u) at their density, 2.9 uA for the pair at tt and code 14
xmra x vbp_rep vdd wa sg13_lv_pmos w=18.75u l=0.5u ng=4
xmrb y vbp_rep vdd wb sg13_lv_pmos w=18.75u l=0.5u ng=4

* REPLICA DUMMIES
* cross-coupled as in gm_cell, so the lock holds the net gmb of input less dummy
xmda y vdd vdd wa sg13_lv_pmos w=18.75u l=0.5u ng=4
xmdb x vdd vdd wb sg13_lv_pmos w=18.75u l=0.5u ng=4

* B MIRROR
* copies the current of y into x; its loop holds y at wa, so both halves see one drain voltage
xmnb y gn vss vss sg13_lv_nmos w=10u l=16u ng=2
xmnx x gn vss vss sg13_lv_nmos w=10u l=16u ng=2
xeay y wa gn vbl vdd vss error_amp
xrzy gn gzy vss rhigh w=0.5u l=60u
xccy gzy y cap_cmim w=25u l=25u

* LOCK LOOP
* holds x at wa; 7.4 pF and 104 kOhm on vbp put a zero near 200 kHz, by the pole of x with the
* drawn node's 70 fF (52 kOhm left 51 degrees of margin at fast_hot)
xealock x wa vbp vbl vdd vss error_amp
xrc vbp vc vss rppd w=0.5u l=200u
xcc vc vdd cap_cmim w=70u l=70u

* LOCAL LOOP BIAS
* 6 units, 0.14 uA, into a diode equal to an error_amp input with its well at wa, where the
* inputs of the three local loops sit; on vbt they would carry 0.38 uA a side
xmlb vbl iref vss vss sg13_lv_nmos w=12u l=16u ng=6
xmld vbl vbl vdd wa sg13_lv_pmos w=10u l=4u ng=2

* ERROR AMPLIFIER BIAS
* 11 units, 0.25 uA, into a PMOS diode equal to each error_amp input, well at vcm as theirs
xmtb vbt iref vss vss sg13_lv_nmos w=22u l=16u ng=11
xmtd vbt vbt vdd vcm sg13_lv_pmos w=10u l=4u ng=2

* TEST BUFFER BIAS
* 21 units, 0.49 uA, only while test_en is high, into a diode on vdd_test
xmtt dtt iref vss vss sg13_lv_nmos w=42u l=16u ng=21
xmst vbt_test test_en dtt vss sg13_lv_nmos w=4u l=0.5u
xmtp vbt_test vbt_test vdd_test vdd_test sg13_lv_pmos w=0.5u l=0.5u

* N-WELL CAPACITANCE
* estimate, 1.9 fF per um of input width with the opposite dummy in the same well, and the
* wells of the diodes and the dV source pair
xcwa wa vss cparasitic c=45f
xcwb wb vss cparasitic c=38f
xcwt vcm vss cparasitic c=40f

* WIRE LOADS
* estimate
xwx x vss cparasitic c=10f
xwy y vss cparasitic c=10f
xwq q vss cparasitic c=10f
xwvbp vbp vss cparasitic c=100f
xwiref iref vss cparasitic c=20f

.ends bias_dac
