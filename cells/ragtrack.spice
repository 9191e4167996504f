.subckt ragtrack VDD VSS IREF CLK RST_N VS VL TEST FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE OVR DOUT

* BIAS AND DACS
Xbias VDD VSS IREF VCN IFINE ITAIL ITRIM bias
Xcoarse VDD VSS IREF VCN VS C0 C1 C2 C3 C4 COARSE_HALF dac_coarse
Xfine VDD VSS IFINE VCN VS F0 F1 F2 FINE_HALF dac_fine

* COMPARATOR
Xmux VDD VSS VS VL TEST IREF INP INN inmux
Xcmp VDD VSS INP INN CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ITAIL ITRIM DEC cmp_core

* LOGIC
Xctrl VDD VSS CLK RST_N DEC TEST FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7
+ C0 C1 C2 C3 C4 F0 F1 F2 COARSE_HALF FINE_HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE OVR DOUT ragtrack_ctrl

* RAIL DECOUPLING
* The capacitor comes last, so that every block above keeps the mismatch draw it had without it.
Xdecap VDD VSS decap
.ends ragtrack
