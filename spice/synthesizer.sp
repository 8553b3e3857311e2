.subckt synthesizer VDD VSS RSTB SAFE P0 P1 P2 P3 P4 P5 P6 P7 I0 I1 I2 I3 C0 C1 C2 C3 CLK_OUT QUARTER
Xpointer vcells VSS muxout RSTB SAFE load half I0 I1 I2 I3 C0 C1 C2 C3 s0 s1 s2 s3 s4 s5 s6 s7 pointer
Xmux vcells VSS P0 P1 P2 P3 P4 P5 P6 P7 s0 s1 s2 s3 s4 s5 s6 s7 muxout mux
Xtoggle vcells VSS muxout RSTB CLK_OUT QUARTER half load toggle

* SUPPLY FILTER
* The cells run from VDD through a low-pass, so a VDD step moves the edges over many output cycles
* and not all in the cycle that holds it. The phase buffers stay on VDD.
Rcells VDD vcells {50*rscale} ; 5 ns with Ccells, and about 5 mV of drop at the cells' 0.1 mA
Ccells vcells VSS {100p*cscale} ; a 35 mV step then moves a period by under 0.5 ps of the cells' delay

* ROUTES BETWEEN THE BLOCKS
Cw1 muxout VSS {cwire}
Cw2 half VSS {cwire}
Cw3 load VSS {cwire}
Cw4 s0 VSS {cwire}
Cw5 s1 VSS {cwire}
Cw6 s2 VSS {cwire}
Cw7 s3 VSS {cwire}
Cw8 s4 VSS {cwire}
Cw9 s5 VSS {cwire}
Cw10 s6 VSS {cwire}
Cw11 s7 VSS {cwire}
.ends synthesizer
