//==============================================================================
// oms_lsbuf_integrator.v   reference LSBUF model, delays by omslope.specify
//==============================================================================

`timescale 1ns/10ps
`celldefine
module oms_lsbuf_integrator (P_EN, N_EN_N, PAD, NBIAS1, NBIAS2, PBIAS1, PBIAS2,
                             CNTR, CBIAS_N, CBIAS_P
`ifdef USE_POWER_PINS
                             , VDD, VSS
`endif
                             );

  input  P_EN, N_EN_N;
  input  NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P;
  inout  PAD;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif

  // delays of each side
  localparam real ENABLE_N_EN_N  = 118.083;
  localparam real DISABLE_N_EN_N = 1.318;
  localparam real ENABLE_P_EN    = 119.158;
  localparam real DISABLE_P_EN   = 1.209;

  // one driver a side
  // A side only leaves z for its own level, so its rise and fall are both
  // its enable delay. P_EN high with N_EN_N low turns both sides on (x).
  bufif1 #(ENABLE_P_EN, ENABLE_P_EN, DISABLE_P_EN)       pull_up   (PAD, 1'b1, P_EN);
  bufif0 #(ENABLE_N_EN_N, ENABLE_N_EN_N, DISABLE_N_EN_N) pull_down (PAD, 1'b0, N_EN_N);

  // With -gspecify, iverilog holds each change until the later of its
  // driver and its path.
  specify
    (N_EN_N => PAD) = (1.318, 118.083, 1.318);
    (P_EN => PAD)   = (119.158, 1.209, 1.209);
  endspecify

endmodule
`endcelldefine
