* flat biquad with two or three input fingers a cell, ends swapped on some
.subckt biquad_hq inp inm outp outm vbp vngm vcm vdd vss
X0 n1m vbp vdd inp sg13_lv_pmos w=2.5u l=0.5u
X1 vdd vbp n1m inp sg13_lv_pmos w=2.5u l=0.5u
X2 n1p vbp vdd inm sg13_lv_pmos w=2.5u l=0.5u
X3 n1p vdd vdd inp sg13_lv_pmos w=2.5u l=0.5u
X4 n1m vbp vdd n1m sg13_lv_pmos w=1u l=0.5u
X5 vdd vbp n1m n1m sg13_lv_pmos w=1u l=0.5u
X6 n1m vbp vdd n1m sg13_lv_pmos w=1u l=0.5u
X7 n1m vbp vdd outm sg13_lv_pmos w=2u l=0.5u
X8 n1m vbp vdd outm sg13_lv_pmos w=2u l=0.5u
X9 outm vbp vdd n1p sg13_lv_pmos w=2u l=0.5u
X10 vdd vbp outm n1p sg13_lv_pmos w=2u l=0.5u
X11 outp vbp vdd n1m sg13_lv_nmos w=2u l=0.5u
C0 n1p vss 10f
C1 n1p n1m 2f
C2 n1p vbp 3f
C3 vdd vss 50f
X12 outp vss cap_cmim w=6u l=6u
.ends biquad_hq
