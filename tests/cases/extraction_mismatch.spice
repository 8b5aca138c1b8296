* extraction case: inm 1.1 % above inp, outp 0.9 % above outm, couplings 1.9 fF at most
.subckt biquad inp inm outp outm vbp vdd vss
X1 n1p vss cap_cmim w=10u l=10u
X2 n1m vss cap_cmim l=10u w=10u
Cw0 n1p outm 1.9f
Cw1 inm n1p 1.2e-15
Cw2 inp outp c=0.8f
Cw3 n1p n1m 5fF
Cw4 inp vss 48.925f
Cw5 inm vss 49.075f
Cw6 n1m vss 3.1f
X5 outp vss cparasitic c=99.65f
Cw7 outm vss 97.65f
.ends biquad
