limamp_ac: limiting amplifier alone, gain, bandwidth, stage poles, input capacitance and tails
.include cells/limamp.spice

* supply
Vdd vdd 0 {vdd}

* differential input at the front end's typical output level
Vcm cm 0 1.52
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac -0.5
Xdut inp inn outp outn vdd 0 limamp

* slicer inputs
Cslp outp 0 50f
Csln outn 0 50f

.control
save outp outn xdut.c1p xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.o3p xdut.o3n xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.x i(vdd) i(vinp)
op
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"

* tails, their current and Vds, and the least margin over vdsat
let tail1_ua = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]*1e6
let tail2_ua = @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[id]*1e6
let tail3_ua = @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[id]*1e6
let tail4_ua = @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[id]*1e6
let tail1_vds = v(xdut.t1)
let tail2_vds = v(xdut.t2)
let tail3_vds = v(xdut.t3)
let tail4_vds = v(xdut.t4)
let margin1 = tail1_vds - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = tail2_vds - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let margin3 = tail3_vds - @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
let margin4 = tail4_vds - @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = min(min(margin1, margin2), min(margin3, margin4))
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "tail3_ua = $&tail3_ua"
echo "tail4_ua = $&tail4_ua"
echo "tail1_vds = $&tail1_vds"
echo "tail2_vds = $&tail2_vds"
echo "tail3_vds = $&tail3_vds"
echo "tail4_vds = $&tail4_vds"
echo "tail_margin = $&tail_margin"

* reference and start-up
let reference_ua = (@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id])*1e6
let startup_ua = @m.xdut.xmsu.msky130_fd_pr__pfet_01v8[id]*1e6
let startup_gate = v(xdut.x)
echo "reference_ua = $&reference_ua"
echo "startup_ua = $&startup_ua"
echo "startup_gate = $&startup_gate"

* first stage's cascode and pair, and the output levels
let casc1_vds = v(xdut.o1p) - v(xdut.c1p)
let pair1_vds = v(xdut.c1p) - v(xdut.t1)
let out1 = v(xdut.o1p)
let out2 = v(xdut.o2p)
let out3 = v(xdut.o3p)
let out4 = v(outp)
echo "casc1_vds = $&casc1_vds"
echo "pair1_vds = $&pair1_vds"
echo "out1 = $&out1"
echo "out2 = $&out2"
echo "out3 = $&out3"
echo "out4 = $&out4"

* gain of the chain and of each stage
ac dec 50 1k 10g
let h1 = v(xdut.o1p)-v(xdut.o1n)
let h2 = (v(xdut.o2p)-v(xdut.o2n))/h1
let h3 = (v(xdut.o3p)-v(xdut.o3n))/(v(xdut.o2p)-v(xdut.o2n))
let h4 = (v(outp)-v(outn))/(v(xdut.o3p)-v(xdut.o3n))
let ht = v(outp)-v(outn)
meas ac g1 find vm(h1) at=1k
meas ac g2 find vm(h2) at=1k
meas ac g3 find vm(h3) at=1k
meas ac g4 find vm(h4) at=1k
meas ac gall find vm(ht) at=1k
meas ac gall20 find vm(ht) at=20meg
meas ac bw when vm(ht)=gall/1.4125375 fall=1
let gain_db = 20*log10(gall)
let loss20_db = 20*log10(gall/gall20)
let bandwidth_mhz = bw/1e6
echo "gain_db = $&gain_db"
echo "gain1 = $&g1"
echo "gain2 = $&g2"
echo "gain3 = $&g3"
echo "gain4 = $&g4"
echo "loss20_db = $&loss20_db"
echo "bandwidth_mhz = $&bandwidth_mhz"

* Take each stage's pole as the single pole that loses what the stage loses
* at 20 MHz. The pairs' gate-to-drain capacitance and transcapacitance feed
* forward, and the next stage's Miller load falls with its gain, so a
* stage's magnitude flattens above about 100 MHz (the first stage's near 2.2
* up to 10 GHz) and its -3 dB point reads far too high or not at all. A stage
* that loses nothing at 20 MHz reads 10 GHz.
meas ac l1 find vm(h1) at=20meg
meas ac l2 find vm(h2) at=20meg
meas ac l3 find vm(h3) at=20meg
meas ac l4 find vm(h4) at=20meg
let pole1_mhz = 20/sqrt(max((g1/l1)^2-1, 4e-6))
let pole2_mhz = 20/sqrt(max((g2/l2)^2-1, 4e-6))
let pole3_mhz = 20/sqrt(max((g3/l3)^2-1, 4e-6))
let pole4_mhz = 20/sqrt(max((g4/l4)^2-1, 4e-6))
echo "pole1_mhz = $&pole1_mhz"
echo "pole2_mhz = $&pole2_mhz"
echo "pole3_mhz = $&pole3_mhz"
echo "pole4_mhz = $&pole4_mhz"

* input capacitance a side, Miller share included
meas ac iin find vi(vinp#branch) at=10meg
let cin_ff = abs(iin)/(2*pi*10e6*0.5)*1e15
echo "cin_ff = $&cin_ff"

* front end's output level at its low end
alter vcm dc=1.41
op
let tail1_vds_low = v(xdut.t1)
echo "tail1_vds_low = $&tail1_vds_low"
ac dec 10 1k 100meg
let ht = v(outp)-v(outn)
meas ac g_low find vm(ht) at=1k
meas ac g20_low find vm(ht) at=20meg
let gain_db_low = 20*log10(g_low)
let loss20_db_low = 20*log10(g_low/g20_low)
echo "gain_db_low = $&gain_db_low"
echo "loss20_db_low = $&loss20_db_low"

* and at its high end, where the first pair sits closest to its cascode
alter vcm dc=1.64
op
let pair1_vds_high = v(xdut.c1p) - v(xdut.t1)
echo "pair1_vds_high = $&pair1_vds_high"
ac dec 10 1k 100meg
let ht = v(outp)-v(outn)
meas ac g_high find vm(ht) at=1k
meas ac g20_high find vm(ht) at=20meg
let gain_db_high = 20*log10(g_high)
let loss20_db_high = 20*log10(g_high/g20_high)
echo "gain_db_high = $&gain_db_high"
echo "loss20_db_high = $&loss20_db_high"
.endc
.end
