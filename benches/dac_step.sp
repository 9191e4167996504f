Ragtrack DAC current at the decision edge after each tracking move
.param vdd=1.8

.include ../cells/bias.spice
.include ../cells/dac_coarse.spice
.include ../cells/dac_fine.spice
.include ../cells/inmux.spice
.include ../cells/decap.spice

* SUPPLY, 0.2 OHM AND 2 NH
Vsupply source 0 {vdd}
Rsupply source supply_mid 0.2
Lsupply supply_mid rail 2n
Xdecap rail 0 decap

* REFERENCE CURRENT AND ITS PIN
Iref rail IREF 16u
Creference IREF 0 1p

* REPLICA AND LOAD SWITCH, NO LOAD CURRENT
Rreplica rail VS 1k
Rswitch rail VL 1

* COUNT
* The count moves on the falling clock edges, at whole microseconds, and the comparator decides 0.5 us later:
* 15 for three clocks, the 15/16 bobble, 16 to 24, then the 120/128, 144/152 and 240/248 bobbles, each after
* five clocks that settle the jump to its first code. COARSE_HALF is high from 16 up and FINE_HALF below 16.
* The dc values serve the operating points of the settled codes.
Vc0 c0_source 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0
+ 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0 10u 0
+ 10.001u {vdd} 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0
+ 20.001u {vdd} 21u {vdd} 21.001u 0 22u 0 22.001u {vdd} 23u {vdd} 23.001u 0 28u 0
+ 28.001u {vdd} 29u {vdd} 29.001u 0 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0 32u 0
+ 32.001u {vdd} 33u {vdd} 33.001u 0 39u 0 39.001u {vdd} 40u {vdd} 40.001u 0 41u 0
+ 41.001u {vdd} 42u {vdd} 42.001u 0 43u 0 43.001u {vdd} 44u {vdd} 44.001u 0)
Vc1 c1_source 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd}
+ 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd} 17u {vdd}
+ 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd} 21u {vdd}
+ 21.001u 0 22u 0 22.001u {vdd})
Vc2 c2_source 0 dc 0 pwl(0 0 12u 0 12.001u {vdd} 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd}
+ 19.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0 22u 0 22.001u {vdd} 23u {vdd}
+ 23.001u 0 34u 0 34.001u {vdd})
Vc3 c3_source 0 dc 0 pwl(0 0 12u 0 12.001u {vdd} 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd}
+ 19.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0 22u 0 22.001u {vdd} 23u {vdd}
+ 23.001u 0 34u 0 34.001u {vdd})
Vc4 c4_source 0 dc 0 pwl(0 0 17u 0 17.001u {vdd} 18u {vdd} 18.001u 0 19u 0 19.001u {vdd} 20u {vdd}
+ 20.001u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0 23u 0 23.001u {vdd})
Vf0 f0_source 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0
+ 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0)
Vf1 f1_source 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0
+ 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0)
Vf2 f2_source 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0
+ 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0)
Vcoarse_half coarse_half_source 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd}
+ 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0 9u 0 9.001u {vdd})
Vfine_half fine_half_source 0 dc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0
+ 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0)
Rc0 c0_source C0 1k
Rc1 c1_source C1 1k
Rc2 c2_source C2 1k
Rc3 c3_source C3 1k
Rc4 c4_source C4 1k
Rf0 f0_source F0 1k
Rf1 f1_source F1 1k
Rf2 f2_source F2 1k
Rcoarse_half coarse_half_source COARSE_HALF 1k
Rfine_half fine_half_source FINE_HALF 1k
Vtest TEST 0 0

* BLOCKS
Xbias rail 0 IREF VCN IFINE ITAIL ITRIM bias
Xcoarse rail 0 IREF VCN VS C0 C1 C2 C3 C4 COARSE_HALF dac_coarse
Xfine rail 0 IFINE VCN VS F0 F1 F2 FINE_HALF dac_fine
Xmux rail 0 VS VL TEST IREF INP INN inmux

* COMPARATOR INPUTS AND BIAS LOADS
Cinp INP 0 150f  $ 24/1 input device, gate and Miller share
Cinn INN 0 150f
XMtail ITAIL ITAIL 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrim ITRIM ITRIM 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=8 m=17 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
* SETTLED CURRENT OF EACH CODE
op
set high = "$&v(rail)"
destroy all
echo > dac_step_settled.txt
foreach code 15 16 24 120 128 144 152 240 248
  let coarse = floor($code / 8)
  let fine = $code % 8
  let level = $high * (coarse % 2)
  alter vc0 dc = $&level
  let level = $high * (floor(coarse / 2) % 2)
  alter vc1 dc = $&level
  let level = $high * (floor(coarse / 4) % 2)
  alter vc2 dc = $&level
  let level = $high * (floor(coarse / 8) % 2)
  alter vc3 dc = $&level
  let level = $high * (floor(coarse / 16) % 2)
  alter vc4 dc = $&level
  let level = $high * (fine % 2)
  alter vf0 dc = $&level
  let level = $high * (floor(fine / 2) % 2)
  alter vf1 dc = $&level
  let level = $high * (floor(fine / 4) % 2)
  alter vf2 dc = $&level
  let level = $high * ($code ge 16)
  alter vcoarse_half dc = $&level
  let level = $high * ($code lt 16)
  alter vfine_half dc = $&level
  op
  let settled$code = (v(rail) - v(vs)) / 1k
  print settled$code >> dac_step_settled.txt
  destroy all
end

* MOVES
save v(rail) v(vs) v(c0) v(c1) v(c2) v(c3) v(c4) v(f0) v(f1) v(f2) v(coarse_half) v(fine_half) v(iref) v(vcn) v(ifine)
tran 5n 45u 0 5n
set wr_singlescale
set wr_vecnames
wrdata dac_step_waves.txt v(rail) v(vs) v(c0) v(c1) v(c2) v(c3) v(c4) v(f0) v(f1) v(f2) v(coarse_half) v(fine_half)
wrdata dac_step_lines.txt v(iref) v(vcn) v(ifine) v(vs)
.endc
.end
