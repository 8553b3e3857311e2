.subckt toggle VDD VSS CLK RSTB OUT QUARTER HALF LOAD

* CLOCK BUFFERS
* The flip-flop of CLK_OUT has a clock buffer and an output path of its own, so its delay does
* not move with the state of the other three flip-flops.
Xck1 VDD VSS CLK ckb toggle_inv
Xck2 VDD VSS ckb ck toggle_inv3
Xch1 VDD VSS CLK chb toggle_inv
Xch2 VDD VSS chb ch toggle_inv
Xcf VDD VSS CLK ckfall toggle_inv

* RESET RELEASE
* RSTB clears both flops at once and is released through them on falling mux edges, so the counter
* leaves clear while the mux output is low and its first edge is a mux rising edge. The first flop
* evaluates at once when RSTB rises with the mux output low. That is harmless, because the second
* flop samples it at the next falling edge, half a ring period later in the SAFE mode of reset.
* Both flops keep their output stage, so that an evaluation cut short by the clock resolves to a rail
* within the half period instead of being held half-way and finished on the second flop's own edge.
Xfr1 VDD VSS VDD ckfall RSTB release_first toggle_flopkeep
Xfr2 VDD VSS release_first ckfall RSTB release toggle_flopkeep
Xrn VDD VSS release release_n toggle_inv

* COUNTER
* h is CLK_OUT and flips on every mux edge, m flips when CLK_OUT rises and q flips when CLK_OUT
* rises with m high, so q is CLK_OUT/4 with its rising edge on a CLK_OUT rising edge.
* The data of h and m (dh, dm) is held low until release is high. A cleared flop whose data is low
* evaluates nothing, so release may come before or after ck and ch fall, and only the data's setup to
* the next clock rise matters, about half a mux period.
Xfh VDD VSS dh ch release h hout toggle_flop2
Xhn VDD VSS h hn toggle_inv
Xdh VDD VSS h release_n dh toggle_nor2
Xdm VDD VSS m dh dm toggle_xor2
Xfm VDD VSS dm ck release m toggle_flop
Xmn VDD VSS m mn toggle_inv
Xtq VDD VSS h mn tq toggle_nor2
Xdq VDD VSS q tq dq toggle_xor2
Xfq VDD VSS dq ck release q toggle_flop

* LOAD
* Registered, so it can't glitch. It is high for the half cycle before the first CLK_OUT rising
* edge after each QUARTER rising edge, and falls just after that edge.
Xqn VDD VSS q qn toggle_inv
Xdln VDD VSS h mn q dln toggle_nand3
Xdl VDD VSS dln dl toggle_inv
Xfl VDD VSS dl ck release l toggle_flop

* OUTPUT BUFFERS
Xbo0 VDD VSS hout houtn toggle_inv
Xbo1 VDD VSS houtn OUT toggle_inv3
Xbh1 VDD VSS hn HALF toggle_inv
* QUARTER goes through four more stages than CLK_OUT, so its edge follows the CLK_OUT edge of the
* same mux edge by 15 ps or more and never races it.
Xbq1 VDD VSS qn qd1 toggle_inv
Xbq2 VDD VSS qd1 qd2 toggle_inv
Xbq3 VDD VSS qd2 qd3 toggle_inv
Xbq4 VDD VSS qd3 qd4 toggle_inv
Xbq5 VDD VSS qd4 QUARTER toggle_inv3
Xbl1 VDD VSS l ln toggle_inv
Xbl2 VDD VSS ln LOAD toggle_inv

* WIRE LOADS
Cw1 ckb VSS {cwire}
Cw2 ck VSS {cwire}
Cw3 chb VSS {cwire}
Cw4 ch VSS {cwire}
Cw5 h VSS {cwire}
Cw6 hout VSS {cwire}
Cw7 hn VSS {cwire}
Cw8 dm VSS {cwire}
Cw9 m VSS {cwire}
Cw10 mn VSS {cwire}
Cw11 tq VSS {cwire}
Cw12 dq VSS {cwire}
Cw13 q VSS {cwire}
Cw14 qn VSS {cwire}
Cw15 dln VSS {cwire}
Cw16 dl VSS {cwire}
Cw17 l VSS {cwire}
Cw18 ln VSS {cwire}
Cw19 houtn VSS {cwire}
Cw20 qd1 VSS {cwire}
Cw21 qd2 VSS {cwire}
Cw22 qd3 VSS {cwire}
Cw23 qd4 VSS {cwire}
Cw24 OUT VSS {cwire}
Cw25 HALF VSS {cwire}
Cw26 QUARTER VSS {cwire}
Cw27 LOAD VSS {cwire}
Cw28 ckfall VSS {cwire}
Cw29 release_first VSS {cwire}
Cw30 release VSS {cwire}
Cw31 release_n VSS {cwire}
Cw32 dh VSS {cwire}
.ends toggle

* TSPC FLIP-FLOP, RISING EDGE, CLEARED BY RSTB LOW
.subckt toggle_flop VDD VSS D CK RSTB Q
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
.ends toggle_flop

* THE SAME, WITH A KEEPER ON THE OUTPUT STAGE
.subckt toggle_flopkeep VDD VSS D CK RSTB Q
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
Nk1 qb Q VDD VDD pmos_lvt l=40n nfin=1 $ 1 fin at twice the length: keeper, weaker than the clear device and the stack
Nk2 qb Q VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin at twice the length: keeper, weaker than the output stage pull-up
Cw1 x VSS {cwire}
Cw2 a VSS {cwire}
Cw3 b VSS {cwire}
Cw4 y VSS {cwire}
Cw5 qb VSS {cwire}
Cw6 z VSS {cwire}
Cw7 w VSS {cwire}
.ends toggle_flopkeep

* THE SAME AS toggle_flop, WITH A SECOND OUTPUT FOR CLK_OUT ONLY
.subckt toggle_flop2 VDD VSS D CK RSTB Q Q2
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
Np8 Q2 qb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: CLK_OUT path, same as Q
Nn8 Q2 qb VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: CLK_OUT path, same as Q
.ends toggle_flop2

.subckt toggle_inv VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: fan-out of one to three gates
Nn Y A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: balanced with the pull-up
.ends toggle_inv

.subckt toggle_inv3 VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: clock and output lines
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: balanced with the pull-up
.ends toggle_inv3

.subckt toggle_nor2 VDD VSS A B Y
Npa m A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: counter logic, not critical
Npb Y B m VDD pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Nna Y A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one device pulls down alone
Nnb Y B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: same as A
Cw1 m VSS {cwire}
.ends toggle_nor2

.subckt toggle_nand3 VDD VSS A B C Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one device pulls up alone
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Npc Y C VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Nna Y A m1 VSS nmos_lvt l=20n nfin=2 $ 2 fins: counter logic, not critical
Nnb m1 B m2 VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Nnc m2 C VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down
Cw1 m1 VSS {cwire}
Cw2 m2 VSS {cwire}
.ends toggle_nand3

* STATIC XOR, TRUE INPUTS ONLY
.subckt toggle_xor2 VDD VSS A B Y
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
.ends toggle_xor2
