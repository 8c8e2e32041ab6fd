* pair, extracted by Magic
.subckt pair A B G VDD VSS
X0 A G VSS VSS sg13_hv_nmos ad=38p pd=0.20038m as=38p ps=0.20038m w=0.2m l=0.45u pre_layout=0
X1 VSS G A VSS sg13_hv_nmos ad=10p pd=100u as=30p ps=300u w=200u l=0.45u pre_layout=0
X2 B G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.9u pre_layout=0
X3 A G VSS VSS sg13_hv_nmos ad=2p pd=20u as=4p ps=40u w=0.1m l=0.45u
+ pre_layout=0
X4 VDD VDD VDD VDD sg13_hv_pmos ad=3p pd=6u as=5p ps=10u w=10u l=0.5u pre_layout=0
X5 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X6 A B VSS rppd l=4u w=4u b=0
C0 A VSS 1.5e-15
C1 A B 2.5e-16
.ends pair
