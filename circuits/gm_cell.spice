* BUKAF bulk-driven pseudo-differential transconductor
* The load gate node ng is shared by every cell that drives the same output pair, so one
* cm_slave sets the common mode of that pair. A cell of other strength takes another finger
* count or finger width; every device scales with the total width.

.subckt gm_cell inp inm outp outm ng vbp vdd vss fingers=8 wf=5u

* INPUT PAIR
* 5.5 uA a side at 8 fingers: gmb 27 uS (gmb/ID 5.0 at 0.3 V forward bias)
* L 1u keeps the well-side capacitance near 0.25 pF; fingers of 5u, since one wide finger
* leaves the model's valid range
xmip outm vbp vdd inp sg13_lv_pmos w={wf*fingers} l=1u ng={fingers}
xmim outp vbp vdd inm sg13_lv_pmos w={wf*fingers} l=1u ng={fingers}

* DUMMIES
* equal to the inputs so their drain-well capacitance cancels that of the opposite input
xmdp outp vdd vdd inp sg13_lv_pmos w={wf*fingers} l=1u ng={fingers}
xmdm outm vdd vdd inm sg13_lv_pmos w={wf*fingers} l=1u ng={fingers}

* LOADS
* 0.5u a finger of the input (4u/2u at 8) puts the current at the strong end of weak
* inversion, VGS 0.29 V at ff 70 C, so ng stays above the output common mode at every corner
xmlp outp ng slp vss sg13_lv_nmos w={0.1*wf*fingers} l=2u
xmlm outm ng slm vss sg13_lv_nmos w={0.1*wf*fingers} l=2u

* DEGENERATION
* about 16 kOhm at 8 fingers, 90 mV at 5.5 uA, so gm Rs is near 3 and the load noise falls
xrsp slp vss vss rppd w=0.5u l={31u*40u/(wf*fingers)}
xrsm slm vss vss rppd w=0.5u l={31u*40u/(wf*fingers)}

* N-WELL CAPACITANCE
* estimate for the shared well of one input and the opposite dummy (6u x 28u at 8 fingers),
* 0.07 fF/um2 and 0.47 fF/um
xcwp inp vss cparasitic c={50f*wf*fingers/40u}
xcwm inm vss cparasitic c={50f*wf*fingers/40u}

.ends gm_cell
