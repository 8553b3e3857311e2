.subckt pair A B Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=2 ; pull-up
Nn Y B VSS VSS nmos_lvt l=40n
+ nfin=4
Cw Y VSS 1f
.ends pair

.subckt cell IN OUT VDD VSS
Xleft IN IN mid VDD VSS pair
Xright mid mid OUT VDD VSS pair
Ntail OUT IN VSS VSS nmos_lvt l = 20n nfin = 8 $ spaced parameters
.ends cell
