* bench_stop_measure.sp    stop condition met, then a measure past the end
V1 a 0 PWL(0 0 10n 1)
R1 a b 1k
C1 b 0 1p
.control
stop when v(b) > 0.5
tran 10p 100n
meas tran late when v(b)=0.9 rise=1
.endc
.end
