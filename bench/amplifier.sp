* amplifier.sp         Gain and swing of both LSBUF amplifiers
*==============================================================================
.include "../cells/oms_bias.spice"
.include "../cells/oms_lsbuf_integrator.spice"

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vben   ben    0  0
vhi    hi     0  {vdd}
vlo    lo     0  0
vdelta delta  0  0

*------------------------------------------------------------------------------
* Cells
*------------------------------------------------------------------------------
* XN has its N side enabled (tail-up amplifier into NDRV) and XP its P side
* (tail-down amplifier into PDRV). SUM is driven at CNTR plus the swept offset
* through a buffer, so that the unit current does not load the string, and the
* pads are held so that the loop through C1 is open. The cells take CNTR
* through a buffer too, because RD of each cell carries the swept offset.
xbias ben nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0 oms_bias
bcntr cntrb   0  v = v(cntr)
xn    lo lo padn nbias1 nbias2 pbias1 pbias2 cntrb cbias_n cbias_p vdd 0
+ oms_lsbuf_integrator
xp    hi hi padp nbias1 nbias2 pbias1 pbias2 cntrb cbias_n cbias_p vdd 0
+ oms_lsbuf_integrator
bsn   xn.sum  0  v = v(cntr) + v(delta)
bsp   xp.sum  0  v = v(cntr) + v(delta)
vpadn padn    0  {vdd/2}
vpadp padp    0  {vdd/2}

*------------------------------------------------------------------------------
* Steering copies
*------------------------------------------------------------------------------
* With the output gate held at mid supply, the output node takes whatever the
* tail sends it, so the split of the tail between the inputs can be read.
xns   lo lo padn nbias1 nbias2 pbias1 pbias2 cntrb cbias_n cbias_p vdd 0
+ oms_lsbuf_integrator
xps   hi hi padp nbias1 nbias2 pbias1 pbias2 cntrb cbias_n cbias_p vdd 0
+ oms_lsbuf_integrator
bsns  xns.sum   0  v = v(cntr) + v(delta)
bsps  xps.sum   0  v = v(cntr) + v(delta)
vndrv xns.ndrv  0  {vdd/2}
vpdrv xps.pdrv  0  {vdd/2}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.options noopiter

.control
save all @n.xns.xp7.nsg13_hv_pmos[ids] @n.xns.xp5.nsg13_hv_pmos[ids]
+ @n.xps.xn7.nsg13_hv_nmos[ids] @n.xps.xn5.nsg13_hv_nmos[ids]
dc vdelta -0.3 0.3 1m

* output swing
let ndrv       = v(xn.ndrv)
let pdrv       = v(xp.pdrv)
let ndrv_min_v = vecmin(ndrv)
let ndrv_max_v = vecmax(ndrv)
let pdrv_min_v = vecmin(pdrv)
let pdrv_max_v = vecmax(pdrv)

* gain at the steepest point
let gain_n = vecmax(abs(deriv(ndrv)))
let gain_p = vecmax(abs(deriv(pdrv)))

* offset at mid swing
let ndrv_mid = 0.5*(ndrv_min_v + ndrv_max_v)
let pdrv_mid = 0.5*(pdrv_min_v + pdrv_max_v)
meas dc offset_n_v when ndrv=ndrv_mid cross=1
meas dc offset_p_v when pdrv=pdrv_mid cross=1

* tail steering
let share_n = abs(@n.xns.xp7.nsg13_hv_pmos[ids])/abs(@n.xns.xp5.nsg13_hv_pmos[ids])
let share_p = abs(@n.xps.xn7.nsg13_hv_nmos[ids])/abs(@n.xps.xn5.nsg13_hv_nmos[ids])
meas dc steer_n_lo when share_n=0.9 cross=1
meas dc steer_n_hi when share_n=0.1 cross=1
meas dc steer_p_lo when share_p=0.1 cross=1
meas dc steer_p_hi when share_p=0.9 cross=1

let offset_n_mv = offset_n_v*1e3
let offset_p_mv = offset_p_v*1e3
let steer_n_mv  = (steer_n_hi - steer_n_lo)*1e3
let steer_p_mv  = (steer_p_hi - steer_p_lo)*1e3
print gain_n gain_p offset_n_mv offset_p_mv
print ndrv_min_v ndrv_max_v pdrv_min_v pdrv_max_v
print steer_n_mv steer_p_mv
.endc
.end
