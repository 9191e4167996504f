current_design ragtrack_ctrl

# CLOCK
create_clock -name clk -period 1000 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# The comparator decides on the rising edge and DEC is valid 100 ns later. The counter takes it on the
# falling edge.
set_input_delay -clock clk -max 100 [get_ports DEC]
set_input_delay -clock clk -min 0 [get_ports DEC]

# TEST and FCODE are quasi-static host settings, so no clock edge times them.
set_false_path -from [get_ports {TEST FCODE[*]}]

# RST_N is released through the two-stage synchroniser, so its only timed edge is inside the block.
set_false_path -from [get_ports RST_N]

# DAC SWITCH GATES
# C and F must be stable 100 ns after the falling edge, so that the 300 ns that the DACs, VS and the preamp
# need still fit in the low half.
set_output_delay -clock clk -max 400 [get_ports {C[*] F[*] COARSE_HALF FINE_HALF}]
set_output_delay -clock clk -min 0 [get_ports {C[*] F[*] COARSE_HALF FINE_HALF}]

# A coarse unit switch (nfet_01v8, W 4 um, L 0.5 um) has a gate capacitance of 17 fF when on, and a fine one
# (W 0.5 um, L 0.5 um) 2.1 fF (cgg and both overlaps, tt operating point at VGS 1.8 V, VDS 0). Each unit adds
# 2 fF of gate line, as in the arrays' wire estimates, and each bit 20 fF of wire to the array. Bit k of C
# drives 2^k coarse units and bit k of F 2^k fine units. Each half-LSB unit has a switch of half its array's
# unit (8.5 fF and about 1 fF).
set_load 0.039 [get_ports {C[0]}]
set_load 0.058 [get_ports {C[1]}]
set_load 0.096 [get_ports {C[2]}]
set_load 0.172 [get_ports {C[3]}]
set_load 0.324 [get_ports {C[4]}]
set_load 0.024 [get_ports {F[0]}]
set_load 0.028 [get_ports {F[1]}]
set_load 0.036 [get_ports {F[2]}]
set_load 0.031 [get_ports COARSE_HALF]
set_load 0.023 [get_ports FINE_HALF]

# HOST OUTPUTS
# The outputs to the host are timed against the next rising edge.
set_output_delay -clock clk -max 100 [get_ports {CODE[*] RANGE OVR DOUT}]
set_output_delay -clock clk -min 0 [get_ports {CODE[*] RANGE OVR DOUT}]
set_load 0.020 [get_ports {CODE[*] RANGE OVR DOUT}]
