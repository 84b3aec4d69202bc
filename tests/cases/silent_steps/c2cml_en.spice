* the devices of an enable converter, one line a role (the nets as Magic names them in uxel_c2cml_en_2)
.subckt uxel_c2cml_en_2 A EN ZP ZN VBN VDD VSS
X0 T VBN VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.8u l=0.5u
X1 VDD ENB T VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.8u l=0.13u
X2 TM EN T VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.8u l=0.13u
X3 ZN A TM VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.8u l=0.13u
X4 ZP AB TM VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.8u l=0.13u
X5 AB A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.92u l=0.13u
X6 AB A VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.14u l=0.13u
X7 ENB EN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.92u l=0.13u
X8 ENB EN VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.14u l=0.13u
X9 VDD ZN VSS rppd l=3u w=0.5u
X10 VDD ZP VSS rppd l=3u w=0.5u
.ends
