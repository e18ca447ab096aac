* Loads of the OTA in the CCIA, one side each: the T-bridge, both output
* choppers' switches and both output pins through them. The 1 TOhm noiseless
* resistors stand in for the pseudo-resistors from M to S. The MIM capacitors
* follow the cap corner through cmim; the switches and pins do not.
C1p yn mp {100f*cmim}
C3p mp 0 {800f*cmim}
C2p mp sp {100f*cmim}
C1n yp mn {100f*cmim}
C3n mn 0 {800f*cmim}
C2n mn sn {100f*cmim}
Cswp yp 0 20f
Cswn yn 0 20f
Cpinp yp 0 0.4p
Cpinn yn 0 0.4p
Rmsp mp sp 1T noisy=0
Rmsn mn sn 1T noisy=0
