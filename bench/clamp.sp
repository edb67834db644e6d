* clamp.sp             SUM clamp conduction gap
*==============================================================================
.include "../cells/oms_bias.spice"
.include "../cells/oms_lsbuf_integrator.spice"

*------------------------------------------------------------------------------
* Supplies and enables
*------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vben  ben   0  0
vpen  pen   0  0
vnen  nen   0  {vdd}
vpad  pad   0  {vdd/2}

*------------------------------------------------------------------------------
* Cells
*------------------------------------------------------------------------------
* The LSBUF is disabled, so P1 and N1 are cut off and the amplifiers carry no
* current, and SUM is forced from outside through its inner net. The cell
* takes CNTR through a buffer, so that RD does not pull the string with SUM.
xbias ben nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0 oms_bias
bcntr cntrb 0  v = v(cntr)
xdut  pen nen pad nbias1 nbias2 pbias1 pbias2 cntrb cbias_n cbias_p vdd 0
+ oms_lsbuf_integrator
vsum  xdut.sum  0  dc {vdd/2}

*------------------------------------------------------------------------------
* Mirror test units
*------------------------------------------------------------------------------
xtn   tn  nbias1  0    0    sg13_hv_nmos  w=8u      l=2u  ng=20  m=1
vtn   tn  0       {vdd/2}
xtp   tp  pbias1  vdd  vdd  sg13_hv_pmos  w=31.36u  l=2u  ng=32  m=1
vtp   tp  0       {vdd/2}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.options noopiter

.control
save all @n.xdut.xcn1.nsg13_hv_nmos[ids] @n.xdut.xcp1.nsg13_hv_pmos[ids]

* units and centre
op
let iunit_n  = -i(vtn)
let iunit_p  = i(vtp)
let centre   = v(cntr)
let sweep_lo = centre - 0.6
let sweep_hi = centre + 0.6
set iunit_n  = "$&iunit_n"
set iunit_p  = "$&iunit_p"
set centre   = "$&centre"
set sweep_lo = "$&sweep_lo"
set sweep_hi = "$&sweep_hi"
print iunit_n iunit_p centre

* clamp currents at CNTR
alter vsum dc = $centre
op
let icn1_ua = abs(@n.xdut.xcn1.nsg13_hv_nmos[ids])*1e6
let icp1_ua = abs(@n.xdut.xcp1.nsg13_hv_pmos[ids])*1e6
print icn1_ua icp1_ua

* slow sweep of SUM
dc vsum $sweep_lo $sweep_hi 1m
let icn1 = abs(@n.xdut.xcn1.nsg13_hv_nmos[ids])
let icp1 = abs(@n.xdut.xcp1.nsg13_hv_pmos[ids])
meas dc sum_cn1_v when icn1=$iunit_n fall=1
meas dc sum_cp1_v when icp1=$iunit_p rise=1

* gap figures
let gap_v         = sum_cp1_v - sum_cn1_v
let gap_centre_mv = (0.5*(sum_cp1_v + sum_cn1_v) - $centre)*1e3
print gap_v gap_centre_mv
.endc
.end
