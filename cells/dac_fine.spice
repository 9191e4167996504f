.subckt dac_fine VDD VSS IFINE VCN VS F0 F1 F2 HALF

* REFERENCE
Xref0 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref1 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref2 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref3 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref4 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref5 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref6 IFINE IFINE VCN VDD VSS dac_fine_unit
Xref7 IFINE IFINE VCN VDD VSS dac_fine_unit

* BIT 0
Xb0u0 VS IFINE VCN F0 VSS dac_fine_unit

* BIT 1
Xb1u0 VS IFINE VCN F1 VSS dac_fine_unit
Xb1u1 VS IFINE VCN F1 VSS dac_fine_unit

* BIT 2
Xb2u0 VS IFINE VCN F2 VSS dac_fine_unit
Xb2u1 VS IFINE VCN F2 VSS dac_fine_unit
Xb2u2 VS IFINE VCN F2 VSS dac_fine_unit
Xb2u3 VS IFINE VCN F2 VSS dac_fine_unit

* HALF-LSB UNIT
Xhalf VS IFINE VCN HALF VSS dac_fine_half

* WIRE LOADS
Cwire_ifine IFINE VSS 30f
Cwire_vcn VCN VSS 20f
Cwire_vs VS VSS 30f
.ends

.subckt dac_fine_unit OUT GATE VCN SEL VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1 uA, the coarse density, sigma(I)/I 0.7 %
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ coarse switch scaled by 1/8
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ coarse cascode scaled by 1/8
.ends

.subckt dac_fine_half OUT GATE VCN SEL VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 0.5 uA at twice the length, because 2.5/10 ran 10 % low from its narrow width
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the unit's W/L, since half its width is below the kit's 0.42 um
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the unit's
.ends
