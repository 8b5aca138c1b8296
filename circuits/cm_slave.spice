* BUKAF local common-mode loop of one output pair

.subckt cm_slave outp outm ng vrcm vcf vdd vss wcb=19u

* RCM PAIR
* sub-threshold pseudo-resistors at about 1 nA each, near 26 MOhm, so the differential load
* is 0.15 % of the cell's gm; vrcm comes from the master, whose replica carries the same device
* at the same current, so the output common mode follows the master's
xrcp ng vrcm outp vss sg13_lv_nmos w=2u l=2u
xrcm ng vrcm outm vss sg13_lv_nmos w=2u l=2u

* BRIDGE CAPACITORS
* at least twice the load gate capacitance on ng, for the phase margin of the local loop
xcbp ng outp cap_cmim w={wcb} l={wcb}
xcbm ng outm cap_cmim w={wcb} l={wcb}

* ICMFB SOURCE
* two master units, one for each Rcm
xmcf ng vcf vdd vdd sg13_lv_pmos w=2u l=4u

.ends cm_slave
