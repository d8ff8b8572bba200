* bench_table.sp    RC low pass written to a table by a relative path
V1 a 0 PULSE(0 1 10p 10p 10p 100p 200p)
R1 a b 1k
C1 b 0 10f
.tran 1p 400p
.control
set wr_singlescale
set wr_vecnames
run
wrdata bench_table.txt v(a) v(b)
.endc
.end
