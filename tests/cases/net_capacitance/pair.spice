* two matched nets with a known imbalance
.subckt pair VDD VSS OUTP OUTN
Cw0 OUTP VSS 1e-13
Cw1 outn VSS 1.2e-13
Cw2 OUTP outn 5e-15
Cw3 OUTP VDD 2e-15
Cw4 VDD VSS 1e-12
.ends pair
