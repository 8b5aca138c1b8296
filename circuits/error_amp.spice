* BUKAF bulk-driven error amplifier, out rises with inp - inn
* Both loops of the macro use it: the master common-mode loop and the vbp loop of bias_dac.
* The pair has no tail, so the output can swing to within 0.1 V of vdd; the mirror load
* still rejects the input common mode.

.subckt error_amp inp inn out vbt vdd vss

* BULK-DRIVEN PAIR
* equal to the bias_dac diode behind vbt, whose well is at vcm, so each side carries 0.25 uA
xma da vbt vdd inp sg13_lv_pmos w=2u l=4u
xmb out vbt vdd inn sg13_lv_pmos w=2u l=4u

* MIRROR LOAD
* long devices for output resistance, which sets the loop gain
xmna da da vss vss sg13_lv_nmos w=1u l=8u
xmnb out da vss vss sg13_lv_nmos w=1u l=8u

* N-WELL CAPACITANCE
* estimate, one well of 5u x 7u for each input
xcwa inp vss cparasitic c=8f
xcwb inn vss cparasitic c=8f

.ends error_amp
