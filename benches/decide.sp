* cmp_core decision time at 1 mV overdrive
.include ../cells/cmp_core.spice

.param vdd=1.8 drop=0.15 od=1m
.param cm={vdd-drop}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
itail vdd itail 2.5u
itrim vdd itrim 625n
vmid mid 0 {vdd/2}

* CLOCK
vclock clocksrc 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclock clocksrc clk 50

* INPUTS
* The overdrive changes sign at every falling edge, so DEC toggles on every rising edge.
vinp sourcep 0 pwl(0 {cm+od/2} 1.5u {cm+od/2} 1.502u {cm-od/2} 2.5u {cm-od/2} 2.502u {cm+od/2} 3.5u {cm+od/2} 3.502u {cm-od/2})
vinn sourcen 0 pwl(0 {cm-od/2} 1.5u {cm-od/2} 1.502u {cm+od/2} 2.5u {cm+od/2} 2.502u {cm-od/2} 3.5u {cm-od/2} 3.502u {cm+od/2})
rinp sourcep inp 1k
rinn sourcen inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

* TRIM CODE 32 AND NORMAL MODE
* Code 32 leaves +0.18 mV of offset, so the -1 mV case sees the smaller overdrive.
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* DEVICE UNDER TEST
xcmp vdd 0 inp inn clk test trim0 trim1 trim2 trim3 trim4 trim5 itail itrim dec cmp_core

* NEXT STAGE
xload dec 0 0 vdd vdd decbar sky130_fd_sc_hd__inv_1

.control
save v(clk) v(dec) v(mid)
tran 1n 4.6u

* benches/decision_time.py times DEC's last crossing in the high half of each clock and counts every crossing there.
set wr_singlescale
set wr_vecnames
wrdata decision_waves.txt v(clk) v(dec) v(mid)
.endc
.end
