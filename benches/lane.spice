* lane between a 1 pF photodiode and two 50 fF slicer inputs

* photodiode capacitance, the current source is the deck's own
Cpd in 0 1p
X1 in dp dn ibias trim0 trim1 trim2 trim3 trim4 dcoc_en vdd 0 lane
Cdp dp 0 50f
Cdn dn 0 50f

* supply and bias, 10 uA from a source with 10 MOhm beside it
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* trim pins and dcoc_en, driven from the supply through 1 kOhm
Etrim0 t0 0 vdd 0 {b0}
Etrim1 t1 0 vdd 0 {b1}
Etrim2 t2 0 vdd 0 {b2}
Etrim3 t3 0 vdd 0 {b3}
Etrim4 t4 0 vdd 0 {b4}
Rtrim0 t0 trim0 1k
Rtrim1 t1 trim1 1k
Rtrim2 t2 trim2 1k
Rtrim3 t3 trim3 1k
Rtrim4 t4 trim4 1k
Een en 0 vdd 0 {enable}
Ren en dcoc_en 1k
