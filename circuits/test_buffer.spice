* BUKAF differential PMOS source-follower test buffer on vdd_test

.subckt test_buffer inp inm outp outm vbt_test vdd_test vss

* FOLLOWERS
* W/L 2u/0.13u keeps the gate capacitance on the filter node near 5 fF; own well at the source
xmfp outp inp vss outp sg13_lv_pmos w=2u l=0.13u
xmfm outm inm vss outm sg13_lv_pmos w=2u l=0.13u

* CURRENT SOURCES
* 20 uA each from the bias_dac test branch (ratio 40), off when vbt_test rises to vdd_test
xmcp outp vbt_test vdd_test vdd_test sg13_lv_pmos w=20u l=0.5u ng=4
xmcm outm vbt_test vdd_test vdd_test sg13_lv_pmos w=20u l=0.5u ng=4

.ends test_buffer
