.subckt inmux VDD VSS VS VL TEST IREF INP INN

* TEST COMPLEMENT
Xtestn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtestp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PASS GATES
Xpassp INP TEST VS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 kohm on at VDD - 0.3 V, 1.62 V
Xpassn INN TEST VL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the sense side

* TEST GATES
Xshortp INP TESTB VT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshortn INN TESTB VT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST VOLTAGE
Xvt VDD VT VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ 100 kohm, VT = VDD - 0.1 V at 1 uA
Xvtswitch VT TEST VTSINK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ runs as a cascode, off outside test
Xvtsink VTSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 0.97 uA, the fine unit's bottom device on the coarse gate

* WIRE LOADS
Cwire_inp INP VSS 20f  $ to the comparator
Cwire_inn INN VSS 20f  $ to the comparator
Cwire_vt VT VSS 10f
.ends
