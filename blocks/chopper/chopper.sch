v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=AN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=BN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=S}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=X}
C {ipin.sym} -400 280 0 0 {name=p8 lab=XB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=DVDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {STRAIGHT} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 0 0 1 {name=l12 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPSP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l15 sig_type=std_logic lab=AP}
C {lab_pin.sym} 240 0 0 1 {name=l16 sig_type=std_logic lab=SB}
C {lab_pin.sym} 280 -30 0 0 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l19 sig_type=std_logic lab=AN}
C {lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 30 0 0 {name=l21 sig_type=std_logic lab=BN}
C {lab_pin.sym} 540 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPSN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l23 sig_type=std_logic lab=AN}
C {lab_pin.sym} 760 0 0 1 {name=l24 sig_type=std_logic lab=SB}
C {lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=BN}
C {lab_pin.sym} 800 0 0 0 {name=l26 sig_type=std_logic lab=DVDD}
T {CROSSED} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 300 0 1 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 330 0 0 {name=l29 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 300 0 0 {name=MPXP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l31 sig_type=std_logic lab=AP}
C {lab_pin.sym} 240 300 0 1 {name=l32 sig_type=std_logic lab=XB}
C {lab_pin.sym} 280 270 0 0 {name=l33 sig_type=std_logic lab=BN}
C {lab_pin.sym} 280 300 0 0 {name=l34 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MNXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l35 sig_type=std_logic lab=AN}
C {lab_pin.sym} 500 300 0 1 {name=l36 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 330 0 0 {name=l37 sig_type=std_logic lab=BP}
C {lab_pin.sym} 540 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 300 0 0 {name=MPXN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l39 sig_type=std_logic lab=AN}
C {lab_pin.sym} 760 300 0 1 {name=l40 sig_type=std_logic lab=XB}
C {lab_pin.sym} 800 270 0 0 {name=l41 sig_type=std_logic lab=BP}
C {lab_pin.sym} 800 300 0 0 {name=l42 sig_type=std_logic lab=DVDD}
