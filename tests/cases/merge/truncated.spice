* truncated.spice      oms_bias extraction cut inside its fourth finger
*==============================================================================
.subckt oms_bias BIAS_EN_N NBIAS1 NBIAS2 PBIAS1 PBIAS2 CNTR CBIAS_N CBIAS_P VDD VSS
X0 VSS NBIAS1 NBIAS1 VSS sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=2u pre_layout=0
X1 VDD PBIAS1 pd1 VDD sg13_hv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=2u pre_layout=0
X2 NBIAS1 NBIAS1 VSS VSS sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=2u pre_layout=0
X3 VDD PBIAS1 CBIAS_N VDD sg13_hv_pmos ad=0.1862p pd=1.36u as=0.1862p ps=1.36u w=0.98u l=2u