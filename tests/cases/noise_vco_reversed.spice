* kc_vco with the filter elements written with their nodes the other way round
.subckt kc_vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDD VSS
R44 FILTER FEED 35k m=1
C52 FILTER VDD {6p*cscale} m=1
.ends
