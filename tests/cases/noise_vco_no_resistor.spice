* kc_vco with the filter resistor left out
.subckt kc_bias PWREN IBIAS_CP IBIAS_VCO VPRE VDD VSS
R9 IBIAS FILTER {1k*rscale} m=1
.ends
.subckt kc_vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDD VSS
N1 IBIAS IBIAS VDD VDD pmos_lvt l=80n nfin=20
N2 VR HGATE VDD VDD pmos_lvt l=80n nfin=500
R1 VS VSS {14k*rscale} m=1
C52 VDD FILTER {3p*cscale} m=1
C1 VR VSS {300f*cscale} m=1
.ends
