* the same circuit as an extraction would write it: fingers apart, inner nets renamed, capacitors (fF)
.subckt tiny VSS VDD A Z
X0 a_10_20# A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X1 VDD A a_10_20# VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X2 a_10_20# A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X3 Z a_10_20# VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X4 Z a_10_20# VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u
X5 a_99_7# Z VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.5u
C0 a_10_20# VSS 1.25f
C1 a_10_20# Z 0.5f
C2 Z VSS 2.0f
C3 a_99_7# VDD 0.3f
C4 A Z 0
.ends
