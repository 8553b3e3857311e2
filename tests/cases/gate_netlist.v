module gazfa_logic(REF, D, Q);
  input REF;
  input D;
  output Q;
  wire _001_;
  wire net7;
  DFFASRHQNx1_ASAP7_75t_R \synth_block.C[3]$_DFF_PN1_  (.CLK(REF),
    .D(D),
    .QN(_001_),
    .RESETN(net7),
    .SETN(net7));
  TIEHIx1_ASAP7_75t_R \synth_block.C[3]$_DFF_PN1__12  (.H(net7));
  DFFASRHQNx1_ASAP7_75t_L count_reg (.CLK(REF), .D(_001_), .QN(Q), .RESETN(net7), .SETN(net7));
  INVx1_ASAP7_75t_R inverter (.A(_001_), .Y());
  TAPCELL_ASAP7_75t_R TAP_0 ();
  FILLERxp5_ASAP7_75t_R FILLER_1 ();
  TAPCELL_ASAP7_75t_R TAP_1 ();
endmodule
