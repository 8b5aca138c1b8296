* BUKAF low-Q Gm-C biquad, Q 0.541, f0 1 MHz, gain 1
* Node 1 (C1) holds the input, damping and loop cells, node 2 (C2) the integrator cell.

.subckt biquad_lq inp inm outp outm vbp vngm vcm vdd vss

* TRANSCONDUCTORS
* the input cell two fingers wider makes up the cells' output conductance, which costs each
* section about 6 % of its DC gain, so that the two sections give about 0.99 at tt
xgin inp inm n1p n1m ng1 vbp vdd vss gm_cell fingers=18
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
xc2p30 outp vss cap_cmim w=6.495u l=6.495u
xc2p31 outp vss cap_cmim w=6.495u l=6.495u
xc2p32 outp vss cap_cmim w=6.495u l=6.495u
xc2p33 outp vss cap_cmim w=6.495u l=6.495u
xc2p34 outp vss cap_cmim w=6.495u l=6.495u
xc2p35 outp vss cap_cmim w=6.495u l=6.495u
xc2p36 outp vss cap_cmim w=6.495u l=6.495u
xc2p37 outp vss cap_cmim w=6.495u l=6.495u
xc2p38 outp vss cap_cmim w=6.495u l=6.495u
xc2p39 outp vss cap_cmim w=6.495u l=6.495u
xc2p40 outp vss cap_cmim w=6.495u l=6.495u
xc2p41 outp vss cap_cmim w=6.495u l=6.495u
xc2p42 outp vss cap_cmim w=6.495u l=6.495u
xc2p43 outp vss cap_cmim w=6.495u l=6.495u
xc2p44 outp vss cap_cmim w=6.495u l=6.495u
xc2p45 outp vss cap_cmim w=6.495u l=6.495u
xc2p46 outp vss cap_cmim w=6.495u l=6.495u
xc2p47 outp vss cap_cmim w=6.495u l=6.495u
xc2p48 outp vss cap_cmim w=6.495u l=6.495u
xc2p49 outp vss cap_cmim w=6.495u l=6.495u
xc2p50 outp vss cap_cmim w=6.495u l=6.495u
xc2p51 outp vss cap_cmim w=6.495u l=6.495u
xc2p52 outp vss cap_cmim w=6.495u l=6.495u
xc2p53 outp vss cap_cmim w=6.495u l=6.495u
xc2p54 outp vss cap_cmim w=6.495u l=6.495u
xc2p55 outp vss cap_cmim w=6.495u l=6.495u
xc2p56 outp vss cap_cmim w=6.495u l=6.495u
xc2p57 outp vss cap_cmim w=6.495u l=6.495u
xc2p58 outp vss cap_cmim w=6.495u l=6.495u
xc2p59 outp vss cap_cmim w=6.495u l=6.495u
xc2p60 outp vss cap_cmim w=6.495u l=6.495u
xc2p61 outp vss cap_cmim w=6.495u l=6.495u
xc2p62 outp vss cap_cmim w=6.495u l=6.495u
xc2p63 outp vss cap_cmim w=6.495u l=6.495u
xc2p64 outp vss cap_cmim w=6.495u l=6.495u
xc2p65 outp vss cap_cmim w=6.495u l=6.495u
xc2p66 outp vss cap_cmim w=6.495u l=6.495u
xc2p67 outp vss cap_cmim w=6.495u l=6.495u
xc2p68 outp vss cap_cmim w=6.495u l=6.495u
xc2p69 outp vss cap_cmim w=6.495u l=6.495u
xc2p70 outp vss cap_cmim w=6.495u l=6.495u
xc2p71 outp vss cap_cmim w=6.495u l=6.495u
xc2p72 outp vss cap_cmim w=6.495u l=6.495u
xc2p73 outp vss cap_cmim w=6.495u l=6.495u
xc2p74 outp vss cap_cmim w=6.495u l=6.495u
xc2p75 outp vss cap_cmim w=6.495u l=6.495u
xc2p76 outp vss cap_cmim w=6.495u l=6.495u
xc2p77 outp vss cap_cmim w=6.495u l=6.495u
xc2p78 outp vss cap_cmim w=6.495u l=6.495u
xc2p79 outp vss cap_cmim w=6.495u l=6.495u
xc2p80 outp vss cap_cmim w=6.495u l=6.495u
xc2p81 outp vss cap_cmim w=6.495u l=6.495u
xc2p82 outp vss cap_cmim w=6.495u l=6.495u
xc2p83 outp vss cap_cmim w=6.495u l=6.495u
xc2p84 outp vss cap_cmim w=6.495u l=6.495u
xc2p85 outp vss cap_cmim w=6.495u l=6.495u
xc2p86 outp vss cap_cmim w=6.495u l=6.495u
xc2p87 outp vss cap_cmim w=6.495u l=6.495u
xc2p88 outp vss cap_cmim w=6.495u l=6.495u
xc2p89 outp vss cap_cmim w=6.495u l=6.495u
xc2p90 outp vss cap_cmim w=6.495u l=6.495u
xc2p91 outp vss cap_cmim w=6.495u l=6.495u
xc2p92 outp vss cap_cmim w=6.495u l=6.495u
xc2p93 outp vss cap_cmim w=6.495u l=6.495u
xc2p94 outp vss cap_cmim w=6.495u l=6.495u
xc2p95 outp vss cap_cmim w=6.495u l=6.495u
xc2p96 outp vss cap_cmim w=6.495u l=6.495u
xc2p97 outp vss cap_cmim w=6.495u l=6.495u
xc2p98 outp vss cap_cmim w=6.495u l=6.495u
xc2p99 outp vss cap_cmim w=6.495u l=6.495u
xc2p100 outp vss cap_cmim w=6.495u l=6.495u
xc2p101 outp vss cap_cmim w=6.495u l=6.495u
xc2p102 outp vss cap_cmim w=6.495u l=6.495u
xc2p103 outp vss cap_cmim w=6.495u l=6.495u
xc2p104 outp vss cap_cmim w=6.495u l=6.495u
xc2p105 outp vss cap_cmim w=6.495u l=6.495u
xc2p106 outp vss cap_cmim w=6.495u l=6.495u
xc2p107 outp vss cap_cmim w=6.495u l=6.495u
xc2p108 outp vss cap_cmim w=6.495u l=6.495u
xc2p109 outp vss cap_cmim w=6.495u l=6.495u
xc2p110 outp vss cap_cmim w=6.495u l=6.495u
xc2p111 outp vss cap_cmim w=6.495u l=6.495u
xc2p112 outp vss cap_cmim w=6.495u l=6.495u
xc2p113 outp vss cap_cmim w=6.495u l=6.495u
xc2p114 outp vss cap_cmim w=6.495u l=6.495u
xc2p115 outp vss cap_cmim w=6.495u l=6.495u
xc2p116 outp vss cap_cmim w=6.495u l=6.495u
xc2p117 outp vss cap_cmim w=6.495u l=6.495u
xc2p118 outp vss cap_cmim w=6.495u l=6.495u
xc2p119 outp vss cap_cmim w=6.495u l=6.495u
xc2p120 outp vss cap_cmim w=6.495u l=6.495u
xc2p121 outp vss cap_cmim w=6.495u l=6.495u
xc2p122 outp vss cap_cmim w=6.495u l=6.495u
xc2p123 outp vss cap_cmim w=6.495u l=6.495u
xc2p124 outp vss cap_cmim w=6.495u l=6.495u
xc2p125 outp vss cap_cmim w=6.495u l=6.495u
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
xc2m30 outm vss cap_cmim w=6.495u l=6.495u
xc2m31 outm vss cap_cmim w=6.495u l=6.495u
xc2m32 outm vss cap_cmim w=6.495u l=6.495u
xc2m33 outm vss cap_cmim w=6.495u l=6.495u
xc2m34 outm vss cap_cmim w=6.495u l=6.495u
xc2m35 outm vss cap_cmim w=6.495u l=6.495u
xc2m36 outm vss cap_cmim w=6.495u l=6.495u
xc2m37 outm vss cap_cmim w=6.495u l=6.495u
xc2m38 outm vss cap_cmim w=6.495u l=6.495u
xc2m39 outm vss cap_cmim w=6.495u l=6.495u
xc2m40 outm vss cap_cmim w=6.495u l=6.495u
xc2m41 outm vss cap_cmim w=6.495u l=6.495u
xc2m42 outm vss cap_cmim w=6.495u l=6.495u
xc2m43 outm vss cap_cmim w=6.495u l=6.495u
xc2m44 outm vss cap_cmim w=6.495u l=6.495u
xc2m45 outm vss cap_cmim w=6.495u l=6.495u
xc2m46 outm vss cap_cmim w=6.495u l=6.495u
xc2m47 outm vss cap_cmim w=6.495u l=6.495u
xc2m48 outm vss cap_cmim w=6.495u l=6.495u
xc2m49 outm vss cap_cmim w=6.495u l=6.495u
xc2m50 outm vss cap_cmim w=6.495u l=6.495u
xc2m51 outm vss cap_cmim w=6.495u l=6.495u
xc2m52 outm vss cap_cmim w=6.495u l=6.495u
xc2m53 outm vss cap_cmim w=6.495u l=6.495u
xc2m54 outm vss cap_cmim w=6.495u l=6.495u
xc2m55 outm vss cap_cmim w=6.495u l=6.495u
xc2m56 outm vss cap_cmim w=6.495u l=6.495u
xc2m57 outm vss cap_cmim w=6.495u l=6.495u
xc2m58 outm vss cap_cmim w=6.495u l=6.495u
xc2m59 outm vss cap_cmim w=6.495u l=6.495u
xc2m60 outm vss cap_cmim w=6.495u l=6.495u
xc2m61 outm vss cap_cmim w=6.495u l=6.495u
xc2m62 outm vss cap_cmim w=6.495u l=6.495u
xc2m63 outm vss cap_cmim w=6.495u l=6.495u
xc2m64 outm vss cap_cmim w=6.495u l=6.495u
xc2m65 outm vss cap_cmim w=6.495u l=6.495u
xc2m66 outm vss cap_cmim w=6.495u l=6.495u
xc2m67 outm vss cap_cmim w=6.495u l=6.495u
xc2m68 outm vss cap_cmim w=6.495u l=6.495u
xc2m69 outm vss cap_cmim w=6.495u l=6.495u
xc2m70 outm vss cap_cmim w=6.495u l=6.495u
xc2m71 outm vss cap_cmim w=6.495u l=6.495u
xc2m72 outm vss cap_cmim w=6.495u l=6.495u
xc2m73 outm vss cap_cmim w=6.495u l=6.495u
xc2m74 outm vss cap_cmim w=6.495u l=6.495u
xc2m75 outm vss cap_cmim w=6.495u l=6.495u
xc2m76 outm vss cap_cmim w=6.495u l=6.495u
xc2m77 outm vss cap_cmim w=6.495u l=6.495u
xc2m78 outm vss cap_cmim w=6.495u l=6.495u
xc2m79 outm vss cap_cmim w=6.495u l=6.495u
xc2m80 outm vss cap_cmim w=6.495u l=6.495u
xc2m81 outm vss cap_cmim w=6.495u l=6.495u
xc2m82 outm vss cap_cmim w=6.495u l=6.495u
xc2m83 outm vss cap_cmim w=6.495u l=6.495u
xc2m84 outm vss cap_cmim w=6.495u l=6.495u
xc2m85 outm vss cap_cmim w=6.495u l=6.495u
xc2m86 outm vss cap_cmim w=6.495u l=6.495u
xc2m87 outm vss cap_cmim w=6.495u l=6.495u
xc2m88 outm vss cap_cmim w=6.495u l=6.495u
xc2m89 outm vss cap_cmim w=6.495u l=6.495u
xc2m90 outm vss cap_cmim w=6.495u l=6.495u
xc2m91 outm vss cap_cmim w=6.495u l=6.495u
xc2m92 outm vss cap_cmim w=6.495u l=6.495u
xc2m93 outm vss cap_cmim w=6.495u l=6.495u
xc2m94 outm vss cap_cmim w=6.495u l=6.495u
xc2m95 outm vss cap_cmim w=6.495u l=6.495u
xc2m96 outm vss cap_cmim w=6.495u l=6.495u
xc2m97 outm vss cap_cmim w=6.495u l=6.495u
xc2m98 outm vss cap_cmim w=6.495u l=6.495u
xc2m99 outm vss cap_cmim w=6.495u l=6.495u
xc2m100 outm vss cap_cmim w=6.495u l=6.495u
xc2m101 outm vss cap_cmim w=6.495u l=6.495u
xc2m102 outm vss cap_cmim w=6.495u l=6.495u
xc2m103 outm vss cap_cmim w=6.495u l=6.495u
xc2m104 outm vss cap_cmim w=6.495u l=6.495u
xc2m105 outm vss cap_cmim w=6.495u l=6.495u
xc2m106 outm vss cap_cmim w=6.495u l=6.495u
xc2m107 outm vss cap_cmim w=6.495u l=6.495u
xc2m108 outm vss cap_cmim w=6.495u l=6.495u
xc2m109 outm vss cap_cmim w=6.495u l=6.495u
xc2m110 outm vss cap_cmim w=6.495u l=6.495u
xc2m111 outm vss cap_cmim w=6.495u l=6.495u
xc2m112 outm vss cap_cmim w=6.495u l=6.495u
xc2m113 outm vss cap_cmim w=6.495u l=6.495u
xc2m114 outm vss cap_cmim w=6.495u l=6.495u
xc2m115 outm vss cap_cmim w=6.495u l=6.495u
xc2m116 outm vss cap_cmim w=6.495u l=6.495u
xc2m117 outm vss cap_cmim w=6.495u l=6.495u
xc2m118 outm vss cap_cmim w=6.495u l=6.495u
xc2m119 outm vss cap_cmim w=6.495u l=6.495u
xc2m120 outm vss cap_cmim w=6.495u l=6.495u
xc2m121 outm vss cap_cmim w=6.495u l=6.495u
xc2m122 outm vss cap_cmim w=6.495u l=6.495u
xc2m123 outm vss cap_cmim w=6.495u l=6.495u
xc2m124 outm vss cap_cmim w=6.495u l=6.495u
xc2m125 outm vss cap_cmim w=6.495u l=6.495u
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
xcd121 vss vss cap_cmim w=6.495u l=6.495u
xcd122 vss vss cap_cmim w=6.495u l=6.495u
xcd123 vss vss cap_cmim w=6.495u l=6.495u
xcd124 vss vss cap_cmim w=6.495u l=6.495u
xcd125 vss vss cap_cmim w=6.495u l=6.495u
xcd126 vss vss cap_cmim w=6.495u l=6.495u
xcd127 vss vss cap_cmim w=6.495u l=6.495u
xcd128 vss vss cap_cmim w=6.495u l=6.495u
* END OF UNITS

* WIRE LOADS
* estimate until drawn
xwn1p n1p vss cparasitic c=20f
xwn1m n1m vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwom outm vss cparasitic c=20f

.ends biquad_lq
