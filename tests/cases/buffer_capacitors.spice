* Stand-in for the test buffer's netlist with known input capacitances: 2.2 fF on each input,
* and 3.3 fF more on inm through a Miller node whose gain follows vdd_test (1 at 1.2 V, 0 at
* 0 V), so that inm reads 2.2 fF in test mode and 5.5 fF in mission mode
.subckt test_buffer inp inm outp outm vbt_test vdd_test vss
cp inp vss 2.2f
cm inm vss 2.2f
cx inm x 3.3f
bx x vss v = v(inm)*v(vdd_test)/1.2
eop outp vss inp vss 1
eom outm vss inm vss 1
.ends test_buffer
