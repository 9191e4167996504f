.subckt dac_coarse VDD VSS IREF VCN VS C0 C1 C2 C3 C4 HALF

* REFERENCE
Xref0 IREF IREF VCN VDD VSS dac_coarse_unit
Xref1 IREF IREF VCN VDD VSS dac_coarse_unit

* BIT 0
Xb0u0 VS IREF VCN C0 VSS dac_coarse_unit

* BIT 1
Xb1u0 VS IREF VCN C1 VSS dac_coarse_unit
Xb1u1 VS IREF VCN C1 VSS dac_coarse_unit

* BIT 2
Xb2u0 VS IREF VCN C2 VSS dac_coarse_unit
Xb2u1 VS IREF VCN C2 VSS dac_coarse_unit
Xb2u2 VS IREF VCN C2 VSS dac_coarse_unit
Xb2u3 VS IREF VCN C2 VSS dac_coarse_unit

* BIT 3
Xb3u0 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u1 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u2 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u3 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u4 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u5 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u6 VS IREF VCN C3 VSS dac_coarse_unit
Xb3u7 VS IREF VCN C3 VSS dac_coarse_unit

* BIT 4
Xb4u0 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u1 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u2 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u3 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u4 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u5 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u6 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u7 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u8 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u9 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u10 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u11 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u12 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u13 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u14 VS IREF VCN C4 VSS dac_coarse_unit
Xb4u15 VS IREF VCN C4 VSS dac_coarse_unit

* HALF STEP
Xhalf VS IREF VCN HALF VSS dac_coarse_half

* WIRE LOADS
Cwire_iref IREF VSS 60f  $ gate line across 33 cells and the half cell
Cwire_vcn VCN VSS 60f
Cwire_vs VS VSS 80f  $ output bus to the sense node
.ends

.subckt dac_coarse_unit OUT GATE VCN SEL VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 8 uA at gm/ID 14, sigma(I)/I 0.25 %, vdsat 0.12 V
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few mV when on
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 20, vdsat 0.08 V
.ends

.subckt dac_coarse_half OUT GATE VCN SEL VSS
Xbottom DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 4 uA, half the unit at its length and density
Xswitch TAP SEL DRAIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the unit's
Xcascode OUT VCN TAP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half the unit's
.ends
