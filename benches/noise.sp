* cmp_core preamp noise with the StrongARM in reset as its load
.include ../cells/cmp_core.spice

.param vdd=1.8 drop=0.15

* KLU gives wrong .noise results, so the sparse solver is chosen.
.options sparse

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
itail vdd itail 2.5u
itrim vdd itrim 625n

* INPUTS
* The source resistors are kept out of the noise, which belongs to the sense network.
vinp sourcep 0 dc {vdd-drop} ac 1
vinn sourcen 0 dc {vdd-drop}
rinp sourcep inp 1k noisy=0
rinn sourcen inn 1k noisy=0

* CLOCK LOW, TRIM CODE 32
vclock clk 0 0
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* DEVICE UNDER TEST
xcmp vdd 0 inp inn clk test trim0 trim1 trim2 trim3 trim4 trim5 itail itrim dec cmp_core
xload dec 0 0 vdd vdd decbar sky130_fd_sc_hd__inv_1

.control
noise v(xcmp.outp, xcmp.outn) vinp dec 20 1k 1G 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
* Extraction renames the load resistors, so every total is written and the post script finds them by kind.
print all > noise_totals.txt
.endc
.end
