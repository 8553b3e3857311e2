.subckt mux VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 S0 S1 S2 S3 S4 S5 S6 S7 OUT

* INPUT GATES
* The phase sits on the bottom device of every input NAND, so the rising phase sees the same
* already-discharged stack whatever input is selected.
Xg0 VDD VSS S0 P0 g0 mux_gate
Xg1 VDD VSS S1 P1 g1 mux_gate
Xg2 VDD VSS S2 P2 g2 mux_gate
Xg3 VDD VSS S3 P3 g3 mux_gate
Xg4 VDD VSS S4 P4 g4 mux_gate
Xg5 VDD VSS S5 P5 g5 mux_gate
Xg6 VDD VSS S6 P6 g6 mux_gate
Xg7 VDD VSS S7 P7 g7 mux_gate

* OR TREE
* Every tree gate has split stacks, so each of its pins sees the same path and all eight phases
* reach OUT through identical delays.
Xp01 VDD VSS g0 g1 p01 mux_nand2
Xp23 VDD VSS g2 g3 p23 mux_nand2
Xp45 VDD VSS g4 g5 p45 mux_nand2
Xp67 VDD VSS g6 g7 p67 mux_nand2
Xq0 VDD VSS p01 p23 q0 mux_nor2
Xq1 VDD VSS p45 p67 q1 mux_nor2
Xout VDD VSS q0 q1 OUT mux_nand2

* WIRE LOADS
Cw1 g0 VSS {cwire}
Cw2 g1 VSS {cwire}
Cw3 g2 VSS {cwire}
Cw4 g3 VSS {cwire}
Cw5 g4 VSS {cwire}
Cw6 g5 VSS {cwire}
Cw7 g6 VSS {cwire}
Cw8 g7 VSS {cwire}
Cw9 p01 VSS {cwire}
Cw10 p23 VSS {cwire}
Cw11 p45 VSS {cwire}
Cw12 p67 VSS {cwire}
Cw13 q0 VSS {cwire}
Cw14 q1 VSS {cwire}
Cw15 OUT VSS {cwire}
.ends mux

.subckt mux_gate VDD VSS S P Y
Npa Y S VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: phase input load equal to the isolating inverter
Npb Y P VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: matches the phase input
Nna Y S m VSS nmos_lvt l=20n nfin=2 $ 2 fins: select device on top of the stack
Nnb m P VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: phase device next to ground
Cw1 m VSS {cwire}
.ends mux_gate

.subckt mux_nand2 VDD VSS A B Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives one tree gate
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: same as A
Nna1 Y A m1 VSS nmos_lvt l=20n nfin=1 $ 1 fin each in two mirrored stacks: 2-fin drive, equal pins
Nnb1 m1 B VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: lower device of stack one
Nnb2 Y B m2 VSS nmos_lvt l=20n nfin=1 $ 1 fin: upper device of stack two
Nna2 m2 A VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: lower device of stack two
Cw1 m1 VSS {cwire}
Cw2 m2 VSS {cwire}
.ends mux_nand2

.subckt mux_nor2 VDD VSS A B Y
Npa1 m1 A VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins each in two mirrored stacks: 4-fin pull-up, equal pins
Npb1 Y B m1 VDD pmos_lvt l=20n nfin=2 $ 2 fins: lower device of stack one
Npb2 m2 B VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: upper device of stack two
Npa2 Y A m2 VDD pmos_lvt l=20n nfin=2 $ 2 fins: lower device of stack two
Nna Y A VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one device pulls down alone
Nnb Y B VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: same as A
Cw1 m1 VSS {cwire}
Cw2 m2 VSS {cwire}
.ends mux_nor2
