* bench_control_measure.sp    control-block measure past the end of the run
V1 a 0 PULSE(0 1 10p 10p 10p 100p 200p)
R1 a b 1k
C1 b 0 10f
.tran 1p 400p
.control
run
meas tran late find v(b) at=2n
.endc
.end
