* bias.sp              BIAS cell operating point, off current and recovery
*==============================================================================
.include "../cells/oms_bias.spice"

*------------------------------------------------------------------------------
* Supplies and enable
*------------------------------------------------------------------------------
vdd   vdd        0  {vdd}
vddu  vddu       0  {vdd}
ven   bias_en_n  0  dc 0  pulse({vdd} 0 20n 1n 1n 1u 2u)

*------------------------------------------------------------------------------
* Cell under test
*------------------------------------------------------------------------------
xdut  bias_en_n nbias1 nbias2 pbias1 pbias2 cntr cbias_n cbias_p vdd 0
+ oms_bias

*------------------------------------------------------------------------------
* Mirror test units
*------------------------------------------------------------------------------
* The PMOS unit has a supply of its own, so that idd_on_ua is the cell's
* current alone, while idd_off_ua counts both units.
xtn   tn  nbias1  0     0     sg13_hv_nmos  w=8u      l=2u  ng=20  m=1
vtn   tn  0       {vdd/2}
xtp   tp  pbias1  vddu  vddu  sg13_hv_pmos  w=31.36u  l=2u  ng=32  m=1
vtp   tp  0       {vdd/2}

*------------------------------------------------------------------------------
* String resistor replicas
*------------------------------------------------------------------------------
* Copies of R1 and R2 at a known current give the string resistance at the
* corner and temperature of the run, from which the string currents follow.
xrr1  rr1  0  0  rppd  w=1u  l=20u  b=0
irr1  0    rr1   100u
xrr2  rr2  0  0  rppd  w=1u  l=10u  b=0
irr2  0    rr2   100u

*------------------------------------------------------------------------------
* CNTR load
*------------------------------------------------------------------------------
* Two transmitters in SE0 return four units into CNTR through RD. The
* source is set to four PMOS test units once those are known.
iload  0  cntr  0

*------------------------------------------------------------------------------
* Feedback capacitor replica
*------------------------------------------------------------------------------
* C1 of the LSBUF, 1.05 pF of cap_cmim at cap_typ, measured at the corner so
* that the edge the unit current gives can be judged here.
xc1   c1  0  cap_cmim  w=6u    l=115.55u
vc1   c1  0  dc 0  ac 1

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* A first Newton pass from zero meets a singular matrix at the string nodes,
* so the operating points start with gmin stepping, which converges alone.
.options noopiter

.control

* feedback capacitor
ac lin 1 1meg 1meg
let c1_f = abs(imag(i(vc1)))/(2*pi*1e6)
let c1_pf = c1_f*1e12
print c1_pf
set c1 = "$&c1_f"

* enabled operating point
op
let iunit_n_ua = -i(vtn)*1e6
let iunit_p_ua = i(vtp)*1e6
let idd_on_ua  = -i(vdd)*1e6

* string currents
let r1         = v(rr1)/100u
let r2         = v(rr2)/100u
let istring_ua = (v(pbias1) - v(pbias2))/r1*1e6
let icntr_ua   = (2*v(xdut.cmid) - v(pbias2) - v(nbias2))/r2*1e6

* bias voltages
let cntr_v     = v(cntr)
let nbias1_v   = v(nbias1)
let nbias2_v   = v(nbias2)
let pbias1_v   = v(pbias1)
let pbias2_v   = v(pbias2)
let cbias_n_v  = v(cbias_n)
let cbias_p_v  = v(cbias_p)

* figures and final currents
print iunit_n_ua iunit_p_ua istring_ua icntr_ua
print cntr_v nbias1_v nbias2_v pbias1_v pbias2_v cbias_n_v cbias_p_v
print idd_on_ua

* derived figures
let supply         = v(vdd)
let cntr_offset_mv = (v(cntr) - supply/2)*1e3
let unit_ratio     = iunit_n_ua/iunit_p_ua
let unit_least     = 0.5*(iunit_n_ua + iunit_p_ua - abs(iunit_n_ua - iunit_p_ua))*1e-6
let unit_most      = 0.5*(iunit_n_ua + iunit_p_ua + abs(iunit_n_ua - iunit_p_ua))*1e-6
let t_edge_slow_ns = 0.8*supply*$c1*1.1/unit_least*1e9
let t_edge_fast_ns = 0.8*supply*$c1*1.1/unit_most*1e9
print cntr_offset_mv unit_ratio t_edge_slow_ns t_edge_fast_ns
set final_n = "$&iunit_n_ua"
set final_p = "$&iunit_p_ua"
set final_c = "$&cntr_v"
let load = 4*iunit_p_ua*1e-6
set load = "$&load"

* disabled operating point
alter ven dc = $&supply
op
let idd_off_ua = (-i(vdd) - i(vddu) - i(vtn))*1e6
print idd_off_ua

* recovery after enable
tran 0.2n 400n
let error_n = abs(-i(vtn)*1e6 - $final_n)/$final_n
let error_p = abs(i(vtp)*1e6 - $final_p)/$final_p
let error_c = abs(v(cntr) - $final_c)
meas tran t_settled_n_s when error_n=0.05 cross=last
meas tran t_settled_p_s when error_p=0.05 cross=last
meas tran t_settled_c_s when error_c=0.01 cross=last

* settled at the end
let last = length(error_n) - 1
if error_n[last] > 0.05 or error_p[last] > 0.05 or error_c[last] > 0.01
  echo "t_settle_ns = unsettled"
else
  let units       = 0.5*(t_settled_n_s + t_settled_p_s + abs(t_settled_n_s - t_settled_p_s))
  let later       = 0.5*(units + t_settled_c_s + abs(units - t_settled_c_s))
  let t_settle_ns = (later - 20n)*1e9
  print t_settle_ns
end

* CNTR with four units into it, enabled again
alter ven dc = 0
alter iload dc = $load
op
let cntr_load_mv = (v(cntr) - $final_c)*1e3
print cntr_load_mv

.endc
.end
