* clamp_leak.sp        SUM clamp currents with SUM held at CNTR
*==============================================================================
.include "../cells/oms_bias.spice"
.include "../cells/oms_lsbuf_integrator.spice"

*------------------------------------------------------------------------------
* Supplies and enables
*------------------------------------------------------------------------------
* The LSBUF has supplies of its own, so that with both sides disabled its
* VDD current is CN1's and its VSS current CP1's, to within the off leakage.
vdd    vdd    0  {vdd}
vddl   vddl   0  {vdd}
vssl   vssl   0  0
vben   ben    0  0
vpen   pen    0  0
vnen   nen    0  {vdd}
vpad   pad    0  {vdd/2}

*------------------------------------------------------------------------------
* Cells
*------------------------------------------------------------------------------
xbias  ben nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0 oms_bias
xdut   pen nen pad nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vddl vssl
+      oms_lsbuf_integrator
esum   xdut.sum  0  cntr  0  1

*------------------------------------------------------------------------------
* Mirror test units
*------------------------------------------------------------------------------
xtn    tn  nbias1  0    0    sg13_hv_nmos  w=8u      l=2u  ng=20  m=1
vtn    tn  0       {vdd/2}
xtp    tp  pbias1  vdd  vdd  sg13_hv_pmos  w=31.36u  l=2u  ng=32  m=1
vtp    tp  0       {vdd/2}

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
.options noopiter
.control
op
let iunit_n   = -i(vtn)
let iunit_p   = i(vtp)
let icn1_pct  = -i(vddl)/iunit_n*100
let icp1_pct  = i(vssl)/iunit_p*100
print icn1_pct icp1_pct
.endc
.end
