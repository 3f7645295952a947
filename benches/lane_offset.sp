lane_offset: residual offset at outp - outn under 5 uA of light, and the sink at dark
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled, 5 uA of average light
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1
Iph 0 in dc 5u

.control
save x1.outp x1.outn @m.x1.xdc.xms.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xdc.xmka1.msky130_fd_pr__pfet_01v8[id] @m.x1.xdc.xmka2.msky130_fd_pr__pfet_01v8[id]
op
let residual = v(x1.outp)-v(x1.outn)
let residual_mv = abs(residual)*1000
let residual_signed_mv = residual*1000
let sink_ua = @m.x1.xdc.xms.msky130_fd_pr__nfet_01v8[id]*1e6
echo "residual_mv = $&residual_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "sink_ua = $&sink_ua"

* dark, where the keep-alive holds the sink on
alter iph dc=0
op
let residual_dark_mv = abs(v(x1.outp)-v(x1.outn))*1000
let sink_dark_na = @m.x1.xdc.xms.msky130_fd_pr__nfet_01v8[id]*1e9
let keepalive_na = (@m.x1.xdc.xmka1.msky130_fd_pr__pfet_01v8[id] + @m.x1.xdc.xmka2.msky130_fd_pr__pfet_01v8[id])*1e9
echo "residual_dark_mv = $&residual_dark_mv"
echo "sink_dark_na = $&sink_dark_na"
echo "keepalive_na = $&keepalive_na"
.endc
.end
