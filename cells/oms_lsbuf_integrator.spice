* oms_lsbuf_integrator.spice  Reference LSBUF schematic
*==============================================================================
.subckt oms_lsbuf_integrator P_EN N_EN_N PAD NBIAS1 NBIAS2 PBIAS1 PBIAS2 CNTR
+ CBIAS_N CBIAS_P VDD VSS

*------------------------------------------------------------------------------
* SUM clamp
*------------------------------------------------------------------------------
XCN1  VDD   CBIAS_N  SUM   VSS  sg13_hv_nmos  w=6.4u    l=0.6u  ng=16   m=1
XCP1  VSS   CBIAS_P  SUM   VDD  sg13_hv_pmos  w=19.6u   l=0.5u  ng=20   m=1
* Damping resistor, SUM to CNTR
XRD   SUM   CNTR     VSS   rppd      w=1u    l=34.76u  b=0

*------------------------------------------------------------------------------
* Unit sources into SUM
*------------------------------------------------------------------------------
XP1   SUM   PBIAS1   ND1   VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32   m=1
XP2   ND1   N_EN_N   VDD   VDD  sg13_hv_pmos  w=39.2u   l=0.5u  ng=40   m=1
XN1   SUM   NBIAS1   ND2   VSS  sg13_hv_nmos  w=8u      l=2u    ng=20   m=1
XN2   ND2   P_EN     VSS   VSS  sg13_hv_nmos  w=16u     l=0.6u  ng=40   m=1

*------------------------------------------------------------------------------
* Tail-up amplifier
*------------------------------------------------------------------------------
XP5   TL1   PBIAS1   VDD   VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32   m=2
XP6   ND3   CNTR     TL1   VDD  sg13_hv_pmos  w=62.72u  l=0.5u  ng=64   m=1
XP7   ND4   SUM      TL1   VDD  sg13_hv_pmos  w=62.72u  l=0.5u  ng=64   m=1
XP8   VSS   N_EN_N   ND4   VDD  sg13_hv_pmos  w=7.84u   l=0.5u  ng=8    m=1
XP9   NDRV  N_EN_N   ND3   VDD  sg13_hv_pmos  w=7.84u   l=0.5u  ng=8    m=1
XN10  NDRV  NBIAS2   NCAS  VSS  sg13_hv_nmos  w=16u     l=0.6u  ng=40   m=1
XN11  NCAS  NBIAS1   VSS   VSS  sg13_hv_nmos  w=8u      l=2u    ng=20   m=1
XN3   NDRV  N_EN_N   VSS   VSS  sg13_hv_nmos  w=3.2u    l=0.6u  ng=8    m=1

*------------------------------------------------------------------------------
* Tail-down amplifier
*------------------------------------------------------------------------------
XN5   TL2   NBIAS1   VSS   VSS  sg13_hv_nmos  w=8u      l=2u    ng=20   m=2
XN6   ND5   CNTR     TL2   VSS  sg13_hv_nmos  w=16u     l=0.6u  ng=40   m=1
XN7   ND6   SUM      TL2   VSS  sg13_hv_nmos  w=16u     l=0.6u  ng=40   m=1
XN8   VDD   P_EN     ND6   VSS  sg13_hv_nmos  w=3.2u    l=0.6u  ng=8    m=1
XN9   PDRV  P_EN     ND5   VSS  sg13_hv_nmos  w=3.2u    l=0.6u  ng=8    m=1
XP10  PDRV  PBIAS2   PCAS  VDD  sg13_hv_pmos  w=31.36u  l=0.5u  ng=32   m=1
XP11  PCAS  PBIAS1   VDD   VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32   m=1
XP3   PDRV  P_EN     VDD   VDD  sg13_hv_pmos  w=7.84u   l=0.5u  ng=8    m=1

*------------------------------------------------------------------------------
* Output pair
*------------------------------------------------------------------------------
XN4   PAD   NDRV     VSS   VSS  sg13_hv_nmos  w=160u    l=0.6u  ng=400  m=1
XN4A  VSS   NDRV     VSS   VSS  sg13_hv_nmos  w=88u     l=0.6u  ng=220  m=1
XP4   PAD   PDRV     VDD   VDD  sg13_hv_pmos  w=401.8u  l=0.5u  ng=410  m=1

*------------------------------------------------------------------------------
* Feedback capacitor
*------------------------------------------------------------------------------
XC1   SUM   PAD      cap_cmim  w=6u    l=115.55u

.ends oms_lsbuf_integrator
