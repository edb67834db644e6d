//==============================================================================
// verilog_block_tb.v   block walk Z J K SE0 J Z
//==============================================================================

`timescale 1ns/10ps
module verilog_block_tb;

  localparam real STEP = 1000.0;    // ns, several LSBUF enable delays

  reg  DAT_P, DAT_M, OE_N, BIAS_EN_N;
  wire DP, DM;

  supply1 VDD;
  supply0 VSS;

  omslope_block dut (
    .DAT_P     (DAT_P),
    .DAT_M     (DAT_M),
    .OE_N      (OE_N),
    .BIAS_EN_N (BIAS_EN_N),
    .DP        (DP),
    .DM        (DM),
    .VDD       (VDD),
    .VSS       (VSS)
  );

  //----------------------------------------------------------------------------
  // Log
  //----------------------------------------------------------------------------

  always @(DAT_P) if ($realtime > 0) $display("input %0.3f DAT_P %b", $realtime, DAT_P);
  always @(DAT_M) if ($realtime > 0) $display("input %0.3f DAT_M %b", $realtime, DAT_M);
  always @(OE_N)  if ($realtime > 0) $display("input %0.3f OE_N %b", $realtime, OE_N);
  always @(DP)    if ($realtime > STEP / 2) $display("pad %0.3f DP %b", $realtime, DP);
  always @(DM)    if ($realtime > STEP / 2) $display("pad %0.3f DM %b", $realtime, DM);

  //----------------------------------------------------------------------------
  // Walk
  //----------------------------------------------------------------------------

  // Z holds J on the data inputs, so that each step moves one group of
  // inputs: the output enable or the data.
  initial begin
    {DAT_P, DAT_M, OE_N, BIAS_EN_N} = 4'b1010;
    $display("input %0.3f DAT_P %b", $realtime, DAT_P);
    $display("input %0.3f DAT_M %b", $realtime, DAT_M);
    $display("input %0.3f OE_N %b", $realtime, OE_N);

    #(STEP / 2) $display("settled %0.3f DP %b DM %b", $realtime, DP, DM);
    #(STEP / 2);

    OE_N = 1'b0;                            // J
    #STEP {DAT_P, DAT_M} = 2'b01;           // K
    #STEP DAT_M = 1'b0;                     // SE0
    #STEP DAT_P = 1'b1;                     // J
    #STEP OE_N  = 1'b1;                     // Z

    #STEP $display("end %0.3f", $realtime);
  end

endmodule
