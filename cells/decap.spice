.subckt decap VDD VSS

* DAMPED RAIL CAPACITOR
Xdamp VDD TOP sky130_fd_pr__res_generic_po w=16 l=1.5  $ 4.5 ohm, near sqrt(L/C) for 2 nH of supply inductance
Xcap VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 m=160 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 12,800 um2 of gate for 100 pF, which brings the ring of the rail from 5 GHz to about 350 MHz
.ends
