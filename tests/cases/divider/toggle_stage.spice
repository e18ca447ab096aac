* One toggle stage of six NAND gates, D = QB, with an active-low preset from RSTN
.subckt stage CLK RSTN Q0 QB0 DVDD VSS
XMP0LA SL0 RL0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0LB SL0 SB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0LC SL0 RSTN DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0LA SL0 RL0 SL0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0LB SL0_1 SB0 SL0_2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0LC SL0_2 RSTN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0SA SB0 SL0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0SB SB0 CLK DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0SA SB0 SL0 SB0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0SB SB0_1 CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0RA RB0 SB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0RB RB0 CLK DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0RC RB0 RL0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0RA RB0 SB0 RB0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0RB RB0_1 CLK RB0_2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0RC RB0_2 RL0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0MA RL0 RB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0MB RL0 QB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0MA RL0 RB0 RL0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0MB RL0_1 QB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0QA Q0 SB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0QB Q0 QB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0QC Q0 RSTN DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0QA Q0 SB0 Q0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0QB Q0_1 QB0 Q0_2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0QC Q0_2 RSTN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0BA QB0 Q0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMP0BB QB0 RB0 DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN0BA QB0 Q0 QB0_1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN0BB QB0_1 RB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends
