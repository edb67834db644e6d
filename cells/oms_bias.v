//==============================================================================
// oms_bias.v           BIAS cell model
//==============================================================================

`timescale 1ns/10ps
`celldefine
module oms_bias (BIAS_EN_N, NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P
`ifdef USE_POWER_PINS
                 , VDD, VSS
`endif
                 );

  input  BIAS_EN_N;
  output NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P;
`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif

  // The bias outputs are analog voltages, which the model leaves at z.
  assign {NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P} = 7'bz;

endmodule
`endcelldefine
