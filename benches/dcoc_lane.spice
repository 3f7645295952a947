* front end and offset loop, wired as in the lane

* photodiode capacitance, the current source is the deck's own
Cpd in 0 1p
X1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vantia

* limamp's input, 0.5 pF a side
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

* offset loop on its own supply, so its current can be read
* The deck joins sensp, sensn and sink to the front end.
Xdc sensp sensn sink en ibias vdddc 0 dcoc
Vdddc vdddc 0 {vdd}
Ven en 0 {vdd}

* trim code 16, pins driven through 1 kOhm
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 vdd 1k

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg
