* drive_garbled.sp    instance with a node missing
Vdd vdd 0 0.7
Ven en 0 0.7
Xsource en vdd 0 case_source
.end
