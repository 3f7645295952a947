noise of a 1 kOhm resistor, decade sweep that stops at 19.95 MHz
Iph 0 in dc 0 ac 1
R1 in 0 1k
C1 in 0 1p
.control
set wr_singlescale
set wr_vecnames
noise v(in) Iph dec 40 1meg 20meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
