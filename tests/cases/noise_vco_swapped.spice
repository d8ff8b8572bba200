* kc_vco with the filter capacitor to VSS in place of VDD
.subckt kc_vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDD VSS
R44 FILTER FEED 35k m=1
C52 FILTER VSS {3p*cscale} m=1
.ends
