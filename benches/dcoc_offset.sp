dcoc_offset: residual offset at outp - outn under 5 uA of light, and the loop at dark
.include cells/vantia.spice
.include benches/dcoc_lane.spice

* sense and sink joined to the front end, the sink's current read in Vsink
Vsensp outp sensp 0
Vsensn outn sensn 0
Vsink in sink 0

* average light
Iph 0 in dc 5u

.control
save outp outn xdc.int i(vsink) i(vdddc) @m.xdc.xmka1.msky130_fd_pr__pfet_01v8[id] @m.xdc.xmka2.msky130_fd_pr__pfet_01v8[id]
op
let residual = v(outp)-v(outn)
let residual_mv = abs(residual)*1000
let residual_signed_mv = residual*1000
let sink_ua = i(vsink)*1e6
let gate_v = v(xdc.int)
echo "residual_mv = $&residual_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "sink_ua = $&sink_ua"
echo "gate_v = $&gate_v"

* dark, where the keep-alive holds the sink on
alter iph dc=0
op
let residual_dark_mv = abs(v(outp)-v(outn))*1000
let sink_dark_na = i(vsink)*1e9
let dcoc_dark_na = -i(vdddc)*1e9
let gate_dark_v = v(xdc.int)
echo "residual_dark_mv = $&residual_dark_mv"
echo "sink_dark_na = $&sink_dark_na"
echo "dcoc_dark_na = $&dcoc_dark_na"
echo "gate_dark_v = $&gate_dark_v"

* keep-alive, and the sink's own current, which must stay above zero
let keepalive_na = (@m.xdc.xmka1.msky130_fd_pr__pfet_01v8[id] + @m.xdc.xmka2.msky130_fd_pr__pfet_01v8[id])*1e9
let sink_own_dark_na = sink_dark_na + keepalive_na
echo "keepalive_na = $&keepalive_na"
echo "sink_own_dark_na = $&sink_own_dark_na"

* en low, the trim search's mode, under 1 uA of light
alter iph dc=1u
alter ven dc=0
op
let sink_off_pa = abs(i(vsink))*1e12
let dcoc_off_na = -i(vdddc)*1e9
echo "sink_off_pa = $&sink_off_pa"
echo "dcoc_off_na = $&dcoc_off_na"
.endc
.end
