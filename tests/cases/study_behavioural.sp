* model scenario lock, N = 16
* behavioural deck: no wire loads
.include "header.spice"
Vsupply VDD 0 {vdd}
Xlf VCTRL VC1 0 kc_lf
Rcode code 0 1
.end
