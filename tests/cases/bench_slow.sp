* bench_slow.sp    RC low pass on a 1 fs step, far longer than a second
V1 a 0 PULSE(0 1 10p 10p 10p 100p 200p)
R1 a b 1k
C1 b 0 10f
.tran 1f 100n 0 1f
.meas tran width trig v(b) val=0.5 rise=1 targ v(b) val=0.5 fall=1
.end
