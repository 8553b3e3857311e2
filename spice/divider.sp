.subckt divider VDD VSS CLK RSTB OUT

* CLOCK GATE AND BUFFER
* RSTB parks the internal clock low, so the reset is asynchronous and no
* clocked device fights the reset pull-ups.
Npg1 ckb CLK VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: keeps the load on the isolating inverter small
Npg2 ckb RSTB VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nng1 ckb CLK sg VSS nmos_lvt l=20n nfin=2 ; 2 fins: two in series match one pull-up fin
Nng2 sg RSTB VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npb ck ckb VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: drives 35 clocked fins at 4 GHz
Nnb ck ckb VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as above

* JOHNSON RING
* Stage 3 takes the majority of Q1, Q2 and its own Q in place of Q2. The legal
* states keep their sequence and every illegal state joins it within 5 cycles.
X1 VDD VSS qb5 ck x1 divider_latch
X2 VDD VSS q1 ck x2 divider_latch
X3 VDD VSS q1 q2 q3 ck x3 divider_majority
X4 VDD VSS q3 ck x4 divider_latch
X5 VDD VSS q4 ck x5 divider_latch
Xc1 VDD VSS x1 ck RSTB q1 qb1 divider_core
Xc2 VDD VSS x2 ck RSTB q2 qb2 divider_core
Xc3 VDD VSS x3 ck RSTB q3 qb3 divider_core
Xc4 VDD VSS x4 ck RSTB q4 qb4 divider_core
Xc5 VDD VSS x5 ck RSTB q5 qb5 divider_core

* OUTPUT DRIVER
Npo1 ob q5 VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: first of two, isolates Q5
Nno1 ob q5 VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Npo2 OUT ob VDD VDD pmos_lvt l=20n nfin=3 ; 3 fins: PFD input and wire with sharp edges
Nno2 OUT ob VSS VSS nmos_lvt l=20n nfin=3 ; 3 fins: as above

Cw1 ckb VSS {cwire}
Cw2 sg VSS {cwire}
Cw3 ck VSS {cwire}
Cw4 x1 VSS {cwire}
Cw5 x2 VSS {cwire}
Cw6 x3 VSS {cwire}
Cw7 x4 VSS {cwire}
Cw8 x5 VSS {cwire}
Cw9 q1 VSS {cwire}
Cw10 q2 VSS {cwire}
Cw11 q3 VSS {cwire}
Cw12 q4 VSS {cwire}
Cw13 q5 VSS {cwire}
Cw14 qb1 VSS {cwire}
Cw15 qb2 VSS {cwire}
Cw16 qb3 VSS {cwire}
Cw17 qb4 VSS {cwire}
Cw18 qb5 VSS {cwire}
Cw19 ob VSS {cwire}
Cw20 OUT VSS {cwire}
.ends divider

* TSPC INPUT LATCH
* Transparent while CK is low, X is the complement of D.
.subckt divider_latch VDD VSS D CK X
Np1 s1 D VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: stacked pull-up matches the single pull-down
Np2 X CK s1 VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nn1 X D VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: single device
Cw1 s1 VSS {cwire}
.ends divider_latch

* TSPC INPUT LATCH WITH MAJORITY
* Mirror majority gate, X is the complement of maj(A, B, C) while CK is low.
.subckt divider_majority VDD VSS A B C CK X
Np1 m A VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: three in series on every pull-up path
Np2 m B VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Np3 t C m VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Np4 k A VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Np5 t B k VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Np6 X CK t VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nn1 n A VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: two in series on every pull-down path
Nn2 n B VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nn3 X C n VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nn4 j A VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Nn5 X B j VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Cw1 m VSS {cwire}
Cw2 t VSS {cwire}
Cw3 k VSS {cwire}
Cw4 n VSS {cwire}
Cw5 j VSS {cwire}
.ends divider_majority

* TSPC PRECHARGE AND OUTPUT LATCH
* QB dips at a rising CK while y evaluates low, to about 0.38 V at the slow
* corner and 4 GHz. The dip lasts a few ps and moves Q by under 25 mV. Only
* QB5 is used directly, by the first latch, which has closed by then.
.subckt divider_core VDD VSS X CK RSTB Q QB
Np3 y CK VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: precharge in the low half at 4 GHz
Nn2 y X s2 VSS nmos_lvt l=20n nfin=2 ; 2 fins: fast evaluation keeps the QB dip short
Nn3 s2 CK VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Np4 QB y VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: QB rise against the Q inverter and reset
Nn4 QB y s3 VSS nmos_lvt l=20n nfin=1 ; 1 fin: weak stack keeps the dip short
Nn5 s3 CK VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Np5 QB RSTB VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: holds QB high during reset
Np6 Q QB VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives two or three gates
Nn6 Q QB VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Cw1 y VSS {cwire}
Cw2 s2 VSS {cwire}
Cw3 s3 VSS {cwire}
.ends divider_core
