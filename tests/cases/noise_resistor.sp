* noise_resistor.sp    4kT/R of 1 kOhm at 27 C through a current sense
V1 a 0 DC 1 AC 1
R1 a b 1k
Vsense b 0 DC 0
Hsense sense 0 Vsense 1
.option sparse
.control
set wr_singlescale
set wr_vecnames
noise v(sense) v1 dec 1 1e3 1e5
setplot noise1
wrdata noise_resistor.txt onoise_spectrum
.endc
.end
