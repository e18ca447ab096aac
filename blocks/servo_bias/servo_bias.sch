v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VBP}
C {opin.sym} -400 40 0 0 {name=p2 lab=VCML}
C {opin.sym} -400 80 0 0 {name=p3 lab=RG}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PU}
C {iopin.sym} -400 160 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {COMMON MODE} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MV1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 sig_type=std_logic lab=NV1}
C {lab_pin.sym} -20 400 0 1 {name=l2 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 20 370 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MV2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l5 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 240 400 0 1 {name=l6 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 280 370 0 0 {name=l7 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 280 400 0 0 {name=l8 sig_type=std_logic lab=NV1}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MV3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l9 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 500 400 0 1 {name=l10 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 540 370 0 0 {name=l11 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 540 400 0 0 {name=l12 sig_type=std_logic lab=VCML}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=MV4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 370 0 0 {name=l15 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 800 400 0 0 {name=l16 sig_type=std_logic lab=NV3}
T {REPLICA OF THE SLOW RESISTORS, MR IN FINGERS OF 0.3 UM LIKE XRP AND XRN} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MB1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MB2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 800 0 1 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 830 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MB3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 800 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 830 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MB4 l=1.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l29 sig_type=std_logic lab=PB}
C {lab_pin.sym} 760 800 0 1 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 770 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 800 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MB5 l=1.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l33 sig_type=std_logic lab=RG}
C {lab_pin.sym} 1020 800 0 1 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 770 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 800 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MR l=1u w=45.6u ng=152 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l37 sig_type=std_logic lab=RG}
C {lab_pin.sym} 1280 800 0 1 {name=l38 sig_type=std_logic lab=RG}
C {lab_pin.sym} 1320 830 0 0 {name=l39 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1320 800 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {START-UP WHILE PU IS HIGH: PB BELOW ITS LEVEL, RG ABOVE ITS LEVEL} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l41 sig_type=std_logic lab=PUB}
C {lab_pin.sym} -20 1200 0 1 {name=l42 sig_type=std_logic lab=PU}
C {lab_pin.sym} 20 1170 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1200 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l45 sig_type=std_logic lab=PUB}
C {lab_pin.sym} 240 1200 0 1 {name=l46 sig_type=std_logic lab=PU}
C {lab_pin.sym} 280 1230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 1200 0 1 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 1230 0 0 {name=l51 sig_type=std_logic lab=PUB}
C {lab_pin.sym} 540 1200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l53 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 760 1200 0 1 {name=l54 sig_type=std_logic lab=PU}
C {lab_pin.sym} 800 1230 0 0 {name=l55 sig_type=std_logic lab=RG}
C {lab_pin.sym} 800 1200 0 0 {name=l56 sig_type=std_logic lab=VSS}
