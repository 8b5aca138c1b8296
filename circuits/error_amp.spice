* BUKAF bulk-driven error amplifier, out rises with inp - inn
* The master common-mode loop and the three loops of bias_dac use it.
* The pair has no tail, so the output can swing to within 0.1 V of vdd; the mirror load
* still rejects the input common mode.

.subckt error_amp inp inn out vbt vdd vss

* BULK-DRIVEN PAIR
* equal to the bias_dac diode behind vbt, whose well is at vcm, so each side carries 0.25 uA;
* 10u/4u keeps them deeper in weak inversion for gain
xma da vbt vdd inp sg13_lv_pmos w=10u l=4u ng=2
xmb out vbt vdd inn sg13_lv_pmos w=10u l=4u ng=2

* MIRROR LOAD
* L 16u, since the load's output conductance sets the gain (17 at tt, against 9 with 2u/4u
* inputs and L 8u loads); two 1u fingers each, so that the halves interleave
xmna da da vss vss sg13_lv_nmos w=2u l=16u ng=2
xmnb out da vss vss sg13_lv_nmos w=2u l=16u ng=2

* N-WELL CAPACITANCE
* estimate, one well of 12u x 8u for each input
xcwa inp vss cparasitic c=25f
xcwb inn vss cparasitic c=25f

.ends error_amp
