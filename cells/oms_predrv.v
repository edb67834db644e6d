//==============================================================================
// oms_predrv.v         PREDRV logic model, delays by omslope.specify
//==============================================================================

`timescale 1ns/10ps
`celldefine
module oms_predrv (DAT_P, DAT_M, OE_N, P_EN_P, N_EN_N_P, P_EN_M, N_EN_N_M
`ifdef USE_POWER_PINS
                   , VDD, VSS
`endif
                   );

  input  DAT_P, DAT_M, OE_N;
  output P_EN_P, N_EN_N_P, P_EN_M, N_EN_N_M;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif

  // D+ line
  assign P_EN_P   = DAT_P & !OE_N;
  assign N_EN_N_P = DAT_P | OE_N;

  // D- line
  assign P_EN_M   = DAT_M & !OE_N;
  assign N_EN_N_M = DAT_M | OE_N;

  specify
    (DAT_M => N_EN_N_M) = (0.879, 1.078);
    (DAT_M => P_EN_M)   = (0.986, 0.934);
    (DAT_P => N_EN_N_P) = (0.879, 1.078);
    (DAT_P => P_EN_P)   = (0.988, 0.935);
    (OE_N => N_EN_N_M)  = (0.857, 1.071);
    (OE_N => N_EN_N_P)  = (0.857, 1.071);
    (OE_N => P_EN_M)    = (1.128, 1.066);
    (OE_N => P_EN_P)    = (1.131, 1.067);
  endspecify

endmodule
`endcelldefine
