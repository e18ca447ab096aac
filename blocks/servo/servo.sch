v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=SN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=S}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=X}
C {ipin.sym} -400 280 0 0 {name=p8 lab=XB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=RST}
C {ipin.sym} -400 640 0 0 {name=p17 lab=RS}
C {ipin.sym} -400 360 0 0 {name=p10 lab=FG}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VBP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VCML}
C {ipin.sym} -400 480 0 0 {name=p13 lab=RG}
C {iopin.sym} -400 520 0 0 {name=p14 lab=AVDD}
C {iopin.sym} -400 560 0 0 {name=p15 lab=DVDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
T {SLOW RESISTORS} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=RP l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 400 0 1 {name=l2 sig_type=std_logic lab=RG}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=RN l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 400 0 1 {name=l6 sig_type=std_logic lab=RG}
C {lab_pin.sym} 280 430 0 0 {name=l7 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 280 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {FAST-SETTLING RESISTORS: SIX LONG NMOS IN SERIES A SIDE, IN STRONG INVERSION WITH FG ON DVDD DURING THE WINDOW} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=FP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l115 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 800 0 1 {name=l116 sig_type=std_logic lab=FG}
C {lab_pin.sym} 20 830 0 0 {name=l117 sig_type=std_logic lab=FP_1}
C {lab_pin.sym} 20 800 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=FP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l119 sig_type=std_logic lab=FP_1}
C {lab_pin.sym} 240 800 0 1 {name=l120 sig_type=std_logic lab=FG}
C {lab_pin.sym} 280 830 0 0 {name=l121 sig_type=std_logic lab=FP_2}
C {lab_pin.sym} 280 800 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=FP3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l123 sig_type=std_logic lab=FP_2}
C {lab_pin.sym} 500 800 0 1 {name=l124 sig_type=std_logic lab=FG}
C {lab_pin.sym} 540 830 0 0 {name=l125 sig_type=std_logic lab=FP_3}
C {lab_pin.sym} 540 800 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=FP4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l127 sig_type=std_logic lab=FP_3}
C {lab_pin.sym} 760 800 0 1 {name=l128 sig_type=std_logic lab=FG}
C {lab_pin.sym} 800 830 0 0 {name=l129 sig_type=std_logic lab=FP_4}
C {lab_pin.sym} 800 800 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=FP5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l131 sig_type=std_logic lab=FP_4}
C {lab_pin.sym} 1020 800 0 1 {name=l132 sig_type=std_logic lab=FG}
C {lab_pin.sym} 1060 830 0 0 {name=l133 sig_type=std_logic lab=FP_5}
C {lab_pin.sym} 1060 800 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=FP6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l135 sig_type=std_logic lab=FP_5}
C {lab_pin.sym} 1280 800 0 1 {name=l136 sig_type=std_logic lab=FG}
C {lab_pin.sym} 1320 830 0 0 {name=l137 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1320 800 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=FN1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l155 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1000 0 1 {name=l156 sig_type=std_logic lab=FG}
C {lab_pin.sym} 20 1030 0 0 {name=l157 sig_type=std_logic lab=FN_1}
C {lab_pin.sym} 20 1000 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=FN2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l159 sig_type=std_logic lab=FN_1}
C {lab_pin.sym} 240 1000 0 1 {name=l160 sig_type=std_logic lab=FG}
C {lab_pin.sym} 280 1030 0 0 {name=l161 sig_type=std_logic lab=FN_2}
C {lab_pin.sym} 280 1000 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=FN3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l163 sig_type=std_logic lab=FN_2}
C {lab_pin.sym} 500 1000 0 1 {name=l164 sig_type=std_logic lab=FG}
C {lab_pin.sym} 540 1030 0 0 {name=l165 sig_type=std_logic lab=FN_3}
C {lab_pin.sym} 540 1000 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=FN4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l167 sig_type=std_logic lab=FN_3}
C {lab_pin.sym} 760 1000 0 1 {name=l168 sig_type=std_logic lab=FG}
C {lab_pin.sym} 800 1030 0 0 {name=l169 sig_type=std_logic lab=FN_4}
C {lab_pin.sym} 800 1000 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=FN5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l171 sig_type=std_logic lab=FN_4}
C {lab_pin.sym} 1020 1000 0 1 {name=l172 sig_type=std_logic lab=FG}
C {lab_pin.sym} 1060 1030 0 0 {name=l173 sig_type=std_logic lab=FN_5}
C {lab_pin.sym} 1060 1000 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1000 0 0 {name=FN6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l175 sig_type=std_logic lab=FN_5}
C {lab_pin.sym} 1280 1000 0 1 {name=l176 sig_type=std_logic lab=FG}
C {lab_pin.sym} 1320 1030 0 0 {name=l177 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1320 1000 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {INTEGRATOR AMPLIFIER} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MT l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l17 sig_type=std_logic lab=TL}
C {lab_pin.sym} -20 1200 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1170 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1200 0 0 {name=l20 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=M1 l=10u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l21 sig_type=std_logic lab=A1}
C {lab_pin.sym} 240 1200 0 1 {name=l22 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 280 1170 0 0 {name=l23 sig_type=std_logic lab=TL}
C {lab_pin.sym} 280 1200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=M2 l=10u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l25 sig_type=std_logic lab=A2}
C {lab_pin.sym} 500 1200 0 1 {name=l26 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 540 1170 0 0 {name=l27 sig_type=std_logic lab=TL}
C {lab_pin.sym} 540 1200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=M3 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l29 sig_type=std_logic lab=A1}
C {lab_pin.sym} 760 1200 0 1 {name=l30 sig_type=std_logic lab=A1}
C {lab_pin.sym} 800 1230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=M4 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l33 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1020 1200 0 1 {name=l34 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1060 1230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=M5 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l37 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1280 1200 0 1 {name=l38 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1320 1230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1200 0 0 {name=M6 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l41 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1540 1200 0 1 {name=l42 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1580 1230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1200 0 0 {name=M7 l=40u w=12.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 0 {name=l45 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1800 1200 0 1 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1840 1170 0 0 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1840 1200 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1200 0 0 {name=M8 l=40u w=12.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l49 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2060 1200 0 1 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 1170 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2100 1200 0 0 {name=l52 sig_type=std_logic lab=AVDD}
T {OUTPUT COMMON MODE} 0 1480 0 0 0.4 0.4 {}
C {pseudo_resistor/pseudo_resistor.sym} 0 1600 0 0 {name=PCA}
C {lab_pin.sym} -80 1600 0 1 {name=l53 sig_type=std_logic lab=OA}
C {lab_pin.sym} 80 1600 0 0 {name=l54 sig_type=std_logic lab=CMX}
C {pseudo_resistor/pseudo_resistor.sym} 260 1600 0 0 {name=PCB}
C {lab_pin.sym} 180 1600 0 1 {name=l55 sig_type=std_logic lab=OB}
C {lab_pin.sym} 340 1600 0 0 {name=l56 sig_type=std_logic lab=CMX}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CCA w=4.03u l=4.03u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l57 sig_type=std_logic lab=OA}
C {lab_pin.sym} 520 1630 0 0 {name=l58 sig_type=std_logic lab=CMX}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=CCB w=4.03u l=4.03u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1570 0 0 {name=l59 sig_type=std_logic lab=OB}
C {lab_pin.sym} 780 1630 0 0 {name=l60 sig_type=std_logic lab=CMX}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=MCT l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l61 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1020 1600 0 1 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 1570 0 0 {name=l63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1600 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1600 0 0 {name=MC1 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l66 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1320 1570 0 0 {name=l67 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1320 1600 0 0 {name=l68 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=MC2 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1630 0 0 {name=l69 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1540 1600 0 1 {name=l70 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1580 1570 0 0 {name=l71 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1580 1600 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1600 0 0 {name=MC3 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1630 0 0 {name=l73 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1800 1600 0 1 {name=l74 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1840 1570 0 0 {name=l75 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1840 1600 0 0 {name=l76 sig_type=std_logic lab=AVDD}
T {INTEGRATING CAPACITORS} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CIA w=51.6u l=51.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l77 sig_type=std_logic lab=OA}
C {lab_pin.sym} 0 2030 0 0 {name=l78 sig_type=std_logic lab=VGN}
C {sg13g2_pr/cap_cmim.sym} 260 2000 0 0 {name=CIB w=51.6u l=51.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l79 sig_type=std_logic lab=OB}
C {lab_pin.sym} 260 2030 0 0 {name=l80 sig_type=std_logic lab=VGP}
T {RESET: C_INT SHORTED WHILE RST HOLDS, AND VGP AND VGN ON THE INPUTS AND CMX ON OB IN THE RESET STATE} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=SA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l81 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 2400 0 1 {name=l82 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 2430 0 0 {name=l83 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 2400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2400 0 0 {name=SB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l85 sig_type=std_logic lab=OB}
C {lab_pin.sym} 240 2400 0 1 {name=l86 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 2430 0 0 {name=l87 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 280 2400 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2400 0 0 {name=SC l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l103 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 500 2400 0 1 {name=l104 sig_type=std_logic lab=RS}
C {lab_pin.sym} 540 2430 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 540 2400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2400 0 0 {name=SD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l107 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 760 2400 0 1 {name=l108 sig_type=std_logic lab=RS}
C {lab_pin.sym} 800 2430 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 2400 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2400 0 0 {name=SE l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l111 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1020 2400 0 1 {name=l112 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1060 2430 0 0 {name=l113 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1060 2400 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {CHOPPER AND INJECTION} 0 2680 0 0 0.4 0.4 {}
C {chopper/chopper.sym} 0 2800 0 0 {name=CH}
C {lab_pin.sym} -80 2700 0 1 {name=l89 sig_type=std_logic lab=OA}
C {lab_pin.sym} -80 2740 0 1 {name=l90 sig_type=std_logic lab=OB}
C {lab_pin.sym} 80 2780 0 0 {name=l91 sig_type=std_logic lab=HP}
C {lab_pin.sym} 80 2820 0 0 {name=l92 sig_type=std_logic lab=HN}
C {lab_pin.sym} -80 2780 0 1 {name=l93 sig_type=std_logic lab=S}
C {lab_pin.sym} -80 2820 0 1 {name=l94 sig_type=std_logic lab=SB}
C {lab_pin.sym} -80 2860 0 1 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} -80 2900 0 1 {name=l96 sig_type=std_logic lab=XB}
C {lab_pin.sym} 0 2580 0 0 {name=l97 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 0 3020 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 2800 0 0 {name=HP w=4.03u l=4.03u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 2770 0 0 {name=l99 sig_type=std_logic lab=HP}
C {lab_pin.sym} 260 2830 0 0 {name=l100 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 520 2800 0 0 {name=HN w=4.03u l=4.03u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l101 sig_type=std_logic lab=HN}
C {lab_pin.sym} 520 2830 0 0 {name=l102 sig_type=std_logic lab=SP}
