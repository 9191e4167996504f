* ragtrack power while tracking
.include ../cells/ragtrack.spice
.include ../build/ragtrack_ctrl.spice
.include ../build/stdcells.spice
.param vdd=1.8
.option klu noinit

* SUPPLY, 0.2 OHM AND 2 NH
* The supply is steady from the operating point on, since the track bench shows start-up.
Vsupply source 0 {vdd}
Rsupply source supply_mid 0.2
Lsupply supply_mid rail 2n
Vchip rail chip_vdd 0
Vreference rail reference_top 0

* LOAD SWITCH AND REPLICA AT 24 MA
Rswitch rail VL 1
Rreplica rail VS 1k
Iload VL 0 24m

* REFERENCE CURRENT
Ireference reference_top IREF 16u
Xreference_clamp reference_top reference_top IREF reference_top sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Creference IREF 0 1p

* CLOCK, RESET AND MODE PINS
* The third falling edge, the first after the reset synchroniser lets go, steps the count from FCODE (16)
* while TEST is high for half a clock, so tracking starts at 24, next to the 24 mA point. TEST is low
* at every rising edge, so no decision is taken with the inputs shorted.
Vclock clock_source 0 pulse(0 {vdd} 0.1u 2n 2n 498n 1u)
Rclock clock_source CLK 50
Vreset reset_source 0 pwl(0 0 50n 0 52n {vdd})
Rreset reset_source RST_N 1k
Vtest test_source 0 pwl(0 0 2.2u 0 2.202u {vdd} 2.7u {vdd} 2.702u 0)
Rtest test_source TEST 1k
Vfcode_high fcode_high 0 {vdd}
Rfcode_high fcode_high FCODE_HIGH 1k
Rfcode_low FCODE_LOW 0 1k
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
Xchip chip_vdd 0 IREF CLK RST_N VS VL TEST FCODE_LOW FCODE_LOW FCODE_LOW FCODE_LOW FCODE_HIGH FCODE_LOW FCODE_LOW FCODE_LOW
+ TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_HIGH TRIM_LOW CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE OVR DOUT ragtrack

* MEASUREMENT
* The fourth falling edge holds the count at 24, so from the fourth rising edge on every decision and step is
* one of the bobble between counts 16 and 24, which sink 20 and 28 uA. The window is one period of that
* bobble, two whole clocks from the middle of a low half.
* DOUT and the DAC current (the drop over the 1 kohm replica, in uA) are read at 0.9 of the clocks that the
* window covers.
* The time step is capped at 50 ns, and not at the 5 ns that the print step would set, because between clock
* edges nothing moves and the edges set their own steps.
.tran 5n 5.9u 0 50n
.meas tran chip_current avg i(Vchip) from=3.85u to=5.85u
.meas tran reference_current avg i(Vreference) from=3.85u to=5.85u
.meas tran total_uw param='vdd*(chip_current+reference_current)*1e6'
.meas tran dout_first find v(DOUT) at=4.5u
.meas tran dout_second find v(DOUT) at=5.5u
.meas tran sink_first find par('(v(rail)-v(VS))*1e3') at=4.5u
.meas tran sink_second find par('(v(rail)-v(VS))*1e3') at=5.5u
.end
