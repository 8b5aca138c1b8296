* BUKAF master common-mode loop
* A common-mode half circuit of gm_cell at 1/8 scale, with the slaves' own Rcm device and
* icmfb unit, is held at vcm by error_amp through vrcm. Every cm_slave takes vrcm and vcf.
* The replica's Rcm gate is a port of its own (vrcm_rep), joined to vrcm one level up, so that
* a testbench can open the loop there.

.subckt cmfb_master vcm vrcm vrcm_rep vbp vcf vbt vdd vss

* REPLICA HALF CELL
* one input finger of 5u with its dummy, as in gm_cell at 8 fingers
xmi om vbp vdd vcm sg13_lv_pmos w=5u l=1u ng=1
xmd om vdd vdd vcm sg13_lv_pmos w=5u l=1u ng=1
xml om ngm sm vss sg13_lv_nmos w=0.5u l=2u
xrs sm vss vss rppd w=0.5u l=248u

* RCM REPLICA
* equal to one device of cm_slave, fed by one icmfb unit (half of a slave's source)
xrc ngm vrcm_rep om vss sg13_lv_nmos w=2u l=2u
xmcf ngm vcf vdd vdd sg13_lv_pmos w=1u l=4u
xcb ngm om cap_cmim w=5u l=5u

* ERROR AMPLIFIER
* a rising replica output lowers vrcm, which raises the Rcm drop
xea vcm om vrcm vbt vdd vss error_amp

* COMPENSATION
* dominant pole on vrcm, about 1.5 pF
xcc vrcm vss cap_cmim w=32u l=32u

* N-WELL CAPACITANCE
* estimate for the replica's shared well, on vcm
xcwi vcm vss cparasitic c=10f

* WIRE LOADS
* estimate
xwom om vss cparasitic c=5f
xwng ngm vss cparasitic c=3f
xwrc vrcm vss cparasitic c=30f

.ends cmfb_master
