.subckt pfd VDD VSS REF FB UP UPB DN DNB

* INPUT BUFFERS
* Three inverters, because the NAND detector acts on falling inputs. The
* extra stages make the edge at the detector nearly independent of the slew
* on REF and FB, which would otherwise show as a gain step near zero phase.
Npr1 ref1 REF VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: small load on the reference line
Nnr1 ref1 REF VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npr2 ref2 ref1 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: same as every input stage
Nnr2 ref2 ref1 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npr3 refb ref2 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nnr3 refb ref2 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npf1 fb1 FB VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: same as the REF side
Nnf1 fb1 FB VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npf2 fb2 fb1 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nnf2 fb2 fb1 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Npf3 fbb fb2 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nnf3 fbb fb2 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above

* UP HALF
Xua VDD VSS refb upi ua pfd_nand2
Xuo VDD VSS ua ul rstd upi pfd_nand3
Xul VDD VSS ua ulb ul pfd_nand2
Xulb VDD VSS ul rstd ulb pfd_nand2

* DOWN HALF
Xda VDD VSS fbb dni da pfd_nand2
Xdo VDD VSS da dl rstd dni pfd_nand3
Xdl VDD VSS da dlb dl pfd_nand2
Xdlb VDD VSS dl rstd dlb pfd_nand2

* RESET AND ITS DELAY
* Both pulses stay on for the gate delays plus this chain, at least 30 ps at
* the fast corner, so the pump switches open fully near zero phase.
Xrst VDD VSS ua ul da dl rst pfd_nand4
Xd1 VDD VSS rst r1 pfd_inverter
Xd2 VDD VSS r1 r2 pfd_inverter
Xd3 VDD VSS r2 r3 pfd_inverter
Xd4 VDD VSS r3 r4 pfd_inverter
Xd5 VDD VSS r4 r5 pfd_inverter
Xd6 VDD VSS r5 r6 pfd_inverter
Xd7 VDD VSS r6 r7 pfd_inverter
Xd8 VDD VSS r7 rstd pfd_inverter

* OUTPUT DRIVERS
Xuout VDD VSS upi UP UPB pfd_driver
Xdout VDD VSS dni DN DNB pfd_driver

Cw1 ref1 VSS {cwire}
Cw2 ref2 VSS {cwire}
Cw3 refb VSS {cwire}
Cw4 fb1 VSS {cwire}
Cw5 fb2 VSS {cwire}
Cw6 fbb VSS {cwire}
Cw7 ua VSS {cwire}
Cw8 upi VSS {cwire}
Cw9 ul VSS {cwire}
Cw10 ulb VSS {cwire}
Cw11 da VSS {cwire}
Cw12 dni VSS {cwire}
Cw13 dl VSS {cwire}
Cw14 dlb VSS {cwire}
Cw15 rst VSS {cwire}
Cw16 r1 VSS {cwire}
Cw17 r2 VSS {cwire}
Cw18 r3 VSS {cwire}
Cw19 r4 VSS {cwire}
Cw20 r5 VSS {cwire}
Cw21 r6 VSS {cwire}
Cw22 r7 VSS {cwire}
Cw23 rstd VSS {cwire}
Cw24 UP VSS {cwire}
Cw25 UPB VSS {cwire}
Cw26 DN VSS {cwire}
Cw27 DNB VSS {cwire}
.ends pfd

* TRUE AND COMPLEMENT DRIVER
* IN is active low. The complement goes through two inverters and the true
* output through a pass gate and one inverter, and the weak latch between the
* middle nodes pulls their crossings together.
.subckt pfd_driver VDD VSS IN TRUE COMPLEMENT
Np1 a IN VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: matches the pass gate path
Nn1 a IN VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Npt b VSS IN VDD pmos_lvt l=20n nfin=1 ; 1 fin: always on, stands for one inverter delay
Nnt b VDD IN VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Npk1 a b VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: weak latch, aligns a and b
Nnk1 a b VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Npk2 b a VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnk2 b a VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Np2 COMPLEMENT a VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: drives a pump switch gate of up to 16 fins
Nn2 COMPLEMENT a VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as above
Np3 TRUE b VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins: as above
Nn3 TRUE b VSS VSS nmos_lvt l=20n nfin=4 ; 4 fins: as above
Cw1 a VSS {cwire}
Cw2 b VSS {cwire}
.ends pfd_driver

.subckt pfd_inverter VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: delay stage, slow on purpose
Nn Y A VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
.ends pfd_inverter

.subckt pfd_nand2 VDD VSS A B Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: fan-out of two or three gates
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nna Y A s VSS nmos_lvt l=20n nfin=2 ; 2 fins: two in series
Nnb s B VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as above
Cw1 s VSS {cwire}
.ends pfd_nand2

.subckt pfd_nand3 VDD VSS A B C Y
Npa Y A VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: drives the output stage and one gate
Npb Y B VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Npc Y C VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: as above
Nna Y A s1 VSS nmos_lvt l=20n nfin=3 ; 3 fins: three in series
Nnb s1 B s2 VSS nmos_lvt l=20n nfin=3 ; 3 fins: as above
Nnc s2 C VSS VSS nmos_lvt l=20n nfin=3 ; 3 fins: as above
Cw1 s1 VSS {cwire}
Cw2 s2 VSS {cwire}
.ends pfd_nand3

.subckt pfd_nand4 VDD VSS A B C D Y
* Two stacks in parallel with A and C swapped, so that either half of the
* detector ending last sees the same reset delay.
Npa Y A VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: drives the delay chain only
Npb Y B VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Npc Y C VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Npd Y D VDD VDD pmos_lvt l=20n nfin=1 ; 1 fin: as above
Nna1 Y A s1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: four in series, two stacks
Nnc1 s1 C s2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnb1 s2 B s3 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnd1 s3 D VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnc2 Y C t1 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nna2 t1 A t2 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnd2 t2 D t3 VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Nnb2 t3 B VSS VSS nmos_lvt l=20n nfin=1 ; 1 fin: as above
Cw1 s1 VSS {cwire}
Cw2 s2 VSS {cwire}
Cw3 s3 VSS {cwire}
Cw4 t1 VSS {cwire}
Cw5 t2 VSS {cwire}
Cw6 t3 VSS {cwire}
.ends pfd_nand4
