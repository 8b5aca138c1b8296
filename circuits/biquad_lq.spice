* BUKAF low-Q Gm-C biquad, Q 0.541, f0 1 MHz, gain 1
* Node 1 (C1) holds the input, damping and loop cells, node 2 (C2) the integrator cell.

.subckt biquad_lq inp inm outp outm vbp vngm vcm vdd vss

* TRANSCONDUCTORS
xgin inp inm n1p n1m ng1 vbp vdd vss gm_cell wf=5.36u  ; 7 % wider, for the gain lost in output conductance
xgdamp n1m n1p n1p n1m ng1 vbp vdd vss gm_cell wf=3.98u  ; 80 % of a cell, since the output conductance of the cells also damps
xgloop outm outp n1p n1m ng1 vbp vdd vss gm_cell
xgint n1p n1m outp outm ng2 vbp vdd vss gm_cell

* COMMON-MODE LOOPS
xcm1 n1p n1m ng1 vngm vcm vbp vdd vss cm_slave wcb=34u  ; six load gates, 1.7 pF, against 3.5 pF of bridges
xcm2 outp outm ng2 vngm vcm vbp vdd vss cm_slave wcb=28u  ; two load gates, 0.6 pF; the larger ratio is for the phase margin of this loop

* CAPACITORS
* each is the total less the cell, bridge and wire capacitance
xc1p n1p vss cap_cmim w=6u l=6u
xc1m n1m vss cap_cmim w=6u l=6u
xc2p outp vss cap_cmim w=71.8u l=71.8u
xc2m outm vss cap_cmim w=71.8u l=71.8u

* WIRE LOADS
xwn1p n1p vss cparasitic c=20f
xwn1m n1m vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwom outm vss cparasitic c=20f
xwg1 ng1 vss cparasitic c=5f
xwg2 ng2 vss cparasitic c=5f

.ends biquad_lq
