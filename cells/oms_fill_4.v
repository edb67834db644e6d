//==============================================================================
// oms_fill_4.v         filler model, supply ports only
//==============================================================================

`timescale 1ns/10ps
`celldefine
module oms_fill_4 (
`ifdef USE_POWER_PINS
                   VDD, VSS
`endif
                   );

`ifdef USE_POWER_PINS
  inout  VDD, VSS;
`endif

endmodule
`endcelldefine
