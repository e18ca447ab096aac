v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {opin.sym} -200 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBP}
T {CORE} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=144u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=XP1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 170 0 0 0 {name=MP2 l=1u w=144u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 190 30 0 0 {name=l5 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 150 0 0 1 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 190 -30 0 0 {name=l7 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 190 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MN1 l=1u w=176u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l9 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 360 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MN2 l=1u w=176u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l13 sig_type=std_logic lab=XN2}
C {lab_pin.sym} -20 140 0 1 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 170 140 0 0 {name=MPC1 l=2u w=112u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 190 170 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 150 140 0 1 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 190 110 0 0 {name=l19 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 190 140 0 0 {name=l20 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 140 0 0 {name=MPC2 l=2u w=112u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 140 0 1 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 360 110 0 0 {name=l23 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 360 140 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MNC1 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 280 0 1 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 310 0 0 {name=l27 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 20 280 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 170 280 0 0 {name=MNC2 l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 250 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 150 280 0 1 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 190 310 0 0 {name=l31 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 190 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 280 0 0 {name=MPT l=4u w=87u ng=29 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 310 0 0 {name=l33 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 320 280 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 360 250 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 360 280 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MNT l=4u w=14u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l155 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} -20 420 0 1 {name=l156 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 20 450 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 170 420 0 0 {name=MNT2 l=4u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 390 0 0 {name=l159 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 150 420 0 1 {name=l160 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 190 450 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 190 420 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {CASCODE BIAS FROM THE TAILS} 520 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l45 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 500 0 0 1 {name=l46 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 -30 0 0 {name=l47 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 0 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 690 0 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 710 -30 0 0 {name=l49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 670 0 0 1 {name=l50 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 710 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=MND l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l53 sig_type=std_logic lab=TAILN}
C {lab_pin.sym} 840 0 0 1 {name=l54 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 880 30 0 0 {name=l55 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 880 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MPS l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 500 140 0 1 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 110 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 140 0 0 {name=l60 sig_type=std_logic lab=AVDD}
T {CMFB} 1040 -120 0 0 0.5 0.5 {}
T {Each sense pair sits in its own well, tied to its sources, so that the tails stay out of triode with Y at the top of its swing.} 1040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MC1 l=4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l163 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1020 0 0 1 {name=l164 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 -30 0 0 {name=l165 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 1060 0 0 0 {name=l166 sig_type=std_logic lab=CT1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 0 0 0 {name=MC2 l=4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 30 0 0 {name=l167 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1190 0 0 1 {name=l168 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1230 -30 0 0 {name=l169 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 1230 0 0 0 {name=l170 sig_type=std_logic lab=CT1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MC3 l=4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l171 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1360 0 0 1 {name=l172 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1400 -30 0 0 {name=l173 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1400 0 0 0 {name=l174 sig_type=std_logic lab=CT2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 140 0 0 {name=MC4 l=4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l175 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1020 140 0 1 {name=l176 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 110 0 0 {name=l177 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1060 140 0 0 {name=l178 sig_type=std_logic lab=CT2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 140 0 0 {name=MCT1 l=4u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 170 0 0 {name=l179 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 1190 140 0 1 {name=l180 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1230 110 0 0 {name=l181 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1230 140 0 0 {name=l182 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 140 0 0 {name=MCT2 l=4u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l183 sig_type=std_logic lab=CT2}
C {lab_pin.sym} 1360 140 0 1 {name=l184 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 110 0 0 {name=l185 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1400 140 0 0 {name=l186 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MCL1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 0 {name=l187 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1020 280 0 1 {name=l188 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1060 310 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 280 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 280 0 0 {name=MCL2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 250 0 0 {name=l191 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1190 280 0 1 {name=l192 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1230 310 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 280 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {CF1 and CF2 carry the output common mode past the sense pairs into VCMFB. Their zero sits near the VCMFB pole and gives the CM loop its phase margin.} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 280 0 0 {name=CF1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1380 310 0 0 {name=l196 sig_type=std_logic lab=VCMFB}
C {sg13g2_pr/cap_cmim.sym} 1460 280 0 0 {name=CF2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l197 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1460 310 0 0 {name=l198 sig_type=std_logic lab=VCMFB}
T {BIAS} 1560 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 0 0 1 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 0 0 0 {name=MB2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1710 0 0 1 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1750 30 0 0 {name=l107 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1750 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RB w=0.5u l=186u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l109 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1900 30 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 140 0 0 {name=MB3 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l111 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1540 140 0 1 {name=l112 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 110 0 0 {name=l113 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1580 140 0 0 {name=l114 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 140 0 0 {name=MB4 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1750 170 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1710 140 0 1 {name=l116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1750 110 0 0 {name=l117 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1750 140 0 0 {name=l118 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 140 0 0 {name=MBP l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l119 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1880 140 0 1 {name=l120 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 110 0 0 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1920 140 0 0 {name=l122 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MBD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l123 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1540 280 0 1 {name=l124 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1580 310 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 280 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {START-UP} 2080 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MSA l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l127 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2060 0 0 1 {name=l128 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 2100 -30 0 0 {name=l129 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2100 0 0 0 {name=l130 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 0 0 0 {name=MSB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l131 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2230 0 0 1 {name=l132 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2270 30 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 0 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 0 0 0 {name=MSC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 0 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2400 0 0 1 {name=l136 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2440 30 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 0 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {COMMON-MODE REFERENCE} 2600 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MV1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l139 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 2580 0 0 1 {name=l140 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 2620 -30 0 0 {name=l141 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 0 0 0 {name=l142 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2770 0 0 0 {name=MV2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2790 30 0 0 {name=l143 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2750 0 0 1 {name=l144 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2790 -30 0 0 {name=l145 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 2790 0 0 0 {name=l146 sig_type=std_logic lab=NV1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 0 0 0 {name=MV3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 30 0 0 {name=l147 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 2920 0 0 1 {name=l148 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 2960 -30 0 0 {name=l149 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2960 0 0 0 {name=l150 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 140 0 0 {name=MV4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 140 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 110 0 0 {name=l153 sig_type=std_logic lab=NV3}
C {lab_pin.sym} 2620 140 0 0 {name=l154 sig_type=std_logic lab=NV3}
T {CV goes to VSS only. A second cap to AVDD would close a capacitor loop across the supply, and the AVDD current of a transient then rings from step to step.} 2600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2770 140 0 0 {name=CV model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2770 110 0 0 {name=l199 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2770 170 0 0 {name=l200 sig_type=std_logic lab=VSS}
