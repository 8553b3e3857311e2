.subckt gazfa VDD VSS REF EN HOLD PUMP_EN RSTB B0 B1 B2 B3 SAFE I0 I1 I2 I3 C0 C1 C2 C3 CLK_OUT QUARTER FB VCTRL

* LOOP
Xbias VDD VSS EN ipump ireg ibuf vhold bias
Xpfd VDD VSS REF FB up upb dn dnb pfd
Xpump VDD VSS PUMP_EN ipump up upb dn dnb VCTRL pump
Xfilter VSS VCTRL HOLD vhold filter
Xregulator VDD VSS EN ireg VCTRL vreg regulator
Xring vreg VSS B0 B1 B2 B3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xdivider VDD VSS iso0 RSTB FB divider

* PHASE BUFFERS
* Every buffer drives one mux input and one isolating inverter, so all eight
* phases see the same load. Only phase 0's inverter goes on to the divider.
Xbuffer0 VDD VSS p0 p4 ibuf ph0 buffer
Xbuffer1 VDD VSS p1 p5 ibuf ph1 buffer
Xbuffer2 VDD VSS p2 p6 ibuf ph2 buffer
Xbuffer3 VDD VSS p3 p7 ibuf ph3 buffer
Xbuffer4 VDD VSS p4 p0 ibuf ph4 buffer
Xbuffer5 VDD VSS p5 p1 ibuf ph5 buffer
Xbuffer6 VDD VSS p6 p2 ibuf ph6 buffer
Xbuffer7 VDD VSS p7 p3 ibuf ph7 buffer
Np_iso0 iso0 ph0 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: drives the divider clock
Nn_iso0 iso0 ph0 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso1 iso1 ph1 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso1 iso1 ph1 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso2 iso2 ph2 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso2 iso2 ph2 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso3 iso3 ph3 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso3 iso3 ph3 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso4 iso4 ph4 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso4 iso4 ph4 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso5 iso5 ph5 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso5 iso5 ph5 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso6 iso6 ph6 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso6 iso6 ph6 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS
Np_iso7 iso7 ph7 VDD VDD pmos_lvt l=20n nfin=2 ; 2 fins: load equal to phase 0's
Nn_iso7 iso7 ph7 VSS VSS nmos_lvt l=20n nfin=2 ; 2 fins: as the PMOS

* SYNTHESIZER
Xsynthesizer VDD VSS RSTB SAFE ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 I0 I1 I2 I3 C0 C1 C2 C3 CLK_OUT QUARTER synthesizer

* WIRE LOADS
Cw1 ipump VSS {cwire}
Cw2 ireg VSS {cwire}
Cw3 ibuf VSS {cwire}
Cw4 vhold VSS {cwire}
Cw5 up VSS {cwire}
Cw6 upb VSS {cwire}
Cw7 dn VSS {cwire}
Cw8 dnb VSS {cwire}
Cw9 vreg VSS {cwire}
Cw10 ph0 VSS {cwire}
Cw11 ph1 VSS {cwire}
Cw12 ph2 VSS {cwire}
Cw13 ph3 VSS {cwire}
Cw14 ph4 VSS {cwire}
Cw15 ph5 VSS {cwire}
Cw16 ph6 VSS {cwire}
Cw17 ph7 VSS {cwire}
Cw18 iso0 VSS {cwire}
Cw19 iso1 VSS {cwire}
Cw20 iso2 VSS {cwire}
Cw21 iso3 VSS {cwire}
Cw22 iso4 VSS {cwire}
Cw23 iso5 VSS {cwire}
Cw24 iso6 VSS {cwire}
Cw25 iso7 VSS {cwire}
.ends gazfa
