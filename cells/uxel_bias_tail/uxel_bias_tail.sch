v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=3.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=7.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=9.07e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=4800.5}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2A w=0.5e-6 l=9.07e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=4800.5}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l16 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2B w=0.5e-6 l=9.07e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=4800.5}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=S2}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 60 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
