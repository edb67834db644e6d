* two_cells.spice      two subcircuits with the same net names
*==============================================================================

*------------------------------------------------------------------------------
* Two fingers
*------------------------------------------------------------------------------
.subckt pair D G S VSS
X0 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0
X1 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0
.ends pair

*------------------------------------------------------------------------------
* Three fingers
*------------------------------------------------------------------------------
.subckt triple D G S VSS
X0 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0
X1 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=76f pd=0.78u as=60f ps=0.70u w=0.4u l=2u pre_layout=0
.ends triple
