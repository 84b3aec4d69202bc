* a two-stage circuit in schematic form (tests/test_cml2c_study.py)
.subckt tiny A Z VDD VSS
MN1 X A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MP1 X A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN2 Z X VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MP2 Z X VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN3 Y Z VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
