.subckt cell IN OUT VDD VSS
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n
.ends cell
