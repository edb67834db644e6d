* transmitter_held.sp  supply current of each transmitter cell, inputs held
*==============================================================================
.include "../../cells/oms_bias.spice"
.include "../../cells/oms_predrv.spice"
.include "../../cells/oms_lsbuf_integrator.spice"

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* Each instance has a VDD source of its own, so that the current of a cell
* leaves out the bias current of the others.
vdd_bias     vdd_bias     0  {vdd}
vdd_predrv   vdd_predrv   0  {vdd}
vdd_lsbuf_p  vdd_lsbuf_p  0  {vdd}
vdd_lsbuf_m  vdd_lsbuf_m  0  {vdd}

*------------------------------------------------------------------------------
* Held inputs
*------------------------------------------------------------------------------
* J, the state that tests/test_power.py sets
.param dat_p=1
.param dat_m=0
.param oe_n=0
.param bias_en_n=0
vben   ben   0  {bias_en_n*vdd}
vdatp  datp  0  {dat_p*vdd}
vdatm  datm  0  {dat_m*vdd}
voen   oen   0  {oe_n*vdd}

*------------------------------------------------------------------------------
* Transmitter
*------------------------------------------------------------------------------
xbias     ben nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd_bias 0
+         oms_bias
xpredrv   datp datm oen pen_p nen_p pen_m nen_m vdd_predrv 0  oms_predrv
xlsbuf_p  pen_p nen_p dp nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p
+         vdd_lsbuf_p 0  oms_lsbuf_integrator
xlsbuf_m  pen_m nen_m dm nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p
+         vdd_lsbuf_m 0  oms_lsbuf_integrator
cdp       dp  0  100p
cdm       dm  0  100p

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
.options noopiter
.control
op
let idd_bias    = -i(vdd_bias)
let idd_predrv  = -i(vdd_predrv)
let idd_lsbuf_p = -i(vdd_lsbuf_p)
let idd_lsbuf_m = -i(vdd_lsbuf_m)
let v_dp        = v(dp)
let v_dm        = v(dm)
print idd_bias idd_predrv idd_lsbuf_p idd_lsbuf_m v_dp v_dm
.endc
.end
