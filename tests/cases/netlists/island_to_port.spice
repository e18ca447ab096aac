* the island of island.spice with a resistor from N to the port IN
.subckt island IN OUT VSS
XC1 IN N cap_cmim w=8.11u l=8.11u
XR1 N Q VSS rppd w=0.5u l=10u b=0
XR2 N IN VSS rppd w=0.5u l=10u b=0
XC2 Q OUT cap_cmim w=8.11u l=8.11u
XM1 OUT Q VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
