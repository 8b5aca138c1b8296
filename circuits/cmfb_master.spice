* BUKAF master common-mode loop
* The replica's load gate is a port of its own (vngm_rep), joined to vngm one level up, so that a
* testbench can open the loop there.

.subckt cmfb_master vcm vngm vngm_rep vbp vbt vdd vss

* REPLICA HALF CELL
* gm_cell at 1/8 scale (2 of its 16 fingers of 4.6875u), 0.65 uA
xmi om vbp vdd vcm sg13_lv_pmos w=9.375u l=0.5u ng=2
xmd om vdd vdd vcm sg13_lv_pmos w=9.375u l=0.5u ng=2
xml om vngm_rep sm vss sg13_lv_nmos w=6.1u l=2u ng=2
xrs sm vss vss rppd w=0.5u l=187u

* ERROR AMPLIFIER
* a rising replica output raises vngm, so the loads sink more
xea om vcm vngm vbt vdd vss error_amp

* COMPENSATION
* Miller capacitor across the replica load, so the crossing stays near gm/Cm of the error amplifier
* whatever the replica's gain; the series resistor is about 1/gm of the replica load, which takes
* the right-half-plane zero out
xcm vngm_rep mz cap_cmim w=32u l=32u
xrz mz om vss rppd w=0.5u l=385u

* N-WELL CAPACITANCE
xcwi vcm vss cparasitic c=18f

* WIRE LOADS
xwom om vss cparasitic c=5f
xwng vngm vss cparasitic c=20f

.ends cmfb_master
