v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ZN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=AB}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT l=0.5u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=4.56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=AB}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=0.13u w=3.68u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=AB}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.8e-6 l=2.52e-6 model=rppd body=VDD spiceprefix=X b=0 m=1 value=900.4}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=ZN}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.8e-6 l=2.52e-6 model=rppd body=VDD spiceprefix=X b=0 m=1 value=900.4}
C {lab_pin.sym} 0 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l24 sig_type=std_logic lab=ZP}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 60 0 0 {name=p2 lab=ZP}
C {opin.sym} -400 120 0 0 {name=p3 lab=ZN}
C {ipin.sym} -400 180 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
