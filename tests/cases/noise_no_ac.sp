* noise_no_ac.sp    resistor noise with an input source that has no AC value
V1 a 0 DC 1
R1 a b 1k
Vsense b 0 DC 0
Hsense sense 0 Vsense 1
.option sparse
.control
set wr_singlescale
set wr_vecnames
noise v(sense) v1 dec 1 1e3 1e5
setplot noise1
wrdata noise_no_ac.txt onoise_spectrum
.endc
.end
