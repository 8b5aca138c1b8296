* BUKAF analog core: both biquads, common-mode and bias blocks, test buffers

.subckt bukaf_core inp inm outp outm iref code0 code1 code2 code3 code4 test_en
+ tbi_p tbi_m tbo_p tbo_m vdd vdd_test vss

* FILTER
xlq inp inm midp midm vbp vngm vcm vdd vss biquad_lq
xhq midp midm outp outm vbp vngm vcm vdd vss biquad_hq

* BIAS AND COMMON MODE
* vbp and vngm are each joined to their replica's gate here, so that a testbench can open
* the gmb lock and the master loop at this level
xbias iref code0 code1 code2 code3 code4 test_en vcm vbp vbp vngm vngm vbt_test vdd vdd_test vss
+ bias_core

* TEST BUFFERS
xtbi inp inm tbi_p tbi_m vbt_test vdd_test vss test_buffer
xtbo outp outm tbo_p tbo_m vbt_test vdd_test vss test_buffer

* WIRE LOADS
* estimate for the runs between the biquads and to the buffers
xwmp midp vss cparasitic c=30f
xwmm midm vss cparasitic c=30f
* estimate for the spine from the bias core into both sections
xwvbp vbp vss cparasitic c=60f
xwvngm vngm vss cparasitic c=60f
xwvcm vcm vss cparasitic c=60f

.ends bukaf_core
