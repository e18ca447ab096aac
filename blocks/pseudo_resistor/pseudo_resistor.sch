v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 1 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=X}
