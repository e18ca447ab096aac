v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RSTN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=F1}
C {opin.sym} -400 240 0 0 {name=p7 lab=POR}
C {opin.sym} -400 280 0 0 {name=p8 lab=RST}
C {opin.sym} -400 320 0 0 {name=p9 lab=FSB}
T {POWER-ON DETECTOR} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 400 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 370 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CP w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l5 sig_type=std_logic lab=P}
C {lab_pin.sym} 260 430 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MPD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l7 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 500 400 0 1 {name=l8 sig_type=std_logic lab=P}
C {lab_pin.sym} 540 370 0 0 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 400 0 0 {name=l10 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MND1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l11 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 760 400 0 1 {name=l12 sig_type=std_logic lab=P}
C {lab_pin.sym} 800 430 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPD2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l15 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1020 400 0 1 {name=l16 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1060 370 0 0 {name=l17 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 400 0 0 {name=l18 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MND2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l19 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1280 400 0 1 {name=l20 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1320 430 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MPD3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l23 sig_type=std_logic lab=POR}
C {lab_pin.sym} 1540 400 0 1 {name=l24 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1580 370 0 0 {name=l25 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1580 400 0 0 {name=l26 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=MND3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l27 sig_type=std_logic lab=POR}
C {lab_pin.sym} 1800 400 0 1 {name=l28 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1840 430 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 400 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {RESET OF THE SERVOS} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPRA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l31 sig_type=std_logic lab=RST}
C {lab_pin.sym} -20 800 0 1 {name=l32 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 20 770 0 0 {name=l33 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 800 0 0 {name=l34 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=MPRB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l35 sig_type=std_logic lab=RST}
C {lab_pin.sym} 240 800 0 1 {name=l36 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 280 770 0 0 {name=l37 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 280 800 0 0 {name=l38 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MNRA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l39 sig_type=std_logic lab=RST}
C {lab_pin.sym} 500 800 0 1 {name=l40 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 540 830 0 0 {name=l41 sig_type=std_logic lab=R_S}
C {lab_pin.sym} 540 800 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MNRB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l43 sig_type=std_logic lab=R_S}
C {lab_pin.sym} 760 800 0 1 {name=l44 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 800 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MPRI l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l47 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1020 800 0 1 {name=l48 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 770 0 0 {name=l49 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 800 0 0 {name=l50 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MNRI l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l51 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1280 800 0 1 {name=l52 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1320 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {WINDOW COUNTER IN F1 PERIODS} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPFI l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l55 sig_type=std_logic lab=F1B}
C {lab_pin.sym} -20 1200 0 1 {name=l56 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 1170 0 0 {name=l57 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 1200 0 0 {name=l58 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=MNFI l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l59 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 240 1200 0 1 {name=l60 sig_type=std_logic lab=F1}
C {lab_pin.sym} 280 1230 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=MNT1I l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l63 sig_type=std_logic lab=T1M}
C {lab_pin.sym} 500 1200 0 1 {name=l64 sig_type=std_logic lab=F1}
C {lab_pin.sym} 540 1230 0 0 {name=l65 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 540 1200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=MPT1I l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l67 sig_type=std_logic lab=T1M}
C {lab_pin.sym} 760 1200 0 1 {name=l68 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 800 1170 0 0 {name=l69 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 800 1200 0 0 {name=l70 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=MPT1NA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l71 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1020 1200 0 1 {name=l72 sig_type=std_logic lab=T1M}
C {lab_pin.sym} 1060 1170 0 0 {name=l73 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 1200 0 0 {name=l74 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=MPT1NB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l75 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1280 1200 0 1 {name=l76 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 1170 0 0 {name=l77 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1320 1200 0 0 {name=l78 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1200 0 0 {name=MNT1NA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l79 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1540 1200 0 1 {name=l80 sig_type=std_logic lab=T1M}
C {lab_pin.sym} 1580 1230 0 0 {name=l81 sig_type=std_logic lab=T1N_S}
C {lab_pin.sym} 1580 1200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1200 0 0 {name=MNT1NB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l83 sig_type=std_logic lab=T1N_S}
C {lab_pin.sym} 1800 1200 0 1 {name=l84 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 1230 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1200 0 0 {name=MPT1F l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l87 sig_type=std_logic lab=T1R}
C {lab_pin.sym} 2060 1200 0 1 {name=l88 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2100 1170 0 0 {name=l89 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2100 1200 0 0 {name=l90 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1200 0 0 {name=MNT1F l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 0 {name=l91 sig_type=std_logic lab=T1R}
C {lab_pin.sym} 2320 1200 0 1 {name=l92 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2360 1230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNT1G l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l95 sig_type=std_logic lab=T1M}
C {lab_pin.sym} -20 1400 0 1 {name=l96 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 20 1430 0 0 {name=l97 sig_type=std_logic lab=T1R}
C {lab_pin.sym} 20 1400 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1400 0 0 {name=MPT1G l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l99 sig_type=std_logic lab=T1M}
C {lab_pin.sym} 240 1400 0 1 {name=l100 sig_type=std_logic lab=F1}
C {lab_pin.sym} 280 1370 0 0 {name=l101 sig_type=std_logic lab=T1R}
C {lab_pin.sym} 280 1400 0 0 {name=l102 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=MNT1T l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l103 sig_type=std_logic lab=T1S}
C {lab_pin.sym} 500 1400 0 1 {name=l104 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 540 1430 0 0 {name=l105 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 540 1400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1400 0 0 {name=MPT1T l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1430 0 0 {name=l107 sig_type=std_logic lab=T1S}
C {lab_pin.sym} 760 1400 0 1 {name=l108 sig_type=std_logic lab=F1}
C {lab_pin.sym} 800 1370 0 0 {name=l109 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 800 1400 0 0 {name=l110 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=MPT1Q l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l111 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 1400 0 1 {name=l112 sig_type=std_logic lab=T1S}
C {lab_pin.sym} 1060 1370 0 0 {name=l113 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l114 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=MNT1Q l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l115 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1280 1400 0 1 {name=l116 sig_type=std_logic lab=T1S}
C {lab_pin.sym} 1320 1430 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1400 0 0 {name=MPT1KA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 0 {name=l119 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1540 1400 0 1 {name=l120 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1580 1370 0 0 {name=l121 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l122 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1400 0 0 {name=MPT1KB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1430 0 0 {name=l123 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1800 1400 0 1 {name=l124 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 1370 0 0 {name=l125 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1840 1400 0 0 {name=l126 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1400 0 0 {name=MNT1KA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l127 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 2060 1400 0 1 {name=l128 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 2100 1430 0 0 {name=l129 sig_type=std_logic lab=T1K_S}
C {lab_pin.sym} 2100 1400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1400 0 0 {name=MNT1KB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 0 {name=l131 sig_type=std_logic lab=T1K_S}
C {lab_pin.sym} 2320 1400 0 1 {name=l132 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2360 1430 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1400 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNT1H l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l135 sig_type=std_logic lab=T1S}
C {lab_pin.sym} -20 1600 0 1 {name=l136 sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 1630 0 0 {name=l137 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 20 1600 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=MPT1H l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 0 {name=l139 sig_type=std_logic lab=T1S}
C {lab_pin.sym} 240 1600 0 1 {name=l140 sig_type=std_logic lab=F1B}
C {lab_pin.sym} 280 1570 0 0 {name=l141 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 280 1600 0 0 {name=l142 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=MNT2I l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l143 sig_type=std_logic lab=T2M}
C {lab_pin.sym} 500 1600 0 1 {name=l144 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 540 1630 0 0 {name=l145 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 540 1600 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=MPT2I l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1630 0 0 {name=l147 sig_type=std_logic lab=T2M}
C {lab_pin.sym} 760 1600 0 1 {name=l148 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 800 1570 0 0 {name=l149 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 800 1600 0 0 {name=l150 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=MPT2NA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l151 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1020 1600 0 1 {name=l152 sig_type=std_logic lab=T2M}
C {lab_pin.sym} 1060 1570 0 0 {name=l153 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 1600 0 0 {name=l154 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1600 0 0 {name=MPT2NB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l155 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1280 1600 0 1 {name=l156 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 1570 0 0 {name=l157 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1320 1600 0 0 {name=l158 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1600 0 0 {name=MNT2NA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l159 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1540 1600 0 1 {name=l160 sig_type=std_logic lab=T2M}
C {lab_pin.sym} 1580 1630 0 0 {name=l161 sig_type=std_logic lab=T2N_S}
C {lab_pin.sym} 1580 1600 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1600 0 0 {name=MNT2NB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l163 sig_type=std_logic lab=T2N_S}
C {lab_pin.sym} 1800 1600 0 1 {name=l164 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 1630 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1600 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1600 0 0 {name=MPT2F l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1630 0 0 {name=l167 sig_type=std_logic lab=T2R}
C {lab_pin.sym} 2060 1600 0 1 {name=l168 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 2100 1570 0 0 {name=l169 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2100 1600 0 0 {name=l170 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1600 0 0 {name=MNT2F l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 0 {name=l171 sig_type=std_logic lab=T2R}
C {lab_pin.sym} 2320 1600 0 1 {name=l172 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 2360 1630 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNT2G l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l175 sig_type=std_logic lab=T2M}
C {lab_pin.sym} -20 1800 0 1 {name=l176 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 20 1830 0 0 {name=l177 sig_type=std_logic lab=T2R}
C {lab_pin.sym} 20 1800 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=MPT2G l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1830 0 0 {name=l179 sig_type=std_logic lab=T2M}
C {lab_pin.sym} 240 1800 0 1 {name=l180 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 280 1770 0 0 {name=l181 sig_type=std_logic lab=T2R}
C {lab_pin.sym} 280 1800 0 0 {name=l182 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MNT2T l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l183 sig_type=std_logic lab=T2S}
C {lab_pin.sym} 500 1800 0 1 {name=l184 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 540 1830 0 0 {name=l185 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 540 1800 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1800 0 0 {name=MPT2T l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1830 0 0 {name=l187 sig_type=std_logic lab=T2S}
C {lab_pin.sym} 760 1800 0 1 {name=l188 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 800 1770 0 0 {name=l189 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 800 1800 0 0 {name=l190 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1800 0 0 {name=MPT2Q l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l191 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1020 1800 0 1 {name=l192 sig_type=std_logic lab=T2S}
C {lab_pin.sym} 1060 1770 0 0 {name=l193 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 1800 0 0 {name=l194 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1800 0 0 {name=MNT2Q l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l195 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1280 1800 0 1 {name=l196 sig_type=std_logic lab=T2S}
C {lab_pin.sym} 1320 1830 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1800 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1800 0 0 {name=MPT2KA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 0 {name=l199 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1540 1800 0 1 {name=l200 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1580 1770 0 0 {name=l201 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l202 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1800 0 0 {name=MPT2KB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1830 0 0 {name=l203 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1800 1800 0 1 {name=l204 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 1770 0 0 {name=l205 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1840 1800 0 0 {name=l206 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1800 0 0 {name=MNT2KA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l207 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 2060 1800 0 1 {name=l208 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 2100 1830 0 0 {name=l209 sig_type=std_logic lab=T2K_S}
C {lab_pin.sym} 2100 1800 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1800 0 0 {name=MNT2KB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1770 0 0 {name=l211 sig_type=std_logic lab=T2K_S}
C {lab_pin.sym} 2320 1800 0 1 {name=l212 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2360 1830 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1800 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNT2H l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l215 sig_type=std_logic lab=T2S}
C {lab_pin.sym} -20 2000 0 1 {name=l216 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 2030 0 0 {name=l217 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 20 2000 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2000 0 0 {name=MPT2H l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2030 0 0 {name=l219 sig_type=std_logic lab=T2S}
C {lab_pin.sym} 240 2000 0 1 {name=l220 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 280 1970 0 0 {name=l221 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 280 2000 0 0 {name=l222 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2000 0 0 {name=MNT3I l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l223 sig_type=std_logic lab=T3M}
C {lab_pin.sym} 500 2000 0 1 {name=l224 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 540 2030 0 0 {name=l225 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 540 2000 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2000 0 0 {name=MPT3I l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2030 0 0 {name=l227 sig_type=std_logic lab=T3M}
C {lab_pin.sym} 760 2000 0 1 {name=l228 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 800 1970 0 0 {name=l229 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 800 2000 0 0 {name=l230 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=MPT3NA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l231 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1020 2000 0 1 {name=l232 sig_type=std_logic lab=T3M}
C {lab_pin.sym} 1060 1970 0 0 {name=l233 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 2000 0 0 {name=l234 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2000 0 0 {name=MPT3NB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2030 0 0 {name=l235 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1280 2000 0 1 {name=l236 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 1970 0 0 {name=l237 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1320 2000 0 0 {name=l238 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2000 0 0 {name=MNT3NA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l239 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1540 2000 0 1 {name=l240 sig_type=std_logic lab=T3M}
C {lab_pin.sym} 1580 2030 0 0 {name=l241 sig_type=std_logic lab=T3N_S}
C {lab_pin.sym} 1580 2000 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2000 0 0 {name=MNT3NB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l243 sig_type=std_logic lab=T3N_S}
C {lab_pin.sym} 1800 2000 0 1 {name=l244 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 2030 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2000 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2000 0 0 {name=MPT3F l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2030 0 0 {name=l247 sig_type=std_logic lab=T3R}
C {lab_pin.sym} 2060 2000 0 1 {name=l248 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2100 1970 0 0 {name=l249 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2100 2000 0 0 {name=l250 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2000 0 0 {name=MNT3F l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1970 0 0 {name=l251 sig_type=std_logic lab=T3R}
C {lab_pin.sym} 2320 2000 0 1 {name=l252 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2360 2030 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2000 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MNT3G l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l255 sig_type=std_logic lab=T3M}
C {lab_pin.sym} -20 2200 0 1 {name=l256 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 20 2230 0 0 {name=l257 sig_type=std_logic lab=T3R}
C {lab_pin.sym} 20 2200 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2200 0 0 {name=MPT3G l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2230 0 0 {name=l259 sig_type=std_logic lab=T3M}
C {lab_pin.sym} 240 2200 0 1 {name=l260 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 280 2170 0 0 {name=l261 sig_type=std_logic lab=T3R}
C {lab_pin.sym} 280 2200 0 0 {name=l262 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2200 0 0 {name=MNT3T l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l263 sig_type=std_logic lab=T3S}
C {lab_pin.sym} 500 2200 0 1 {name=l264 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 540 2230 0 0 {name=l265 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 540 2200 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2200 0 0 {name=MPT3T l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2230 0 0 {name=l267 sig_type=std_logic lab=T3S}
C {lab_pin.sym} 760 2200 0 1 {name=l268 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 800 2170 0 0 {name=l269 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 800 2200 0 0 {name=l270 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2200 0 0 {name=MPT3Q l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l271 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1020 2200 0 1 {name=l272 sig_type=std_logic lab=T3S}
C {lab_pin.sym} 1060 2170 0 0 {name=l273 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 2200 0 0 {name=l274 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2200 0 0 {name=MNT3Q l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l275 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1280 2200 0 1 {name=l276 sig_type=std_logic lab=T3S}
C {lab_pin.sym} 1320 2230 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2200 0 0 {name=MPT3KA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 0 {name=l279 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1540 2200 0 1 {name=l280 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1580 2170 0 0 {name=l281 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1580 2200 0 0 {name=l282 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2200 0 0 {name=MPT3KB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2230 0 0 {name=l283 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1800 2200 0 1 {name=l284 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 2170 0 0 {name=l285 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1840 2200 0 0 {name=l286 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2200 0 0 {name=MNT3KA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 0 {name=l287 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 2060 2200 0 1 {name=l288 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2100 2230 0 0 {name=l289 sig_type=std_logic lab=T3K_S}
C {lab_pin.sym} 2100 2200 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2200 0 0 {name=MNT3KB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 0 {name=l291 sig_type=std_logic lab=T3K_S}
C {lab_pin.sym} 2320 2200 0 1 {name=l292 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2360 2230 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2200 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MNT3H l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l295 sig_type=std_logic lab=T3S}
C {lab_pin.sym} -20 2400 0 1 {name=l296 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 2430 0 0 {name=l297 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 20 2400 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2400 0 0 {name=MPT3H l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2430 0 0 {name=l299 sig_type=std_logic lab=T3S}
C {lab_pin.sym} 240 2400 0 1 {name=l300 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 280 2370 0 0 {name=l301 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 280 2400 0 0 {name=l302 sig_type=std_logic lab=DVDD}
T {END OF THE WINDOW} 0 2680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MPLA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l303 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -20 2800 0 1 {name=l304 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 20 2770 0 0 {name=l305 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 2800 0 0 {name=l306 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2800 0 0 {name=MPLB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l307 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 240 2800 0 1 {name=l308 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 280 2770 0 0 {name=l309 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 280 2800 0 0 {name=l310 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2800 0 0 {name=MNLA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l311 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 500 2800 0 1 {name=l312 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 540 2830 0 0 {name=l313 sig_type=std_logic lab=L_S}
C {lab_pin.sym} 540 2800 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2800 0 0 {name=MNLB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l315 sig_type=std_logic lab=L_S}
C {lab_pin.sym} 760 2800 0 1 {name=l316 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 800 2830 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2800 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2800 0 0 {name=MPLC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 0 {name=l319 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1020 2800 0 1 {name=l320 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1060 2770 0 0 {name=l321 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 2800 0 0 {name=l322 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2800 0 0 {name=MPLD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 0 {name=l323 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1280 2800 0 1 {name=l324 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1320 2770 0 0 {name=l325 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1320 2800 0 0 {name=l326 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2800 0 0 {name=MNLC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l327 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1540 2800 0 1 {name=l328 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1580 2830 0 0 {name=l329 sig_type=std_logic lab=M_S}
C {lab_pin.sym} 1580 2800 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2800 0 0 {name=MNLD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 0 {name=l331 sig_type=std_logic lab=M_S}
C {lab_pin.sym} 1800 2800 0 1 {name=l332 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1840 2830 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2800 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {END OF THE FAST-SETTLING WINDOW, OR THE RESET} 0 3080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MPSA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l335 sig_type=std_logic lab=FSB}
C {lab_pin.sym} -20 3200 0 1 {name=l336 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 20 3170 0 0 {name=l337 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 3200 0 0 {name=l338 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3200 0 0 {name=MPSB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3230 0 0 {name=l339 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 240 3200 0 1 {name=l340 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 3170 0 0 {name=l341 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 280 3200 0 0 {name=l342 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3200 0 0 {name=MNSA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l343 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 500 3200 0 1 {name=l344 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 540 3230 0 0 {name=l345 sig_type=std_logic lab=S_S}
C {lab_pin.sym} 540 3200 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3200 0 0 {name=MNSB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l347 sig_type=std_logic lab=S_S}
C {lab_pin.sym} 760 3200 0 1 {name=l348 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 3230 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3200 0 0 {name=l350 sig_type=std_logic lab=VSS}
