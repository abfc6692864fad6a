* schematic of a small cell for tests/merge.test
.subckt cell VDD VSS A B G
xa1  A  G  VSS VSS sg13_lv_nmos w=8u  l=1u   ng=2
xa2  A  G  VSS VSS sg13_lv_nmos w=8u  l=1u   ng=2
xc   A  B  VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
.ends cell
