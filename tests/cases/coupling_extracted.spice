* two-device cell with wiring capacitors in both orders
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos w=1u l=0.13u
C0 A G 1.5e-16
C1 G A 0.1f
C2 B G 2e-17
C3 A VSS 3e-15
.ends
