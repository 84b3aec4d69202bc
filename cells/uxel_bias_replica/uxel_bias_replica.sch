v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TR}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=REP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=TR}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=DA}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=REP}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=CS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=TGT}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=CS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=PA l=0.5u w=4.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PB l=0.5u w=4.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RL1 w=0.5e-6 l=6.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3598.1}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=RM}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RL2 w=0.5e-6 l=6.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3598.1}
C {lab_pin.sym} 200 170 0 0 {name=l27 sig_type=std_logic lab=RM}
C {lab_pin.sym} 200 230 0 0 {name=l28 sig_type=std_logic lab=REP}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RA w=0.5e-6 l=3.95e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=11998.3}
C {lab_pin.sym} 400 170 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 230 0 0 {name=l30 sig_type=std_logic lab=TGT}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RB w=0.5e-6 l=9.36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=27993.0}
C {lab_pin.sym} 600 170 0 0 {name=l31 sig_type=std_logic lab=TGT}
C {lab_pin.sym} 600 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RT w=0.5e-6 l=4.97e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=15013.9}
C {lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=CS}
C {lab_pin.sym} 800 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {opin.sym} -400 0 0 0 {name=p1 lab=VBN}
C {iopin.sym} -400 60 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
