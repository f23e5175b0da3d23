module timbre_ctrl(clk, rst_n);
  input clk;
  input rst_n;
  DFFASRHQNx1_ASAP7_75t_R \counter.fill[0]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(_1708_),
    .QN(_0086_),
    .RESETN(_0001_),
    .SETN(_0002_)
  );
  AND2x2_ASAP7_75t_R _4407_ (
    .A(_0003_),
    .B(_0004_),
    .Y(_0005_)
  );
  DFFASRHQNx1_ASAP7_75t_R \early_sample$_DFF_NN0_  (
    .CLK(_0006_),
    .D(early),
    .QN(_0007_)
  );
  DFFASRHQNx1_ASAP7_75t_R \filter.integrator[10]$_DFF_PN1_  (
    .CLK(clk),
    .D(_0008_),
    .QN(_0009_)
  );
endmodule
