v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=T1 l=0.5u w=14.300u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4.400u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=AP}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=4.400u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P1 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P3 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=O}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=P6 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=WB}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=P2 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=P4 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 sig_type=std_logic lab=W}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=P5 l=0.13u w=4.000u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l33 sig_type=std_logic lab=OB}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=N1 l=0.13u w=3.600u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=W}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=W}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=N2 l=0.13u w=3.600u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=O}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=W}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=N3 l=0.13u w=3.600u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=WB}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=WB}
C {lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=N4 l=0.13u w=3.600u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=OB}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=WB}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=C1 l=0.13u w=2.000u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=C2 l=0.13u w=2.000u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=I1N l=0.13u w=0.880u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 sig_type=std_logic lab=O1}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=I1P l=0.13u w=1.060u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l65 sig_type=std_logic lab=O1}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=O}
C {lab_pin.sym} 820 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=J1N l=0.13u w=0.880u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=J1P l=0.13u w=1.060u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=O1B}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=L1N l=0.13u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=L1P l=0.13u w=0.640u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l81 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=O1}
C {lab_pin.sym} 420 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=L2N l=0.13u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=O1}
C {lab_pin.sym} 580 600 0 0 {name=l86 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 620 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=L2P l=0.13u w=0.640u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l89 sig_type=std_logic lab=O1}
C {lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 820 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=I2N l=0.13u w=1.480u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 sig_type=std_logic lab=Z}
C {lab_pin.sym} 980 600 0 0 {name=l94 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=I2P l=0.13u w=2.240u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=Z}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p1 lab=AP}
C {ipin.sym} -400 60 0 0 {name=p2 lab=AN}
C {opin.sym} -400 120 0 0 {name=p3 lab=Z}
C {ipin.sym} -400 180 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
