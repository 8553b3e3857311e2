.subckt pointer VDD VSS CLK RSTB SAFE LOAD HALF I0 I1 I2 I3 C0 C1 C2 C3 S0 S1 S2 S3 S4 S5 S6 S7

* CLOCK, CLEAR AND LOAD BUFFERS
Xck1 VDD VSS CLK ckb pointer_inv
Xck2 VDD VSS ckb ck pointer_inv3
Xrst VDD VSS RSTB rst pointer_inv
Xldn VDD VSS LOAD loadn pointer_inv

* WORD LATCHES
* Transparent while LOAD is high, so the word reaches the adder before the LOAD edge and is held
* from just after it until the next LOAD. a = I[3:1] is the half step, b = I0.
Xlb VDD VSS I0 LOAD loadn b bn pointer_latch
Xla0 VDD VSS I1 LOAD loadn a0l a0ln pointer_latch
Xla1 VDD VSS I2 LOAD loadn a1l a1ln pointer_latch
Xla2 VDD VSS I3 LOAD loadn a2l a2ln pointer_latch
Xlk0 VDD VSS C0 LOAD loadn k0 k0n pointer_latch
Xlk1 VDD VSS C1 LOAD loadn k1 k1n pointer_latch
Xlk2 VDD VSS C2 LOAD loadn k2 k2n pointer_latch
Xlk3 VDD VSS C3 LOAD loadn k3 k3n pointer_latch

* SAFE
* SAFE is asynchronous to LOAD and passes two flops on the LOAD rise before it reaches the index.
* The first flop has a whole group to resolve before the second samples it, at the cost of one
* group of SAFE latency on both edges. Both are set by clear, so the pointer starts in S = 16.
Xfs1 VDD VSS SAFE LOAD rst safe_first pointer_flopset
Xfs2 VDD VSS safe_first LOAD rst safe_held pointer_flopset
Xga0 VDD VSS a0ln safe_held a0 pointer_nor2
Xga1 VDD VSS a1ln safe_held a1 pointer_nor2
Xga2 VDD VSS a2ln safe_held a2 pointer_nor2

* GROUP POSITION
* Counts output cycles within the group on the second-half edges and is cleared at the LOAD edge.
Xdp0x VDD VSS p0 HALF dp0x pointer_xnor2
Xdp0 VDD VSS dp0x LOAD dp0 pointer_nor2
Xfp0 VDD VSS dp0 ck RSTB p0 pointer_flop
Xdp1t VDD VSS HALF p0 dp1t pointer_nand2
Xdp1x VDD VSS p1 dp1t dp1x pointer_xor2
Xdp1 VDD VSS dp1x LOAD dp1 pointer_nor2
Xfp1 VDD VSS dp1 ck RSTB p1 pointer_flop

* CARRY OF THE CURRENT CYCLE
* Position 0 is forced while LOAD is high, so the LOAD edge uses C0 straight from its latch.
Xp0n VDD VSS p0 p0n pointer_inv
Xp1n VDD VSS p1 p1n pointer_inv
Xq0 VDD VSS p0n LOAD q0 pointer_nor2
Xq1 VDD VSS p1n LOAD q1 pointer_nor2
Xq0n VDD VSS q0 q0n pointer_inv
Xq1n VDD VSS q1 q1n pointer_inv
Xm0 VDD VSS k0 q0n k1 q0 m0n pointer_aoi22
Xm1 VDD VSS k2 q0n k3 q0 m1n pointer_aoi22
Xc VDD VSS m0n q1 m1n q1n c pointer_oai22

* HALF STEP
* The half step is a + x, with x = b & c on the first edge of a cycle and b | c on the second,
* which is the majority of b, c and HALF. SAFE forces a step of 0, the same phase a ring period on.
Xxm VDD VSS b c HALF xmn pointer_majn
Xx VDD VSS xmn safe_held x pointer_nor2

* INDEX ADDER
Xc1 VDD VSS n0 a0 x carry1n pointer_majn
Xc1i VDD VSS carry1n carry1 pointer_inv
Xh0 VDD VSS n0 a0 h0 pointer_xor2
Xs0 VDD VSS h0 x sum0 pointer_xor2
Xc2 VDD VSS n1 a1 carry1 carry2n pointer_majn
Xc2i VDD VSS carry2n carry2 pointer_inv
Xh1 VDD VSS n1 a1 h1 pointer_xor2
Xs1 VDD VSS h1 carry1 sum1 pointer_xor2
Xh2 VDD VSS n2 a2 h2 pointer_xor2
Xs2 VDD VSS h2 carry2 sum2 pointer_xor2

* INDEX REGISTER
Xfn0 VDD VSS sum0 ck RSTB n0 pointer_flop
Xfn1 VDD VSS sum1 ck RSTB n1 pointer_flop
Xfn2 VDD VSS sum2 ck RSTB n2 pointer_flop
Xn0n VDD VSS n0 n0n pointer_inv
Xn1n VDD VSS n1 n1n pointer_inv
Xn2n VDD VSS n2 n2n pointer_inv

* DECODER AND SELECT DRIVERS
* The drivers rise fast and fall slowly, so the new select is on before the old one goes off and
* the decoder's short hazards are covered by the old select while its phase is still high.
Xd0 VDD VSS n2n n1n n0n d0 pointer_nand3
Xd1 VDD VSS n2n n1n n0 d1 pointer_nand3
Xd2 VDD VSS n2n n1 n0n d2 pointer_nand3
Xd3 VDD VSS n2n n1 n0 d3 pointer_nand3
Xd4 VDD VSS n2 n1n n0n d4 pointer_nand3
Xd5 VDD VSS n2 n1n n0 d5 pointer_nand3
Xd6 VDD VSS n2 n1 n0n d6 pointer_nand3
Xd7 VDD VSS n2 n1 n0 d7 pointer_nand3
Xs0d VDD VSS d0 S0 pointer_seldrv
Xs1d VDD VSS d1 S1 pointer_seldrv
Xs2d VDD VSS d2 S2 pointer_seldrv
Xs3d VDD VSS d3 S3 pointer_seldrv
Xs4d VDD VSS d4 S4 pointer_seldrv
Xs5d VDD VSS d5 S5 pointer_seldrv
Xs6d VDD VSS d6 S6 pointer_seldrv
Xs7d VDD VSS d7 S7 pointer_seldrv

* WIRE LOADS
Cw1 ckb VSS {cwire}
Cw2 ck VSS {cwire}
Cw3 rst VSS {cwire}
Cw4 loadn VSS {cwire}
Cw5 b VSS {cwire}
Cw6 bn VSS {cwire}
Cw7 a0l VSS {cwire}
Cw8 a0ln VSS {cwire}
Cw9 a1l VSS {cwire}
Cw10 a1ln VSS {cwire}
Cw11 a2l VSS {cwire}
Cw12 a2ln VSS {cwire}
Cw13 k0 VSS {cwire}
Cw14 k0n VSS {cwire}
Cw15 k1 VSS {cwire}
Cw16 k1n VSS {cwire}
Cw17 k2 VSS {cwire}
Cw18 k2n VSS {cwire}
Cw19 k3 VSS {cwire}
Cw20 k3n VSS {cwire}
Cw21 safe_held VSS {cwire}
Cw22 a0 VSS {cwire}
Cw23 a1 VSS {cwire}
Cw24 a2 VSS {cwire}
Cw25 dp0x VSS {cwire}
Cw26 dp0 VSS {cwire}
Cw27 p0 VSS {cwire}
Cw28 dp1t VSS {cwire}
Cw29 dp1x VSS {cwire}
Cw30 dp1 VSS {cwire}
Cw31 p1 VSS {cwire}
Cw32 p0n VSS {cwire}
Cw33 p1n VSS {cwire}
Cw34 q0 VSS {cwire}
Cw35 q1 VSS {cwire}
Cw36 q0n VSS {cwire}
Cw37 q1n VSS {cwire}
Cw38 m0n VSS {cwire}
Cw39 m1n VSS {cwire}
Cw40 c VSS {cwire}
Cw41 xmn VSS {cwire}
Cw42 x VSS {cwire}
Cw43 carry1n VSS {cwire}
Cw44 carry1 VSS {cwire}
Cw45 h0 VSS {cwire}
Cw46 sum0 VSS {cwire}
Cw47 carry2n VSS {cwire}
Cw48 carry2 VSS {cwire}
Cw49 h1 VSS {cwire}
Cw50 sum1 VSS {cwire}
Cw51 h2 VSS {cwire}
Cw52 sum2 VSS {cwire}
Cw53 n0 VSS {cwire}
Cw54 n1 VSS {cwire}
Cw55 n2 VSS {cwire}
Cw56 n0n VSS {cwire}
Cw57 n1n VSS {cwire}
Cw58 n2n VSS {cwire}
Cw59 d0 VSS {cwire}
Cw60 d1 VSS {cwire}
Cw61 d2 VSS {cwire}
Cw62 d3 VSS {cwire}
Cw63 d4 VSS {cwire}
Cw64 d5 VSS {cwire}
Cw65 d6 VSS {cwire}
Cw66 d7 VSS {cwire}
Cw67 S0 VSS {cwire}
Cw68 S1 VSS {cwire}
Cw69 S2 VSS {cwire}
Cw70 S3 VSS {cwire}
Cw71 S4 VSS {cwire}
Cw72 S5 VSS {cwire}
Cw73 S6 VSS {cwire}
Cw74 S7 VSS {cwire}
Cw75 safe_first VSS {cwire}
.ends pointer

* TSPC FLIP-FLOP, RISING EDGE, CLEARED BY RSTB LOW
.subckt pointer_flop VDD VSS D CK RSTB Q
Np1 x D VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: first stage follows D while CK is low
Np2 a CK x VDD pmos_lvt l=20n nfin=2 $ 2 fins: series with the D device
Nn1 a D VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: matches the pull-up pair
Np3 b CK VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: precharges b while CK is low
Nn2 b a y VSS nmos_lvt l=20n nfin=2 $ 2 fins: evaluates b when CK rises
Nn3 y CK VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: clock foot
Np4 qb b VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: output stage pull-up
Nn4 qb CK z VSS nmos_lvt l=20n nfin=3 $ 3 fins: three-high stack with the clear device
Nn5 z b w VSS nmos_lvt l=20n nfin=3 $ 3 fins: same stack
Nn6 w RSTB VSS VSS nmos_lvt l=20n nfin=3 $ 3 fins: opens the stack during clear
Np5 qb RSTB VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: clear only, not timing
Np6 Q qb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: static output
Nn7 Q qb VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: static output
Cw1 x VSS {cwire}
Cw2 a VSS {cwire}
Cw3 b VSS {cwire}
Cw4 y VSS {cwire}
Cw5 qb VSS {cwire}
Cw6 z VSS {cwire}
Cw7 w VSS {cwire}
.ends pointer_flop

* TSPC FLIP-FLOP, RISING EDGE, SET BY RST HIGH
.subckt pointer_flopset VDD VSS D CK RST Q
Np1 x D VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: first stage follows D while CK is low
Np2 a CK x VDD pmos_lvt l=20n nfin=2 $ 2 fins: series with the D device
Nn1 a D VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: matches the pull-up pair
Np3 b CK VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: precharges b while CK is low
Nn2 b a y VSS nmos_lvt l=20n nfin=2 $ 2 fins: evaluates b when CK rises
Nn3 y CK VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: clock foot
Np7 v RST VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: opens the pull-up during set
Np4 qb b v VDD pmos_lvt l=20n nfin=2 $ 2 fins: output stage pull-up
Nn4 qb CK z VSS nmos_lvt l=20n nfin=2 $ 2 fins: output stage pull-down
Nn5 z b VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: output stage pull-down
Nn6 qb RST VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: set only, not timing
Np6 Q qb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: static output
Nn7 Q qb VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: static output
* LOAD stays low for up to 2.8 ns, so qb gets a keeper against leakage when hot.
Nk1 qb Q VDD VDD pmos_lvt l=40n nfin=1 $ 1 fin at twice the length: keeper, weaker than the set and output stages
Nk2 qb Q VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin at twice the length: keeper, weaker than the output stage pull-up
Cw1 x VSS {cwire}
Cw2 a VSS {cwire}
Cw3 b VSS {cwire}
Cw4 y VSS {cwire}
Cw5 qb VSS {cwire}
Cw6 z VSS {cwire}
Cw7 v VSS {cwire}
.ends pointer_flopset

* STATIC LATCH, TRANSPARENT WHILE EN IS HIGH
.subckt pointer_latch VDD VSS D EN ENN Q QN
Nti x EN D VSS nmos_lvt l=20n nfin=2 $ 2 fins: input gate, n half
Ntp x ENN D VDD pmos_lvt l=20n nfin=2 $ 2 fins: input gate, p half
Np1 QN x VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the gating NOR
Nn1 QN x VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pull-up
Np2 Q QN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the carry mux and the feedback
Nn2 Q QN VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pull-up
Nfi x ENN Q VSS nmos_lvt l=20n nfin=1 $ 1 fin: feedback only holds x
Nfp x EN Q VDD pmos_lvt l=20n nfin=1 $ 1 fin: feedback only holds x
Cw1 x VSS {cwire}
.ends pointer_latch

* SELECT DRIVER, FAST RISE AND SLOW FALL
.subckt pointer_seldrv VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: new select turns on quickly
Nn Y A VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin at twice the length: old select turns off late
.ends pointer_seldrv

.subckt pointer_inv VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: fan-out of one to three gates
Nn Y A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pull-up
.ends pointer_inv

.subckt pointer_inv3 VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: clock of five flip-flops
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pull-up
.ends pointer_inv3

.subckt pointer_nand2 VDD VSS A B Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one device pulls up alone
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Nna Y A m VSS nmos_lvt l=20n nfin=2 $ 2 fins: counter logic, not critical
Nnb m B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Cw1 m VSS {cwire}
.ends pointer_nand2

.subckt pointer_nand3 VDD VSS A B C Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one device pulls up alone
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Npc Y C VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Nna Y A m1 VSS nmos_lvt l=20n nfin=3 $ 3 fins: three-high stack on the select path
Nnb m1 B m2 VSS nmos_lvt l=20n nfin=3 $ 3 fins: same stack
Nnc m2 C VSS VSS nmos_lvt l=20n nfin=3 $ 3 fins: same stack
Cw1 m1 VSS {cwire}
Cw2 m2 VSS {cwire}
.ends pointer_nand3

.subckt pointer_nor2 VDD VSS A B Y
Npa m A VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: series pull-up on the adder path
Npb Y B m VDD pmos_lvt l=20n nfin=3 $ 3 fins: same stack
Nna Y A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one device pulls down alone
Nnb Y B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: same as A
Cw1 m VSS {cwire}
.ends pointer_nor2

* AND-OR-INVERT, Y = !(A1 & A2 | B1 & B2)
.subckt pointer_aoi22 VDD VSS A1 A2 B1 B2 Y
Npa1 u A1 VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npa2 u A2 VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npb1 Y B1 u VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npb2 Y B2 u VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Nna1 Y A1 da VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nna2 da A2 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nnb1 Y B1 db VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nnb2 db B2 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Cw1 u VSS {cwire}
Cw2 da VSS {cwire}
Cw3 db VSS {cwire}
.ends pointer_aoi22

* OR-AND-INVERT, Y = !((A1 | A2) & (B1 | B2))
.subckt pointer_oai22 VDD VSS A1 A2 B1 B2 Y
Npa1 ua A1 VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npa2 Y A2 ua VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npb1 ub B1 VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Npb2 Y B2 ub VDD pmos_lvt l=20n nfin=3 $ 3 fins: two-high pull-up
Nna1 d A1 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nna2 d A2 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nnb1 Y B1 d VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Nnb2 Y B2 d VSS nmos_lvt l=20n nfin=2 $ 2 fins: two-high pull-down
Cw1 ua VSS {cwire}
Cw2 ub VSS {cwire}
Cw3 d VSS {cwire}
.ends pointer_oai22

* MIRROR MAJORITY, Y = !maj(A, B, C)
.subckt pointer_majn VDD VSS A B C Y
Np1 u A VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: carry path, two-high pull-up
Np2 u B VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: carry path, two-high pull-up
Np3 Y C u VDD pmos_lvt l=20n nfin=3 $ 3 fins: carry path, two-high pull-up
Np4 v A VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: carry path, two-high pull-up
Np5 Y B v VDD pmos_lvt l=20n nfin=3 $ 3 fins: carry path, two-high pull-up
Nn1 d C VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: carry path, two-high pull-down
Nn2 Y A d VSS nmos_lvt l=20n nfin=2 $ 2 fins: carry path, two-high pull-down
Nn3 Y B d VSS nmos_lvt l=20n nfin=2 $ 2 fins: carry path, two-high pull-down
Nn4 e A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: carry path, two-high pull-down
Nn5 Y B e VSS nmos_lvt l=20n nfin=2 $ 2 fins: carry path, two-high pull-down
Cw1 u VSS {cwire}
Cw2 v VSS {cwire}
Cw3 d VSS {cwire}
Cw4 e VSS {cwire}
.ends pointer_majn

* STATIC XOR, TRUE INPUTS ONLY
.subckt pointer_xor2 VDD VSS A B Y
Nia an A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: local complement of A
Nja an A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: local complement of A
Nib bn B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: local complement of B
Njb bn B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: local complement of B
Np1 u1 A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: pull-up for A low, B high
Np2 Y bn u1 VDD pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Np3 u2 an VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: pull-up for A high, B low
Np4 Y B u2 VDD pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Nn1 Y A d1 VSS nmos_lvt l=20n nfin=2 $ 2 fins: pull-down for A and B high
Nn2 d1 B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Nn3 Y an d2 VSS nmos_lvt l=20n nfin=2 $ 2 fins: pull-down for A and B low
Nn4 d2 bn VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Cw1 an VSS {cwire}
Cw2 bn VSS {cwire}
Cw3 u1 VSS {cwire}
Cw4 u2 VSS {cwire}
Cw5 d1 VSS {cwire}
Cw6 d2 VSS {cwire}
.ends pointer_xor2

* STATIC XNOR, TRUE INPUTS ONLY
.subckt pointer_xnor2 VDD VSS A B Y
Nia an A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: local complement of A
Nja an A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: local complement of A
Nib bn B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: local complement of B
Njb bn B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: local complement of B
Np1 u1 A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: pull-up for A and B low
Np2 Y B u1 VDD pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Np3 u2 an VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: pull-up for A and B high
Np4 Y bn u2 VDD pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Nn1 Y A d1 VSS nmos_lvt l=20n nfin=2 $ 2 fins: pull-down for A high, B low
Nn2 d1 bn VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Nn3 Y an d2 VSS nmos_lvt l=20n nfin=2 $ 2 fins: pull-down for A low, B high
Nn4 d2 B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Cw1 an VSS {cwire}
Cw2 bn VSS {cwire}
Cw3 u1 VSS {cwire}
Cw4 u2 VSS {cwire}
Cw5 d1 VSS {cwire}
Cw6 d2 VSS {cwire}
.ends pointer_xnor2
