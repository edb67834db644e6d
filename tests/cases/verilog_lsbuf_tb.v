//==============================================================================
// verilog_lsbuf_tb.v   one LSBUF through every enable order
//==============================================================================

`timescale 1ns/10ps
module verilog_lsbuf_tb;

  localparam real STEP = 1000.0;    // ns, several enable delays
  localparam real GAP  = 0.1;       // ns, between enables apart

  reg  P_EN, N_EN_N;
  wire PAD;

  oms_lsbuf_integrator dut (.P_EN (P_EN), .N_EN_N (N_EN_N), .PAD (PAD));

  //----------------------------------------------------------------------------
  // Log
  //----------------------------------------------------------------------------

  always @(P_EN)   if ($realtime > 0) $display("input %0.3f P_EN %b", $realtime, P_EN);
  always @(N_EN_N) if ($realtime > 0) $display("input %0.3f N_EN_N %b", $realtime, N_EN_N);
  always @(PAD)    if ($realtime > STEP / 2) $display("pad %0.3f PAD %b", $realtime, PAD);

  //----------------------------------------------------------------------------
  // Walk
  //----------------------------------------------------------------------------

  initial begin
    {P_EN, N_EN_N} = 2'b01;
    $display("input %0.3f P_EN %b", $realtime, P_EN);
    $display("input %0.3f N_EN_N %b", $realtime, N_EN_N);

    #(STEP / 2) $display("settled %0.3f PAD %b", $realtime, PAD);
    #(STEP / 2);

    // Z to J, then J to K and K to J at once
    P_EN = 1'b1;
    #STEP {P_EN, N_EN_N} = 2'b00;
    #STEP {P_EN, N_EN_N} = 2'b11;

    // P_EN first
    #STEP P_EN   = 1'b0;
    #GAP  N_EN_N = 1'b0;
    #STEP P_EN   = 1'b1;
    #GAP  N_EN_N = 1'b1;

    // N_EN_N first
    #STEP N_EN_N = 1'b0;
    #GAP  P_EN   = 1'b0;
    #STEP N_EN_N = 1'b1;
    #GAP  P_EN   = 1'b1;

    // J to the illegal state and on to Z
    #STEP N_EN_N = 1'b0;
    #STEP {P_EN, N_EN_N} = 2'b01;

    // Z to K and back
    #STEP N_EN_N = 1'b0;
    #STEP N_EN_N = 1'b1;

    #STEP $display("end %0.3f", $realtime);
  end

endmodule
