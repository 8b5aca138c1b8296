* BUKAF high-Q Gm-C biquad, Q 1.307, f0 1 MHz, gain 1
* Node 1 (C1) holds the input, damping and loop cells, node 2 (C2) the integrator cell.

.subckt biquad_hq inp inm outp outm vbp vngm vcm vdd vss

* TRANSCONDUCTORS
xgin inp inm n1p n1m ng1 vbp vdd vss gm_cell fingers=16
xgdamp n1m n1p n1p n1m ng1 vbp vdd vss gm_cell fingers=12
xgloop outm outp n1p n1m ng1 vbp vdd vss gm_cell fingers=16
xgint n1p n1m outp outm ng2 vbp vdd vss gm_cell fingers=16

* COMMON-MODE LOOPS
xcm1 n1p n1m ng1 vngm vcm vbp vdd vss cm_slave
xcm2 outp outm ng2 vngm vcm vbp vdd vss cm_slave

* CAPACITORS
* one array of 64.3 fF cap_cmim units a node pair, C1 and C2 on vss and the bridges on the
* load gate, so that every ratio is a ratio of counts
* UNITS, typed out by scripts/cap_units.py
xc1p1 n1p vss cap_cmim w=6.495u l=6.495u
xc1p2 n1p vss cap_cmim w=6.495u l=6.495u
xc1p3 n1p vss cap_cmim w=6.495u l=6.495u
xc1p4 n1p vss cap_cmim w=6.495u l=6.495u
xc1p5 n1p vss cap_cmim w=6.495u l=6.495u
xc1p6 n1p vss cap_cmim w=6.495u l=6.495u
xc1p7 n1p vss cap_cmim w=6.495u l=6.495u
xc1p8 n1p vss cap_cmim w=6.495u l=6.495u
xc1p9 n1p vss cap_cmim w=6.495u l=6.495u
xc1p10 n1p vss cap_cmim w=6.495u l=6.495u
xc1p11 n1p vss cap_cmim w=6.495u l=6.495u
xc1p12 n1p vss cap_cmim w=6.495u l=6.495u
xc1p13 n1p vss cap_cmim w=6.495u l=6.495u
xc1p14 n1p vss cap_cmim w=6.495u l=6.495u
xc1p15 n1p vss cap_cmim w=6.495u l=6.495u
xc1p16 n1p vss cap_cmim w=6.495u l=6.495u
xc1p17 n1p vss cap_cmim w=6.495u l=6.495u
xc1p18 n1p vss cap_cmim w=6.495u l=6.495u
xc1p19 n1p vss cap_cmim w=6.495u l=6.495u
xc1p20 n1p vss cap_cmim w=6.495u l=6.495u
xc1p21 n1p vss cap_cmim w=6.495u l=6.495u
xc1p22 n1p vss cap_cmim w=6.495u l=6.495u
xc1p23 n1p vss cap_cmim w=6.495u l=6.495u
xc1p24 n1p vss cap_cmim w=6.495u l=6.495u
xc1p25 n1p vss cap_cmim w=6.495u l=6.495u
xc1p26 n1p vss cap_cmim w=6.495u l=6.495u
xc1p27 n1p vss cap_cmim w=6.495u l=6.495u
xc1p28 n1p vss cap_cmim w=6.495u l=6.495u
xc1p29 n1p vss cap_cmim w=6.495u l=6.495u
xc1p30 n1p vss cap_cmim w=6.495u l=6.495u
xc1p31 n1p vss cap_cmim w=6.495u l=6.495u
xc1p32 n1p vss cap_cmim w=6.495u l=6.495u
xc1p33 n1p vss cap_cmim w=6.495u l=6.495u
xc1p34 n1p vss cap_cmim w=6.495u l=6.495u
xc1p35 n1p vss cap_cmim w=6.495u l=6.495u
xc1p36 n1p vss cap_cmim w=6.495u l=6.495u
xc1p37 n1p vss cap_cmim w=6.495u l=6.495u
xc1p38 n1p vss cap_cmim w=6.495u l=6.495u
xc1p39 n1p vss cap_cmim w=6.495u l=6.495u
xc1p40 n1p vss cap_cmim w=6.495u l=6.495u
xc1p41 n1p vss cap_cmim w=6.495u l=6.495u
xc1p42 n1p vss cap_cmim w=6.495u l=6.495u
xc1p43 n1p vss cap_cmim w=6.495u l=6.495u
xc1p44 n1p vss cap_cmim w=6.495u l=6.495u
xc1p45 n1p vss cap_cmim w=6.495u l=6.495u
xc1p46 n1p vss cap_cmim w=6.495u l=6.495u
xc1p47 n1p vss cap_cmim w=6.495u l=6.495u
xc1p48 n1p vss cap_cmim w=6.495u l=6.495u
xc1p49 n1p vss cap_cmim w=6.495u l=6.495u
xc1p50 n1p vss cap_cmim w=6.495u l=6.495u
xc1p51 n1p vss cap_cmim w=6.495u l=6.495u
xc1p52 n1p vss cap_cmim w=6.495u l=6.495u
xc1p53 n1p vss cap_cmim w=6.495u l=6.495u
xc1p54 n1p vss cap_cmim w=6.495u l=6.495u
xc1p55 n1p vss cap_cmim w=6.495u l=6.495u
xc1p56 n1p vss cap_cmim w=6.495u l=6.495u
xc1p57 n1p vss cap_cmim w=6.495u l=6.495u
xc1p58 n1p vss cap_cmim w=6.495u l=6.495u
xc1p59 n1p vss cap_cmim w=6.495u l=6.495u
xc1p60 n1p vss cap_cmim w=6.495u l=6.495u
xc1p61 n1p vss cap_cmim w=6.495u l=6.495u
xc1p62 n1p vss cap_cmim w=6.495u l=6.495u
xc1p63 n1p vss cap_cmim w=6.495u l=6.495u
xc1p64 n1p vss cap_cmim w=6.495u l=6.495u
xc1p65 n1p vss cap_cmim w=6.495u l=6.495u
xc1m1 n1m vss cap_cmim w=6.495u l=6.495u
xc1m2 n1m vss cap_cmim w=6.495u l=6.495u
xc1m3 n1m vss cap_cmim w=6.495u l=6.495u
xc1m4 n1m vss cap_cmim w=6.495u l=6.495u
xc1m5 n1m vss cap_cmim w=6.495u l=6.495u
xc1m6 n1m vss cap_cmim w=6.495u l=6.495u
xc1m7 n1m vss cap_cmim w=6.495u l=6.495u
xc1m8 n1m vss cap_cmim w=6.495u l=6.495u
xc1m9 n1m vss cap_cmim w=6.495u l=6.495u
xc1m10 n1m vss cap_cmim w=6.495u l=6.495u
xc1m11 n1m vss cap_cmim w=6.495u l=6.495u
xc1m12 n1m vss cap_cmim w=6.495u l=6.495u
xc1m13 n1m vss cap_cmim w=6.495u l=6.495u
xc1m14 n1m vss cap_cmim w=6.495u l=6.495u
xc1m15 n1m vss cap_cmim w=6.495u l=6.495u
xc1m16 n1m vss cap_cmim w=6.495u l=6.495u
xc1m17 n1m vss cap_cmim w=6.495u l=6.495u
xc1m18 n1m vss cap_cmim w=6.495u l=6.495u
xc1m19 n1m vss cap_cmim w=6.495u l=6.495u
xc1m20 n1m vss cap_cmim w=6.495u l=6.495u
xc1m21 n1m vss cap_cmim w=6.495u l=6.495u
xc1m22 n1m vss cap_cmim w=6.495u l=6.495u
xc1m23 n1m vss cap_cmim w=6.495u l=6.495u
xc1m24 n1m vss cap_cmim w=6.495u l=6.495u
xc1m25 n1m vss cap_cmim w=6.495u l=6.495u
xc1m26 n1m vss cap_cmim w=6.495u l=6.495u
xc1m27 n1m vss cap_cmim w=6.495u l=6.495u
xc1m28 n1m vss cap_cmim w=6.495u l=6.495u
xc1m29 n1m vss cap_cmim w=6.495u l=6.495u
xc1m30 n1m vss cap_cmim w=6.495u l=6.495u
xc1m31 n1m vss cap_cmim w=6.495u l=6.495u
xc1m32 n1m vss cap_cmim w=6.495u l=6.495u
xc1m33 n1m vss cap_cmim w=6.495u l=6.495u
xc1m34 n1m vss cap_cmim w=6.495u l=6.495u
xc1m35 n1m vss cap_cmim w=6.495u l=6.495u
xc1m36 n1m vss cap_cmim w=6.495u l=6.495u
xc1m37 n1m vss cap_cmim w=6.495u l=6.495u
xc1m38 n1m vss cap_cmim w=6.495u l=6.495u
xc1m39 n1m vss cap_cmim w=6.495u l=6.495u
xc1m40 n1m vss cap_cmim w=6.495u l=6.495u
xc1m41 n1m vss cap_cmim w=6.495u l=6.495u
xc1m42 n1m vss cap_cmim w=6.495u l=6.495u
xc1m43 n1m vss cap_cmim w=6.495u l=6.495u
xc1m44 n1m vss cap_cmim w=6.495u l=6.495u
xc1m45 n1m vss cap_cmim w=6.495u l=6.495u
xc1m46 n1m vss cap_cmim w=6.495u l=6.495u
xc1m47 n1m vss cap_cmim w=6.495u l=6.495u
xc1m48 n1m vss cap_cmim w=6.495u l=6.495u
xc1m49 n1m vss cap_cmim w=6.495u l=6.495u
xc1m50 n1m vss cap_cmim w=6.495u l=6.495u
xc1m51 n1m vss cap_cmim w=6.495u l=6.495u
xc1m52 n1m vss cap_cmim w=6.495u l=6.495u
xc1m53 n1m vss cap_cmim w=6.495u l=6.495u
xc1m54 n1m vss cap_cmim w=6.495u l=6.495u
xc1m55 n1m vss cap_cmim w=6.495u l=6.495u
xc1m56 n1m vss cap_cmim w=6.495u l=6.495u
xc1m57 n1m vss cap_cmim w=6.495u l=6.495u
xc1m58 n1m vss cap_cmim w=6.495u l=6.495u
xc1m59 n1m vss cap_cmim w=6.495u l=6.495u
xc1m60 n1m vss cap_cmim w=6.495u l=6.495u
xc1m61 n1m vss cap_cmim w=6.495u l=6.495u
xc1m62 n1m vss cap_cmim w=6.495u l=6.495u
xc1m63 n1m vss cap_cmim w=6.495u l=6.495u
xc1m64 n1m vss cap_cmim w=6.495u l=6.495u
xc1m65 n1m vss cap_cmim w=6.495u l=6.495u
xb1p1 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p2 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p3 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p4 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p5 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p6 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p7 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p8 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p9 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p10 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p11 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p12 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p13 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p14 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p15 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p16 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p17 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p18 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p19 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p20 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p21 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p22 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p23 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p24 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p25 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1p26 n1p ng1 cap_cmim w=6.495u l=6.495u
xb1m1 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m2 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m3 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m4 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m5 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m6 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m7 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m8 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m9 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m10 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m11 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m12 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m13 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m14 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m15 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m16 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m17 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m18 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m19 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m20 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m21 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m22 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m23 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m24 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m25 n1m ng1 cap_cmim w=6.495u l=6.495u
xb1m26 n1m ng1 cap_cmim w=6.495u l=6.495u
xc2p1 outp vss cap_cmim w=6.495u l=6.495u
xc2p2 outp vss cap_cmim w=6.495u l=6.495u
xc2p3 outp vss cap_cmim w=6.495u l=6.495u
xc2p4 outp vss cap_cmim w=6.495u l=6.495u
xc2p5 outp vss cap_cmim w=6.495u l=6.495u
xc2p6 outp vss cap_cmim w=6.495u l=6.495u
xc2p7 outp vss cap_cmim w=6.495u l=6.495u
xc2p8 outp vss cap_cmim w=6.495u l=6.495u
xc2p9 outp vss cap_cmim w=6.495u l=6.495u
xc2p10 outp vss cap_cmim w=6.495u l=6.495u
xc2p11 outp vss cap_cmim w=6.495u l=6.495u
xc2p12 outp vss cap_cmim w=6.495u l=6.495u
xc2p13 outp vss cap_cmim w=6.495u l=6.495u
xc2p14 outp vss cap_cmim w=6.495u l=6.495u
xc2p15 outp vss cap_cmim w=6.495u l=6.495u
xc2p16 outp vss cap_cmim w=6.495u l=6.495u
xc2p17 outp vss cap_cmim w=6.495u l=6.495u
xc2p18 outp vss cap_cmim w=6.495u l=6.495u
xc2p19 outp vss cap_cmim w=6.495u l=6.495u
xc2p20 outp vss cap_cmim w=6.495u l=6.495u
xc2p21 outp vss cap_cmim w=6.495u l=6.495u
xc2p22 outp vss cap_cmim w=6.495u l=6.495u
xc2p23 outp vss cap_cmim w=6.495u l=6.495u
xc2p24 outp vss cap_cmim w=6.495u l=6.495u
xc2p25 outp vss cap_cmim w=6.495u l=6.495u
xc2p26 outp vss cap_cmim w=6.495u l=6.495u
xc2p27 outp vss cap_cmim w=6.495u l=6.495u
xc2p28 outp vss cap_cmim w=6.495u l=6.495u
xc2p29 outp vss cap_cmim w=6.495u l=6.495u
xc2m1 outm vss cap_cmim w=6.495u l=6.495u
xc2m2 outm vss cap_cmim w=6.495u l=6.495u
xc2m3 outm vss cap_cmim w=6.495u l=6.495u
xc2m4 outm vss cap_cmim w=6.495u l=6.495u
xc2m5 outm vss cap_cmim w=6.495u l=6.495u
xc2m6 outm vss cap_cmim w=6.495u l=6.495u
xc2m7 outm vss cap_cmim w=6.495u l=6.495u
xc2m8 outm vss cap_cmim w=6.495u l=6.495u
xc2m9 outm vss cap_cmim w=6.495u l=6.495u
xc2m10 outm vss cap_cmim w=6.495u l=6.495u
xc2m11 outm vss cap_cmim w=6.495u l=6.495u
xc2m12 outm vss cap_cmim w=6.495u l=6.495u
xc2m13 outm vss cap_cmim w=6.495u l=6.495u
xc2m14 outm vss cap_cmim w=6.495u l=6.495u
xc2m15 outm vss cap_cmim w=6.495u l=6.495u
xc2m16 outm vss cap_cmim w=6.495u l=6.495u
xc2m17 outm vss cap_cmim w=6.495u l=6.495u
xc2m18 outm vss cap_cmim w=6.495u l=6.495u
xc2m19 outm vss cap_cmim w=6.495u l=6.495u
xc2m20 outm vss cap_cmim w=6.495u l=6.495u
xc2m21 outm vss cap_cmim w=6.495u l=6.495u
xc2m22 outm vss cap_cmim w=6.495u l=6.495u
xc2m23 outm vss cap_cmim w=6.495u l=6.495u
xc2m24 outm vss cap_cmim w=6.495u l=6.495u
xc2m25 outm vss cap_cmim w=6.495u l=6.495u
xc2m26 outm vss cap_cmim w=6.495u l=6.495u
xc2m27 outm vss cap_cmim w=6.495u l=6.495u
xc2m28 outm vss cap_cmim w=6.495u l=6.495u
xc2m29 outm vss cap_cmim w=6.495u l=6.495u
xb2p1 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p2 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p3 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p4 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p5 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p6 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p7 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p8 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p9 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p10 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p11 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p12 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p13 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p14 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p15 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p16 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p17 outp ng2 cap_cmim w=6.495u l=6.495u
xb2p18 outp ng2 cap_cmim w=6.495u l=6.495u
xb2m1 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m2 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m3 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m4 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m5 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m6 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m7 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m8 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m9 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m10 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m11 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m12 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m13 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m14 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m15 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m16 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m17 outm ng2 cap_cmim w=6.495u l=6.495u
xb2m18 outm ng2 cap_cmim w=6.495u l=6.495u
xcd1 vss vss cap_cmim w=6.495u l=6.495u
xcd2 vss vss cap_cmim w=6.495u l=6.495u
xcd3 vss vss cap_cmim w=6.495u l=6.495u
xcd4 vss vss cap_cmim w=6.495u l=6.495u
xcd5 vss vss cap_cmim w=6.495u l=6.495u
xcd6 vss vss cap_cmim w=6.495u l=6.495u
xcd7 vss vss cap_cmim w=6.495u l=6.495u
xcd8 vss vss cap_cmim w=6.495u l=6.495u
xcd9 vss vss cap_cmim w=6.495u l=6.495u
xcd10 vss vss cap_cmim w=6.495u l=6.495u
xcd11 vss vss cap_cmim w=6.495u l=6.495u
xcd12 vss vss cap_cmim w=6.495u l=6.495u
xcd13 vss vss cap_cmim w=6.495u l=6.495u
xcd14 vss vss cap_cmim w=6.495u l=6.495u
xcd15 vss vss cap_cmim w=6.495u l=6.495u
xcd16 vss vss cap_cmim w=6.495u l=6.495u
xcd17 vss vss cap_cmim w=6.495u l=6.495u
xcd18 vss vss cap_cmim w=6.495u l=6.495u
xcd19 vss vss cap_cmim w=6.495u l=6.495u
xcd20 vss vss cap_cmim w=6.495u l=6.495u
xcd21 vss vss cap_cmim w=6.495u l=6.495u
xcd22 vss vss cap_cmim w=6.495u l=6.495u
xcd23 vss vss cap_cmim w=6.495u l=6.495u
xcd24 vss vss cap_cmim w=6.495u l=6.495u
xcd25 vss vss cap_cmim w=6.495u l=6.495u
xcd26 vss vss cap_cmim w=6.495u l=6.495u
xcd27 vss vss cap_cmim w=6.495u l=6.495u
xcd28 vss vss cap_cmim w=6.495u l=6.495u
xcd29 vss vss cap_cmim w=6.495u l=6.495u
xcd30 vss vss cap_cmim w=6.495u l=6.495u
xcd31 vss vss cap_cmim w=6.495u l=6.495u
xcd32 vss vss cap_cmim w=6.495u l=6.495u
xcd33 vss vss cap_cmim w=6.495u l=6.495u
xcd34 vss vss cap_cmim w=6.495u l=6.495u
xcd35 vss vss cap_cmim w=6.495u l=6.495u
xcd36 vss vss cap_cmim w=6.495u l=6.495u
xcd37 vss vss cap_cmim w=6.495u l=6.495u
xcd38 vss vss cap_cmim w=6.495u l=6.495u
xcd39 vss vss cap_cmim w=6.495u l=6.495u
xcd40 vss vss cap_cmim w=6.495u l=6.495u
xcd41 vss vss cap_cmim w=6.495u l=6.495u
xcd42 vss vss cap_cmim w=6.495u l=6.495u
xcd43 vss vss cap_cmim w=6.495u l=6.495u
xcd44 vss vss cap_cmim w=6.495u l=6.495u
xcd45 vss vss cap_cmim w=6.495u l=6.495u
xcd46 vss vss cap_cmim w=6.495u l=6.495u
xcd47 vss vss cap_cmim w=6.495u l=6.495u
xcd48 vss vss cap_cmim w=6.495u l=6.495u
xcd49 vss vss cap_cmim w=6.495u l=6.495u
xcd50 vss vss cap_cmim w=6.495u l=6.495u
xcd51 vss vss cap_cmim w=6.495u l=6.495u
xcd52 vss vss cap_cmim w=6.495u l=6.495u
xcd53 vss vss cap_cmim w=6.495u l=6.495u
xcd54 vss vss cap_cmim w=6.495u l=6.495u
xcd55 vss vss cap_cmim w=6.495u l=6.495u
xcd56 vss vss cap_cmim w=6.495u l=6.495u
xcd57 vss vss cap_cmim w=6.495u l=6.495u
xcd58 vss vss cap_cmim w=6.495u l=6.495u
xcd59 vss vss cap_cmim w=6.495u l=6.495u
xcd60 vss vss cap_cmim w=6.495u l=6.495u
xcd61 vss vss cap_cmim w=6.495u l=6.495u
xcd62 vss vss cap_cmim w=6.495u l=6.495u
xcd63 vss vss cap_cmim w=6.495u l=6.495u
xcd64 vss vss cap_cmim w=6.495u l=6.495u
xcd65 vss vss cap_cmim w=6.495u l=6.495u
xcd66 vss vss cap_cmim w=6.495u l=6.495u
xcd67 vss vss cap_cmim w=6.495u l=6.495u
xcd68 vss vss cap_cmim w=6.495u l=6.495u
xcd69 vss vss cap_cmim w=6.495u l=6.495u
xcd70 vss vss cap_cmim w=6.495u l=6.495u
xcd71 vss vss cap_cmim w=6.495u l=6.495u
xcd72 vss vss cap_cmim w=6.495u l=6.495u
xcd73 vss vss cap_cmim w=6.495u l=6.495u
xcd74 vss vss cap_cmim w=6.495u l=6.495u
xcd75 vss vss cap_cmim w=6.495u l=6.495u
xcd76 vss vss cap_cmim w=6.495u l=6.495u
xcd77 vss vss cap_cmim w=6.495u l=6.495u
xcd78 vss vss cap_cmim w=6.495u l=6.495u
xcd79 vss vss cap_cmim w=6.495u l=6.495u
xcd80 vss vss cap_cmim w=6.495u l=6.495u
xcd81 vss vss cap_cmim w=6.495u l=6.495u
xcd82 vss vss cap_cmim w=6.495u l=6.495u
xcd83 vss vss cap_cmim w=6.495u l=6.495u
xcd84 vss vss cap_cmim w=6.495u l=6.495u
xcd85 vss vss cap_cmim w=6.495u l=6.495u
xcd86 vss vss cap_cmim w=6.495u l=6.495u
xcd87 vss vss cap_cmim w=6.495u l=6.495u
xcd88 vss vss cap_cmim w=6.495u l=6.495u
xcd89 vss vss cap_cmim w=6.495u l=6.495u
xcd90 vss vss cap_cmim w=6.495u l=6.495u
xcd91 vss vss cap_cmim w=6.495u l=6.495u
xcd92 vss vss cap_cmim w=6.495u l=6.495u
xcd93 vss vss cap_cmim w=6.495u l=6.495u
xcd94 vss vss cap_cmim w=6.495u l=6.495u
xcd95 vss vss cap_cmim w=6.495u l=6.495u
xcd96 vss vss cap_cmim w=6.495u l=6.495u
xcd97 vss vss cap_cmim w=6.495u l=6.495u
xcd98 vss vss cap_cmim w=6.495u l=6.495u
xcd99 vss vss cap_cmim w=6.495u l=6.495u
xcd100 vss vss cap_cmim w=6.495u l=6.495u
xcd101 vss vss cap_cmim w=6.495u l=6.495u
xcd102 vss vss cap_cmim w=6.495u l=6.495u
xcd103 vss vss cap_cmim w=6.495u l=6.495u
xcd104 vss vss cap_cmim w=6.495u l=6.495u
xcd105 vss vss cap_cmim w=6.495u l=6.495u
xcd106 vss vss cap_cmim w=6.495u l=6.495u
xcd107 vss vss cap_cmim w=6.495u l=6.495u
xcd108 vss vss cap_cmim w=6.495u l=6.495u
xcd109 vss vss cap_cmim w=6.495u l=6.495u
xcd110 vss vss cap_cmim w=6.495u l=6.495u
xcd111 vss vss cap_cmim w=6.495u l=6.495u
xcd112 vss vss cap_cmim w=6.495u l=6.495u
xcd113 vss vss cap_cmim w=6.495u l=6.495u
xcd114 vss vss cap_cmim w=6.495u l=6.495u
xcd115 vss vss cap_cmim w=6.495u l=6.495u
xcd116 vss vss cap_cmim w=6.495u l=6.495u
xcd117 vss vss cap_cmim w=6.495u l=6.495u
xcd118 vss vss cap_cmim w=6.495u l=6.495u
xcd119 vss vss cap_cmim w=6.495u l=6.495u
xcd120 vss vss cap_cmim w=6.495u l=6.495u
* END OF UNITS

* WIRE LOADS
* estimate until drawn
xwn1p n1p vss cparasitic c=20f
xwn1m n1m vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwom outm vss cparasitic c=20f

.ends biquad_hq
