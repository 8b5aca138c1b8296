* BUKAF bulk-driven pseudo-differential transconductor
* The cell has no common-mode control of its own. Every cell on a node pair shares ng, which the
* pair's cm_slave drives. Every device scales with the finger count at one finger width, so that
* the cells of a section are ratioed by count alone.

.subckt gm_cell inp inm outp outm ng vbp vdd vss fingers=16 wf=4.6875u

* INPUT PAIR
xmip outm vbp vdd inp sg13_lv_pmos w={wf*fingers} l=0.5u ng={fingers}  ; 0.07 uA/um: 5.2 uA and gmb 33 uS at 16 x 4.6875u
xmim outp vbp vdd inm sg13_lv_pmos w={wf*fingers} l=0.5u ng={fingers}

* DUMMIES
* equal to the inputs, so their drain-well charge cancels that of the opposite input
xmdp outp vdd vdd inp sg13_lv_pmos w={wf*fingers} l=0.5u ng={fingers}
xmdm outm vdd vdd inm sg13_lv_pmos w={wf*fingers} l=0.5u ng={fingers}

* LOADS
xmlp outp ng slp vss sg13_lv_nmos w={0.65*wf*fingers} l=2u ng={fingers}  ; inversion coefficient 0.27 at tt, ng 0.39 V at slow_cold and 1.35 x current
xmlm outm ng slm vss sg13_lv_nmos w={0.65*wf*fingers} l=2u ng={fingers}

* DEGENERATION
xrsp slp vss vss rppd w=0.5u l={23.4u*75u/(wf*fingers)}  ; 12 kOhm at 75 um, 62 mV at tt
xrsm slm vss vss rppd w=0.5u l={23.4u*75u/(wf*fingers)}

* N-WELL CAPACITANCE
* not in the model; one input and the opposite dummy share a well, about 1.9 fF per um of input
xcwp inp vss cparasitic c={1.9e-9*wf*fingers}
xcwm inm vss cparasitic c={1.9e-9*wf*fingers}

.ends gm_cell
