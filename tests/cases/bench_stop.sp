* bench_stop.sp    RC ramp halted by its own stop condition near 6.0 ns
V1 a 0 PWL(0 0 10n 1)
R1 a b 1k
C1 b 0 1p
.control
stop when v(b) > 0.5
tran 10p 100n
let crossing = time[length(time) - 1]
print crossing
.endc
.end
