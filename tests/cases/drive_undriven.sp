* drive_undriven.sp    top subckt with four inputs left without a drive
.subckt case_top EN CK OUT VDD VSS
Xsource EN mid VDD VSS case_source
Xreceiver mid ctl_float OUT bias VDD VSS case_receiver
Cfloat ctl_float VSS 1f
Xlocal VSS VDD bias outb INVx1_ASAP7_75t_L
.ends

* stimulus, with EN left open and the buffer fed through a resistor
Vdd vdd 0 0.7
Rweak vdd vdd_weak 100
Vck ck_source 0 PULSE(0 0.7 10p 20p 20p 105p 250p)
Rck ck_source ck_in 1k
Xbuffer 0 vdd_weak ck_in ck INVx1_ASAP7_75t_L
Xtop en ck out vdd 0 case_top
Cload out 0 1f
.end
