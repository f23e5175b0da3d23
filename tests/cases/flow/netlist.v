module timbre_ctrl(clk, prescaler, rst_n);
  input clk;
  input prescaler;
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
  DFFASRHQNx1_ASAP7_75t_R \dither.fine_code[4]$_DFF_PN1_  (
    .CLK(prescaler),
    .D(_0010_),
    .QN(_0011_),
    .RESETN(_0001_),
    .SETN(_0002_)
  );
  (* src = "rtl/timbre_dither.sv:40.5" *)
  DFFASRHQNx1_ASAP7_75t_R \dither.sync1$_DFF_PN0_  (
    .CLK(prescaler),
    .D(\filter.handover ),
    .QN(_0012_)
  );
  DFFASRHQNx1_ASAP7_75t_R \prescaler_seen$_DFF_PN0_  (
    .CLK(_0013_),
    .D(prescaler),
    .QN(_0014_)
  );
endmodule
