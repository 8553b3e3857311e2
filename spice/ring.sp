.subckt ring VREG VSS B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7

* STAGES
* Each stage is a pair of NAND gates, each taking one side of the previous stage
* and the other gate's output. The last stage feeds the first with its sides
* swapped, so the four stages give eight phases 50 ps apart at 2.5 GHz.
X0a VREG VSS P3 P4 P0 ring_nand
X0b VREG VSS P7 P0 P4 ring_nand
X1a VREG VSS P0 P1 P5 ring_nand
X1b VREG VSS P4 P5 P1 ring_nand
X2a VREG VSS P5 P6 P2 ring_nand
X2b VREG VSS P1 P2 P6 ring_nand
X3a VREG VSS P2 P3 P7 ring_nand
X3b VREG VSS P6 P7 P3 ring_nand

* NODE LOADS
X0 VREG VSS P0 B0 B1 B2 B3 ring_load
X1 VREG VSS P1 B0 B1 B2 B3 ring_load
X2 VREG VSS P2 B0 B1 B2 B3 ring_load
X3 VREG VSS P3 B0 B1 B2 B3 ring_load
X4 VREG VSS P4 B0 B1 B2 B3 ring_load
X5 VREG VSS P5 B0 B1 B2 B3 ring_load
X6 VREG VSS P6 B0 B1 B2 B3 ring_load
X7 VREG VSS P7 B0 B1 B2 B3 ring_load

* WIRE LOADS
Cw0 P0 VSS {cwire}
Cw1 P1 VSS {cwire}
Cw2 P2 VSS {cwire}
Cw3 P3 VSS {cwire}
Cw4 P4 VSS {cwire}
Cw5 P5 VSS {cwire}
Cw6 P6 VSS {cwire}
Cw7 P7 VSS {cwire}
.ends ring

* The data input sits next to the output and the cross-coupled input next to
* VSS, so the stack node is already low when the data edge arrives. The gates
* use the minimum length, because at 0.42 V a ring of 40 nm devices reaches
* only 2.5 GHz with no band capacitance at all.
.subckt ring_nand VREG VSS DATA CROSS OUT
Npd OUT DATA VREG VREG pmos_lvt l=20n nfin=128 ; 128 fins: Vt mismatch and flicker noise set the size, 0.28 mW at 2.5 GHz
Npc OUT CROSS VREG VREG pmos_lvt l=20n nfin=128 ; 128 fins: latch pull-up, equal to the data side
Nnd OUT DATA mid VSS nmos_lvt l=20n nfin=192 ; 192 fins: stack of two, matches the pull-up
Nnc mid CROSS VSS VSS nmos_lvt l=20n nfin=192 ; 192 fins: as the data device
Cw1 mid VSS {cwire}
.ends ring_nand

* Band capacitors switched at their bottom plates, so the switches see VSS at
* the source and the full band-code swing at the gate. An idle bottom plate is
* held near VREG by a weak pull-up, so it never swings below VSS and turns its
* own switch on.
.subckt ring_load VREG VSS NODE B0 B1 B2 B3
Cfix NODE VSS {16f*cscale}
C0 NODE s0 {3f*cscale}
C1 NODE s1 {6f*cscale}
C2 NODE s2 {12f*cscale}
C3 NODE s3 {24f*cscale}
Ns0 s0 B0 VSS VSS nmos_lvt l=20n nfin=8 ; 8 fins: RC under 2 ps on 3 fF
Ns1 s1 B1 VSS VSS nmos_lvt l=20n nfin=16 ; 16 fins: scaled with the capacitor
Ns2 s2 B2 VSS VSS nmos_lvt l=20n nfin=32 ; 32 fins: scaled with the capacitor
Ns3 s3 B3 VSS VSS nmos_lvt l=20n nfin=64 ; 64 fins: scaled with the capacitor
Nu0 s0 B0 VREG VREG pmos_lvt l=80n nfin=1 ; 1 fin, long: weak, so an idle capacitor stays off the node
Nu1 s1 B1 VREG VREG pmos_lvt l=80n nfin=1 ; as bit 0
Nu2 s2 B2 VREG VREG pmos_lvt l=80n nfin=1 ; as bit 0
Nu3 s3 B3 VREG VREG pmos_lvt l=80n nfin=1 ; as bit 0
Cw1 s0 VSS {cwire}
Cw2 s1 VSS {cwire}
Cw3 s2 VSS {cwire}
Cw4 s3 VSS {cwire}
.ends ring_load
