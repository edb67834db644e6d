//==============================================================================
// oms_lsbuf_integrator.v   reference LSBUF model, delays by omslope.specify
//==============================================================================

`timescale 1ns/10ps
`celldefine
module oms_lsbuf_integrator (P_EN, N_EN_N, PAD, NBIAS1, NBIAS2, PBIAS1, PBIAS2,
                             CNTR, CBIAS_N, CBIAS_P);

  input  P_EN, N_EN_N;
  input  NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P;
  inout  PAD;

  // P_EN high with N_EN_N low is not a legal input
  assign PAD = (P_EN & N_EN_N)   ? 1'b1 :
               (!P_EN & !N_EN_N) ? 1'b0 :
               (!P_EN & N_EN_N)  ? 1'bz : 1'bx;

  specify
    (N_EN_N => PAD) = (1.315, 126.187);
    (P_EN => PAD)   = (125.177, 1.214);
  endspecify

endmodule
`endcelldefine
