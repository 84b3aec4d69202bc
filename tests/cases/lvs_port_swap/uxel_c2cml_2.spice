** uxel_c2cml_2's xschem netlist (make) with its .subckt line edited as the LVS port-order case states: ZP and ZN swapped, every device line unchanged
.subckt uxel_c2cml_2 A ZN ZP VBN VDD VSS
*.PININFO A:I ZP:O ZN:O VBN:I VDD:B VSS:B
MM1 ZN A T VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 m=1
MM2 ZP AB T VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 m=1
MMT T VBN VSS VSS sg13_lv_nmos w=7.2u l=0.5u ng=4 m=1
MMP1 VDD A AB VDD sg13_lv_pmos w=2.28u l=0.13u ng=2 m=1
MMN1 AB A VSS VSS sg13_lv_nmos w=1.84u l=0.13u ng=2 m=1
RR1 VDD ZN 1799.7 $SUB=VDD $[rppd] w=0.5e-6 l=3.23e-6 b=0 m=1
RR2 VDD ZP 1799.7 $SUB=VDD $[rppd] w=0.5e-6 l=3.23e-6 b=0 m=1
.ends
