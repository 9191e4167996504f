.subckt cmp_core VDD VSS INP INN CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ITAIL ITRIM DEC

* TAIL REFERENCE AND TAIL
Xref0 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2.5 uA, 4 units of 625 nA, each an instance of its own for its mismatch
Xref1 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref2 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref3 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail0 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 20 uA, 32 units, vdsat 0.24 V at ss and -40 C, 0.4 % from 1.62 to 1.98 V
Xtail1 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail2 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail3 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail4 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail5 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail6 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail7 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail8 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail9 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail10 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail11 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail12 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail13 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail14 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail15 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail16 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail17 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail18 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail19 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail20 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail21 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail22 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail23 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail24 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail25 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail26 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail27 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail28 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail29 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail30 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail31 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM REFERENCE
* ITRIM comes from a cascoded output of the bias, and the reference and every unit sit below cascodes
* whose gates share ITAIL, so no trim current sees a drain voltage that follows the supply.
Xtrimref0 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 17 units share 625 nA, 36.8 nA each, matched to the trim units
Xtrimref1 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref2 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref3 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref4 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref5 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref6 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref7 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref8 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref9 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref10 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref11 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref12 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref13 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref14 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref15 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimref16 TRIMTAP ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtrimcascode ITRIM ITAIL TRIMTAP VSS sky130_fd_pr__nfet_01v8 w=17 l=0.5 m=2 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ 2 um a unit like the units' cascodes, so the reference sits at their VDS. Its fingers share one mismatch draw, which moves no current of the l=8 units below

* PREAMP
Xinp OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gm/ID 20 at 10 uA, 24 um2 for 0.7 mV sigma
Xinn OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gm/ID 20 at 10 uA, 24 um2 for 0.7 mV sigma
Xloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=64  $ 30.7 kohm, I RL 0.34 V, gain 6.2
Xloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=64  $ 30.7 kohm, I RL 0.34 V, gain 6.2
Xcapn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 800 fF, 6.5 MHz pole, damps the latch's kickback
Xcapp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 800 fF, 6.5 MHz pole, damps the latch's kickback

* TRIM UNITS
Xunit0_0 GROUP0 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 36.8 nA, 12 um2 for 2 % sigma
Xunit1_0 GROUP1 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit1_1 GROUP1 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit2_0 GROUP2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit2_1 GROUP2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit2_2 GROUP2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit2_3 GROUP2 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_0 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_1 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_2 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_3 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_4 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_5 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_6 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit3_7 GROUP3 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_0 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_1 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_2 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_3 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_4 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_5 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_6 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_7 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_8 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_9 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_10 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_11 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_12 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_13 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_14 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit4_15 GROUP4 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_0 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_1 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_2 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_3 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_4 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_5 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_6 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_7 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_8 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_9 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_10 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_11 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_12 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_13 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_14 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_15 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_16 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_17 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_18 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_19 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_20 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_21 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_22 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_23 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_24 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_25 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_26 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_27 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_28 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_29 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_30 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunit5_31 GROUP5 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xunith GROUPH ITRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half-step unit

* TRIM CASCODES
* 2 um of width for each unit, as in the reference's cascode, so every unit sits at the reference's VDS
* (0.27 V at ss and -40 C). A group's cascode is folded into fingers of up to 16 um, because its mismatch
* does not move the current of the l=8 units below it.
Xcascode0 CASCODE0 ITAIL GROUP0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcascode1 CASCODE1 ITAIL GROUP1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode2 CASCODE2 ITAIL GROUP2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcascode3 CASCODE3 ITAIL GROUP3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode4 CASCODE4 ITAIL GROUP4 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode5 CASCODE5 ITAIL GROUP5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascodeh CASCODEH ITAIL GROUPH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM STEERING
Xleft0 OUTN TRIM0 CASCODE0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5 um for each unit
Xright0 OUTP TRIMB0 CASCODE0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xleft1 OUTN TRIM1 CASCODE1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xright1 OUTP TRIMB1 CASCODE1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xleft2 OUTN TRIM2 CASCODE2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xright2 OUTP TRIMB2 CASCODE2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xleft3 OUTN TRIM3 CASCODE3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xright3 OUTP TRIMB3 CASCODE3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xleft4 OUTN TRIM4 CASCODE4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xright4 OUTP TRIMB4 CASCODE4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xleft5 OUTN TRIM5 CASCODE5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xright5 OUTP TRIMB5 CASCODE5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xhalf OUTP TEST CASCODEH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ the right side, so the search stops at the nearest code

* TRIM INVERTERS
Xtrimn0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrimn1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrimn2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrimn3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrimn4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrimn5 TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrimp5 TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLOCK BUFFER
Xclkn0 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclkp0 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclkn1 CLKL CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclkp1 CLKL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* STRONGARM
* The latch is sized for offset, not speed. Its mismatch moves with the supply and the trim at 1.8 V
* cannot follow it, so every device that regenerates is at least 16 um2. The NMOS cross-coupled pair's
* offset, referred to the input, grows with the input pair's overdrive, which follows the supply through
* the preamp's output common mode. The tail switch is therefore of minimum width, so that it limits the
* current, and the input pair is wide. The switch keeps the logic row's length of 0.15 um, which the layout needs.
Xsat LTAIL CLKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa1 X1 OUTP LTAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 64 um2, 0.42 mV sigma, 0.07 mV over the preamp gain
Xsa2 X2 OUTN LTAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 64 um2, 0.42 mV sigma, 0.07 mV over the preamp gain
Xsa3 Q1 Q2 X1 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 32 um2, 0.6 mV sigma
Xsa4 Q2 Q1 X2 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 32 um2, 0.6 mV sigma
Xsa5 Q1 Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2, 1.5 mV sigma
Xsa6 Q2 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2, 1.5 mV sigma
Xsar1 Q1 CLKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsar2 Q2 CLKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsar3 X1 CLKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsar4 X2 CLKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LATCH BUFFERS
* The first inverter of each side takes its PMOS source from the other StrongARM output, so it rises only once
* its own output is a PMOS threshold below the other. Fed from VDD, it passed the winner's dip to the SR latch as
* a second set or reset (0.8 V at ss and 125 C, while both outputs fall together). Both outputs keep equal loads,
* and the second inverter of each side keeps the SR latch's state off them.
Xsetn0 Q1B Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsetp0 Q1B Q1 Q2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1.68 um gained 0.6 ns at ss and 125 C
Xsetn1 SETN Q1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsetp1 SETN Q1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xresetn0 Q2B Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp0 Q2B Q2 Q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1.68 um gained 0.6 ns at ss and 125 C
Xresetn1 RESETN Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xresetp1 RESETN Q2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
Xsrp1 SET SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrp2 SET RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrn1 SET SETN SRM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrn2 SRM1 RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrp3 RESET RESETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrp4 RESET SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrn3 RESET RESETN SRM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsrn4 SRM2 SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecn DEC RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdecp DEC RESET VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
