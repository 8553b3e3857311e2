.subckt synthesizer VDD VSS RSTB SAFE P0 P1 P2 P3 P4 P5 P6 P7 I0 I1 I2 I3 C0 C1 C2 C3 CLK_OUT QUARTER
Xpointer VDD VSS muxout RSTB SAFE load half I0 I1 I2 I3 C0 C1 C2 C3 s0 s1 s2 s3 s4 s5 s6 s7 pointer
Xmux VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 s0 s1 s2 s3 s4 s5 s6 s7 muxout mux
Xtoggle VDD VSS muxout RSTB CLK_OUT QUARTER half load toggle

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
