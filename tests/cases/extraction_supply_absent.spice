* extraction case: as supply_met, with no capacitor on vdd
.subckt biquad inp inm outp outm vbp vdd vss
X1 n1p vss cap_cmim w=10u l=10u
X2 n1m vss cap_cmim l=10u w=10u
X3 vdd vbp n1p inp sg13_lv_pmos w=5u l=0.5u
X4 vdd vbp n1m inm sg13_lv_pmos w=5u l=0.5u
Cw0 n1p outm 1.9f
Cw1 inm n1p 1.2e-15
Cw2 inp outp c=0.8f
Cw3 n1p n1m 5fF
Cw4 inp vss 49.2f
Cw5 inm vss 48.8f
Cw6 n1m vbp 3.1f
Cw9 inp vbp 0.5f
X5 outp vss cparasitic c=98.45f
Cw8 outp vbp 1.2f
Cw7 outm vss 97.65f
.ends biquad
