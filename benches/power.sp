* ragtrack power while tracking
.include ../cells/ragtrack.spice
.include ../build/ragtrack_ctrl.spice
.param vdd=1.8
.option klu

* SUPPLY, 0.2 OHM AND 2 NH
Vsupply source 0 pwl(0 0 10u {vdd})
Rsupply source supply_mid 0.2
Lsupply supply_mid rail 2n
Vchip rail chip_vdd 0
Vreference rail reference_top 0

* LOAD SWITCH AND REPLICA AT 20 MA
Rswitch rail VL 1
Rreplica rail VS 1k
Iload VL 0 20m

* REFERENCE CURRENT
* The PMOS clamp keeps IREF from rising past the rail while the supply ramps.
Ireference reference_top IREF 16u
Xreference_clamp reference_top reference_top IREF reference_top sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Creference IREF 0 1p

* CLOCK, RESET AND MODE PINS
Vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclock clock_source CLK 50
Vreset reset_source 0 pwl(0 0 12.2u 0 12.202u {vdd})
Rreset reset_source RST_N 1k
Rtest TEST 0 1k
Rfcode FCODE 0 1k
Vtrim_high trim_high 0 {vdd}
Rtrim_high trim_high TRIM_HIGH 1k
Rtrim_low TRIM_LOW 0 1k

* OUTPUT LOADS
Ccode0 CODE0 0 20f
Ccode1 CODE1 0 20f
Ccode2 CODE2 0 20f
Ccode3 CODE3 0 20f
Ccode4 CODE4 0 20f
Ccode5 CODE5 0 20f
Ccode6 CODE6 0 20f
Ccode7 CODE7 0 20f
Crange RANGE 0 20f
Covr OVR 0 20f
Cdout DOUT 0 20f

* Trim code 31, the middle of the range.
Xchip chip_vdd 0 IREF CLK RST_N VS VL TEST FCODE FCODE FCODE FCODE FCODE FCODE FCODE FCODE
+ TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_LOW CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE OVR DOUT ragtrack

.tran 5n 45u
.meas tran chip_current avg i(Vchip) from=35u to=45u
.meas tran reference_current avg i(Vreference) from=35u to=45u
.meas tran total_uw param='vdd*(chip_current+reference_current)*1e6'
.meas tran code_at_end find v(CODE4) at=44.9u
.end
