* edge_currents.sp     D+ edge currents at SUM, N4 and P4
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
* The stimulus of edges.sp, with D+ rising at 500 ns and falling at 1167 ns.
vdat   dat    0  pwl(0 0 500n 0 501n {vdd} 1167n {vdd} 1168n 0)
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
* Feedback capacitor replica
*------------------------------------------------------------------------------
* C1 of the LSBUF at the corner of the run, so that the C1 current can be
* turned into a slope without a second run.
xc1    c1  0  cap_cmim  w=6u    l=115.55u
vc1    c1  0  dc 0  ac 1

*------------------------------------------------------------------------------
* Damping resistor replica
*------------------------------------------------------------------------------
* RD of the LSBUF with its body on ground, read at 1 V in the operating point.
* omslope.study_corners sets both replicas to the geometry of the variant.
xrd    rd  0  0  rppd  w=1u  l=34.76u  b=0
vrd    rd  0  dc 1

*------------------------------------------------------------------------------
* Transient
*------------------------------------------------------------------------------
* omslope.study_corners reads edge_currents.dat. The C1 and RD currents are
* not saved, because ngspice reports a capacitor or resistor current vector
* that is not zero between edges. The study takes the C1 current from the
* charge balance at SUM and the RD current from SUM less CNTR.
.options noopiter
.control
save all @n.xdp.xp1.nsg13_hv_pmos[ids] @n.xdp.xn1.nsg13_hv_nmos[ids]
+ @n.xdp.xcn1.nsg13_hv_nmos[ids] @n.xdp.xcp1.nsg13_hv_pmos[ids]
+ @n.xdp.xn4.nsg13_hv_nmos[ids] @n.xdp.xp4.nsg13_hv_pmos[ids]

* feedback capacitor
ac lin 1 1meg 1meg
let c1_pf = abs(imag(i(vc1)))/(2*pi*1e6)*1e12
print c1_pf

* damping resistor
op
let rd_kohm = abs(v(rd)/i(vrd))*1e-3
print rd_kohm

* edges
tran 1n 1834n
let v_sum     = v(xdp.sum)
let v_cntr    = v(cntr)
let v_cbias_n = v(cbias_n)
let v_cbias_p = v(cbias_p)
let v_ndrv    = v(xdp.ndrv)
let v_pdrv    = v(xdp.pdrv)
let v_pbias1  = v(pbias1)
let v_pbias2  = v(pbias2)
let v_nbias2  = v(nbias2)
let v_nstr    = v(xbias.nstr)
let i_p1      = abs(@n.xdp.xp1.nsg13_hv_pmos[ids])
let i_n1      = abs(@n.xdp.xn1.nsg13_hv_nmos[ids])
let i_cn1     = abs(@n.xdp.xcn1.nsg13_hv_nmos[ids])
let i_cp1     = abs(@n.xdp.xcp1.nsg13_hv_pmos[ids])
let i_n4      = abs(@n.xdp.xn4.nsg13_hv_nmos[ids])
let i_p4      = abs(@n.xdp.xp4.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edge_currents.dat v(dp) v(dm) v(dat) v_sum v_cntr v_cbias_n v_cbias_p
+ v_ndrv v_pdrv v_pbias1 v_pbias2 v_nbias2 v_nstr
+ i_p1 i_n1 i_cn1 i_cp1 i_n4 i_p4
.endc
.end
