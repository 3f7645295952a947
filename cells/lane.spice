* lane
.subckt lane in dp dn ibias trim0 trim1 trim2 trim3 trim4 dcoc_en vdd vss

* front end, unchanged
Xfe in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss vantia

* limiting amplifier to the slicer
Xlim outp outn dp dn vdd vss limamp

* offset-cancellation loop, sensing the post-amplifier and sinking from in
Xdc outp outn in dcoc_en ibias vdd vss dcoc

.ends
