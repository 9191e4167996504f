.subckt bias VDD VSS IREF VCN IFINE ITAIL ITRIM

* MASTER
* The master is a copy of the coarse unit, so its bottom device sits at the reference's VDS.
Xmaster_bottom MD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 8 uA, as the coarse unit
Xmaster_switch MT VDD MD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the coarse unit
Xmaster_cascode VPB VCN MT VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as the coarse unit
Xmaster_top PM VPB VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6  $ 8 uA at gm/ID 18, leaves 0.5 V for the master at 1.62 V and -40 C
Xmaster_top_cascode VPB VPC PM VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ vdsat 0.06 V

* FINE REFERENCE FEED
Xfine_top PF VPB VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6  $ 8 uA, sigma(I)/I 0.4 % at -40 C
Xfine_cascode IFINE VPC PF VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ as the master's, same VSD above

* COMPARATOR TAIL
Xtail_top PT VPB VDD VDD sky130_fd_pr__pfet_01v8 w=112.5 l=2 ad=32.63 as=32.63 pd=225.6 ps=225.6  $ 2.5 uA, 5/16 of the master
Xtail_cascode ITAIL VPC PT VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ the master's density

* TRIM FEED
Xtrim_top PR VPB VDD VDD sky130_fd_pr__pfet_01v8 w=28.125 l=2 ad=8.156 as=8.156 pd=56.83 ps=56.83  $ 625 nA, a quarter of the tail's
Xtrim_cascode ITRIM VPC PR VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the master's density

* CASCODE GATES
* Both gate voltages are fed from IREF alone, so the bias has no loop of its own. A low VCN
* lets IREF rise, which raises VCN again, and the coarse reference comes up with the supply.
Xvpc_sink VPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.1 to 1.2 uA
Xvpc_diode VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong inversion, PMOS VSD 0.21 to 0.35 V
Xvcn_source VCN VPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copies the VPC branch current
Xvcn_diode VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ strong inversion, cell VDS 0.25 to 0.38 V

* WIRE LOADS
Cwire_vpb VPB VSS 50f
Cwire_vpc VPC VSS 30f
Cwire_vcn VCN VSS 40f
.ends
