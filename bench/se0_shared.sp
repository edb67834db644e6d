* se0_shared.sp        edges into and out of SE0, a second transmitter on BIAS
*==============================================================================
.include "../cells/oms_bias.spice"
.include "../cells/oms_predrv.spice"
.include "../cells/oms_lsbuf_integrator.spice"
.param cload=350p
.param tbit=666.667n t0=500n tdat=1n

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
xbias  0 nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0  oms_bias

*------------------------------------------------------------------------------
* Line data and PREDRV
*------------------------------------------------------------------------------
* J until t0, then SE0 SE0 J (an end of packet), K, SE0 SE0 and K, each held
* for whole bits. J is D+ low and D- high. omslope.se0 finds the states from
* dat_p and dat_m and checks this order.
vdatp  dat_p  0  pwl(0 0
+              {t0+3*tbit} 0      {t0+3*tbit+tdat} {vdd}
+              {t0+4*tbit} {vdd}  {t0+4*tbit+tdat} 0
+              {t0+6*tbit} 0      {t0+6*tbit+tdat} {vdd})
vdatm  dat_m  0  pwl(0 {vdd}
+              {t0}        {vdd}  {t0+tdat}        0
+              {t0+2*tbit} 0      {t0+2*tbit+tdat} {vdd}
+              {t0+3*tbit} {vdd}  {t0+3*tbit+tdat} 0)
voen   oe_n   0  0
xpre   dat_p dat_m oe_n pen_p nen_p pen_m nen_m vdd 0  oms_predrv

*------------------------------------------------------------------------------
* Lines
*------------------------------------------------------------------------------
xdp    pen_p nen_p dp nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0
+      oms_lsbuf_integrator
xdm    pen_m nen_m dm nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0
+      oms_lsbuf_integrator

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
cdp    dp  0    {cload}
cdm    dm  0    {cload}
rpu    dm  vdd  1.5k
rpdp   dp  0    15k
rpdm   dm  0    15k

*------------------------------------------------------------------------------
* Second transmitter
*------------------------------------------------------------------------------
* A second port on the same BIAS holds SE0 into a load of its own, as a hub
* port in reset does.
vdat2  dat2   0  0
xpre2  dat2 dat2 oe_n pen_p2 nen_p2 pen_m2 nen_m2 vdd 0  oms_predrv
xdp2   pen_p2 nen_p2 dp2 nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0
+      oms_lsbuf_integrator
xdm2   pen_m2 nen_m2 dm2 nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0
+      oms_lsbuf_integrator
cdp2   dp2  0    {cload}
cdm2   dm2  0    {cload}
rpu2   dm2  vdd  1.5k
rpdp2  dp2  0    15k
rpdm2  dm2  0    15k

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
* omslope.se0 reads se0.dat and prints the figures. The run ends one bit
* after the last transition.
.options noopiter
.control
tran 1n 5167n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata se0.dat v(dp) v(dm) v(dat_p) v(dat_m)
.endc
.end
