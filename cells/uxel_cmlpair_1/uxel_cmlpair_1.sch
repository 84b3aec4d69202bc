v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ZN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=1u w=2.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=AP}
C {ipin.sym} -400 60 0 0 {name=p2 lab=AN}
C {opin.sym} -400 120 0 0 {name=p3 lab=ZP}
C {opin.sym} -400 180 0 0 {name=p4 lab=ZN}
C {ipin.sym} -400 240 0 0 {name=p5 lab=T}
C {iopin.sym} -400 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p7 lab=VSS}
