* oms_bias.spice       BIAS cell schematic
*==============================================================================
.subckt oms_bias BIAS_EN_N NBIAS1 NBIAS2 PBIAS1 PBIAS2 CNTR CBIAS_N CBIAS_P
+ VDD VSS

*------------------------------------------------------------------------------
* Reference diodes
*------------------------------------------------------------------------------
XBN1  NBIAS1   NBIAS1     VSS      VSS  sg13_hv_nmos  w=8u      l=2u    ng=20  m=5
XBP1  PD1      PBIAS1     VDD      VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32  m=5

*------------------------------------------------------------------------------
* Resistor string
*------------------------------------------------------------------------------
* The NWell band is cut back over the string, so the resistor bodies lie on
* the substrate, VSS.
XR1   PBIAS1   PBIAS2     VSS  rppd  w=1u  l=20u  b=0
XR2   PBIAS2   CMID       VSS  rppd  w=1u  l=10u  b=0
XR3   CMID     NBIAS2     VSS  rppd  w=1u  l=10u  b=0
XR4   NBIAS2   NSTR       VSS  rppd  w=1u  l=20u  b=0

*------------------------------------------------------------------------------
* Clamp references
*------------------------------------------------------------------------------
* BN4 and BP4 are replicas of the LSBUF clamps CN1 and CP1 at three and about
* 2.8 times their fingers. Each carries the one unit of BP3 or BN3, so it runs
* at about a third of the current density of a clamp at one unit. With SUM at
* CNTR, each clamp then sits the R3 or R2 drop below its replica.
XBN3  CBIAS_P  NBIAS1     VSS      VSS  sg13_hv_nmos  w=8u      l=2u    ng=20  m=1
XBN4  CBIAS_N  CBIAS_N    NBIAS2   VSS  sg13_hv_nmos  w=19.2u   l=0.6u  ng=48  m=1
XBP3  CBIAS_N  PBIAS1     VDD      VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32  m=1
XBP4  CBIAS_P  CBIAS_P    PBIAS2   VDD  sg13_hv_pmos  w=54.88u  l=0.5u  ng=56  m=1

*------------------------------------------------------------------------------
* Enables
*------------------------------------------------------------------------------
* BN5 opens the string and BP5 holds PBIAS1 at VDD, because BN2 and BP2 alone
* leave PBIAS1 floating at CNTR with the string and BP3 conducting.
XNI   EN       BIAS_EN_N  VSS      VSS  sg13_hv_nmos  w=0.8u    l=0.6u  ng=2   m=1
XPI   EN       BIAS_EN_N  VDD      VDD  sg13_hv_pmos  w=1.96u   l=0.5u  ng=2   m=1
XBN2  NBIAS1   BIAS_EN_N  VSS      VSS  sg13_hv_nmos  w=0.8u    l=0.6u  ng=2   m=1
XBN5  NSTR     EN         NBIAS1   VSS  sg13_hv_nmos  w=8u      l=0.6u  ng=20  m=1
XBP2  PBIAS1   BIAS_EN_N  PD1      VDD  sg13_hv_pmos  w=7.84u   l=0.5u  ng=8   m=1
XBP5  PBIAS1   EN         VDD      VDD  sg13_hv_pmos  w=0.98u   l=0.5u  ng=1   m=1

*------------------------------------------------------------------------------
* CNTR buffer
*------------------------------------------------------------------------------
* A unity-gain amplifier copies the string's midpoint CMID to CNTR, so that
* the currents that the LSBUF cells return through RD do not move it. BN7
* sinks five units: two transmitters in SE0 return four, and BP8 keeps one.
* While the cell is off, BP9 turns BP8 off and BP10 holds CNTR at VDD.
XBN6  TAIL     NBIAS1     VSS   VSS  sg13_hv_nmos  w=8u     l=2u    ng=20  m=1
XBN8  MIRROR   CNTR       TAIL  VSS  sg13_hv_nmos  w=8u     l=0.6u  ng=20  m=1
XBN9  DRIVE    CMID       TAIL  VSS  sg13_hv_nmos  w=8u     l=0.6u  ng=20  m=1
XBP6  MIRROR   MIRROR     VDD   VDD  sg13_hv_pmos  w=3.92u  l=0.5u  ng=4   m=1
XBP7  DRIVE    MIRROR     VDD   VDD  sg13_hv_pmos  w=3.92u  l=0.5u  ng=4   m=1
XBP8  CNTR     DRIVE      VDD   VDD  sg13_hv_pmos  w=39.2u  l=0.5u  ng=40  m=1
XBN7  CNTR     NBIAS1     VSS   VSS  sg13_hv_nmos  w=8u     l=2u    ng=20  m=5
XBP9  DRIVE    EN         VDD   VDD  sg13_hv_pmos  w=0.98u  l=0.5u  ng=1   m=1
XBP10 CNTR     EN         VDD   VDD  sg13_hv_pmos  w=0.98u  l=0.5u  ng=1   m=1

* Miller compensation
XCC   DRIVE    ZERO       cap_cmim  w=6u  l=50u
XRZ   ZERO     CNTR       VSS  rppd  w=1u  l=10u  b=0

.ends oms_bias
