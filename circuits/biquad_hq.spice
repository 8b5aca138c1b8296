* BUKAF high-Q Gm-C biquad, Q 1.307, f0 1 MHz, gain 1
* Node 1 (C1) holds the input, damping and loop cells, node 2 (C2) the integrator cell.

.subckt biquad_hq inp inm outp outm vbp vrcm vcf vdd vss

* TRANSCONDUCTORS
* the input cell is 13 % wider, which makes up the gain lost in the cells' output conductance
* and the Rcm devices
xgin inp inm n1p n1m ng1 vbp vdd vss gm_cell wf=5.65u
xgdamp n1m n1p n1p n1m ng1 vbp vdd vss gm_cell
xgloop outm outp n1p n1m ng1 vbp vdd vss gm_cell
xgint n1p n1m outp outm ng2 vbp vdd vss gm_cell

* COMMON-MODE LOOPS
* node 1 carries six load gates, node 2 two
xcm1 n1p n1m ng1 vrcm vcf vdd vss cm_slave wcb=15u
xcm2 outp outm ng2 vrcm vcf vdd vss cm_slave wcb=9u

* CAPACITORS
* C1/C2 = Q squared; each value is the target less the cell, bridge and wire capacitance
xc1p n1p vss cap_cmim w=71u l=71u
xc1m n1m vss cap_cmim w=71u l=71u
xc2p outp vss cap_cmim w=35u l=35u
xc2m outm vss cap_cmim w=35u l=35u

* WIRE LOADS
* estimate, 20 fF on each signal node and 5 fF on each gate node
xwn1p n1p vss cparasitic c=20f
xwn1m n1m vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwom outm vss cparasitic c=20f
xwg1 ng1 vss cparasitic c=5f
xwg2 ng2 vss cparasitic c=5f

.ends biquad_hq
