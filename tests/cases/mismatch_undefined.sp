.subckt cell IN OUT VDD VSS
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Xinner IN OUT VDD VSS missing_gate
.ends cell
