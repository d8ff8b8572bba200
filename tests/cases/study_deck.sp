* study test deck
.include "header.spice"
.subckt inner A B VSS
Rin A mid 1k
Cin mid VSS 1f
.ends
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vref ref_source 0 PULSE(0 {vdd} 0 20p 20p 1n 2n)
Rref ref_source REF_IN 1k
Xref VSS VDD REF_IN REF INVx1_ASAP7_75t_L
Xblock REF
+ OUT VSS inner
Cwire_ref REF VSS {cwire}
Cload OUT VSS 2f
.control
let late = v(nowhere)
.endc
.end
