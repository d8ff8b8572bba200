* bench_limit_stall.sp    relaxation loop with no delay, stalls at every step limit
B1 y 0 V = V(x) > 0.5 ? 0 : 1
R1 y x 1k
C1 x 0 10f
.tran 1p 1n 0 %limit% uic
.control
run
quit
.endc
