* pair, extracted by Magic
.subckt pair A G VSS
X0 A G VSS VSS sg13_hv_nmos ad=38p pd=200u as=38p ps=200u l=0.45u pre_layout=0
.ends pair
