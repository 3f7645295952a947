1 A into 100 kOhm and 1.5915 pF, a pole at 1 MHz
Iph 0 in dc 0 ac 1
R1 in 0 100k
C1 in 0 1.5915494p
E1 outp 0 in 0 1
Voutn outn 0 dc 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
let vdiff = v(outp)-v(outn)
wrdata ac.txt vdiff
.endc
.end
