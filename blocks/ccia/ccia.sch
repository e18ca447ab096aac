v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RSTN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IN1P}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IN1N}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IN2P}
C {ipin.sym} -400 320 0 0 {name=p9 lab=IN2N}
C {opin.sym} -400 360 0 0 {name=p10 lab=OUT1P}
C {opin.sym} -400 400 0 0 {name=p11 lab=OUT1N}
C {opin.sym} -400 440 0 0 {name=p12 lab=OUT2P}
C {opin.sym} -400 480 0 0 {name=p13 lab=OUT2N}
T {DIVIDER AND SWITCH DRIVES} 0 -120 0 0 0.4 0.4 {}
C {divider/divider.sym} 0 0 0 0 {name=DIV}
C {lab_pin.sym} -100 -40 0 1 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -100 40 0 1 {name=l15 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 100 -150 0 0 {name=l16 sig_type=std_logic lab=C1S}
C {lab_pin.sym} 100 -130 0 0 {name=l17 sig_type=std_logic lab=C1SB}
C {lab_pin.sym} 100 -110 0 0 {name=l18 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 100 -90 0 0 {name=l19 sig_type=std_logic lab=C1XB}
C {lab_pin.sym} 100 -70 0 0 {name=l20 sig_type=std_logic lab=C2S}
C {lab_pin.sym} 100 -50 0 0 {name=l21 sig_type=std_logic lab=C2SB}
C {lab_pin.sym} 100 -30 0 0 {name=l22 sig_type=std_logic lab=C2X}
C {lab_pin.sym} 100 -10 0 0 {name=l23 sig_type=std_logic lab=C2XB}
C {lab_pin.sym} 100 10 0 0 {name=l24 sig_type=std_logic lab=O1S}
C {lab_pin.sym} 100 30 0 0 {name=l25 sig_type=std_logic lab=O1SB}
C {lab_pin.sym} 100 50 0 0 {name=l26 sig_type=std_logic lab=O1X}
C {lab_pin.sym} 100 70 0 0 {name=l27 sig_type=std_logic lab=O1XB}
C {lab_pin.sym} 100 90 0 0 {name=l28 sig_type=std_logic lab=O2S}
C {lab_pin.sym} 100 110 0 0 {name=l29 sig_type=std_logic lab=O2SB}
C {lab_pin.sym} 100 130 0 0 {name=l30 sig_type=std_logic lab=O2X}
C {lab_pin.sym} 100 150 0 0 {name=l31 sig_type=std_logic lab=O2XB}
C {lab_pin.sym} 0 -200 0 0 {name=l32 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 0 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {INPUT CHOPPERS} 0 180 0 0 0.4 0.4 {}
C {input_chopper/input_chopper.sym} 0 300 0 0 {name=CHI1}
C {lab_pin.sym} -100 120 0 1 {name=l281 sig_type=std_logic lab=IN1P}
C {lab_pin.sym} -100 160 0 1 {name=l282 sig_type=std_logic lab=IN1N}
C {lab_pin.sym} 100 120 0 0 {name=l283 sig_type=std_logic lab=C1P}
C {lab_pin.sym} 100 160 0 0 {name=l284 sig_type=std_logic lab=C1N}
C {lab_pin.sym} -40 60 0 1 {name=l285 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 40 540 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 200 0 1 {name=l287 sig_type=std_logic lab=I1SP}
C {lab_pin.sym} -100 240 0 1 {name=l288 sig_type=std_logic lab=I1SPB}
C {lab_pin.sym} -100 280 0 1 {name=l289 sig_type=std_logic lab=I1SN}
C {lab_pin.sym} -100 320 0 1 {name=l290 sig_type=std_logic lab=I1SNB}
C {lab_pin.sym} -100 360 0 1 {name=l291 sig_type=std_logic lab=I1XP}
C {lab_pin.sym} -100 400 0 1 {name=l292 sig_type=std_logic lab=I1XPB}
C {lab_pin.sym} -100 440 0 1 {name=l293 sig_type=std_logic lab=I1XN}
C {lab_pin.sym} -100 480 0 1 {name=l294 sig_type=std_logic lab=I1XNB}
C {input_chopper/input_chopper.sym} 400 300 0 0 {name=CHI2}
C {lab_pin.sym} 300 120 0 1 {name=l295 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 300 160 0 1 {name=l296 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 500 120 0 0 {name=l297 sig_type=std_logic lab=C2P}
C {lab_pin.sym} 500 160 0 0 {name=l298 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 360 60 0 1 {name=l299 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 540 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=l301 sig_type=std_logic lab=I2SP}
C {lab_pin.sym} 300 240 0 1 {name=l302 sig_type=std_logic lab=I2SPB}
C {lab_pin.sym} 300 280 0 1 {name=l303 sig_type=std_logic lab=I2SN}
C {lab_pin.sym} 300 320 0 1 {name=l304 sig_type=std_logic lab=I2SNB}
C {lab_pin.sym} 300 360 0 1 {name=l305 sig_type=std_logic lab=I2XP}
C {lab_pin.sym} 300 400 0 1 {name=l306 sig_type=std_logic lab=I2XPB}
C {lab_pin.sym} 300 440 0 1 {name=l307 sig_type=std_logic lab=I2XN}
C {lab_pin.sym} 300 480 0 1 {name=l308 sig_type=std_logic lab=I2XNB}
T {CIN OF CHANNEL 1, TEN 100 FF UNITS A SIDE} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CIN1P0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l54 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 630 0 0 {name=l55 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CIN1P1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l56 sig_type=std_logic lab=SP}
C {lab_pin.sym} 260 630 0 0 {name=l57 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=CIN1P2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l58 sig_type=std_logic lab=SP}
C {lab_pin.sym} 520 630 0 0 {name=l59 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CIN1P3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l60 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 630 0 0 {name=l61 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CIN1P4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l62 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1040 630 0 0 {name=l63 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CIN1P5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l64 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1300 630 0 0 {name=l65 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CIN1P6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l66 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1560 630 0 0 {name=l67 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CIN1P7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l68 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1820 630 0 0 {name=l69 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 2080 600 0 0 {name=CIN1P8 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 570 0 0 {name=l70 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2080 630 0 0 {name=l71 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 2340 600 0 0 {name=CIN1P9 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 570 0 0 {name=l72 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2340 630 0 0 {name=l73 sig_type=std_logic lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CIN1N0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l74 sig_type=std_logic lab=SN}
C {lab_pin.sym} 0 1230 0 0 {name=l75 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CIN1N1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l76 sig_type=std_logic lab=SN}
C {lab_pin.sym} 260 1230 0 0 {name=l77 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CIN1N2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l78 sig_type=std_logic lab=SN}
C {lab_pin.sym} 520 1230 0 0 {name=l79 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 780 1200 0 0 {name=CIN1N3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l80 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 1230 0 0 {name=l81 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CIN1N4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l82 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1040 1230 0 0 {name=l83 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=CIN1N5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l84 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1300 1230 0 0 {name=l85 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 1560 1200 0 0 {name=CIN1N6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l86 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1560 1230 0 0 {name=l87 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 1820 1200 0 0 {name=CIN1N7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l88 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 1230 0 0 {name=l89 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 2080 1200 0 0 {name=CIN1N8 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 1170 0 0 {name=l90 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2080 1230 0 0 {name=l91 sig_type=std_logic lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 2340 1200 0 0 {name=CIN1N9 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 1170 0 0 {name=l92 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2340 1230 0 0 {name=l93 sig_type=std_logic lab=C1N}
T {CIN OF CHANNEL 2, TEN 100 FF UNITS A SIDE} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CIN2P0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l94 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 1830 0 0 {name=l95 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 260 1800 0 0 {name=CIN2P1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l96 sig_type=std_logic lab=SP}
C {lab_pin.sym} 260 1830 0 0 {name=l97 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 520 1800 0 0 {name=CIN2P2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l98 sig_type=std_logic lab=SP}
C {lab_pin.sym} 520 1830 0 0 {name=l99 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 780 1800 0 0 {name=CIN2P3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l100 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 1830 0 0 {name=l101 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=CIN2P4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l102 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1040 1830 0 0 {name=l103 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 1300 1800 0 0 {name=CIN2P5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l104 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1300 1830 0 0 {name=l105 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 1560 1800 0 0 {name=CIN2P6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l106 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1560 1830 0 0 {name=l107 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 1820 1800 0 0 {name=CIN2P7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l108 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1820 1830 0 0 {name=l109 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 2080 1800 0 0 {name=CIN2P8 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 1770 0 0 {name=l110 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2080 1830 0 0 {name=l111 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 2340 1800 0 0 {name=CIN2P9 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 1770 0 0 {name=l112 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2340 1830 0 0 {name=l113 sig_type=std_logic lab=C2P}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CIN2N0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l114 sig_type=std_logic lab=SN}
C {lab_pin.sym} 0 2430 0 0 {name=l115 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 260 2400 0 0 {name=CIN2N1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l116 sig_type=std_logic lab=SN}
C {lab_pin.sym} 260 2430 0 0 {name=l117 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=CIN2N2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l118 sig_type=std_logic lab=SN}
C {lab_pin.sym} 520 2430 0 0 {name=l119 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=CIN2N3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 2370 0 0 {name=l120 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 2430 0 0 {name=l121 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 1040 2400 0 0 {name=CIN2N4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l122 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1040 2430 0 0 {name=l123 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 1300 2400 0 0 {name=CIN2N5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l124 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1300 2430 0 0 {name=l125 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 1560 2400 0 0 {name=CIN2N6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l126 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1560 2430 0 0 {name=l127 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 1820 2400 0 0 {name=CIN2N7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l128 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 2430 0 0 {name=l129 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 2080 2400 0 0 {name=CIN2N8 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 2370 0 0 {name=l130 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2080 2430 0 0 {name=l131 sig_type=std_logic lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 2340 2400 0 0 {name=CIN2N9 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 2370 0 0 {name=l132 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2340 2430 0 0 {name=l133 sig_type=std_logic lab=C2N}
T {OTA} 0 2880 0 0 0.4 0.4 {}
C {ota/ota.sym} 0 3000 0 0 {name=OTA}
C {lab_pin.sym} -80 2960 0 1 {name=l134 sig_type=std_logic lab=SP}
C {lab_pin.sym} -80 3040 0 1 {name=l135 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 2980 0 0 {name=l136 sig_type=std_logic lab=YP}
C {lab_pin.sym} 80 3020 0 0 {name=l137 sig_type=std_logic lab=YN}
C {lab_pin.sym} 0 2900 0 0 {name=l138 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 3100 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {T-BRIDGES: C1 FROM Y TO M, C2 FROM S TO M, C3 FROM M TO VSS} 0 3180 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=C1P w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l140 sig_type=std_logic lab=YN}
C {lab_pin.sym} 0 3330 0 0 {name=l141 sig_type=std_logic lab=MP}
C {sg13g2_pr/cap_cmim.sym} 260 3300 0 0 {name=C2P w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 3270 0 0 {name=l142 sig_type=std_logic lab=SP}
C {lab_pin.sym} 260 3330 0 0 {name=l143 sig_type=std_logic lab=MP}
C {sg13g2_pr/cap_cmim.sym} 520 3300 0 0 {name=C3P0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 3270 0 0 {name=l144 sig_type=std_logic lab=MP}
C {lab_pin.sym} 520 3330 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 3300 0 0 {name=C3P1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 3270 0 0 {name=l146 sig_type=std_logic lab=MP}
C {lab_pin.sym} 780 3330 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 3300 0 0 {name=C3P2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 3270 0 0 {name=l148 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1040 3330 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 3300 0 0 {name=C3P3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 3270 0 0 {name=l150 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1300 3330 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 3300 0 0 {name=C3P4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 3270 0 0 {name=l152 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1560 3330 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 3300 0 0 {name=C3P5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 0 {name=l154 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1820 3330 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 3300 0 0 {name=C3P6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 3270 0 0 {name=l156 sig_type=std_logic lab=MP}
C {lab_pin.sym} 2080 3330 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 3300 0 0 {name=C3P7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 3270 0 0 {name=l158 sig_type=std_logic lab=MP}
C {lab_pin.sym} 2340 3330 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=C1N w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l160 sig_type=std_logic lab=YP}
C {lab_pin.sym} 0 3930 0 0 {name=l161 sig_type=std_logic lab=MN}
C {sg13g2_pr/cap_cmim.sym} 260 3900 0 0 {name=C2N w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 3870 0 0 {name=l162 sig_type=std_logic lab=SN}
C {lab_pin.sym} 260 3930 0 0 {name=l163 sig_type=std_logic lab=MN}
C {sg13g2_pr/cap_cmim.sym} 520 3900 0 0 {name=C3N0 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 3870 0 0 {name=l164 sig_type=std_logic lab=MN}
C {lab_pin.sym} 520 3930 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 3900 0 0 {name=C3N1 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 780 3870 0 0 {name=l166 sig_type=std_logic lab=MN}
C {lab_pin.sym} 780 3930 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 3900 0 0 {name=C3N2 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 3870 0 0 {name=l168 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1040 3930 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 3900 0 0 {name=C3N3 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 0 {name=l170 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1300 3930 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 3900 0 0 {name=C3N4 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1560 3870 0 0 {name=l172 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1560 3930 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 3900 0 0 {name=C3N5 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 0 {name=l174 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1820 3930 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 3900 0 0 {name=C3N6 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2080 3870 0 0 {name=l176 sig_type=std_logic lab=MN}
C {lab_pin.sym} 2080 3930 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 3900 0 0 {name=C3N7 w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2340 3870 0 0 {name=l178 sig_type=std_logic lab=MN}
C {lab_pin.sym} 2340 3930 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {PSEUDO-RESISTORS: Y TO S THROUGH R, WHICH ONE UNIT HOLDS AT AC GROUND, AND M TO S} 0 4380 0 0 0.4 0.4 {}
T {A single pseudo-resistor from Y to S would couple them by about 1.3 fF through its own device capacitance.} 0 4425 0 0 0.25 0.25 {}
C {pseudo_resistor/pseudo_resistor.sym} 0 4500 0 0 {name=PYRP}
C {lab_pin.sym} -80 4500 0 1 {name=l180 sig_type=std_logic lab=YN}
C {lab_pin.sym} 80 4500 0 0 {name=l181 sig_type=std_logic lab=RP}
C {pseudo_resistor/pseudo_resistor.sym} 400 4500 0 0 {name=PRSP}
C {lab_pin.sym} 320 4500 0 1 {name=l182 sig_type=std_logic lab=RP}
C {lab_pin.sym} 480 4500 0 0 {name=l183 sig_type=std_logic lab=SP}
C {sg13g2_pr/cap_cmim.sym} 800 4500 0 0 {name=CRP w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 4470 0 0 {name=l184 sig_type=std_logic lab=RP}
C {lab_pin.sym} 800 4530 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {pseudo_resistor/pseudo_resistor.sym} 1060 4500 0 0 {name=PMSP}
C {lab_pin.sym} 980 4500 0 1 {name=l186 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1140 4500 0 0 {name=l187 sig_type=std_logic lab=SP}
C {pseudo_resistor/pseudo_resistor.sym} 1460 4500 0 0 {name=PYRN}
C {lab_pin.sym} 1380 4500 0 1 {name=l188 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1540 4500 0 0 {name=l189 sig_type=std_logic lab=RN}
C {pseudo_resistor/pseudo_resistor.sym} 1860 4500 0 0 {name=PRSN}
C {lab_pin.sym} 1780 4500 0 1 {name=l190 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1940 4500 0 0 {name=l191 sig_type=std_logic lab=SN}
C {sg13g2_pr/cap_cmim.sym} 2260 4500 0 0 {name=CRN w=8.11u l=8.11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2260 4470 0 0 {name=l192 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2260 4530 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {pseudo_resistor/pseudo_resistor.sym} 0 4800 0 0 {name=PMSN}
C {lab_pin.sym} -80 4800 0 1 {name=l194 sig_type=std_logic lab=MN}
C {lab_pin.sym} 80 4800 0 0 {name=l195 sig_type=std_logic lab=SN}
T {OUTPUT CHOPPERS} 0 4980 0 0 0.4 0.4 {}
C {chopper/chopper.sym} 0 5100 0 0 {name=CHO1}
C {lab_pin.sym} -80 5000 0 1 {name=l196 sig_type=std_logic lab=YP}
C {lab_pin.sym} -80 5040 0 1 {name=l197 sig_type=std_logic lab=YN}
C {lab_pin.sym} 80 5080 0 0 {name=l198 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 80 5120 0 0 {name=l199 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} -80 5080 0 1 {name=l200 sig_type=std_logic lab=O1S}
C {lab_pin.sym} -80 5120 0 1 {name=l201 sig_type=std_logic lab=O1SB}
C {lab_pin.sym} -80 5160 0 1 {name=l202 sig_type=std_logic lab=O1X}
C {lab_pin.sym} -80 5200 0 1 {name=l203 sig_type=std_logic lab=O1XB}
C {lab_pin.sym} 0 4880 0 0 {name=l204 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 0 5320 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {chopper/chopper.sym} 400 5100 0 0 {name=CHO2}
C {lab_pin.sym} 320 5000 0 1 {name=l206 sig_type=std_logic lab=YP}
C {lab_pin.sym} 320 5040 0 1 {name=l207 sig_type=std_logic lab=YN}
C {lab_pin.sym} 480 5080 0 0 {name=l208 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 480 5120 0 0 {name=l209 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 320 5080 0 1 {name=l210 sig_type=std_logic lab=O2S}
C {lab_pin.sym} 320 5120 0 1 {name=l211 sig_type=std_logic lab=O2SB}
C {lab_pin.sym} 320 5160 0 1 {name=l212 sig_type=std_logic lab=O2X}
C {lab_pin.sym} 320 5200 0 1 {name=l213 sig_type=std_logic lab=O2XB}
C {lab_pin.sym} 400 4880 0 0 {name=l214 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 5320 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 30 2900 0 0 {name=l216 sig_type=std_logic lab=VBP}
T {DC SERVO LOOPS} 0 5800 0 0 0.4 0.4 {}
C {servo/servo.sym} 0 6000 0 0 {name=SERVO1}
C {lab_pin.sym} -40 6300 0 1 {name=l387 sig_type=std_logic lab=RS}
C {lab_pin.sym} -100 5760 0 1 {name=l217 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} -100 5800 0 1 {name=l218 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} -100 5840 0 1 {name=l219 sig_type=std_logic lab=SP}
C {lab_pin.sym} -100 5880 0 1 {name=l220 sig_type=std_logic lab=SN}
C {lab_pin.sym} -100 5920 0 1 {name=l221 sig_type=std_logic lab=C1S}
C {lab_pin.sym} -100 5960 0 1 {name=l222 sig_type=std_logic lab=C1SB}
C {lab_pin.sym} -100 6000 0 1 {name=l223 sig_type=std_logic lab=C1X}
C {lab_pin.sym} -100 6040 0 1 {name=l224 sig_type=std_logic lab=C1XB}
C {lab_pin.sym} -100 6080 0 1 {name=l225 sig_type=std_logic lab=RST}
C {lab_pin.sym} -100 6120 0 1 {name=l226 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -100 6160 0 1 {name=l227 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -100 6200 0 1 {name=l228 sig_type=std_logic lab=VCML}
C {lab_pin.sym} -100 6240 0 1 {name=l229 sig_type=std_logic lab=RG}
C {lab_pin.sym} -40 5700 0 1 {name=l230 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 5700 0 0 {name=l231 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 40 6300 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {servo/servo.sym} 400 6000 0 0 {name=SERVO2}
C {lab_pin.sym} 360 6300 0 1 {name=l388 sig_type=std_logic lab=RS}
C {lab_pin.sym} 300 5760 0 1 {name=l233 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 300 5800 0 1 {name=l234 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 300 5840 0 1 {name=l235 sig_type=std_logic lab=SP}
C {lab_pin.sym} 300 5880 0 1 {name=l236 sig_type=std_logic lab=SN}
C {lab_pin.sym} 300 5920 0 1 {name=l237 sig_type=std_logic lab=C2S}
C {lab_pin.sym} 300 5960 0 1 {name=l238 sig_type=std_logic lab=C2SB}
C {lab_pin.sym} 300 6000 0 1 {name=l239 sig_type=std_logic lab=C2X}
C {lab_pin.sym} 300 6040 0 1 {name=l240 sig_type=std_logic lab=C2XB}
C {lab_pin.sym} 300 6080 0 1 {name=l241 sig_type=std_logic lab=RST}
C {lab_pin.sym} 300 6120 0 1 {name=l242 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 300 6160 0 1 {name=l243 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 6200 0 1 {name=l244 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 300 6240 0 1 {name=l245 sig_type=std_logic lab=RG}
C {lab_pin.sym} 360 5700 0 1 {name=l246 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 400 5700 0 0 {name=l247 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 440 6300 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {servo_bias/servo_bias.sym} 800 6000 0 0 {name=SERVOBIAS}
C {lab_pin.sym} 700 5960 0 1 {name=l249 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 900 5960 0 0 {name=l250 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 900 6000 0 0 {name=l251 sig_type=std_logic lab=RG}
C {lab_pin.sym} 700 6040 0 1 {name=l253 sig_type=std_logic lab=PU}
C {lab_pin.sym} 760 5900 0 1 {name=l254 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 6100 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {RESET: IN THE RESET STATE S ON Y AND R ON S, AND M ON S UNTIL AFTER THE WINDOW} 0 6400 0 0 0.4 0.4 {}
C {por/por.sym} 0 6700 0 0 {name=POR}
C {lab_pin.sym} -120 6300 0 1 {name=l351 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -120 6340 0 1 {name=l352 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -120 6380 0 1 {name=l353 sig_type=std_logic lab=C1S}
C {lab_pin.sym} -120 6420 0 1 {name=l354 sig_type=std_logic lab=C1SB}
C {lab_pin.sym} -120 6460 0 1 {name=l355 sig_type=std_logic lab=C1X}
C {lab_pin.sym} -120 6500 0 1 {name=l356 sig_type=std_logic lab=C1XB}
C {lab_pin.sym} -120 6540 0 1 {name=l357 sig_type=std_logic lab=C2S}
C {lab_pin.sym} -120 6580 0 1 {name=l358 sig_type=std_logic lab=C2SB}
C {lab_pin.sym} -120 6620 0 1 {name=l359 sig_type=std_logic lab=C2X}
C {lab_pin.sym} -120 6660 0 1 {name=l360 sig_type=std_logic lab=C2XB}
C {lab_pin.sym} -120 6700 0 1 {name=l361 sig_type=std_logic lab=O1SB}
C {lab_pin.sym} -120 6740 0 1 {name=l362 sig_type=std_logic lab=O1XB}
C {lab_pin.sym} 120 6300 0 0 {name=l363 sig_type=std_logic lab=PU}
C {lab_pin.sym} 120 6340 0 0 {name=l364 sig_type=std_logic lab=RS}
C {lab_pin.sym} 120 6380 0 0 {name=l365 sig_type=std_logic lab=MS}
C {lab_pin.sym} 120 6420 0 0 {name=l366 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 6460 0 0 {name=l367 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 6500 0 0 {name=l368 sig_type=std_logic lab=I1SP}
C {lab_pin.sym} 120 6540 0 0 {name=l369 sig_type=std_logic lab=I1SPB}
C {lab_pin.sym} 120 6580 0 0 {name=l370 sig_type=std_logic lab=I1SN}
C {lab_pin.sym} 120 6620 0 0 {name=l371 sig_type=std_logic lab=I1SNB}
C {lab_pin.sym} 120 6660 0 0 {name=l372 sig_type=std_logic lab=I1XP}
C {lab_pin.sym} 120 6700 0 0 {name=l373 sig_type=std_logic lab=I1XPB}
C {lab_pin.sym} 120 6740 0 0 {name=l374 sig_type=std_logic lab=I1XN}
C {lab_pin.sym} 120 6780 0 0 {name=l375 sig_type=std_logic lab=I1XNB}
C {lab_pin.sym} 120 6820 0 0 {name=l376 sig_type=std_logic lab=I2SP}
C {lab_pin.sym} 120 6860 0 0 {name=l377 sig_type=std_logic lab=I2SPB}
C {lab_pin.sym} 120 6900 0 0 {name=l378 sig_type=std_logic lab=I2SN}
C {lab_pin.sym} 120 6940 0 0 {name=l379 sig_type=std_logic lab=I2SNB}
C {lab_pin.sym} 120 6980 0 0 {name=l380 sig_type=std_logic lab=I2XP}
C {lab_pin.sym} 120 7020 0 0 {name=l381 sig_type=std_logic lab=I2XPB}
C {lab_pin.sym} 120 7060 0 0 {name=l382 sig_type=std_logic lab=I2XN}
C {lab_pin.sym} 120 7100 0 0 {name=l383 sig_type=std_logic lab=I2XNB}
C {lab_pin.sym} -60 6240 0 1 {name=l384 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 6240 0 1 {name=l385 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 60 7160 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 6700 0 0 {name=SUP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 6670 0 0 {name=l265 sig_type=std_logic lab=SP}
C {lab_pin.sym} 380 6700 0 1 {name=l266 sig_type=std_logic lab=RS}
C {lab_pin.sym} 420 6730 0 0 {name=l267 sig_type=std_logic lab=YN}
C {lab_pin.sym} 420 6700 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 6700 0 0 {name=SUN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6670 0 0 {name=l269 sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 6700 0 1 {name=l270 sig_type=std_logic lab=RS}
C {lab_pin.sym} 680 6730 0 0 {name=l271 sig_type=std_logic lab=YP}
C {lab_pin.sym} 680 6700 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 6700 0 0 {name=SMP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 6670 0 0 {name=l273 sig_type=std_logic lab=MP}
C {lab_pin.sym} 900 6700 0 1 {name=l274 sig_type=std_logic lab=MS}
C {lab_pin.sym} 940 6730 0 0 {name=l275 sig_type=std_logic lab=SP}
C {lab_pin.sym} 940 6700 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 6700 0 0 {name=SMN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 6670 0 0 {name=l277 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1160 6700 0 1 {name=l278 sig_type=std_logic lab=MS}
C {lab_pin.sym} 1200 6730 0 0 {name=l279 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1200 6700 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 6700 0 0 {name=SRP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 6670 0 0 {name=l343 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1420 6700 0 1 {name=l344 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1460 6730 0 0 {name=l345 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1460 6700 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 6700 0 0 {name=SRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 6670 0 0 {name=l347 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1680 6700 0 1 {name=l348 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1720 6730 0 0 {name=l349 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1720 6700 0 0 {name=l350 sig_type=std_logic lab=VSS}
