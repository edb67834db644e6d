* jitter.sp            transmitter crossovers over a pattern of mixed run lengths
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
* dat is the D+ line data, low in J and high in K. After J until t0 the bits
* are J K J K K J J J K, then J again, so runs of one, two and three bits
* come before transitions of both senses.
vdat   dat    0  pwl(0 0
+              {t0+tbit}   0      {t0+tbit+tdat}   {vdd}
+              {t0+2*tbit} {vdd}  {t0+2*tbit+tdat} 0
+              {t0+3*tbit} 0      {t0+3*tbit+tdat} {vdd}
+              {t0+5*tbit} {vdd}  {t0+5*tbit+tdat} 0
+              {t0+8*tbit} 0      {t0+8*tbit+tdat} {vdd}
+              {t0+9*tbit} {vdd}  {t0+9*tbit+tdat} 0)
edatm  datm   0  vdd  dat  1
voen   oen    0  0
xpre   dat datm oen pen_p nen_p pen_m nen_m vdd 0  oms_predrv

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
* Transient
*------------------------------------------------------------------------------
* omslope.jitter reads jitter.dat and prints the figures. The run ends one
* bit after the last transition.
.options noopiter
.control
tran 1n 7167n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata jitter.dat v(dp) v(dm) v(dat)
.endc
.end
