* BUKAF local common-mode loop of one node pair

.subckt cm_slave outp outm ng vngm vcm vbp vdd vss

* SENSE PAIR
xmsp sense vbp vdd outp sg13_lv_pmos w=4u l=1u ng=2  ; 0.19 uA at the cells' vbp and tt, sized for settling from a rail
xmsm sense vbp vdd outm sg13_lv_pmos w=4u l=1u ng=2

* REFERENCE PAIR
xmrp ng vbp vdd vcm sg13_lv_pmos w=4u l=1u ng=2  ; drawn as the sense devices, so the pair ratio is 1
xmrm ng vbp vdd vcm sg13_lv_pmos w=4u l=1u ng=2

* MIRROR
* a rising output common mode lowers the sense current, so the reference pair wins and ng rises
xmnd sense sense vss vss sg13_lv_nmos w=2.6u l=8u  ; long for output resistance, VGS near ng
xmno ng sense vss vss sg13_lv_nmos w=2.6u l=8u

* PSEUDO-RESISTOR
* anti-parallel diodes, each in its own well; near zero bias about 2 GOhm at tt and 50 MOhm at
* fast_hot, so the sense pair sets ng at DC and vngm only centres it
xmpa vngm vngm ng ng sg13_lv_pmos w=2u l=0.5u
xmpb ng ng vngm vngm sg13_lv_pmos w=2u l=0.5u

* N-WELL CAPACITANCE
xcwp outp vss cparasitic c=8f
xcwm outm vss cparasitic c=8f
xcwr vcm vss cparasitic c=15f

.ends cm_slave
