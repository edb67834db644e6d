* current.sp           LSBUF supply and PAD currents into 350 pF
*==============================================================================
.include "../cells/oms_bias.spice"
.include "../cells/oms_predrv.spice"
.include "../cells/oms_lsbuf_integrator.spice"
.param cload=350p

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
xbias  0 nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0  oms_bias

*------------------------------------------------------------------------------
* Line data and PREDRV
*------------------------------------------------------------------------------
* J, one bit time (667 ns) of K, and J again, as in bench/edges.sp
vdat   dat    0  pwl(0 0 500n 0 501n {vdd} 1167n {vdd} 1168n 0)
edatm  datm   0  vdd  dat  1
voen   oen    0  0
xpre   dat datm oen pen_p nen_p pen_m nen_m vdd 0  oms_predrv

*------------------------------------------------------------------------------
* Lines with current probes
*------------------------------------------------------------------------------
* Each LSBUF takes VDD, VSS and its PAD through a 0 V source. i(vddX) is the
* current into its VDD pin, i(vssX) the current out of its VSS pin, and
* i(vpadX) the current out of its PAD into the line.
vddp   vdd    vdd_p  0
vssp   vss_p  0      0
vpadp  pad_p  dp     0
xdp    pen_p nen_p pad_p nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p
+      vdd_p vss_p  oms_lsbuf_integrator

vddm   vdd    vdd_m  0
vssm   vss_m  0      0
vpadm  pad_m  dm     0
xdm    pen_m nen_m pad_m nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p
+      vdd_m vss_m  oms_lsbuf_integrator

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
* omslope.current_density reads current.dat and the routed block, and
* prints the worst current over its rating.
.options noopiter
.control
tran 1n 1834n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata current.dat i(vddp) i(vssp) i(vpadp) i(vddm) i(vssm) i(vpadm) v(dat)
.endc
.end
