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
C {ipin.sym} -400 160 0 0 {name=p5 lab=SP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SPB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=SN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SNB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=XP}
C {ipin.sym} -400 360 0 0 {name=p10 lab=XPB}
C {ipin.sym} -400 400 0 0 {name=p11 lab=XN}
C {ipin.sym} -400 440 0 0 {name=p12 lab=XNB}
C {iopin.sym} -400 480 0 0 {name=p13 lab=DVDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
T {STRAIGHT: AP TO BP AND AN TO BN, EACH HALF ON ITS OWN DRIVES} 0 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1160 0 0 {name=MNSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l1 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 1160 0 1 {name=l2 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 1190 0 0 {name=l3 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 1160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1160 0 0 {name=MPSP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l5 sig_type=std_logic lab=BP}
C {lab_pin.sym} 240 1160 0 1 {name=l6 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 280 1190 0 0 {name=l7 sig_type=std_logic lab=AP}
C {lab_pin.sym} 280 1160 0 0 {name=l8 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=MNSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l9 sig_type=std_logic lab=AN}
C {lab_pin.sym} 500 1160 0 1 {name=l10 sig_type=std_logic lab=SN}
C {lab_pin.sym} 540 1190 0 0 {name=l11 sig_type=std_logic lab=BN}
C {lab_pin.sym} 540 1160 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1160 0 0 {name=MPSN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l13 sig_type=std_logic lab=BN}
C {lab_pin.sym} 760 1160 0 1 {name=l14 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 800 1190 0 0 {name=l15 sig_type=std_logic lab=AN}
C {lab_pin.sym} 800 1160 0 0 {name=l16 sig_type=std_logic lab=DVDD}
T {CROSSED: AP TO BN AND AN TO BP} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l17 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 1560 0 1 {name=l18 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 1590 0 0 {name=l19 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 1560 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1560 0 0 {name=MPXP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l21 sig_type=std_logic lab=BN}
C {lab_pin.sym} 240 1560 0 1 {name=l22 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 280 1590 0 0 {name=l23 sig_type=std_logic lab=AP}
C {lab_pin.sym} 280 1560 0 0 {name=l24 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1560 0 0 {name=MNXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 500 1560 0 1 {name=l26 sig_type=std_logic lab=XN}
C {lab_pin.sym} 540 1590 0 0 {name=l27 sig_type=std_logic lab=BP}
C {lab_pin.sym} 540 1560 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1560 0 0 {name=MPXN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l29 sig_type=std_logic lab=BP}
C {lab_pin.sym} 760 1560 0 1 {name=l30 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 800 1590 0 0 {name=l31 sig_type=std_logic lab=AN}
C {lab_pin.sym} 800 1560 0 0 {name=l32 sig_type=std_logic lab=DVDD}
