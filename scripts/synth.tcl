yosys -import

# abc needs a writable TMPDIR, so it is set here for every caller.
set ::env(TMPDIR) /tmp

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SYNTH_DIR)] ? $::env(SYNTH_DIR) : "build/synth"}]
file mkdir $out

read_slang rtl/ragtrack_ctrl.sv
synth -top ragtrack_ctrl -flatten

# MAP TO THE KIT
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge

# Constants go to tie cells and port-to-port wires to buffers, so the
# SPICE netlist never has to short two pins or a pin to a rail.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

tee -o $out/ragtrack_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/ragtrack_ctrl.v
