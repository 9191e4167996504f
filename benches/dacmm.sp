Ragtrack DAC current error at the coarse and handover codes and of the half-LSB units
.param vdd=1.8

.include ../cells/bias.spice
.include ../cells/dac_coarse.spice
.include ../cells/dac_fine.spice

* SUPPLY AND REFERENCE
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.2
Iref VDD IREF 16u

* SENSE NODE
Vsense SENSE 0 {vdd-0.15}
Rsense SENSE VS 10

* LOGIC BITS
Vc0 C0D 0 0
Vc1 C1D 0 0
Vc2 C2D 0 0
Vc3 C3D 0 0
Vc4 C4D 0 0
Vf0 F0D 0 0
Vf1 F1D 0 0
Vf2 F2D 0 0
Vch CHD 0 0
Vfh FHD 0 0
Rc0 C0D C0 1k
Rc1 C1D C1 1k
Rc2 C2D C2 1k
Rc3 C3D C3 1k
Rc4 C4D C4 1k
Rf0 F0D F0 1k
Rf1 F1D F1 1k
Rf2 F2D F2 1k
Rch CHD COARSE_HALF 1k
Rfh FHD FINE_HALF 1k

* BLOCKS
Xbias VDD 0 IREF VCN IFINE ITAIL ITRIM bias
Xcoarse VDD 0 IREF VCN VS C0 C1 C2 C3 C4 COARSE_HALF dac_coarse
Xfine VDD 0 IFINE VCN VS F0 F1 F2 FINE_HALF dac_fine

* COMPARATOR TAIL AND TRIM INPUTS
XMtail ITAIL ITAIL 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrim ITRIM ITRIM 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=8 m=17 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
* Every error is kept as a difference from its ideal current, because echo keeps only
* five digits. The plots are destroyed before each op, so a failed op leaves no stale value.
op
set high = "$&v(supply)"
destroy all

* CODE 15, COARSE
alter vc0 dc = $high
alter vc1 dc = $high
alter vc2 dc = $high
alter vc3 dc = $high
op
let error = -i(vsense) - 120u
set coarse15 = "$&error"
destroy all

* CODE 16, COARSE
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $high
op
let error = -i(vsense) - 128u
set coarse16 = "$&error"
destroy all

* CODE 19, COARSE
alter vc0 dc = $high
alter vc1 dc = $high
op
let error = -i(vsense) - 152u
set coarse19 = "$&error"
destroy all

* 15 UA, COARSE 1 AND FINE 7
alter vc1 dc = 0
alter vc4 dc = 0
alter vf0 dc = $high
alter vf1 dc = $high
alter vf2 dc = $high
op
let error = -i(vsense) - 15u
set handover15 = "$&error"
destroy all

* FINE HALF-LSB UNIT AT 15 UA
alter vfh dc = $high
op
let error = -i(vsense) - 15.5u
set fine15half = "$&error"
destroy all
alter vfh dc = 0

* 16 UA, COARSE 2
alter vc0 dc = 0
alter vc1 dc = $high
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
op
let error = -i(vsense) - 16u
set handover16 = "$&error"
destroy all

* COARSE HALF-LSB UNIT AT 16 UA
alter vch dc = $high
op
let error = -i(vsense) - 20u
set coarse16half = "$&error"
destroy all

* FIGURES
let coarse15_lsb = $coarse15 / 8u
let coarse16_lsb = $coarse16 / 8u
let coarse_step_lsb = ($coarse16 - $coarse15) / 8u
let handover15_lsb = $handover15 / 1u
let handover16_lsb = $handover16 / 1u
let handover_step_lsb = ($handover16 - $handover15) / 1u
let gain_error_pct = $coarse19 / 152u * 100
let half_coarse_lsb = ($coarse16half - $handover16) / 8u
let half_fine_lsb = ($fine15half - $handover15) / 1u
echo "coarse15_lsb = $&coarse15_lsb"
echo "coarse16_lsb = $&coarse16_lsb"
echo "coarse_step_lsb = $&coarse_step_lsb"
echo "handover15_lsb = $&handover15_lsb"
echo "handover16_lsb = $&handover16_lsb"
echo "handover_step_lsb = $&handover_step_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "half_coarse_lsb = $&half_coarse_lsb"
echo "half_fine_lsb = $&half_fine_lsb"
.endc
.end
