* bench_limit.sp    RC low pass body with a step-limit slot
V1 a 0 PULSE(0 1 10p 10p 10p 100p 200p)
R1 a b 1k
C1 b 0 10f
.tran 1p 400p 0 %limit%
.meas tran width trig v(b) val=0.5 rise=1 targ v(b) val=0.5 fall=1
