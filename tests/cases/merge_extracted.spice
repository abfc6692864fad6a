* cell, extracted with one device per finger, for tests/merge.test
.subckt cell VDD VSS A B G
X0 A G VSS VSS sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=4u l=1u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=3p pd=6u as=7p ps=14u w=4u l=1u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=4u l=1u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=4u l=1u pre_layout=0
X4 VDD B A VDD sg13_lv_pmos ad=0.5p pd=1u as=0.25p ps=0.5u w=4u l=0.5u pre_layout=0
X5 A B VDD VDD sg13_lv_pmos ad=0.5p pd=1u as=0.25p ps=0.5u w=4u l=0.5u pre_layout=0
X6 A B VDD VDD sg13_lv_pmos ad=0.5p pd=1u as=0.25p ps=0.5u w=4u l=0.5u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u pre_layout=0
C0 A VSS 1.5e-15
C1 A G 2.5e-16
.ends cell
