.subckt dac_coarse VDD VSS IREF VCN VS C0 C1 C2 C3 C4 HALF

* REFERENCE
Xref0 IREF IREF VCN VDD VSS dac_coarse_unit
Xref1 IREF IREF VCN VDD VSS dac_coarse_unit

* BIT 0
Xb0u0 VS IREF VCN C0 VDD VSS dac_coarse_cell

* BIT 1
Xb1u0 VS IREF VCN C1 VDD VSS dac_coarse_cell
Xb1u1 VS IREF VCN C1 VDD VSS dac_coarse_cell

* BIT 2
Xb2u0 VS IREF VCN C2 VDD VSS dac_coarse_cell
Xb2u1 VS IREF VCN C2 VDD VSS dac_coarse_cell
Xb2u2 VS IREF VCN C2 VDD VSS dac_coarse_cell
Xb2u3 VS IREF VCN C2 VDD VSS dac_coarse_cell

* BIT 3
Xb3u0 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u1 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u2 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u3 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u4 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u5 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u6 VS IREF VCN C3 VDD VSS dac_coarse_cell
Xb3u7 VS IREF VCN C3 VDD VSS dac_coarse_cell

* BIT 4
Xb4u0 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u1 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u2 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u3 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u4 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u5 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u6 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u7 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u8 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u9 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u10 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u11 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u12 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u13 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u14 VS IREF VCN C4 VDD VSS dac_coarse_cell
Xb4u15 VS IREF VCN C4 VDD VSS dac_coarse_cell

* HALF-LSB UNIT
Xhalf VS IREF VCN HALF VDD VSS dac_coarse_half

* WIRE LOADS
Cwire_iref IREF VSS 80f  $ gate line across 33 cells and the half cell, a third longer with the cancelling gates
Cwire_vcn VCN VSS 80f
Cwire_vs VS VSS 100f  $ output bus to the sense node
.ends

.subckt dac_coarse_unit OUT GATE VCN SEL VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 8 uA at gm/ID 14, sigma(I)/I 0.25 %, vdsat 0.12 V
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few mV when on
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 20, vdsat 0.08 V
.ends

* A cell that turns on lifts its bottom drain from 0 V into saturation, and the charge that the bottom gate gives off
* kicks IREF, which settles through the reference in about 0.35 us. The cancelling gate, whose channel follows the
* inverted select, takes up that charge, and the clearing device pulls the drain of a cell that turns off to 0 V.
.subckt dac_coarse_cell OUT GATE VCN SEL VDD VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the unit
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the unit
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as the unit
Xclear DRAIN SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ the off drain falls about as fast as an on drain rises, best of 1, 1.5 and 2 um
Xcancel SELB GATE SELB VSS sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ best of 10 to 14 um at all four corners
Xinvert_n SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert_p SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=0.5, because at l=0.15 an on cell leaked 0.4 uA at ff_hot
.ends

.subckt dac_coarse_half OUT GATE VCN SEL VDD VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 uA, half the unit at its length and density
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the unit's
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half the unit's
Xclear DRAIN SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcancel SELB GATE SELB VSS sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the cell's
Xinvert_n SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert_p SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
