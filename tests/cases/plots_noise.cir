noise of a 1 kOhm resistor from 10 kHz to 100 MHz, 4kT/R = 4.0718 pA/rtHz at the input
Iph 0 in dc 0 ac 1
R1 in 0 1k
C1 in 0 1p

.control
set wr_singlescale
set wr_vecnames
noise v(in) Iph dec 50 10k 100meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
