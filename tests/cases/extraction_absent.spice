* extraction case: no capacitor touches outm
.subckt biquad inp inm outp outm vbp vdd vss
X1 n1p vss cap_cmim w=10u l=10u
X2 n1m vss cap_cmim l=10u w=10u
Cw1 inm n1p 1.2e-15
Cw2 inp outp c=0.8f
Cw4 inp vss 49.2f
Cw5 inm vss 48.8f
X5 outp vss cparasitic c=99.65f
.ends biquad
