* Stand-in for a test buffer whose followers never turn on: the outputs stay at ground
.subckt test_buffer inp inm outp outm vbt_test vdd_test vss
cp inp vss 2.2f
cm inm vss 2.2f
rop outp vss 1k
rom outm vss 1k
.ends test_buffer
