v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=6.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3598.1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ZN}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=6.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3598.1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=ZP}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ZP}
C {iopin.sym} -400 60 0 0 {name=p2 lab=ZN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
