* BUKAF bias core: gmb lock with its DAC, common-mode master and half-supply divider
* The lock's output vbp and the replica gate vbp_rep are separate ports, as are the master's
* output vngm and its replica's load gate vngm_rep. bukaf_core joins each pair, so that a
* testbench can open the lock and the master there.

.subckt bias_core iref code0 code1 code2 code3 code4 test_en vcm vbp vbp_rep vngm vngm_rep
+ vbt_test vdd vdd_test vss

* DIVIDER
xref vcm vdd vss vcm_ref

* GMB LOCK AND DAC
xdac iref code0 code1 code2 code3 code4 test_en vcm vbp vbp_rep vbt vbt_test vdd vdd_test vss bias_dac

* MASTER
* its replica gate is on the lock's load side, as the cells' gates are
xcmfb vcm vngm vngm_rep vbp_rep vbt vdd vss cmfb_master

.ends bias_core
