* drive_good.sp    two leaves and a kit inverter in a top subckt, all driven
.subckt case_top EN CK OUT VDD VSS
Xsource EN mid VDD VSS case_source
Xreceiver mid CK OUT
+ bias VDD VSS case_receiver
Rbias bias VSS 10k
Xlocal VSS VDD OUT outb INVx1_ASAP7_75t_L
Cmid mid VSS 1f
.ends

* stimulus
Vdd vdd 0 0.7
Ven en 0 0.7
Vck ck_source 0 PULSE(0 0.7 10p 20p 20p 105p 250p)
Rck ck_source ck_in 1k
Xbuffer 0 vdd ck_in ck INVx1_ASAP7_75t_L
Xtop en ck out vdd 0 case_top
Cload out 0 1f

.tran 1p 1n
.control
run
.endc
.end
